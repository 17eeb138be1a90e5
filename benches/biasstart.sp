skiramp bias start-up into the OTA's mirror from an avdd ramp

* SUPPLY: avdd rises from 0 over 100 us; en (the level shifter's output) and hgen follow it
Vavdd avdd 0 pwl(0 0 100u {vdd})
Xbias avdd 0 avdd 0 avdd ib_ota ib_buf ib_hg ib_cmp bias

* LOAD: the OTA's bias mirror, its tail and output source drained to ground, behind the line across the macro
Vsense mirror ib_ota 0
Cline ib_ota 0 100f
Xref mirror mirror avdd avdd sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xtail 0 mirror avdd avdd sg13_hv_pmos w=28u l=4u ng=7 ad=5.92p as=5.92p pd=34.96u ps=34.96u
Xsource 0 mirror avdd avdd sg13_hv_pmos w=32u l=4u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u

* The other lines are tied to avdd, which keeps their mirrors in saturation.
Vbuf ib_buf avdd 0
Vhg ib_hg avdd 0
Vcmp ib_cmp avdd 0

.control
save i(Vsense)
tran 20n 120u 0 20n uic
set wr_vecnames
set wr_singlescale
wrdata biasstart.dat i(Vsense)
.endc
.end
