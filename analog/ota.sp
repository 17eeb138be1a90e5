.subckt ota avdd avss inp inn out ib

* BIAS MIRROR
Xref ib ib avdd avdd sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit cell of 5 uA, long L for mirror accuracy
Xtail tail ib avdd avdd sg13_hv_pmos w=28u l=4u ng=7 ad=5.92p as=5.92p pd=34.96u ps=34.96u ; 7 units for the tail

* INPUT PAIR
* The n-well sits on the tail so that gate-to-well capacitance does not couple avdd into the inputs.
Xinn mirror inn tail tail sg13_hv_pmos w=96u l=2u ng=12 ad=18.24p as=20.64p pd=100.6u ps=117.2u ; wide for gm and low white noise
Xinp first inp tail tail sg13_hv_pmos w=96u l=2u ng=12 ad=18.24p as=20.64p pd=100.6u ps=117.2u ; matched to the other half
Xloadd mirror mirror avss avss sg13_hv_nmos w=24u l=3u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u ; low enough Vgs to keep the pair saturated at 0.32 V in
Xload first mirror avss avss sg13_hv_nmos w=24u l=3u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u ; matched to the diode

* OUTPUT STAGE
Xdrive out first avss avss sg13_hv_nmos w=64u l=2u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u ; W/L 32 keeps Vdsat low at 40 uA, L 2u keeps the gate load on first small
Xsource out ib avdd avdd sg13_hv_pmos w=32u l=4u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u ; 8 units, 40 uA puts the output pole above the crossover

* COMPENSATION
Xmiller zero out cap_cmim w=42u l=42u ; 2.6 pF, keeps 64 deg at ff_hot with the 3 pF divider on vint (stability bench, divider added), start error under 0.3 mV (start bench)
Xzero zero first avss rppd w=1u l=32u ; LHP zero, 32u gives the most margin at ff_hot with the divider (28u and 34u give less)

.ends ota
