skiramp cal ramp: 2 us and 1024 clocks at the searched code
.include setup.inc
.include analog/integrator.sp
.include analog/skiramp.sp
.include benches/supplies.inc

Xdut avdd 0 dvdd 0 vref ramp_out en st0 st1 st2 st3 tr0 tr1 tr2 tr3 tr4 tr5 rst win cmpen cmp skiramp
Cload ramp_out 0 5p ; 64 column comparators

* CONTROLS: codes from code.inc, written after the search; release at 3 us
.include code.inc
.include benches/codes.inc
Ven en 0 {vdd_lv}
Vrst rst 0 pwl(0 {vdd_lv} 3u {vdd_lv} 3.00015u 0)
Vwin win 0 0
Vcmpen cmpen 0 0

.control
save v(ramp_out)
tran 10n 56.5u 0 20n
set wr_vecnames
set wr_singlescale
wrdata ramp1024.dat v(ramp_out)
.endc
.end
