.subckt trimres x vlo avss t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b

* FIXED PART
Xfixed1 x fixed1 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed2 fixed1 fixed2 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed3 fixed2 fixed3 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed4 fixed3 fixed4 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed5 fixed4 fixed5 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed6 fixed5 fixed6 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed7 fixed6 fixed7 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed8 fixed7 fixed8 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed9 fixed8 fixed9 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed10 fixed9 fixed10 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed11 fixed10 fixed11 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed12 fixed11 fixed12 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed13 fixed12 fixed13 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed14 fixed13 fixed14 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed15 fixed14 fixed15 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed16 fixed15 fixed16 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed17 fixed16 fixed17 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed18 fixed17 fixed18 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed19 fixed18 fixed19 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed20 fixed19 fixed20 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed21 fixed20 fixed21 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed22 fixed21 fixed22 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed23 fixed22 fixed23 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed24 fixed23 fixed24 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed25 fixed24 fixed25 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed26 fixed25 fixed26 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed27 fixed26 fixed27 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed28 fixed27 fixed28 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed29 fixed28 fixed29 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed30 fixed29 fixed30 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed31 fixed30 fixed31 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed32 fixed31 fixed32 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed33 fixed32 fixed33 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed34 fixed33 fixed34 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed35 fixed34 fixed35 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed36 fixed35 fixed36 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed37 fixed36 fixed37 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed38 fixed37 fixed38 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed39 fixed38 fixed39 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed40 fixed39 fixed40 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed41 fixed40 fixed41 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed42 fixed41 fixed42 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed43 fixed42 fixed43 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed44 fixed43 fixed44 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed45 fixed44 fixed45 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed46 fixed45 fixed46 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed47 fixed46 fixed47 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed48 fixed47 fixed48 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed49 fixed48 fixed49 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed50 fixed49 fixed50 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed51 fixed50 fixed51 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed52 fixed51 fixed52 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed53 fixed52 fixed53 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed54 fixed53 fixed54 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed55 fixed54 fixed55 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed56 fixed55 fixed56 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed57 fixed56 fixed57 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed58 fixed57 fixed58 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed59 fixed58 fixed59 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed60 fixed59 fixed60 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed61 fixed60 fixed61 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed62 fixed61 fixed62 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed63 fixed62 fixed63 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed64 fixed63 fixed64 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed65 fixed64 fixed65 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed66 fixed65 fixed66 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed67 fixed66 fixed67 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed68 fixed67 fixed68 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed69 fixed68 fixed69 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed70 fixed69 fixed70 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed71 fixed70 fixed71 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed72 fixed71 fixed72 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed73 fixed72 fixed73 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed74 fixed73 fixed74 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed75 fixed74 fixed75 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed76 fixed75 fixed76 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed77 fixed76 fixed77 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed78 fixed77 fixed78 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed79 fixed78 fixed79 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed80 fixed79 fixed80 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed81 fixed80 fixed81 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed82 fixed81 fixed82 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed83 fixed82 fixed83 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed84 fixed83 fixed84 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed85 fixed84 fixed85 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed86 fixed85 fixed86 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed87 fixed86 fixed87 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed88 fixed87 fixed88 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed89 fixed88 fixed89 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed90 fixed89 fixed90 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed91 fixed90 fixed91 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed92 fixed91 fixed92 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed93 fixed92 fixed93 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xfixed94 fixed93 group5 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts

* GROUP 5, 32 UNITS
Xgroup5_1 group5 group5_1 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_2 group5_1 group5_2 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_3 group5_2 group5_3 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_4 group5_3 group5_4 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_5 group5_4 group5_5 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_6 group5_5 group5_6 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_7 group5_6 group5_7 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_8 group5_7 group5_8 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_9 group5_8 group5_9 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_10 group5_9 group5_10 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_11 group5_10 group5_11 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_12 group5_11 group5_12 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_13 group5_12 group5_13 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_14 group5_13 group5_14 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_15 group5_14 group5_15 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_16 group5_15 group5_16 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_17 group5_16 group5_17 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_18 group5_17 group5_18 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_19 group5_18 group5_19 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_20 group5_19 group5_20 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_21 group5_20 group5_21 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_22 group5_21 group5_22 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_23 group5_22 group5_23 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_24 group5_23 group5_24 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_25 group5_24 group5_25 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_26 group5_25 group5_26 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_27 group5_26 group5_27 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_28 group5_27 group5_28 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_29 group5_28 group5_29 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_30 group5_29 group5_30 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_31 group5_30 group5_31 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup5_32 group5_31 group4 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xbypass5_1 group5 t5b group4 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot

* GROUP 4, 16 UNITS
Xgroup4_1 group4 group4_1 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup4_2 group4_1 group4_2 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup4_3 group4_2 group4_3 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup4_4 group4_3 group4_4 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup4_5 group4_4 group4_5 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup4_6 group4_5 group4_6 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup4_7 group4_6 group4_7 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup4_8 group4_7 group4_8 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup4_9 group4_8 group4_9 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup4_10 group4_9 group4_10 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup4_11 group4_10 group4_11 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup4_12 group4_11 group4_12 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup4_13 group4_12 group4_13 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup4_14 group4_13 group4_14 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup4_15 group4_14 group4_15 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup4_16 group4_15 group3 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xbypass4_1 group4 t4b group3 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass4_2 group4 t4b group3 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot

* GROUP 3, 8 UNITS
Xgroup3_1 group3 group3_1 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup3_2 group3_1 group3_2 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup3_3 group3_2 group3_3 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup3_4 group3_3 group3_4 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup3_5 group3_4 group3_5 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup3_6 group3_5 group3_6 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup3_7 group3_6 group3_7 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup3_8 group3_7 group2 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xbypass3_1 group3 t3b group2 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass3_2 group3 t3b group2 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass3_3 group3 t3b group2 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass3_4 group3 t3b group2 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot

* GROUP 2, 4 UNITS
Xgroup2_1 group2 group2_1 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup2_2 group2_1 group2_2 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup2_3 group2_2 group2_3 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup2_4 group2_3 group1 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xbypass2_1 group2 t2b group1 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass2_2 group2 t2b group1 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass2_3 group2 t2b group1 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass2_4 group2 t2b group1 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass2_5 group2 t2b group1 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass2_6 group2 t2b group1 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass2_7 group2 t2b group1 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass2_8 group2 t2b group1 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot

* GROUP 1, 2 UNITS
Xgroup1_1 group1 group1_1 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xgroup1_2 group1_1 group0 avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xbypass1_1 group1 t1b group0 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass1_2 group1 t1b group0 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass1_3 group1 t1b group0 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass1_4 group1 t1b group0 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass1_5 group1 t1b group0 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass1_6 group1 t1b group0 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass1_7 group1 t1b group0 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass1_8 group1 t1b group0 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass1_9 group1 t1b group0 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass1_10 group1 t1b group0 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass1_11 group1 t1b group0 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass1_12 group1 t1b group0 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass1_13 group1 t1b group0 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass1_14 group1 t1b group0 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass1_15 group1 t1b group0 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass1_16 group1 t1b group0 avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot

* GROUP 0, 1 UNIT
Xgroup0_1 group0 vlo avss rppd w=1u l=42.07u ; trim unit, 10.88 kohm with contacts
Xbypass0_1 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_2 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_3 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_4 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_5 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_6 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_7 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_8 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_9 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_10 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_11 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_12 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_13 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_14 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_15 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_16 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_17 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_18 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_19 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_20 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_21 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_22 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_23 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_24 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_25 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_26 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_27 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_28 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_29 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_30 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_31 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
Xbypass0_32 group0 t0b vlo avss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; unit switch, ron under 3.2% of a unit at ff_hot
.ends trimres
