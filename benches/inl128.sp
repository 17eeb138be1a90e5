skiramp INL of a 128-code partial ramp
.include analog/integrator.sp
.include analog/skiramp.sp
.include benches/supplies.inc

Xdut avdd 0 dvdd 0 vref ramp_out en st0 st1 st2 st3 tr0 tr1 tr2 tr3 tr4 tr5 rst win cmpen cmp skiramp
Cload ramp_out 0 5p ; 64 column comparators

* CONTROLS: the lowest start code gives the lowest output; release at 5 us
Ven en 0 {vdd_lv}
Vrst rst 0 pwl(0 {vdd_lv} 5u {vdd_lv} 5.00015u 0)
.param start_code=0 trim_code=24
.include benches/codes.inc
Vwin win 0 0
Vcmpen cmpen 0 0

.control
save v(ramp_out)
tran 5n 14u 0 10n
set wr_vecnames
set wr_singlescale
wrdata inl128.dat v(ramp_out)
.endc
.end
