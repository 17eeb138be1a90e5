.subckt periphery avdd avss dvdd dvss vref vint ramp_out ramp_hg en hgen st0 st1 st2 st3 tr0 tr1 tr2 tr3 tr4 tr5 rst win winhg cmpen cmpsel cmp vs vlo ibota t0b t1b t2b t3b t4b t5b rsth rstbh

* LEVEL SHIFTERS
Xlsen dvdd dvss avdd avss en enh enbh lshift
Xlshg dvdd dvss avdd avss hgen hgh hgbh lshift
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
Xlswinhg dvdd dvss avdd avss winhg winhgh winhgbh lshift
Xlscmp dvdd dvss avdd avss cmpen cmph cmpbh lshift
Xlssel dvdd dvss avdd avss cmpsel selh selbh lshift

* ANALOG
Xbias avdd avss enh enbh hgh ibota ibbuf ibhg ibcmp bias
Xdac vref avss s0 s0b s1 s1b s2 s2b s3 s3b winh winbh winhgh winhgbh vs vlo vwin refdac
Xdiv vint vs hg rsth rstbh avss hgdiv
Xbuf avdd avss vint ramp_out ramp_out ibbuf enh enbh buffer
Xbufhg avdd avss hg ramp_hg ramp_hg ibhg hgh hgbh buffer
Xcmp avdd avss dvdd dvss ramp_out ramp_hg vwin cmp ibcmp cmph cmpbh selh selbh comparator

.ends periphery
