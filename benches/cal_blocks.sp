skiramp cal block data: Rtrim current per code, level terms, both buffers' errors and one ramp
.include setup.inc
.include benches/dut.inc
.include benches/supplies.inc

* CODES: the trim code from a swept source, one 1.2 V level per bit; start code 15 (the start levels come
* from cal_start.sp)
Vtrim trim 0 24
Btr0 tr0 0 V={vdd_lv}*(floor(v(trim)+0.5)-2*floor((v(trim)+0.5)/2))
Btr1 tr1 0 V={vdd_lv}*(floor((v(trim)+0.5)/2)-2*floor((v(trim)+0.5)/4))
Btr2 tr2 0 V={vdd_lv}*(floor((v(trim)+0.5)/4)-2*floor((v(trim)+0.5)/8))
Btr3 tr3 0 V={vdd_lv}*(floor((v(trim)+0.5)/8)-2*floor((v(trim)+0.5)/16))
Btr4 tr4 0 V={vdd_lv}*(floor((v(trim)+0.5)/16)-2*floor((v(trim)+0.5)/32))
Btr5 tr5 0 V={vdd_lv}*floor((v(trim)+0.5)/32)
Vst0 st0 0 {vdd_lv}
Vst1 st1 0 {vdd_lv}
Vst2 st2 0 {vdd_lv}
Vst3 st3 0 {vdd_lv}

* CONTROLS: the reset is open in the sweeps, closed when the ramp's transient starts and released at 2 us
Ven en 0 {vdd_lv}
Vhgen hgen 0 {vdd_lv}
Vrst rst 0 dc 0 pwl(0 {vdd_lv} 2u {vdd_lv} 2.00015u 0)
Vwin win 0 0
Vwinhg winhg 0 0
Vcmpen cmpen 0 0
Vcmpsel cmpsel 0 0

* HOLDS, which the ramp opens
.include benches/cal_holds.inc

.control
set wr_vecnames
set wr_singlescale

* Rtrim current per code at the start level
dc Vtrim 0 63 1
wrdata current.dat i(Vhold) v(xdut.vint)
destroy all

* current and buffer error over the output range
dc Vhold -0.14 1.16 0.01
wrdata level.dat i(Vhold) v(xdut.vint) v(ramp_out) v(xdut.xper.hg) v(ramp_hg)
destroy all

alter Rhold = 1e15
alter Rhghold = 1e15
save v(xdut.vint) v(xdut.xper.hg)
tran 10n 11u 0 20n
wrdata ramp.dat v(xdut.vint) v(xdut.xper.hg)
.endc
.end
