* Suivet line regulation, 1.62 to 1.98 V at 27 C, codes 0, 16 and 31
* ============================================================================
* line.sp                DC sweep of the supply at three codes
* ============================================================================
* The corner sets the process; the temperature is held at 27 C, where the
* line regulation is specified.

.include ../cells/suivet.spice
.include load.spice
.include trim_pins.spice

.param code=16

.include static.spice

.control
* A failed Newton solution falls back to a 400 us transient from power-up,
* long enough for the start-up's release timer to expire.
optran 1 1 1 0.5u 400u 0

let codes = vector(3)
let vrefs = vector(3)
let currents = vector(3)
let k = 0
foreach code 0 16 31
  alterparam code = $code
  reset
  option temp = 27
  op
  let codes[k] = $code
  let vrefs[k] = v(vref)
  let currents[k] = -i(vsupply)*1e6
  dc vsupply 1.6 2.0 0.01
  wrdata line_sweep_$code v(vref)
  let k = k + 1
end
set width = 200
print codes vrefs currents > line_codes.txt
.endc

.end
