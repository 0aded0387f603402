* Suivet start from a low-current state of the bias source, whole circuit
* ============================================================================
* lowstart.sp            Recovery from a held low bias current
* ============================================================================
* The supply is on from the start. The initial operating point holds the
* clamp gate of the bias core at 0.58 V, a low-current state of the bias
* source, and the transient then lets it go.

.include ../cells/suivet.spice
.include load.spice
.include trim_pins.spice

.ic v(xdut.bias_loop)=0.58

.param code=16

vsupply  vsrc  0  dc {vdd}
rsupply  vsrc  vdd  10

* trim code through 1 kohm
xpins  trim0 trim1 trim2 trim3 trim4  suivet_trim_pins code={code}

xdut  vdd 0 trim0 trim1 trim2 trim3 trim4 vref  suivet

* output load, non-overlapping 100 kHz phases with 2 ns edges
xload  vref pconn pdis 0  suivet_load
vdis   pdis   0  pulse(0 {vdd} 0.1u 2n 2n 4.796u 10u)
vconn  pconn  0  pulse(0 {vdd} 5.1u 2n 2n 4.796u 10u)

.control
save v(vref) i(vsupply) v(xdut.bias_loop)
tran 20n 600u 0 50n
let idd_start_ua = -i(vsupply)[0]*1e6
print idd_start_ua
wrdata lowstart.txt v(vref) i(vsupply)
.endc

.end
