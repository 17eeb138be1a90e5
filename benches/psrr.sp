skiramp rail rejection at 100 kHz over every trim code
.include analog/integrator.sp
.include analog/skiramp.sp
.include benches/supplies.inc

Xdut avdd 0 dvdd 0 vref ramp_out en st0 st1 st2 st3 tr0 tr1 tr2 tr3 tr4 tr5 rst win cmpen cmp skiramp
Cload ramp_out 0 5p ; 64 column comparators

* CONTROLS: ramping, comparator off
Ven en 0 {vdd_lv}
.param start_code=8 trim_code=0
.include benches/codes.inc
Vrst rst 0 0
Vwin win 0 0
Vcmpen cmpen 0 0

* mid-scale hold across Cint
Vhold hold xdut.x 0.512
Lhold xdut.vint hold 1G

.control
alter @Vavdd[acmag] = 1
let level = @Vdvdd[dc]
echo "code ripple" > psrr.dat
let code = 0
while code < 64
  .include benches/setcode.inc
  ac lin 1 100k 100k
  let ripple = mag(v(ramp_out))
  echo "$&code $&ripple" >> psrr.dat
  * every analysis keeps a plot, so the loop drops them to bound the memory
  destroy all
  let code = code + 1
end
.endc
.end
