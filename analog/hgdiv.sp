.subckt hgdiv vint vs hg rst rstb avss

* C1, VINT TO HG
* Bottom plates sit on vint, which the OTA drives, so their substrate parasitic does not load hg.
Xc1_1 hg vint cap_cmim w=36.46u l=36.46u ; 2.00 pF unit, the divider's matching element
Xc1_2 hg vint cap_cmim w=36.46u l=36.46u ; 2.00 pF unit

* C2, HG TO AVSS
* Each unit is 13.6 fF under C1's unit, which makes up for the rest of the load on hg: 58 fF of the
* drawn wiring to avss less three times its 7.8 fF to vint, the switch, the dummy, the second buffer's
* input and the 20 fF route to that buffer.
Xc2_1 hg avss cap_cmim w=36.335u l=36.335u ; 1.99 pF unit
Xc2_2 hg avss cap_cmim w=36.335u l=36.335u ; 1.99 pF unit
Xc2_3 hg avss cap_cmim w=36.335u l=36.335u ; 1.99 pF unit
Xc2_4 hg avss cap_cmim w=36.335u l=36.335u ; 1.99 pF unit
Xc2_5 hg avss cap_cmim w=36.335u l=36.335u ; 1.99 pF unit
Xc2_6 hg avss cap_cmim w=36.335u l=36.335u ; 1.99 pF unit

* RESET PATH
* The path returns hg to the start wiper vs, the OTA's reference, and not to vint. The release freezes
* hg - vint / 4, so vs's noise enters at three quarters but the OTA's own at a quarter, as it does in
* the ramp; a path to vint froze three quarters of both. The string's tap and the wiper (about
* 11 kohm) now set hg's settling with C2, so the rppd is short and only keeps the switch's spread
* over the corners out of it.
Xpath vs path avss rppd w=1u l=3u ; 0.8 kohm at tt
Xswitch path rst hg avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.8 to 1.2 kohm, little charge on hg
* The rppd side of the switch is high impedance for a fast edge, so most of its channel charge lands on
* hg. A half-size dummy left -0.23 mV on hg at tt and a full-size one +0.16 mV.
Xdummy hg rstb hg avss sg13_hv_nmos w=1.6u l=0.45u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; 0.8 of the switch cancels its charge at tt
.ends hgdiv
