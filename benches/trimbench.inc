* The array alone between forced x and vlo levels, with its own level shifters.
.subckt trimbench avdd dvdd x vlo tr0 tr1 tr2 tr3 tr4 tr5
Xls0 dvdd 0 avdd 0 tr0 t0 t0b lshift
Xls1 dvdd 0 avdd 0 tr1 t1 t1b lshift
Xls2 dvdd 0 avdd 0 tr2 t2 t2b lshift
Xls3 dvdd 0 avdd 0 tr3 t3 t3b lshift
Xls4 dvdd 0 avdd 0 tr4 t4 t4b lshift
Xls5 dvdd 0 avdd 0 tr5 t5 t5b lshift
Xtrim x vlo 0 t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b trimres
.ends trimbench

Vx x 0 0.384
Vlo vlo 0 0.128
Xarray avdd dvdd x vlo tr0 tr1 tr2 tr3 tr4 tr5 trimbench
Vtr0 tr0 0 0
Vtr1 tr1 0 0
Vtr2 tr2 0 0
Vtr3 tr3 0 0
Vtr4 tr4 0 0
Vtr5 tr5 0 0
