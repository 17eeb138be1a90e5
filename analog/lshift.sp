.subckt lshift dvdd dvss avdd avss in out outb

* INPUT INVERTER
* The nmos body is avss, because only avss ties the substrate in the layout. dvss reaches the source alone.
Xinv_n inb in dvss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives one pull-down gate
Xinv_p inb in dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; twice the nmos for even edges

* LATCH
Xpull_a node_a in avss avss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; overpowers the pmos 4x with 1.08 V on the gate at ss_cold
Xpull_b node_b inb avss avss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; overpowers the pmos 4x with 1.08 V on the gate at ss_cold
Xload_a node_a node_b avdd avdd sg13_hv_pmos w=0.3u l=0.8u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak, long, loses to the pull-down
Xload_b node_b node_a avdd avdd sg13_hv_pmos w=0.3u l=0.8u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak, long, loses to the pull-down

* OUTPUT BUFFERS
* Each output is buffered from its own latch node so that a falling out always leads a rising outb.
Xbuf_a1n mid_a node_a avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; light load on the latch
Xbuf_a1p mid_a node_a avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; light load on the latch
Xbuf_a2n outb mid_a avss avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.5 pF in about 1 ns
Xbuf_a2p outb mid_a avdd avdd sg13_hv_pmos w=5u l=0.4u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.4u ; 0.5 pF in about 1 ns
Xbuf_b1n mid_b node_b avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; light load on the latch
Xbuf_b1p mid_b node_b avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; light load on the latch
Xbuf_b2n out mid_b avss avss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.5 pF in about 1 ns
Xbuf_b2p out mid_b avdd avdd sg13_hv_pmos w=5u l=0.4u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.4u ; 0.5 pF in about 1 ns
.ends lshift
