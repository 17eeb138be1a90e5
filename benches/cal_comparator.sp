skiramp cal comparator data: trip levels at the window taps, two ramp rates and both directions
.include setup.inc
.include analog/periphery.sp
.include benches/supplies.inc
.include benches/routes.inc

* The macro without its integrator, so that a source can drive the buffers' input. The reset is closed,
* so hg follows it too.
Xper avdd 0 dvdd 0 vref vin ramp_out ramp_hg en hgen st0 st1 st2 st3 tr0 tr1 tr2 tr3 tr4 tr5 rst win winhg cmpen cmpsel cmp vs vlo ibota t0b t1b t2b t3b t4b t5b rsth rstbh periphery
Xroutes vin xper.hg vs vlo xper.vwin ibota xper.ibbuf xper.ibhg xper.ibcmp cmp ramp_out ramp_hg 0 routes
Cload ramp_out 0 5p ; 64 column comparators
Cloadhg ramp_hg 0 5p ; 64 column comparators of the high-gain conversion

* CONTROLS: start code 15, trim code 0; window tap 512 mV until 24 us, 1024 mV until 31.5 us, then 384 mV
Ven en 0 {vdd_lv}
Vhgen hgen 0 {vdd_lv}
Vcmpen cmpen 0 {vdd_lv}
Vcmpsel cmpsel 0 0
Vrst rst 0 {vdd_lv}
Vst0 st0 0 {vdd_lv}
Vst1 st1 0 {vdd_lv}
Vst2 st2 0 {vdd_lv}
Vst3 st3 0 {vdd_lv}
Vtr0 tr0 0 0
Vtr1 tr1 0 0
Vtr2 tr2 0 0
Vtr3 tr3 0 0
Vtr4 tr4 0 0
Vtr5 tr5 0 0
Vwin win 0 pwl(0 0 24u 0 24.00015u {vdd_lv} 31.5u {vdd_lv} 31.50015u 0)
Vwinhg winhg 0 pwl(0 0 31.5u 0 31.50015u {vdd_lv})

* BUFFER INPUT: up and down at 20 V/ms and up at 10 V/ms across 512 mV, then up at 20 V/ms across 1024 mV.
* Each ramp starts 44 mV or more below its tap, because the comparator's trip settles only after about
* 1.5 us of ramp (as it has in the search); a ramp from 22 mV below tripped 1.9 mV early.
Vin vin 0 pwl(0 0.46 3u 0.46 8u 0.56 8.5u 0.56 13.5u 0.46 14u 0.46 24u 0.56 24.1u 0.56 25u 0.98 26u 0.98 31u 1.08)

* With every block extracted, tt mismatch sample 3 found no operating point in the default 100
* iterations of each gmin step, so the deck goes straight to gmin stepping with 1000 of them.
.option noopiter itl1=1000

.control
save v(ramp_out) v(cmp) v(xper.vwin) v(dvdd)
* With a 10 ns step limit one mismatch sample stalled at the 1024 mV trip.
tran 5n 33u 0 5n
set wr_vecnames
set wr_singlescale
wrdata comparator.dat v(ramp_out) v(cmp) v(xper.vwin) v(dvdd)
.endc
.end
