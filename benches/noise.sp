skiramp output noise at mid-scale
.include analog/integrator.sp
.include analog/skiramp.sp
.include benches/supplies.inc

Xdut avdd 0 dvdd 0 vref ramp_out en st0 st1 st2 st3 tr0 tr1 tr2 tr3 tr4 tr5 rst win cmpen cmp skiramp
Cload ramp_out 0 5p ; 64 column comparators

* CONTROLS: start code 8, trim code 24, ramping, comparator off
Ven en 0 {vdd_lv}
Vst0 st0 0 0
Vst1 st1 0 0
Vst2 st2 0 0
Vst3 st3 0 {vdd_lv}
Vtr0 tr0 0 0
Vtr1 tr1 0 0
Vtr2 tr2 0 0
Vtr3 tr3 0 {vdd_lv}
Vtr4 tr4 0 {vdd_lv}
Vtr5 tr5 0 0
Vrst rst 0 0
Vwin win 0 0
Vcmpen cmpen 0 0

* The ramp has no operating point, so an ideal 0.512 V in series with 1 GH holds Cint at mid-scale.
Vhold hold xdut.x 0.512
Lhold xdut.vint hold 1G

.control
alter @Vavdd[acmag] = 1
noise v(ramp_out) Vavdd dec 50 10k 1Meg
setplot noise2
let out_uvrms = onoise_total * 1e6
echo "out_uvrms = $&out_uvrms"
.endc
.end
