* ============================================================================
* static.spice           Whole reference at its settled supply, connect phase
* ============================================================================
* The including deck gives .param code and includes the top cell, the load
* and the trim pins. vsupply carries ac 0, so a supply rejection run sets
* its AC magnitude with alter after each reset.

vsupply  vsrc  0  dc {vdd} ac 0
rsupply  vsrc  vdd  10

xpins  trim0 trim1 trim2 trim3 trim4  suivet_trim_pins code={code}

xdut  vdd 0 trim0 trim1 trim2 trim3 trim4 vref  suivet

* live point of the bias source, the released start-up, vth and the two
* outputs, a guess for the first iterations only
* the start-up's logic nodes can take more Newton iterations than the default 100
.options itl1=400
.nodeset v(xdut.vbp)={vdd-1.0} v(xdut.vbn)=0.95 v(xdut.bias_loop)=1.07
+ v(xdut.xstartup.ok)={vdd} v(xdut.xstartup.okb)=0 v(xdut.xstartup.kickn)={vdd}
+ v(xdut.xstartup.fast)=0 v(xdut.xstartup.vlow)=0 v(xdut.xstartup.tmr)={vdd}
+ v(xdut.xstartup.tdn)=0 v(xdut.run)={vdd} v(xdut.vcore)=0.75 v(vref)=0.75
+ v(xdut.xcore.vth)=1.0 v(xdut.ib_vth)=0.5 v(xdut.ib_adda)=0.5 v(xdut.ib_buf)=0.55
+ v(xdut.xbias.ptat)=0.2 v(xdut.xbias.left)=0.3 v(xdut.xbias.right)=0.3

* load held in the connect phase, 6 pF on vref
xload  vref pconn pdis 0  suivet_load
vdis   pdis   0  dc 0
vconn  pconn  0  dc {vdd}
