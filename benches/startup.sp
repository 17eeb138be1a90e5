skiramp bias start-up from an avdd ramp
.include analog/integrator.sp
.include analog/skiramp.sp

* SUPPLIES: avdd rises from 0 over 100 us, dvdd and en are up from the start
Vavdd avdd 0 pwl(0 0 100u {vdd})
Vdvdd dvdd 0 {vdd_lv}
Vrefsrc vrefsrc 0 1.024
Rrefsrc vrefsrc vref 10

Xdut avdd 0 dvdd 0 vref ramp_out en st0 st1 st2 st3 tr0 tr1 tr2 tr3 tr4 tr5 rst win cmpen cmp skiramp
Cload ramp_out 0 5p ; 64 column comparators

* CONTROLS: reset closed, start code 8
Ven en 0 {vdd_lv}
Vrst rst 0 {vdd_lv}
.param start_code=8 trim_code=24
.include benches/codes.inc
Vwin win 0 0
Vcmpen cmpen 0 0

.control
save v(ramp_out)
tran 20n 110u 0 50n uic
set wr_vecnames
set wr_singlescale
wrdata startup.dat v(ramp_out)
.endc
.end
