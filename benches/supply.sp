skiramp rail current over a ramp cycle
.include analog/integrator.sp
.include analog/skiramp.sp
.include benches/supplies.inc

Xdut avdd 0 dvdd 0 vref ramp_out en st0 st1 st2 st3 tr0 tr1 tr2 tr3 tr4 tr5 rst win cmpen cmp skiramp
Cload ramp_out 0 5p ; 64 column comparators

* CONTROLS: powered down until 5 us, a 1024-clock ramp from 10 us, then reset to the end of a 60 us line
Ven en 0 pwl(0 0 5u 0 5.00015u {vdd_lv})
Vrst rst 0 pwl(0 {vdd_lv} 10u {vdd_lv} 10.00015u 0 61.2u 0 61.20015u {vdd_lv})
.param start_code=8 trim_code=24
.include benches/codes.inc
Vwin win 0 0
Vcmpen cmpen 0 0

.control
save i(Vavdd)
tran 10n 70u 0 20n
let idd = -i(Vavdd)
set wr_vecnames
set wr_singlescale
wrdata supply.dat idd
.endc
.end
