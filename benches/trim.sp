skiramp trim resistance at every code
.include benches/supplies.inc
.include benches/trimbench.inc

.control
.include benches/trimsweep.inc
.endc
.end
