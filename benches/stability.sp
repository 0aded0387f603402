* Suivet loop stability, Tian probe in each loop, codes 0, 26, 27 and 31
* ============================================================================
* stability.sp           Loop gain of the bias, amplifier and follower loops
* ============================================================================
* The top level's wiring is rebuilt here with a probe at each port pair that
* closes a loop. Each probe is a 0 V source from the sense node to the drive
* node plus a current source into the drive node.

.include ../cells/suivet.spice
.include load.spice
.include trim_pins.spice

.param code=0

* supply through source impedance, held at its final value
vsupply  vsrc  0  dc {vdd}
rsupply  vsrc  vdd  10

* trim code through 1 kohm
xpins  trim0 trim1 trim2 trim3 trim4  suivet_trim_pins code={code}

* top-level wiring with the three loops opened
xbias    vdd 0 vbp vbn bias_drive bias_sense ib_vth ib_adda ib_buf       suivet_bias
xstartup vdd 0 vbn vbp bias_sense vcore run                             suivet_startup
xcore    vdd 0 ib_vth ib_adda trim0 trim1 trim2 trim3 trim4 core_fb vcore  suivet_core
xbuffer  vdd 0 ib_buf run vcore buffer_inn vref                          suivet_buffer

* live point of the bias source, the released start-up, vth and the two
* outputs, a guess for the first iterations only; without the guess for vcore, vref and
* vth the point at code 31 after code 0 at fast, 1.45 V settled with the bias
* source off and VREF at the supply
* the start-up's logic nodes can take more Newton iterations than the default 100
.options itl1=400
.nodeset v(vbp)={vdd-1.0} v(vbn)=0.95 v(bias_sense)=1.07 v(bias_drive)=1.07
+ v(xstartup.ok)={vdd} v(xstartup.okb)=0 v(xstartup.kickn)={vdd}
+ v(xstartup.fast)=0 v(xstartup.vlow)=0 v(xstartup.tmr)={vdd}
+ v(xstartup.tdn)=0 v(run)={vdd} v(vcore)=0.75 v(vref)=0.75
+ v(xcore.vth)=1.0 v(ib_vth)=0.5 v(ib_adda)=0.5 v(ib_buf)=0.55
+ v(xbias.ptat)=0.2 v(xbias.left)=0.3 v(xbias.right)=0.3

* probes
vpbias    bias_sense  bias_drive  dc 0 ac 0
ipbias    0           bias_drive  dc 0 ac 0
vpcore    core_fb     vcore       dc 0 ac 0
ipcore    0           vcore       dc 0 ac 0
vpbuffer  buffer_inn  vref        dc 0 ac 0
ipbuffer  0           vref        dc 0 ac 0

* output load held in the connect phase, 6 pF on vref
xload  vref pconn pdis 0  suivet_load
vdis   pdis   0  dc 0
vconn  pconn  0  dc {vdd}

.control
* A failed Newton solution falls back to a 400 us transient from power-up,
* long enough for the start-up's release timer to expire.
optran 1 1 1 0.5u 400u 0

* in the supply range the amplifier and the follower have their least
* margins at codes 26 and 27
foreach code 0 26 27 31
  alterparam code = $code
  reset
  op
  let vref_op = v(vref)
  let idd_op = -i(vsupply)*1e6
  print vref_op idd_op > stability_op_$code

  * bias loop
  alter vpbias acmag=1
  ac dec 20 0.1 1g
  wrdata stability_bias_voltage_$code v(bias_drive) i(vpbias)
  alter vpbias acmag=0
  alter ipbias acmag=1
  ac dec 20 0.1 1g
  wrdata stability_bias_current_$code v(bias_drive) i(vpbias)
  alter ipbias acmag=0

  * amplifier loop
  alter vpcore acmag=1
  ac dec 20 0.1 1g
  wrdata stability_core_voltage_$code v(vcore) i(vpcore)
  alter vpcore acmag=0
  alter ipcore acmag=1
  ac dec 20 0.1 1g
  wrdata stability_core_current_$code v(vcore) i(vpcore)
  alter ipcore acmag=0

  * follower loop
  alter vpbuffer acmag=1
  ac dec 20 0.1 1g
  wrdata stability_buffer_voltage_$code v(vref) i(vpbuffer)
  alter vpbuffer acmag=0
  alter ipbuffer acmag=1
  ac dec 20 0.1 1g
  wrdata stability_buffer_current_$code v(vref) i(vpbuffer)
  alter ipbuffer acmag=0
end
.endc

.end
