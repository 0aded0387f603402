* ============================================================================
* whole.spice            Whole reference on transistors, loaded, static
* ============================================================================
* The static bench of the trim table with an AC probe current on vref, so one
* loaded circuit gives VREF, the output impedance and the output noise.

.param code=0

vsupply  vsrc  0  dc {vdd}
rsupply  vsrc  vdd  10

xpins  trim0 trim1 trim2 trim3 trim4  suivet_trim_pins code={code}

xdut  vdd 0 trim0 trim1 trim2 trim3 trim4 vref  suivet
.nodeset v(xdut.vbp)={vdd-1.0} v(xdut.vbn)=0.95 v(xdut.bias_loop)=1.07

xload  vref pconn pdis 0  suivet_load
vdis   pdis   0  dc 0
vconn  pconn  0  dc {vdd}

iprobe  0  vref  dc 0  ac 1

* KLU breaks .noise, so the sparse solver is forced
.options sparse reltol=1e-5
