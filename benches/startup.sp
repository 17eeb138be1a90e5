skiramp bias start-up from an avdd ramp
.include benches/dut.inc

* SUPPLIES: avdd rises from 0 over 100 us, dvdd and en are up from the start
Vavdd avdd 0 pwl(0 0 100u {vdd})
Vdvdd dvdd 0 {vdd_lv}
Vrefsrc vrefsrc 0 1.024
Rrefsrc vrefsrc vref 10

* CONTROLS: reset closed, start code 8, both buffers on
Ven en 0 {vdd_lv}
Vhgen hgen 0 {vdd_lv}
Vrst rst 0 {vdd_lv}
.param start_code=8 trim_code=24
.include benches/codes.inc
Vwin win 0 0
Vwinhg winhg 0 0
Vcmpen cmpen 0 0
Vcmpsel cmpsel 0 0

.control
save v(ramp_out) v(ramp_hg)
tran 20n 110u 0 50n uic
set wr_vecnames
set wr_singlescale
wrdata startup.dat v(ramp_out) v(ramp_hg)
.endc
.end
