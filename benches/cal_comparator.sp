skiramp cal comparator data: trip levels at both window taps, two ramp rates and both directions
.include setup.inc
.include benches/supplies.inc

* The comparator with its own bias, string and level shifters, fed by the output buffer as in the macro.
* ib_ota is left open: it is the drain of one NMOS output of the bias and carries no current into the core.
Xlsen dvdd 0 avdd 0 en enh enbh lshift
Xlss0 dvdd 0 avdd 0 st0 s0 s0b lshift
Xlss1 dvdd 0 avdd 0 st1 s1 s1b lshift
Xlss2 dvdd 0 avdd 0 st2 s2 s2b lshift
Xlss3 dvdd 0 avdd 0 st3 s3 s3b lshift
Xlswin dvdd 0 avdd 0 win winh winbh lshift
Xlscmp dvdd 0 avdd 0 cmpen cmph cmpbh lshift
Xbias avdd 0 enh enbh ibota ibbuf ibcmp bias
Xdac vref 0 s0 s0b s1 s1b s2 s2b s3 s3b winh winbh vs vlo vwin refdac
Xbuf avdd 0 vin ramp_out ramp_out ibbuf enh enbh buffer
Xcmp avdd 0 dvdd 0 ramp_out vwin cmp ibcmp cmph cmpbh comparator
Cwout ramp_out 0 100f ; output route to the macro edge
Cload ramp_out 0 5p ; 64 column comparators

* CONTROLS: start code 15; window tap 512 mV until 24 us, then 1024 mV
Ven en 0 {vdd_lv}
Vcmpen cmpen 0 {vdd_lv}
Vst0 st0 0 {vdd_lv}
Vst1 st1 0 {vdd_lv}
Vst2 st2 0 {vdd_lv}
Vst3 st3 0 {vdd_lv}
Vwin win 0 pwl(0 0 24u 0 24.00015u {vdd_lv})

* BUFFER INPUT: up and down at 20 V/ms and up at 10 V/ms across 512 mV, then up at 20 V/ms across 1024 mV.
* Each ramp starts 44 mV or more below its tap, because the comparator's trip settles only after about
* 1.5 us of ramp (as it has in the search); a ramp from 22 mV below tripped 1.9 mV early.
Vin vin 0 pwl(0 0.46 3u 0.46 8u 0.56 8.5u 0.56 13.5u 0.46 14u 0.46 24u 0.56 24.1u 0.56 25u 0.98 26u 0.98 31u 1.08)

.control
save v(ramp_out) v(cmp) v(vwin) v(dvdd)
* With a 10 ns step limit one mismatch sample stalled at the 1024 mV trip.
tran 5n 31.5u 0 5n
set wr_vecnames
set wr_singlescale
wrdata comparator.dat v(ramp_out) v(cmp) v(vwin) v(dvdd)
.endc
.end
