* Suivet power-up on a 1 ms supply ramp, whole circuit
* ============================================================================
* slowramp.sp            Slow supply ramp: overshoot of VREF
* ============================================================================

.include ../cells/suivet.spice
.include load.spice
.include trim_pins.spice

.param code=16

* supply ramp in 1 ms through source impedance
vsupply  vsrc  0  pwl(0 0 1m {vdd})
rsupply  vsrc  vdd  10

* trim code through 1 kohm
xpins  trim0 trim1 trim2 trim3 trim4  suivet_trim_pins code={code}

xdut  vdd 0 trim0 trim1 trim2 trim3 trim4 vref  suivet

* output load, non-overlapping 100 kHz phases with 2 ns edges
xload  vref pconn pdis 0  suivet_load
vdis   pdis   0  pulse(0 {vdd} 0.1u 2n 2n 4.796u 10u)
vconn  pconn  0  pulse(0 {vdd} 5.1u 2n 2n 4.796u 10u)

* the run ends just after the first connect phase past 2 ms, where the
* final value is read
.control
save v(vref) i(vsupply)
tran 20n 2.01m 0 50n
wrdata slowramp.txt v(vref) i(vsupply)
.endc

.end
