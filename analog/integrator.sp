.subckt integrator avdd avss vs vlo x vint ib t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b rst rstb
Xamp avdd avss vs x vint ib ota
Xtrim x vlo avss t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b trimres
Xcint x vint intcap
Xreset x vint rst rstb avss rstsw

* estimated wire loads
Cwx x avss 20f ; x runs from the trim array end to the OTA gate beside Cint
Cwvint vint avss 60f ; vint crosses the core to the buffer
.ends integrator
