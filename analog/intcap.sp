.subckt intcap top bot
Xcap1 top bot cap_cmim w=40.77u l=40.77u ; 2.5 pF, a quarter of Cint
Xcap2 top bot cap_cmim w=40.77u l=40.77u ; 2.5 pF, a quarter of Cint
Xcap3 top bot cap_cmim w=40.77u l=40.77u ; 2.5 pF, a quarter of Cint
Xcap4 top bot cap_cmim w=40.77u l=40.77u ; 2.5 pF, a quarter of Cint
.ends intcap
