.subckt rstsw x vint rst rstb avss
Xswitch x rst vint avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.8 kohm on, resets 10 pF in a few tens of ns
* Half the main channel charge lands on x, so the dummy takes it back once rst has fallen.
Xdummy x rstb x avss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; half of the main switch
.ends rstsw
