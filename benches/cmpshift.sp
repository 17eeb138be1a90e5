skiramp comparator trip shift between the 512 mV and 1024 mV references, ramp rising at 20 V/ms
.include benches/supplies.inc

* The comparator alone, enabled, with sel choosing ramp; ramp_hg rests at its power-down level.
Xcmp avdd 0 dvdd 0 ramp ramp_hg inn out ib en enb sel selb comparator
Iib ib 0 5u
Ven en 0 {vdd}
Venb enb 0 0
Vsel sel 0 0
Vselb selb 0 {vdd}
Vramp_hg ramp_hg 0 0
Cload out 0 20f ; route to the logic

* RAMP AND REFERENCE
* Each ramp starts 50 mV below its reference and runs 100 mV at 20 V/ms. The reference steps to
* 1024 mV with the ramp held above it, so out falls and is low again before the second ramp.
Vinn inn 0 pwl(0 0.512 9u 0.512 9.00015u 1.024)
Vramp ramp 0 pwl(0 0.462 3u 0.462 8u 0.562 9u 0.562 9.00015u 0.974 12u 0.974 17u 1.074)

.control
set num_threads=1
save v(ramp) v(inn) v(out) v(dvdd)
tran 5n 17.5u 0 5n
set wr_vecnames
set wr_singlescale
wrdata cmpshift.dat v(ramp) v(inn) v(out) v(dvdd)
.endc
.end
