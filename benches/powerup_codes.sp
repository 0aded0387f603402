* Suivet power-up at codes 0, 16 and 31, whole circuit
* ============================================================================
* powerup_codes.sp       Power-up overshoot at three trim codes
* ============================================================================

.include ../cells/suivet.spice
.include load.spice
.include trim_pins.spice

.param code=16

* supply ramp through source impedance
vsupply  vsrc  0  pwl(0 0 10u {vdd})
rsupply  vsrc  vdd  10

* trim code through 1 kohm
xpins  trim0 trim1 trim2 trim3 trim4  suivet_trim_pins code={code}

xdut  vdd 0 trim0 trim1 trim2 trim3 trim4 vref  suivet

* output load, non-overlapping 100 kHz phases with 2 ns edges
xload  vref pconn pdis 0  suivet_load
vdis   pdis   0  pulse(0 {vdd} 0.1u 2n 2n 4.796u 10u)
vconn  pconn  0  pulse(0 {vdd} 5.1u 2n 2n 4.796u 10u)

* one transient a code; each plot is dropped once written
.control
foreach code 0 16 31
  alterparam code = $code
  reset
  save v(vref) i(vsupply)
  tran 20n 1m 0 50n
  wrdata powerup_code{$code}.txt v(vref) i(vsupply)
  destroy all
end
.endc

.end
