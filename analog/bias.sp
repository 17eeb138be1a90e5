.subckt bias avdd avss en enb hgen ib_ota ib_buf ib_hg ib_cmp

* CORE
Xpdiode vbp vbp avdd avdd sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; long L against rail coupling
Xpmirror vbn vbp avdd avdd sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; matched to the diode
Xndiode vbn vbn avss avss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit NMOS, long L for mirror accuracy
Xnwide vbp vbn degen avss sg13_hv_nmos w=16u l=4u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; 4 units, sets the gm ratio
Xset0 degen rmid1 avss rppd w=1u l=27.7u ; sets the core current
Xset1 rmid1 rmid2 avss rppd w=1u l=27.7u ; sets the core current
Xset2 rmid2 rmid3 avss rppd w=1u l=27.7u ; sets the core current
Xset3 rmid3 avss avss rppd w=1u l=27.7u ; sets the core current

* OUTPUTS
Xota ib_ota vbn avss avss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 1 unit
Xbuf ib_buf vbn avss avss sg13_hv_nmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; 2 units
Xcmp ib_cmp vbn avss avss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 1 unit
Xhg hg_tail vbn avss avss sg13_hv_nmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; 2 units, as for the first buffer
* The second buffer's off switch ties its bias line to avdd, so its branch opens here while hgen is low.
Xhg_on ib_hg hgen hg_tail avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series switch, a few mV at 10 uA

* START-UP
* kick pulls vbp down into vbn while the core carries no current, and is held off once vbn rises.
* The pull-up is drawn as three devices of 20u in series, which behave as one of 60u.
Xpull1 pull1 enb avdd avdd sg13_hv_pmos w=0.3u l=20u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; very weak pull-up, a fraction of a uA once running
Xpull2 pull2 enb pull1 avdd sg13_hv_pmos w=0.3u l=20u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xpull3 kick enb pull2 avdd sg13_hv_pmos w=0.3u l=20u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xsense kick vbn avss avss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; overrides the pull-up once the core runs
Xstart vbp kick vbn avss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum size, off in normal operation

* POWER-DOWN
Xoffp vbp en avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum L switch
Xoffn vbn enb avss avss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum L switch
Xoffkick kick enb avss avss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum L switch

.ends bias
