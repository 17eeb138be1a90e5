.subckt hgdiv vint hg rst rstb avss

* C1, VINT TO HG
* Bottom plates sit on vint, which the OTA drives, so their substrate parasitic does not load hg.
Xc1_1 hg vint cap_cmim w=36.46u l=36.46u ; 2.00 pF unit, the divider's matching element
Xc1_2 hg vint cap_cmim w=36.46u l=36.46u ; 2.00 pF unit

* C2, HG TO AVSS
Xc2_1 hg avss cap_cmim w=36.39u l=36.39u ; 7.7 fF under C1's unit, so six of them and the 44 fF on hg make three times C1
Xc2_2 hg avss cap_cmim w=36.39u l=36.39u ; 7.7 fF under C1's unit, so six of them and the 44 fF on hg make three times C1
Xc2_3 hg avss cap_cmim w=36.39u l=36.39u ; 7.7 fF under C1's unit, so six of them and the 44 fF on hg make three times C1
Xc2_4 hg avss cap_cmim w=36.39u l=36.39u ; 7.7 fF under C1's unit, so six of them and the 44 fF on hg make three times C1
Xc2_5 hg avss cap_cmim w=36.39u l=36.39u ; 7.7 fF under C1's unit, so six of them and the 44 fF on hg make three times C1
Xc2_6 hg avss cap_cmim w=36.39u l=36.39u ; 7.7 fF under C1's unit, so six of them and the 44 fF on hg make three times C1

* RESET PATH
* The rppd sets the time constant with the divider's 16 pF, so the short switch's spread over the
* corners hardly moves it. It is as long as the 200 ns limit allows, because hg follows vint's noise
* below the path's corner and the release freezes three quarters of it.
Xpath vint path avss rppd w=1u l=33u ; 8.6 kohm at tt, 9.5 kohm wcs at 85 C, 190 ns with 17.6 pF wcs at ss, 85 C, 3.0 V
Xswitch path rst hg avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.8 to 1.2 kohm, little charge on hg
* The rppd side of the switch is high impedance for a fast edge, so most of its channel charge lands on
* hg. A half-size dummy left -0.23 mV on hg at tt and a full-size one +0.16 mV.
Xdummy hg rstb hg avss sg13_hv_nmos w=1.6u l=0.45u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; 0.8 of the switch cancels its charge at tt

* estimated wire load
Cwire_hg hg avss 20f ; hg to the second buffer, between avss shields
.ends hgdiv
