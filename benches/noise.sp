skiramp output noise at mid-scale
.include analog/integrator.sp
.include analog/skiramp.sp
.include benches/supplies.inc

Xdut avdd 0 dvdd 0 vref ramp_out en st0 st1 st2 st3 tr0 tr1 tr2 tr3 tr4 tr5 rst win cmpen cmp skiramp
Cload ramp_out 0 5p ; 64 column comparators

* CONTROLS: ramping, comparator off
Ven en 0 {vdd_lv}
.param start_code=8 trim_code=24
.include benches/codes.inc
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
set wr_vecnames
wrdata noise.dat noise1.onoise_spectrum
.endc
.end
