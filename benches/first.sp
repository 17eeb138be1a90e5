skiramp first ramp after a search, the pins driven as the logic ends a search with ramp_run high
.include benches/dut.inc
.include benches/supplies.inc

* CONTROLS
* The logic ends a search by closing the reset and powering the comparator down on the clock after the
* last trial, and cal_busy falls 40 clocks later (80 after the check trial). With ramp_run high the
* reset opens on that clock. Two searches stand in for it, each with its last trial shortened:
* A, power-up with hg_en low and start code 15, one trial on ramp_out from 6.25 us, reset at 36 us and
* release at 38 us. B, a search started by cal_req at 45 us with hg_en high, the check trial on ramp_hg
* at start code 0 from 50.25 us, reset at 89.15 us with code 15 back and release at 93.15 us.
Ven en 0 pwl(0 0 1u 0 1.00015u {vdd_lv})
Vhgen hgen 0 pwl(0 0 45.05u 0 45.05015u {vdd_lv})
Vrst rst 0 pwl(0 {vdd_lv} 6.25u {vdd_lv} 6.25015u 0 36u 0 36.00015u {vdd_lv} 38u {vdd_lv} 38.00015u 0
+ 45u 0 45.00015u {vdd_lv} 50.25u {vdd_lv} 50.25015u 0 89.15u 0 89.15015u {vdd_lv} 93.15u {vdd_lv} 93.15015u 0)
Vcmpen cmpen 0 pwl(0 0 1.05u 0 1.05015u {vdd_lv} 36u {vdd_lv} 36.00015u 0 45.05u 0 45.05015u {vdd_lv}
+ 89.15u {vdd_lv} 89.15015u 0)
Vwin win 0 pwl(0 0 10.3u 0 10.30015u {vdd_lv} 36u {vdd_lv} 36.00015u 0)
Vwinhg winhg 0 pwl(0 0 45.05u 0 45.05015u {vdd_lv} 63.5u {vdd_lv} 63.50015u 0)
Vcmpsel cmpsel 0 pwl(0 0 45.05u 0 45.05015u {vdd_lv} 89.15u {vdd_lv} 89.15015u 0)
Vst0 st0 0 pwl(0 {vdd_lv} 45.05u {vdd_lv} 45.05015u 0 89.15u 0 89.15015u {vdd_lv})
Vst1 st1 0 pwl(0 {vdd_lv} 45.05u {vdd_lv} 45.05015u 0 89.15u 0 89.15015u {vdd_lv})
Vst2 st2 0 pwl(0 {vdd_lv} 45.05u {vdd_lv} 45.05015u 0 89.15u 0 89.15015u {vdd_lv})
Vst3 st3 0 pwl(0 {vdd_lv} 45.05u {vdd_lv} 45.05015u 0 89.15u 0 89.15015u {vdd_lv})

* TRIM CODE 24
Vtr0 tr0 0 0
Vtr1 tr1 0 0
Vtr2 tr2 0 0
Vtr3 tr3 0 {vdd_lv}
Vtr4 tr4 0 {vdd_lv}
Vtr5 tr5 0 0

* A buffer whose output floats leaves the initial operating point to gmin stepping, so the deck goes
* straight to it.
.option noopiter

* On the default solver the run at ff_hot stopped with a time step too small at 62.4 us, in the check
* trial; KLU passes there and gives the same figures at tt.
.options klu

.control
save v(ramp_out) v(ramp_hg) v(xdut.x) v(xdut.vs)
tran 10n 100.2u 0 20n
set wr_vecnames
set wr_singlescale
wrdata first.dat v(ramp_out) v(ramp_hg) v(xdut.x) v(xdut.vs)
.endc
.end
