skiramp loop gain of the integrator OTA and both output buffers
.include benches/supplies.inc
.include benches/routes.inc

* The macro is wired here from its blocks, because each loop is opened by a series probe (Tian).

* CONTROLS: start code 8, trim code 24, ramping, both buffers on, comparator off
Xlsen dvdd 0 avdd 0 dvdd enh enbh lshift
Xlshg dvdd 0 avdd 0 dvdd hgh hgbh lshift
Xlss0 dvdd 0 avdd 0 0 s0 s0b lshift
Xlss1 dvdd 0 avdd 0 0 s1 s1b lshift
Xlss2 dvdd 0 avdd 0 0 s2 s2b lshift
Xlss3 dvdd 0 avdd 0 dvdd s3 s3b lshift
Xlst0 dvdd 0 avdd 0 0 t0 t0b lshift
Xlst1 dvdd 0 avdd 0 0 t1 t1b lshift
Xlst2 dvdd 0 avdd 0 0 t2 t2b lshift
Xlst3 dvdd 0 avdd 0 dvdd t3 t3b lshift
Xlst4 dvdd 0 avdd 0 dvdd t4 t4b lshift
Xlst5 dvdd 0 avdd 0 0 t5 t5b lshift
Xlsrst dvdd 0 avdd 0 0 rsth rstbh lshift
Xlswin dvdd 0 avdd 0 0 winh winbh lshift
Xlswinhg dvdd 0 avdd 0 0 winhgh winhgbh lshift
Xlscmp dvdd 0 avdd 0 0 cmph cmpbh lshift
Xlssel dvdd 0 avdd 0 0 selh selbh lshift

* ANALOG
Xbias avdd 0 enh enbh hgh ibota ibbuf ibhg ibcmp bias
Xdac vref 0 s0 s0b s1 s1b s2 s2b s3 s3b winh winbh winhgh winhgbh vs vlo vwin refdac
Xcore avdd 0 vs vlo x otaout vint ibota t0b t1b t2b t3b t4b t5b rsth rstbh core
Xdiv vint vs hg rsth rstbh 0 hgdiv
Xbuf avdd 0 vint bufout bufdrive ibbuf enh enbh buffer
Xbufhg avdd 0 hg hgout hgdrive ibhg hgh hgbh buffer
Xcmp avdd 0 dvdd 0 bufout hgout vwin cmp ibcmp cmph cmpbh selh selbh comparator
Xroutes vint hg vs vlo vwin ibota ibbuf ibhg ibcmp cmp bufout hgout 0 routes
Cload bufout 0 5p
Cloadhg hgout 0 5p

* LOOP PROBES: voltage in series from drive to load, current into the drive node
* Each loop opens at an amplifier output, where the load takes enough current for the current run.
Vprobeota vint otaout dc 0 ac 0
Iprobeota 0 otaout dc 0 ac 0
Vprobebuf bufout bufdrive dc 0 ac 0
Iprobebuf 0 bufdrive dc 0 ac 0
Vprobehg hgout hgdrive dc 0 ac 0
Iprobehg 0 hgdrive dc 0 ac 0

* MID-SCALE HOLDS
* Cint through 1 GH at 0.512 V, and hg, which has no DC path with the reset open, at vs + (vint - vs) / 4
Vhold hold x 0.512
Lhold vint hold 1G
Bhghold hghold 0 V=v(vs) + 0.25 * (v(vint) - v(vs))
Lhghold hg hghold 1G

.control
set wr_vecnames
set wr_singlescale

alter @Vprobeota[acmag] = 1
ac dec 40 100 1G
let drive_re = real(v(otaout))
let drive_im = imag(v(otaout))
let load_re = real(v(vint))
let load_im = imag(v(vint))
wrdata ota_voltage.dat drive_re drive_im load_re load_im
alter @Vprobeota[acmag] = 0

alter @Iprobeota[acmag] = 1
ac dec 40 100 1G
let current_re = -real(i(Vprobeota))
let current_im = -imag(i(Vprobeota))
wrdata ota_current.dat current_re current_im
alter @Iprobeota[acmag] = 0

alter @Vprobebuf[acmag] = 1
ac dec 40 100 1G
let drive_re = real(v(bufdrive))
let drive_im = imag(v(bufdrive))
let load_re = real(v(bufout))
let load_im = imag(v(bufout))
wrdata buffer_voltage.dat drive_re drive_im load_re load_im
alter @Vprobebuf[acmag] = 0

alter @Iprobebuf[acmag] = 1
ac dec 40 100 1G
let current_re = -real(i(Vprobebuf))
let current_im = -imag(i(Vprobebuf))
wrdata buffer_current.dat current_re current_im
alter @Iprobebuf[acmag] = 0

alter @Vprobehg[acmag] = 1
ac dec 40 100 1G
let drive_re = real(v(hgdrive))
let drive_im = imag(v(hgdrive))
let load_re = real(v(hgout))
let load_im = imag(v(hgout))
wrdata buffer_hg_voltage.dat drive_re drive_im load_re load_im
alter @Vprobehg[acmag] = 0

alter @Iprobehg[acmag] = 1
ac dec 40 100 1G
let current_re = -real(i(Vprobehg))
let current_im = -imag(i(Vprobehg))
wrdata buffer_hg_current.dat current_re current_im
.endc
.end
