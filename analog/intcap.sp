.subckt intcap top bot
Xcap1 top bot cap_cmim w=40.73u l=40.73u ; 2.49 pF, with 22 fF of extracted wiring between x and vint the total is 10.0 pF
Xcap2 top bot cap_cmim w=40.73u l=40.73u ; 2.49 pF, with 22 fF of extracted wiring between x and vint the total is 10.0 pF
Xcap3 top bot cap_cmim w=40.73u l=40.73u ; 2.49 pF, with 22 fF of extracted wiring between x and vint the total is 10.0 pF
Xcap4 top bot cap_cmim w=40.73u l=40.73u ; 2.49 pF, with 22 fF of extracted wiring between x and vint the total is 10.0 pF
.ends intcap
