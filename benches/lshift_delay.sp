skiramp level shifter delay at both edges of in, with out and outb loaded alike
.include benches/supplies.inc

Xdut dvdd 0 avdd 0 in out outb lshift
Cout out 0 0.5p
Coutb outb 0 0.5p

* INPUT
* 150 ps edges, as the logic gives them in every bench of the macro
Vin in 0 pwl(0 0 2n 0 2.15n {vdd_lv} 22n {vdd_lv} 22.15n 0)

.control
set num_threads=1
save v(in) v(out) v(outb) v(dvdd) v(avdd)
tran 5p 40n 0 5p
set wr_vecnames
set wr_singlescale
wrdata lshift_delay.dat v(in) v(out) v(outb) v(dvdd) v(avdd)
.endc
.end
