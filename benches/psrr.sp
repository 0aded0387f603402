* Suivet supply rejection to 100 kHz, codes 0, 16 and 31, static circuit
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
* A failed Newton solution falls back to a 400 us transient from power-up,
* long enough for the start-up's release timer to expire.
optran 1 1 1 0.5u 400u 0

* vectors made before the first analysis live in the constant plot, so
* every later plot sees them
let codes = vector(3)
let vrefs = vector(3)
let currents = vector(3)
let psrrs = vector(3)
let psrrs_1k = vector(3)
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
  ac dec 20 1 100k
  * measured on the rejection itself, so meas prints no negative figure
  let rejection = -vdb(vref)
  meas ac rejection_db find rejection at=100
  meas ac rejection_1k_db find rejection at=1k
  let psrrs[k] = rejection_db
  let psrrs_1k[k] = rejection_1k_db
  wrdata psrr_sweep_$code rejection
  let k = k + 1
end
* one table, not split into pages
set width = 200
print codes vrefs currents psrrs psrrs_1k > psrr_codes.txt
.endc

.end
