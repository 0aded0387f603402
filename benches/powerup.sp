* Suivet power-up at mid-scale code, whole circuit
* ============================================================================
* powerup.sp             Power-up, settled VREF and supply current
* ============================================================================

.include ../cells/suivet.spice

* supply ramp through source impedance
vsupply  vsrc  0  pwl(0 0 10u {vdd})
rsupply  vsrc  vdd  10

* code 16 through 1 kohm from the fuse register levels
rtrim0  trim0  0    1k
rtrim1  trim1  0    1k
rtrim2  trim2  0    1k
rtrim3  trim3  0    1k
rtrim4  trim4  vdd  1k

xdut  vdd 0 trim0 trim1 trim2 trim3 trim4 vref  suivet

* output load: 5 pF hold plus 1 pF switched sampling capacitor
xchold   vref   0    sky130_fd_pr__cap_mim_m3_1  W=50   L=50
xcsample sample 0    sky130_fd_pr__cap_mim_m3_1  W=25   L=20
xsconn   vref   gconn sample 0  sky130_fd_pr__nfet_01v8  W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdis    sample gdis  0      0  sky130_fd_pr__nfet_01v8  W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* non-overlapping 100 kHz phases, 2 ns edges, through 500 ohm
vdis   pdis   0  pulse(0 {vdd} 0.1u 2n 2n 4.796u 10u)
vconn  pconn  0  pulse(0 {vdd} 5.1u 2n 2n 4.796u 10u)
rdis   pdis   gdis   500
rconn  pconn  gconn  500

.control
save v(vref) i(vsupply)
tran 20n 1m 0 50n
wrdata powerup.txt v(vref) i(vsupply)
meas tran idd_avg avg i(vsupply) from=990u to=1000u
let idd_ua = -idd_avg*1e6
print idd_ua
.endc

.end
