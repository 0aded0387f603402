* ============================================================================
* chain.spice            Bias, core and follower, unloaded, for the model fit
* ============================================================================
* The chain of the reference without its load, trim pins on ideal levels.
* vamp carries the amplifier's input current, which the pair testbench
* copies, and iprobe injects the AC current that reads the output impedance.

.param code=0

vsupply  vdd  0  dc {vdd}

xpins  trim0 trim1 trim2 trim3 trim4  suivet_trim_pins code={code}

xbias     vdd 0 vbp vbn bias_loop bias_loop ib_vth ib_amp ib_buf  suivet_bias
xstartup  vdd 0 vbn vbp bias_loop vcore run                        suivet_startup
vamp      ib_amp ib_adda  dc 0
xcore     vdd 0 ib_vth ib_adda trim0 trim1 trim2 trim3 trim4 vcore vcore  suivet_core
xbuffer   vdd 0 ib_buf run vcore vout vout                         suivet_buffer

iprobe  0  vout  dc 0  ac 1

* live point of the bias source and the released start-up, a guess for the
* first iterations only
* the start-up's logic nodes can take more Newton iterations than the default 100
.options itl1=400
.nodeset v(vbp)={vdd-1.0} v(vbn)=0.95 v(bias_loop)=1.07
+ v(xstartup.ok)={vdd} v(xstartup.okb)=0 v(xstartup.kickn)={vdd}
+ v(xstartup.fast)=0 v(xstartup.vlow)=0 v(xstartup.tmr)={vdd}
+ v(xstartup.tdn)=0 v(run)={vdd}

* KLU breaks .noise, so the sparse solver is forced
.options sparse reltol=1e-5
