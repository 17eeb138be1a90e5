skiramp divider gain from a ramp of vint with the reset path open
.include benches/supplies.inc
.include analog/lshift.sp
.include analog/buffer.sp
.include analog/hgdiv.sp

* CONTROLS
* The reset path holds hg at vs until 2 us; vint ramps at 20 V/ms from 3 us for 1024 clocks.
Vrst rst 0 pwl(0 {vdd_lv} 2u {vdd_lv} 2.00015u 0)
Vhgen hgen 0 {vdd_lv}
Xlsrst dvdd 0 avdd 0 rst rsth rstbh lshift
Xlshg dvdd 0 avdd 0 hgen hgh hgbh lshift

* VINT AND THE START WIPER
Vdrive drive 0 pwl(0 0.384 3u 0.384 54.2u 1.408)
Rdrive drive vint 100
Vwiper wiper 0 0.384
Rwiper wiper vs 11k

* DIVIDER AND ITS LOAD
Xdiv vint vs hg rsth rstbh 0 hgdiv
Cwire_hg hg 0 20f ; route to the second buffer, between avss shields
Xbufhg avdd 0 hg hgout hgout ibhg hgh hgbh buffer
Iibhg ibhg 0 10u
Cwout hgout 0 100f
Cload hgout 0 5p

.control
set num_threads=1
save v(vint) v(hg)
tran 20n 54u 0 50n
set wr_vecnames
set wr_singlescale
wrdata hgdiv_ratio.dat v(vint) v(hg)
.endc
.end
