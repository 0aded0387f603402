* Suivet loop stability, Tian probe in each loop, codes 0 and 31
* ============================================================================
* stability.sp           Loop gain of the bias, amplifier and follower loops
* ============================================================================
* The top level's wiring is rebuilt here with a probe at each port pair that
* closes a loop. Each probe is a 0 V source from the sense node to the drive
* node plus a current source into the drive node.

.include ../cells/suivet.spice
.include load.spice

.param code=0

* supply through source impedance, held at its final value
vsupply  vsrc  0  dc {vdd}
rsupply  vsrc  vdd  10

* code bits through 1 kohm
vtrim0  pin0  0  dc {vdd*(floor(code/1)  - 2*floor(code/2))}
vtrim1  pin1  0  dc {vdd*(floor(code/2)  - 2*floor(code/4))}
vtrim2  pin2  0  dc {vdd*(floor(code/4)  - 2*floor(code/8))}
vtrim3  pin3  0  dc {vdd*(floor(code/8)  - 2*floor(code/16))}
vtrim4  pin4  0  dc {vdd*(floor(code/16) - 2*floor(code/32))}
rtrim0  pin0  trim0  1k
rtrim1  pin1  trim1  1k
rtrim2  pin2  trim2  1k
rtrim3  pin3  trim3  1k
rtrim4  pin4  trim4  1k

* top-level wiring with the three loops opened
xbias    vdd 0 vbp vbn bias_drive bias_sense ib_vth ib_adda ib_buf       suivet_bias
xstartup vdd 0 vbn vbp vcore                                             suivet_startup
xcore    vdd 0 ib_vth ib_adda trim0 trim1 trim2 trim3 trim4 core_fb vcore  suivet_core
xbuffer  vdd 0 ib_buf vcore buffer_inn vref                              suivet_buffer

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
foreach code 0 31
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
