skiramp INL of a 128-code partial ramp on both outputs
.include benches/dut.inc
.include benches/supplies.inc

* CONTROLS: the lowest start code gives the lowest output; release at 5 us
Ven en 0 {vdd_lv}
Vhgen hgen 0 {vdd_lv}
Vrst rst 0 pwl(0 {vdd_lv} 5u {vdd_lv} 5.00015u 0)
.param start_code=0 trim_code=24
.include benches/codes.inc
Vwin win 0 0
Vwinhg winhg 0 0
Vcmpen cmpen 0 0
Vcmpsel cmpsel 0 0

.control
save v(ramp_out) v(ramp_hg)
tran 5n 14u 0 10n
set wr_vecnames
set wr_singlescale
wrdata inl128.dat v(ramp_out) v(ramp_hg)
.endc
.end
