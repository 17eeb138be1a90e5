skiramp buffer loop gain into the column load
.include benches/supplies.inc

* The buffer runs alone as a follower, its loop opened at the output by a series probe (Tian).
Xbuf avdd 0 inp out drive ib en enb buffer
Cwire out 0 100f ; output route to the macro edge
Cload out 0 5p ; 64 column comparators

* LOOP PROBES: voltage in series from drive to load, current into the drive node
Vprobe out drive dc 0 ac 0
Iprobe 0 drive dc 0 ac 0

* INPUT AT MID-SCALE
Vin inp 0 0.9

* BIAS
* The bias block's 10 uA sink of two 5 uA units, and its line across the macro
Iunit avdd unit 5u
Xunit unit unit 0 0 sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xsink ib unit 0 0 sg13_hv_nmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Cwib ib 0 100f

* ENABLES: buffer on
Ven en 0 {vdd}
Venb enb 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

alter @Vprobe[acmag] = 1
ac dec 40 100 1G
let drive_re = real(v(drive))
let drive_im = imag(v(drive))
let load_re = real(v(out))
let load_im = imag(v(out))
wrdata buffer_voltage.dat drive_re drive_im load_re load_im
alter @Vprobe[acmag] = 0

alter @Iprobe[acmag] = 1
ac dec 40 100 1G
let current_re = -real(i(Vprobe))
let current_im = -imag(i(Vprobe))
wrdata buffer_current.dat current_re current_im
.endc
.end
