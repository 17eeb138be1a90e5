.subckt comparator avdd avss dvdd dvss ramp ramp_hg inn out ib en enb sel selb

* INPUT SELECTOR
* Both ramps pass one identical switch, so the trip levels seen on either ramp differ only by the pair's
* common-mode shift.
XMsel_out ramp selb inp avss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, 2 V of drive at the 1024 mV tap
XMsel_hg ramp_hg sel inp avss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matched to XMsel_out

* BIAS
XMbias pbias pbias avdd avdd sg13_hv_pmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; diode for the 5 uA at ib, long L for mirror accuracy
XMbias_sw pbias enb ib avdd sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series switch, a few mV drop at 5 uA
XMbias_off pbias en avdd avdd sg13_hv_pmos w=0.5u l=0.4u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum pull-up, carries no current

* Opening the ib path when off is what keeps avdd at zero current, because the bias block still sinks 5 uA at ib during a ramp.

* PREAMPLIFIER
XMtail tail pbias avdd avdd sg13_hv_pmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; twice the bias unit, 10 uA, long L against common-mode swing
XMinp left inp tail tail sg13_hv_pmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u ; wide for gm, long L so the trip does not move with common mode
XMinn right inn tail tail sg13_hv_pmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u ; matched to XMinp
XMload_left left left avss avss sg13_hv_nmos w=4u l=4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; W/L of 1 keeps the pair saturated at 0.5 V input, ss and cold
XMload_right right right avss avss sg13_hv_nmos w=4u l=4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; matched to XMload_left

* HYSTERESIS
* The output steers a small current into the preamplifier side that holds its state. The hysteresis
* is then set by this current over the pair gm, so load mismatch moves only the offset.
XMhyst_src hyst pbias avdd avdd sg13_hv_pmos w=1u l=16u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; about 0.2 uA, sets 4 to 5 mV of hysteresis
XMhyst_right right stage hyst avdd sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small steering switch
XMhyst_left left stage_bar hyst avdd sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small steering switch
XMinv_p stage_bar stage avdd avdd sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small inverter, drives two gates
XMinv_n stage_bar stage avss avss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small inverter, drives two gates

* GAIN STAGE
XMgain_left mirror left avss avss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; half the load W/L, 5 uA at most
XMgain_right stage right avss avss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matched to XMgain_left
XMmirror mirror mirror avdd avdd sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; unit mirror, low Vsg for swing at 3.0 V
XMmirror_out stage mirror avdd avdd sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matched to XMmirror
XMstage_off stage en avdd avdd sg13_hv_pmos w=0.5u l=0.4u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum pull-up, holds out low when off

* OUTPUT ON DVDD
* Thick-oxide devices take the full avdd swing of stage on their gates.
XMout_p out stage dvdd dvdd sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the NMOS width for a balanced edge at 1.08 V
XMout_n out stage dvss dvss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum L, drives one logic input

.ends comparator
