skiramp output noise at mid-scale and start noise of both ramps
.include benches/dut.inc
.include benches/supplies.inc

* CONTROLS: ramping, both buffers on, comparator off
Ven en 0 {vdd_lv}
Vhgen hgen 0 {vdd_lv}
.param start_code=8 trim_code=24
.include benches/codes.inc
Vrst rst 0 0
Vwin win 0 0
Vwinhg winhg 0 0
Vcmpen cmpen 0 0
Vcmpsel cmpsel 0 0

.include benches/holds.inc

* FROZEN QUANTITIES
* At release each ramp keeps what its reset held: vint - x across Cint for ramp_out, and hg - vint / 4
* across the divider for ramp_hg. These noiseless sources read them.
Ecint cint 0 xdut.vint xdut.x 1
Ehg hgpart 0 xdut.xper.hg 0 1
Ehgfrozen hgfrozen hgpart xdut.vint 0 -0.25

.control
set wr_vecnames
alter @Vavdd[acmag] = 1

noise v(ramp_out) Vavdd dec 50 10k 1Meg
setplot noise2
let out_uvrms = onoise_total * 1e6
echo "out_uvrms = $&out_uvrms"
wrdata noise.dat noise1.onoise_spectrum
destroy all

* Again with a summary interval, which lists each device's integrated share but spoils the spectrum.
noise v(ramp_out) Vavdd dec 50 10k 1Meg 1000
setplot noise2
print all > contributions.dat
destroy all

noise v(ramp_hg) Vavdd dec 50 10k 1Meg
setplot noise2
let hg_uvrms = onoise_total * 1e6
echo "hg_uvrms = $&hg_uvrms"
wrdata noise_hg.dat noise1.onoise_spectrum
destroy all

* reset closed, holds open
alter Rhold = 1e15
alter Rhghold = 1e15
let level = @Vdvdd[dc]
alter Vrst dc = level

noise v(cint) Vavdd dec 20 10k 1G
setplot noise2
let start_uvrms = onoise_total * 1e6
echo "start_uvrms = $&start_uvrms"
destroy all

noise v(hgfrozen) Vavdd dec 20 10k 1G
setplot noise2
let hg_start_uvrms = onoise_total * 1e6
echo "hg_start_uvrms = $&hg_start_uvrms"
.endc
.end
