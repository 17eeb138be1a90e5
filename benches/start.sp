skiramp start level after power-up and after a full ramp
.include analog/integrator.sp
.include analog/skiramp.sp
.include benches/supplies.inc

Xdut avdd 0 dvdd 0 vref ramp_out en st0 st1 st2 st3 tr0 tr1 tr2 tr3 tr4 tr5 rst win cmpen cmp skiramp
Cload ramp_out 0 5p ; 64 column comparators

* CONTROLS: the highest start code gives the longest return after a ramp
Ven en 0 pwl(0 0 1u 0 1.00015u {vdd_lv})
Vrst rst 0 pwl(0 {vdd_lv} 10u {vdd_lv} 10.00015u 0 61.2u 0 61.20015u {vdd_lv})
.param start_code=15 trim_code=24
.include benches/codes.inc
Vwin win 0 0
Vcmpen cmpen 0 0

.control
save v(ramp_out) v(xdut.vint) v(xdut.x)
tran 10n 72u 0 20n
set wr_vecnames
set wr_singlescale
wrdata start.dat v(ramp_out) v(xdut.vint) v(xdut.x)
.endc
.end
