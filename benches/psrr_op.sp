skiramp rail rejection: the operating points at trim codes 0, 16, 32 and 48, which start the codes of psrr.sp
.include setup.inc
.include benches/psrr_circuit.inc

* From scratch an operating point fails the direct Newton start and needs gmin stepping, so the deck goes
* straight to it.
.option noopiter

.control
let level = @Vdvdd[dc]
let code = 0
while code < 64
  .include benches/setcode.inc
  op
  wrnodev psrr_op_{$&code}.ic
  destroy all
  let code = code + 16
end
.endc
.end
