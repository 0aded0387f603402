* ============================================================================
* suivet_bias.spice      Self-biased current source, µT² unit current
* ============================================================================

.subckt suivet_bias vdd vss vbp vbn loop_drive loop_sense ib_vth ib_adda ib_buf

* ----------------------------------------------------------------------------
* PMOS mirror
* ----------------------------------------------------------------------------
XMP1  loop_drive vbp  vdd  vdd  sky130_fd_pr__pfet_01v8      W=16  L=4   nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ core leg, 64 um2 for flicker noise
XMP2  vbn     vbp     vdd  vdd  sky130_fd_pr__pfet_01v8      W=16  L=4   nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ core leg, matched to XMP1
XMP3  vbp     vbp     vdd  vdd  sky130_fd_pr__pfet_01v8      W=16  L=4   nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ reference diode, 50 nA per square
XMP4  ib_vth  vbp     vdd  vdd  sky130_fd_pr__pfet_01v8      W=16  L=4   nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ output leg
XMP5  ib_adda vbp     vdd  vdd  sky130_fd_pr__pfet_01v8      W=16  L=4   nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ output leg
XMP6  ib_buf  vbp     vdd  vdd  sky130_fd_pr__pfet_01v8      W=16  L=4   nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ output leg

* ----------------------------------------------------------------------------
* Core, weak-inversion pair of ratio 8 and triode self-cascode
* ----------------------------------------------------------------------------
* Matched XMN3 and XMN2 hold the sources of the pair equal, so the drain of
* the triode XMNR carries the difference of the pair's gate-source voltages.
XMN3  loop_drive vbn  left vss  sky130_fd_pr__nfet_01v8      W=4   L=10  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ matched to XMN2, 40 um2
XMW1  left    left    vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=20  L=2   nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 $ pair unit, IC about 0.05
XMN2  vbn     vbn     right vss sky130_fd_pr__nfet_01v8      W=4   L=10  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ self-cascode top, IC about 1
XMNR  right   vbn     ptat vss  sky130_fd_pr__nfet_01v8      W=2   L=14.3 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ triode, sets I_B
XMW2a ptat    ptat    vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=20  L=2   nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 $ pair, 8 units
XMW2b ptat    ptat    vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=20  L=2   nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 $ pair, 8 units
XMW2c ptat    ptat    vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=20  L=2   nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 $ pair, 8 units
XMW2d ptat    ptat    vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=20  L=2   nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 $ pair, 8 units
XMW2e ptat    ptat    vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=20  L=2   nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 $ pair, 8 units
XMW2f ptat    ptat    vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=20  L=2   nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 $ pair, 8 units
XMW2g ptat    ptat    vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=20  L=2   nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 $ pair, 8 units
XMW2h ptat    ptat    vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=20  L=2   nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 $ pair, 8 units

* ----------------------------------------------------------------------------
* Feedback clamp
* ----------------------------------------------------------------------------
* The clamp device is a long stack in strong inversion. Its gate settles near
* vbn, so the drains of XMP1 and XMP2 sit within tens of millivolts of each
* other, and its low gm keeps the compensation capacitor small enough for a
* fast start.
XMN0a vbp     loop_sense clamp_a vss sky130_fd_pr__nfet_01v8 W=0.5 L=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ clamp stack, W/L 1/120 for VGS near vbn
XMN0b clamp_a loop_sense clamp_b vss sky130_fd_pr__nfet_01v8 W=0.5 L=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ clamp stack
XMN0c clamp_b loop_sense vss  vss  sky130_fd_pr__nfet_01v8   W=0.5 L=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ clamp stack

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* The capacitor sits on the clamp gate, the high-impedance node of the loop.
* On vbp, a diode node, it would lower the second pole and make the loop
* unstable.
XCC   vss     loop_sense vss vss sky130_fd_pr__nfet_01v8     W=8   L=8   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ MOS capacitor, about 0.5 pF, inverted

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_vbp   vbp        vss  10f  $ estimated wire load
Cw_vbn   vbn        vss  5f   $ estimated wire load
Cw_drive loop_drive vss  5f   $ estimated wire load
Cw_sense loop_sense vss  5f   $ estimated wire load

.ends
