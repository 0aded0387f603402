* Suivet supply dip to 0.9 V after power-up, whole circuit
* ============================================================================
* brownout.sp            Brown-out: overshoot and recovery of VREF
* ============================================================================

.include ../cells/suivet.spice
.include load.spice
.include trim_pins.spice

.param code=16

* ramp as in powerup.sp, then 50 us at 0.9 V with 1 us edges from 400 us
vsupply  vsrc  0  pwl(0 0 10u {vdd} 400u {vdd} 401u 0.9 451u 0.9 452u {vdd})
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
wrdata brownout.txt v(vref) i(vsupply)
.endc

.end
