* Suivet output noise 0.1 to 10 Hz at every code, static circuit (an estimate)
* ============================================================================
* noise.sp               Output noise from .noise, every trim code
* ============================================================================
* ngspice has no periodic noise analysis, so this is .noise on the static
* circuit in the connect phase. It is an estimate of the sampled noise.

.include ../cells/suivet.spice
.include load.spice
.include trim_pins.spice

* KLU breaks .noise, so the sparse solver is forced
.options sparse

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
let wide_codes = vector(2)
let wide_noises = vector(2)
let codes = vector(32)
let vrefs = vector(32)
let currents = vector(32)
let noises = vector(32)
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let vrefs[k] = v(vref)
  let currents[k] = -i(vsupply)*1e6
  noise v(vref) vsupply dec 20 0.1 10
  let noises[k] = onoise_total*1e6
  let codes[k] = k
  let k = k + 1
end
print codes vrefs currents noises > noise_codes.txt

* contribution of every device at code 31
alterparam code = 31
reset
op
noise v(vref) vsupply dec 20 0.1 10 1
print all > noise_devices_31.txt

* what one SAR sample sees, 0.1 Hz to 10 MHz, codes 16 and 31
noise v(vref) vsupply dec 10 0.1 10meg
let wide_codes[1] = 31
let wide_noises[1] = onoise_total*1e6
alterparam code = 16
reset
op
noise v(vref) vsupply dec 10 0.1 10meg
let wide_codes[0] = 16
let wide_noises[0] = onoise_total*1e6
print wide_codes wide_noises > noise_wideband.txt
.endc

.end
