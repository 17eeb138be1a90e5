skiramp window of the extracted reference string
.include benches/supplies.inc

* The string alone from the 10 ohm reference, start code 8, with the comparator's input device on vwin.
* The selector takes the 1024 mV top until 2 us, the 512 mV tap until 4 us and the 384 mV tap after.
Xdac vref 0 s0 s0b s1 s1b s2 s2b s3 s3b win winb winhg winhgb vs vlo vwin refdac
XMinn right vwin tail tail sg13_hv_pmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u ; the comparator's XMinn
Vtail tail 0 2.0
Vright right 0 0.6

* START CODE 8
Vs0 s0 0 0
Vs0b s0b 0 {vdd}
Vs1 s1 0 0
Vs1b s1b 0 {vdd}
Vs2 s2 0 0
Vs2b s2b 0 {vdd}
Vs3 s3 0 {vdd}
Vs3b s3b 0 0

* WINDOW SELECT
Vwin win 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Vwinb winb 0 pwl(0 0 2u 0 2.01u {vdd})
Vwinhg winhg 0 pwl(0 0 4u 0 4.01u {vdd})
Vwinhgb winhgb 0 pwl(0 {vdd} 4u {vdd} 4.01u 0)

.control
set wr_vecnames
set wr_singlescale
tran 5n 6u
wrdata refdacwindow.dat v(vwin) v(vref)
.endc
.end
