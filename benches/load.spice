* ============================================================================
* load.spice             VREF load: hold capacitor and switched sample
* ============================================================================
* 5 pF of MIM holds vref. A 1 pF MIM sampling capacitor is connected to vref
* while connect is high and discharged while discharge is high. The gates
* are driven through 500 ohm from the clock sources of the testbench.

.subckt suivet_load vref connect discharge vss
xchold   vref   vss  sky130_fd_pr__cap_mim_m3_1  W=50 L=50
xcsample sample vss  sky130_fd_pr__cap_mim_m3_1  W=25 L=20
xsconn   vref   gconn sample vss  sky130_fd_pr__nfet_01v8  W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdis    sample gdis  vss    vss  sky130_fd_pr__nfet_01v8  W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
rconn    connect    gconn  500
rdis     discharge  gdis   500
.ends suivet_load
