.subckt skiramp avdd avss dvdd dvss vref ramp_out ramp_hg en hgen st0 st1 st2 st3 tr0 tr1 tr2 tr3 tr4 tr5 rst win winhg cmpen cmpsel cmp
Xper avdd avss dvdd dvss vref vint ramp_out ramp_hg en hgen st0 st1 st2 st3 tr0 tr1 tr2 tr3 tr4 tr5 rst win winhg cmpen cmpsel cmp vs vlo ibota t0b t1b t2b t3b t4b t5b rsth rstbh periphery
Xint avdd avss vs vlo x vint ibota t0b t1b t2b t3b t4b t5b rsth rstbh integrator
.ends skiramp
