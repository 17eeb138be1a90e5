.subckt buffer avdd avss inp inn out ib en enb

* BIAS MIRROR
Xref ib ib avdd avdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; unit cell of 10 uA
Xtail tail ib avdd avdd sg13_hv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u ; 4 units for the tail, short L keeps headroom at 1.54 V in

* INPUT PAIR
* The n-well sits on the tail, which removes body effect at the top of the input range.
Xinn mirror inn tail tail sg13_hv_pmos w=96u l=1u ng=12 ad=18.24p as=20.64p pd=100.6u ps=117.2u ; wide for headroom and gm
Xinp first inp tail tail sg13_hv_pmos w=96u l=1u ng=12 ad=18.24p as=20.64p pd=100.6u ps=117.2u ; matched to the other half
Xloadd mirror mirror avss avss sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; low enough Vgs to keep the pair saturated at 0.32 V in
Xload first mirror avss avss sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; matched to the diode

* OUTPUT STAGE
Xdrive out first avss avss sg13_hv_nmos w=100u l=1u ng=10 ad=19p as=22p pd=103.8u ps=124.4u ; density of the load, gm for the second pole at 5 pF
Xsource out ib avdd avdd sg13_hv_pmos w=100u l=2u ng=10 ad=19p as=22p pd=103.8u ps=124.4u ; 10 units

* COMPENSATION
Xmiller zero out cap_cmim w=45u l=45u ; unity-gain frequency against the 5 pF pole, bottom plate on out
Xzero zero first avss rppd w=1u l=6u ; zero near the second pole

* POWER-DOWN
* The output is pulled to avss so that the columns see a defined level, and the mirror is pulled to
* the rail so that the output source cannot fight the pull-down from a floating gate.
Xoffout out enb avss avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 5 pF to avss in well under 1 us, 2 fF on the output
Xoffmirror ib en avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum switch

.ends buffer
