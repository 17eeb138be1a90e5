skiramp cal start levels: vs and vint at every start code, each held for 1 us
.include setup.inc
.include benches/dut.inc
.include benches/supplies.inc

* CODES: trim code 24, as in cal_blocks.sp. The start code counts up from 0 by one every microsecond, from a
* binary counter of pulse sources. A DC sweep of the start code fell back to gmin stepping from scratch at
* every code (112 s at tt, every block extracted); this transient takes about 80 s.
Vtr0 tr0 0 0
Vtr1 tr1 0 0
Vtr2 tr2 0 0
Vtr3 tr3 0 {vdd_lv}
Vtr4 tr4 0 {vdd_lv}
Vtr5 tr5 0 0
Vst0 st0 0 pulse(0 {vdd_lv} 1u 150p 150p 0.99985u 2u)
Vst1 st1 0 pulse(0 {vdd_lv} 2u 150p 150p 1.99985u 4u)
Vst2 st2 0 pulse(0 {vdd_lv} 4u 150p 150p 3.99985u 8u)
Vst3 st3 0 pulse(0 {vdd_lv} 8u 150p 150p 7.99985u 16u)

* CONTROLS: the reset open, both buffers on, the comparator off
Ven en 0 {vdd_lv}
Vhgen hgen 0 {vdd_lv}
Vrst rst 0 0
Vwin win 0 0
Vwinhg winhg 0 0
Vcmpen cmpen 0 0
Vcmpsel cmpsel 0 0

.include benches/cal_holds.inc

.control
save v(xdut.vs) v(xdut.vint)
tran 10n 16u 0 20n
set wr_vecnames
set wr_singlescale
wrdata start.dat v(xdut.vs) v(xdut.vint)
.endc
.end
