skiramp rail rejection of both ramps at 100 kHz over every trim code
.include benches/dut.inc
.include benches/supplies.inc

* CONTROLS: ramping, both buffers on, comparator off
Ven en 0 {vdd_lv}
Vhgen hgen 0 {vdd_lv}
.param start_code=8 trim_code=0
.include benches/codes.inc
Vrst rst 0 0
Vwin win 0 0
Vwinhg winhg 0 0
Vcmpen cmpen 0 0
Vcmpsel cmpsel 0 0

.include benches/holds.inc

* Every code's operating point fails the direct Newton start and needs gmin stepping, so the deck goes
* straight to it (about a fifth less time).
.option noopiter

.control
alter @Vavdd[acmag] = 1
let level = @Vdvdd[dc]
echo "code ripple ripple_hg" > psrr.dat
let code = 0
while code < 64
  .include benches/setcode.inc
  ac lin 1 100k 100k
  let ripple = mag(v(ramp_out))
  let ripple_hg = mag(v(ramp_hg))
  echo "$&code $&ripple $&ripple_hg" >> psrr.dat
  * every analysis keeps a plot, so the loop drops them to bound the memory
  destroy all
  let code = code + 1
end
.endc
.end
