* Suivet output noise 0.1 to 10 Hz at every code, static circuit (an estimate)
* ============================================================================
* noise.sp               Output noise from .noise, every trim code
* ============================================================================
* ngspice has no periodic noise analysis, so this is .noise on the static
* circuit in the connect phase. It is an estimate of the sampled noise.

.include ../cells/suivet.spice
.include load.spice

* KLU breaks .noise, so the sparse solver is forced
.options sparse

.param code=16

* supply at its final value through source impedance; the ramp belongs to
* the power-up testbench, since .op would read its 0 V start
vsupply  vsrc  0  dc {vdd} ac 1
rsupply  vsrc  vdd  10

* code bits through 1 kohm
vtrim0  pin0  0  dc {vdd*(floor(code/1)  - 2*floor(code/2))}
vtrim1  pin1  0  dc {vdd*(floor(code/2)  - 2*floor(code/4))}
vtrim2  pin2  0  dc {vdd*(floor(code/4)  - 2*floor(code/8))}
vtrim3  pin3  0  dc {vdd*(floor(code/8)  - 2*floor(code/16))}
vtrim4  pin4  0  dc {vdd*(floor(code/16) - 2*floor(code/32))}
rtrim0  pin0  trim0  1k
rtrim1  pin1  trim1  1k
rtrim2  pin2  trim2  1k
rtrim3  pin3  trim3  1k
rtrim4  pin4  trim4  1k

xdut  vdd 0 trim0 trim1 trim2 trim3 trim4 vref  suivet

* output load held in the connect phase, 6 pF on vref
xload  vref pconn pdis 0  suivet_load
vdis   pdis   0  dc 0
vconn  pconn  0  dc {vdd}

.control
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
.endc

.end
