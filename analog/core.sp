.subckt core avdd avss vs vlo x ota_out vint ib t0b t1b t2b t3b t4b t5b rst rstb
* ota_out and vint are joined in the level above, so that the stability bench can open the loop between them.
Xamp avdd avss vs x ota_out ib ota
Xtrim x vlo avss t0b t1b t2b t3b t4b t5b trimres
Xcint x vint intcap
Xreset x vint rst rstb avss rstsw
.ends core
