skiramp trim resistance of the integrator core at every code
.include benches/supplies.inc

* The core with its OTA running and the reset switch closed; x and vlo are forced, and the
* array current is read where it leaves through vlo.
Xcore avdd 0 vs vlo x otaout otaout ib t0b t1b t2b t3b t4b t5b rst rstb core
Vvs vs 0 0.384
Vx x 0 0.384
Vlo vlo 0 0.128
Iib ib 0 5u
Vrst rst 0 {vdd}
Vrstb rstb 0 0

* GROUP SWITCHES: a gate at avdd bypasses its group
Vt0b t0b 0 {vdd}
Vt1b t1b 0 {vdd}
Vt2b t2b 0 {vdd}
Vt3b t3b 0 {vdd}
Vt4b t4b 0 {vdd}
Vt5b t5b 0 {vdd}

.control
* every trim code in turn; echo keeps six digits, so the excess over the nominal unit count is written
let level = @Vavdd[dc]
echo "code excess" > trim.dat
let code = 0
while code < 64
  alter Vt0b dc = level * (1 - (code - 2 * floor(code / 2)))
  alter Vt1b dc = level * (1 - (floor(code / 2) - 2 * floor(code / 4)))
  alter Vt2b dc = level * (1 - (floor(code / 4) - 2 * floor(code / 8)))
  alter Vt3b dc = level * (1 - (floor(code / 8) - 2 * floor(code / 16)))
  alter Vt4b dc = level * (1 - (floor(code / 16) - 2 * floor(code / 32)))
  alter Vt5b dc = level * (1 - floor(code / 32))
  op
  let excess = (v(x) - v(vlo)) / i(Vlo) - (94 + code) * 10.88e3
  echo "$&code $&excess" >> trim.dat
  * every analysis keeps a plot, so the loop drops them to bound the memory
  destroy all
  let code = code + 1
end
.endc
.end
