skiramp rail current over a ramp cycle with both ramps and with ramp_hg off
.include benches/dut.inc
.include benches/supplies.inc

* CONTROLS: powered down until 5 us, then two 60 us lines of a 1024-clock ramp and its reset, the
* first with both ramps running (10 to 70 us), the second with hgen low from its start (70 to 130 us)
Ven en 0 pwl(0 0 5u 0 5.00015u {vdd_lv})
Vhgen hgen 0 pwl(0 0 5u 0 5.00015u {vdd_lv} 70u {vdd_lv} 70.00015u 0)
Vrst rst 0 pwl(0 {vdd_lv} 10u {vdd_lv} 10.00015u 0 61.2u 0 61.20015u {vdd_lv} 72u {vdd_lv} 72.00015u 0 123.2u 0 123.20015u {vdd_lv})
.param start_code=8 trim_code=24
.include benches/codes.inc
Vwin win 0 0
Vwinhg winhg 0 0
Vcmpen cmpen 0 0
Vcmpsel cmpsel 0 0

.control
save i(Vavdd)
tran 10n 130u 0 20n
let idd = -i(Vavdd)
set wr_vecnames
set wr_singlescale
wrdata supply.dat idd
.endc
.end
