* ============================================================================
* suivet.spice           Suivet voltage reference, top level
* ============================================================================
* The three feedback loops close here through port pairs, so a testbench can
* rebuild this wiring with a probe in each loop and leave the cells untouched.

.subckt suivet vdd vss trim0 trim1 trim2 trim3 trim4 vref

* bias and start-up
xbias    vdd vss vbp vbn bias_loop bias_loop ib_vth ib_adda ib_buf  suivet_bias
xstartup vdd vss vbn vbp bias_loop vcore run                  suivet_startup

* core: extractor, amplifier, trim mirror
xcore    vdd vss ib_vth ib_adda trim0 trim1 trim2 trim3 trim4 vcore vcore  suivet_core

* follower
xbuffer  vdd vss ib_buf run vcore vref vref              suivet_buffer

.ends suivet
