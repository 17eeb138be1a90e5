skiramp cal block data: Rtrim current per code, start levels, level terms, both buffers' errors and one ramp
.include setup.inc
.include benches/dut.inc
.include benches/supplies.inc

* CODES from two swept sources, one 1.2 V level per bit
Vtrim trim 0 24
Vstart start 0 15
Btr0 tr0 0 V={vdd_lv}*(floor(v(trim)+0.5)-2*floor((v(trim)+0.5)/2))
Btr1 tr1 0 V={vdd_lv}*(floor((v(trim)+0.5)/2)-2*floor((v(trim)+0.5)/4))
Btr2 tr2 0 V={vdd_lv}*(floor((v(trim)+0.5)/4)-2*floor((v(trim)+0.5)/8))
Btr3 tr3 0 V={vdd_lv}*(floor((v(trim)+0.5)/8)-2*floor((v(trim)+0.5)/16))
Btr4 tr4 0 V={vdd_lv}*(floor((v(trim)+0.5)/16)-2*floor((v(trim)+0.5)/32))
Btr5 tr5 0 V={vdd_lv}*floor((v(trim)+0.5)/32)
Bst0 st0 0 V={vdd_lv}*(floor(v(start)+0.5)-2*floor((v(start)+0.5)/2))
Bst1 st1 0 V={vdd_lv}*(floor((v(start)+0.5)/2)-2*floor((v(start)+0.5)/4))
Bst2 st2 0 V={vdd_lv}*(floor((v(start)+0.5)/4)-2*floor((v(start)+0.5)/8))
Bst3 st3 0 V={vdd_lv}*floor((v(start)+0.5)/8)

* CONTROLS: the reset is open in the sweeps, closed when the ramp's transient starts and released at 2 us
Ven en 0 {vdd_lv}
Vhgen hgen 0 {vdd_lv}
Vrst rst 0 dc 0 pwl(0 {vdd_lv} 2u {vdd_lv} 2.00015u 0)
Vwin win 0 0
Vwinhg winhg 0 0
Vcmpen cmpen 0 0
Vcmpsel cmpsel 0 0

* HOLD: the sweeps set vint - x with Vhold, whose current is the Rtrim current; the ramp opens the branch
Vhold hold xdut.x 0
Rhold xdut.vint hold 1m

* hg has no DC path with the reset open. The sweeps hold it from 0.25 to 0.84 V as vint goes from 0.3 to
* 1.6 V, which spans the second buffer's range, and the ramp opens this branch too.
Bhghold hghold 0 V=0.25 + 0.45 * (v(xdut.vint) - 0.3)
Rhghold xdut.xper.hg hghold 1m

.control
set wr_vecnames
set wr_singlescale

* Rtrim current per code at the start level
dc Vtrim 0 63 1
wrdata current.dat i(Vhold) v(xdut.vint)
destroy all

dc Vstart 0 15 1
wrdata start.dat v(xdut.vs) v(xdut.vint)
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
