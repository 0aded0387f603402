* ============================================================================
* bias_bench.spice       Bias source and start-up circuit for bias.sp
* ============================================================================
* Included by the corner header that benches/blocks/bias.sp writes, after
* the kit's .lib line and the supply parameter vdd.

.include cells/suivet_bias.spice
.include cells/suivet_startup.spice

* ----------------------------------------------------------------------------
* Supply and device under test
* ----------------------------------------------------------------------------
Vsup   supply 0    dc {vdd}  ac 0  pwl(0 0 10u {vdd})
Rsup   supply vdd  10

Xbias  vdd 0 vbp vbn drive sense ib_vth ib_adda ib_buf suivet_bias
Xstart vdd 0 vbn vbp sense vcore run suivet_startup

* Core output stand-in for the start-up's release path
Vcore  vcore  0    dc 0.75

* Loop probe, zero volts and zero amps outside the AC runs
Vprobe drive sense  dc 0  ac 1
Iprobe 0     drive  dc 0  ac 0

* ----------------------------------------------------------------------------
* Next-stage loads
* ----------------------------------------------------------------------------
Vm_vth  ib_vth  load_vth  0
Vm_adda ib_adda load_adda 0
Vm_buf  ib_buf  load_buf  0
XLvth  load_vth  load_vth  0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLadda load_adda load_adda 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLbuf  load_buf  load_buf  0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Unit current as a voltage, for the noise run
Hnoise ib_sense 0 Vm_adda 1
