skiramp start levels of both ramps after power-up, a full ramp, hgen rising and the check trial
.include benches/dut.inc
.include benches/supplies.inc

* CONTROLS
* Power-up at 1 us, then with start code 15 ramp A from 10 us for 1024 clocks. hgen falls and rises
* again in the next reset. Code 0 from 68 us and ramp B from 70 us for 768 clocks stand in for the
* check trial, whose end returns code 15 with the reset closing at 108.4 us.
Ven en 0 pwl(0 0 1u 0 1.00015u {vdd_lv})
Vhgen hgen 0 pwl(0 0 1u 0 1.00015u {vdd_lv} 63.5u {vdd_lv} 63.50015u 0 65u 0 65.00015u {vdd_lv})
Vrst rst 0 pwl(0 {vdd_lv} 10u {vdd_lv} 10.00015u 0 61.2u 0 61.20015u {vdd_lv} 70u {vdd_lv} 70.00015u 0 108.4u 0 108.40015u {vdd_lv})
Vst0 st0 0 pwl(0 {vdd_lv} 68u {vdd_lv} 68.00015u 0 108.4u 0 108.40015u {vdd_lv})
Vst1 st1 0 pwl(0 {vdd_lv} 68u {vdd_lv} 68.00015u 0 108.4u 0 108.40015u {vdd_lv})
Vst2 st2 0 pwl(0 {vdd_lv} 68u {vdd_lv} 68.00015u 0 108.4u 0 108.40015u {vdd_lv})
Vst3 st3 0 pwl(0 {vdd_lv} 68u {vdd_lv} 68.00015u 0 108.4u 0 108.40015u {vdd_lv})

* TRIM CODE 24
Vtr0 tr0 0 0
Vtr1 tr1 0 0
Vtr2 tr2 0 0
Vtr3 tr3 0 {vdd_lv}
Vtr4 tr4 0 {vdd_lv}
Vtr5 tr5 0 0
Vwin win 0 0
Vwinhg winhg 0 0
Vcmpen cmpen 0 0
Vcmpsel cmpsel 0 0

* A buffer whose output floats leaves the initial operating point to gmin stepping, so the deck goes
* straight to it.
.option noopiter

.control
save v(ramp_out) v(ramp_hg) v(xdut.vint) v(xdut.x) v(xdut.xper.hg)
tran 10n 113u 0 20n
set wr_vecnames
set wr_singlescale
wrdata start.dat v(ramp_out) v(ramp_hg) v(xdut.vint) v(xdut.x) v(xdut.xper.hg)
.endc
.end
