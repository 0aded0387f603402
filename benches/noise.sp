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

* supply at its final value through source impedance; the ramp belongs to
* the power-up testbench, since .op would read its 0 V start
vsupply  vsrc  0  dc {vdd} ac 1
rsupply  vsrc  vdd  10

* trim code through 1 kohm
xpins  trim0 trim1 trim2 trim3 trim4  suivet_trim_pins code={code}

xdut  vdd 0 trim0 trim1 trim2 trim3 trim4 vref  suivet

* live point of the bias source, a guess for the first iterations only
.nodeset v(xdut.vbp)={vdd-1.0} v(xdut.vbn)=0.95 v(xdut.bias_loop)=1.07

* output load held in the connect phase, 6 pF on vref
xload  vref pconn pdis 0  suivet_load
vdis   pdis   0  dc 0
vconn  pconn  0  dc {vdd}

.control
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
