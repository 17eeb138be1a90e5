skiramp rail rejection of both ramps at 100 kHz over 16 trim codes from first_code
.include setup.inc
.include benches/psrr_circuit.inc

* psrr_group.inc, which scripts/psrr.py writes for each run, gives first_code and, as nodesets, the node
* voltages of psrr_op.sp at that code. Each code's Newton iteration starts from them: about 30 to 90
* iterations a code instead of about 900 of gmin stepping from scratch. From code 0's voltages alone,
* codes 40 and up fell back to gmin stepping in a mismatch sample at ss_cold, so each group of 16 codes
* has its own.
.include psrr_group.inc
* KLU orders the extracted netlist in under half of Sparse's time at each operating point.
.options klu

.control
alter @Vavdd[acmag] = 1
let level = @Vdvdd[dc]
let code = first_code
let last = first_code + 16
while code < last
  .include benches/setcode.inc
  ac lin 1 100k 100k
  let ripple = mag(v(ramp_out))
  let ripple_hg = mag(v(ramp_hg))
  echo "$&code $&ripple $&ripple_hg" >> psrr.dat
  * every analysis keeps a plot, so the loop drops them to bound the memory
  destroy all
  let code = code + 1
end
.endc
.end
