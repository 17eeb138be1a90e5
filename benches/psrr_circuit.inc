* RAIL REJECTION CIRCUIT: the macro ramping with both buffers on and the comparator off, held at mid-scale.
* Trim code 0 until the control loop of psrr.sp sets each code.
.include benches/dut.inc
.include benches/supplies.inc

Ven en 0 {vdd_lv}
Vhgen hgen 0 {vdd_lv}
.param start_code=8 trim_code=0
.include benches/codes.inc
Vrst rst 0 0
Vwin win 0 0
Vwinhg winhg 0 0
Vcmpen cmpen 0 0
Vcmpsel cmpsel 0 0

.include benches/holds.inc
