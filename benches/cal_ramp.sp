skiramp cal ramp: 2 us and 1024 clocks of both ramps at the searched code
.include setup.inc
.include benches/dut.inc
.include benches/supplies.inc

* CONTROLS: codes from code.inc, written after the search; release at 3 us
.include code.inc
.include benches/codes.inc
Ven en 0 {vdd_lv}
Vhgen hgen 0 {vdd_lv}
Vrst rst 0 pwl(0 {vdd_lv} 3u {vdd_lv} 3.00015u 0)
Vwin win 0 0
Vwinhg winhg 0 0
Vcmpen cmpen 0 0
Vcmpsel cmpsel 0 0

.control
save v(ramp_out) v(ramp_hg)
tran 10n 56.5u 0 20n
set wr_vecnames
set wr_singlescale
wrdata ramp1024.dat v(ramp_out) v(ramp_hg)
.endc
.end
