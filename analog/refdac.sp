.subckt refdac vref avss s0 s0b s1 s1b s2 s2b s3 s3b win winb vs vlo vwin

* STRING
Xseg1 avss tap1 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg2 tap1 tap2 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg3 tap2 tap3 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg4 tap3 tap4 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg5 tap4 tap5 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg6 tap5 tap6 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg7 tap6 tap7 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg8 tap7 tap8 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg9 tap8 tap9 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg10 tap9 tap10 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg11 tap10 tap11 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg12 tap11 tap12 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg13 tap12 tap13 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg14 tap13 tap14 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg15 tap14 tap15 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg16 tap15 tap16 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg17 tap16 tap17 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg18 tap17 tap18 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg19 tap18 tap19 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg20 tap19 tap20 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg21 tap20 tap21 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg22 tap21 tap22 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg23 tap22 tap23 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg24 tap23 tap24 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg25 tap24 tap25 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg26 tap25 tap26 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg27 tap26 tap27 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg28 tap27 tap28 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg29 tap28 tap29 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg30 tap29 tap30 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg31 tap30 tap31 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg32 tap31 tap32 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg33 tap32 tap33 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg34 tap33 tap34 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg35 tap34 tap35 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg36 tap35 tap36 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg37 tap36 tap37 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg38 tap37 tap38 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg39 tap38 tap39 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg40 tap39 tap40 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg41 tap40 tap41 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg42 tap41 tap42 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg43 tap42 tap43 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg44 tap43 tap44 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg45 tap44 tap45 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg46 tap45 tap46 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg47 tap46 tap47 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg48 tap47 tap48 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg49 tap48 tap49 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg50 tap49 tap50 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg51 tap50 tap51 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg52 tap51 tap52 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg53 tap52 tap53 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg54 tap53 tap54 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg55 tap54 tap55 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg56 tap55 tap56 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg57 tap56 tap57 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg58 tap57 tap58 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg59 tap58 tap59 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg60 tap59 tap60 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg61 tap60 tap61 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg62 tap61 tap62 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg63 tap62 tap63 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg64 tap63 tap64 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg65 tap64 tap65 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg66 tap65 tap66 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg67 tap66 tap67 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg68 tap67 tap68 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg69 tap68 tap69 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg70 tap69 tap70 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg71 tap70 tap71 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg72 tap71 tap72 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg73 tap72 tap73 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg74 tap73 tap74 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg75 tap74 tap75 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg76 tap75 tap76 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg77 tap76 tap77 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg78 tap77 tap78 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg79 tap78 tap79 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg80 tap79 tap80 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg81 tap80 tap81 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg82 tap81 tap82 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg83 tap82 tap83 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg84 tap83 tap84 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg85 tap84 tap85 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg86 tap85 tap86 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg87 tap86 tap87 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg88 tap87 tap88 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg89 tap88 tap89 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg90 tap89 tap90 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg91 tap90 tap91 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg92 tap91 tap92 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg93 tap92 tap93 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg94 tap93 tap94 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg95 tap94 tap95 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg96 tap95 tap96 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg97 tap96 tap97 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg98 tap97 tap98 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg99 tap98 tap99 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg100 tap99 tap100 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg101 tap100 tap101 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg102 tap101 tap102 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg103 tap102 tap103 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg104 tap103 tap104 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg105 tap104 tap105 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg106 tap105 tap106 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg107 tap106 tap107 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg108 tap107 tap108 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg109 tap108 tap109 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg110 tap109 tap110 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg111 tap110 tap111 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg112 tap111 tap112 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg113 tap112 tap113 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg114 tap113 tap114 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg115 tap114 tap115 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg116 tap115 tap116 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg117 tap116 tap117 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg118 tap117 tap118 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg119 tap118 tap119 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg120 tap119 tap120 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg121 tap120 tap121 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg122 tap121 tap122 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg123 tap122 tap123 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg124 tap123 tap124 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg125 tap124 tap125 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg126 tap125 tap126 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg127 tap126 tap127 avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching
Xseg128 tap127 vref avss rppd w=5.5u l=5.02u ; 250 ohm, 27.6 um2 for tap matching

* VS WIPER
Xvs_0_0 tap40 s0b vs_a0 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_0_1 tap41 s0 vs_a0 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_0_2 tap42 s0b vs_a1 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_0_3 tap43 s0 vs_a1 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_0_4 tap44 s0b vs_a2 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_0_5 tap45 s0 vs_a2 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_0_6 tap46 s0b vs_a3 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_0_7 tap47 s0 vs_a3 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_0_8 tap48 s0b vs_a4 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_0_9 tap49 s0 vs_a4 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_0_10 tap50 s0b vs_a5 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_0_11 tap51 s0 vs_a5 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_0_12 tap52 s0b vs_a6 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_0_13 tap53 s0 vs_a6 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_0_14 tap54 s0b vs_a7 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_0_15 tap55 s0 vs_a7 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_1_0 vs_a0 s1b vs_b0 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_1_1 vs_a1 s1 vs_b0 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_1_2 vs_a2 s1b vs_b1 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_1_3 vs_a3 s1 vs_b1 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_1_4 vs_a4 s1b vs_b2 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_1_5 vs_a5 s1 vs_b2 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_1_6 vs_a6 s1b vs_b3 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_1_7 vs_a7 s1 vs_b3 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_2_0 vs_b0 s2b vs_c0 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_2_1 vs_b1 s2 vs_c0 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_2_2 vs_b2 s2b vs_c1 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_2_3 vs_b3 s2 vs_c1 avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_3_0 vs_c0 s3b vs avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling
Xvs_3_1 vs_c1 s3 vs avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, sized for settling

* VLO WIPER
Xvlo_0_0 tap8 s0b vlo_a0 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_0_1 tap9 s0 vlo_a0 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_0_2 tap10 s0b vlo_a1 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_0_3 tap11 s0 vlo_a1 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_0_4 tap12 s0b vlo_a2 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_0_5 tap13 s0 vlo_a2 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_0_6 tap14 s0b vlo_a3 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_0_7 tap15 s0 vlo_a3 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_0_8 tap16 s0b vlo_a4 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_0_9 tap17 s0 vlo_a4 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_0_10 tap18 s0b vlo_a5 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_0_11 tap19 s0 vlo_a5 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_0_12 tap20 s0b vlo_a6 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_0_13 tap21 s0 vlo_a6 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_0_14 tap22 s0b vlo_a7 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_0_15 tap23 s0 vlo_a7 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_1_0 vlo_a0 s1b vlo_b0 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_1_1 vlo_a1 s1 vlo_b0 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_1_2 vlo_a2 s1b vlo_b1 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_1_3 vlo_a3 s1 vlo_b1 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_1_4 vlo_a4 s1b vlo_b2 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_1_5 vlo_a5 s1 vlo_b2 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_1_6 vlo_a6 s1b vlo_b3 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_1_7 vlo_a7 s1 vlo_b3 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_2_0 vlo_b0 s2b vlo_c0 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_2_1 vlo_b1 s2 vlo_c0 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_2_2 vlo_b2 s2b vlo_c1 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_2_3 vlo_b3 s2 vlo_c1 avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_3_0 vlo_c0 s3b vlo avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop
Xvlo_3_1 vlo_c1 s3 vlo avss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; carries the Rtrim return, 4 in series under 0.1% drop

* WINDOW SELECTOR
Xwin_low tap64 winb vwin avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only
Xwin_high vref win vwin avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate load only, 2 V of drive at 3.0 V

* WIRING
Cwire_vs vs avss 50f ; estimated wire load, string to OTA
Cwire_vlo vlo avss 50f ; estimated wire load, string to trim array
Cwire_vwin vwin avss 50f ; estimated wire load, string to comparator
.ends refdac
