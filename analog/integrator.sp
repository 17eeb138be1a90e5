.subckt integrator avdd avss vs vlo x vint ib t0b t1b t2b t3b t4b t5b rst rstb
Xcore avdd avss vs vlo x vint vint ib t0b t1b t2b t3b t4b t5b rst rstb core
.ends integrator
