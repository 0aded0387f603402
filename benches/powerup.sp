* Suivet power-up at a trim code, whole circuit
* ============================================================================
* powerup.sp             Power-up, settled VREF and supply current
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

.control
save v(vref) i(vsupply)
tran 20n 1m 0 50n
wrdata powerup.txt v(vref) i(vsupply)
* averaged as a positive vector, so meas prints the supply current alone
let supply_ua = -i(vsupply)*1e6
meas tran idd_ua avg supply_ua from=990u to=1000u
.endc

.end
