* Suivet supply rejection at 100 Hz, codes 0, 16 and 31, static circuit
* ============================================================================
* psrr.sp                Supply rejection at three codes
* ============================================================================

.include ../cells/suivet.spice
.include load.spice
.include trim_pins.spice

.param code=16

* settled supply, trim pins, reference and load in the connect phase; the
* ramp belongs to the power-up testbench, since .op would read its 0 V start
.include static.spice

.control
* vectors made before the first analysis live in the constant plot, so
* every later plot sees them
let codes = vector(3)
let vrefs = vector(3)
let currents = vector(3)
let psrrs = vector(3)
let k = 0
foreach code 0 16 31
  alterparam code = $code
  reset
  * reset drops an alter, so the supply stimulus is set after it
  alter vsupply acmag = 1
  op
  let codes[k] = $code
  let vrefs[k] = v(vref)
  let currents[k] = -i(vsupply)*1e6
  ac dec 10 10 1k
  * measured on the rejection itself, so meas prints no negative figure
  let rejection = -vdb(vref)
  meas ac rejection_db find rejection at=100
  let psrrs[k] = rejection_db
  let k = k + 1
end
print codes vrefs currents psrrs > psrr_codes.txt
.endc

.end
