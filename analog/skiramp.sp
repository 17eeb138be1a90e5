.subckt skiramp avdd avss dvdd dvss vref ramp_out en st0 st1 st2 st3 tr0 tr1 tr2 tr3 tr4 tr5 rst win cmpen cmp

* LEVEL SHIFTERS
Xlsen dvdd dvss avdd avss en enh enbh lshift
Xlss0 dvdd dvss avdd avss st0 s0 s0b lshift
Xlss1 dvdd dvss avdd avss st1 s1 s1b lshift
Xlss2 dvdd dvss avdd avss st2 s2 s2b lshift
Xlss3 dvdd dvss avdd avss st3 s3 s3b lshift
Xlst0 dvdd dvss avdd avss tr0 t0 t0b lshift
Xlst1 dvdd dvss avdd avss tr1 t1 t1b lshift
Xlst2 dvdd dvss avdd avss tr2 t2 t2b lshift
Xlst3 dvdd dvss avdd avss tr3 t3 t3b lshift
Xlst4 dvdd dvss avdd avss tr4 t4 t4b lshift
Xlst5 dvdd dvss avdd avss tr5 t5 t5b lshift
Xlsrst dvdd dvss avdd avss rst rsth rstbh lshift
Xlswin dvdd dvss avdd avss win winh winbh lshift
Xlscmp dvdd dvss avdd avss cmpen cmph cmpbh lshift

* ANALOG
Xbias avdd avss enh enbh ibota ibbuf ibcmp bias
Xdac vref avss s0 s0b s1 s1b s2 s2b s3 s3b winh winbh vs vlo vwin refdac
Xint avdd avss vs vlo x vint ibota t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b rsth rstbh integrator
Xbuf avdd avss vint ramp_out ramp_out ibbuf enh enbh buffer
Xcmp avdd avss dvdd dvss ramp_out vwin cmp ibcmp cmph cmpbh comparator

* estimated wire loads
Cwout ramp_out avss 100f ; output route to the macro edge
.ends skiramp
