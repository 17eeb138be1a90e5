* MACRO, BOTH RAMPS LOADED
.include analog/integrator.sp
.include analog/periphery.sp
.include analog/skiramp.sp
.include benches/routes.inc
Xdut avdd 0 dvdd 0 vref ramp_out ramp_hg en hgen st0 st1 st2 st3 tr0 tr1 tr2 tr3 tr4 tr5 rst win winhg cmpen cmpsel cmp skiramp
Xroutes xdut.vint xdut.xper.hg xdut.vs xdut.vlo xdut.xper.vwin xdut.ibota xdut.xper.ibbuf xdut.xper.ibhg
+ xdut.xper.ibcmp cmp ramp_out ramp_hg 0 routes
Cload ramp_out 0 5p ; 64 column comparators
Cloadhg ramp_hg 0 5p ; 64 column comparators of the high-gain conversion
