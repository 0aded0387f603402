* Suivet supply rejection at 100 Hz, codes 0, 16 and 31, static circuit
* ============================================================================
* psrr.sp                Supply rejection at three codes
* ============================================================================

.include ../cells/suivet.spice
.include load.spice
.include trim_pins.spice

.param code=16

* supply at its final value with an AC stimulus, through source impedance;
* the ramp belongs to the power-up testbench, since .op would read its 0 V start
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
let codes = vector(3)
let vrefs = vector(3)
let currents = vector(3)
let psrrs = vector(3)
let k = 0
foreach code 0 16 31
  alterparam code = $code
  reset
  op
  let codes[k] = $code
  let vrefs[k] = v(vref)
  let currents[k] = -i(vsupply)*1e6
  ac dec 10 10 1k
  meas ac gain_100hz find vdb(vref) at=100
  let psrrs[k] = -gain_100hz
  let k = k + 1
end
print codes vrefs currents psrrs > psrr_codes.txt
.endc

.end
