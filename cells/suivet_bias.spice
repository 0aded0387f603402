* ============================================================================
* suivet_bias.spice      Self-biased current source, µT² unit current
* ============================================================================

.subckt suivet_bias vdd vss vbp vbn loop_drive loop_sense ib_vth ib_adda ib_buf

* ----------------------------------------------------------------------------
* PMOS mirror
* ----------------------------------------------------------------------------
* The legs keep W/L 4, since the start-up copies I_B through a device of fixed
* W/L on vbp. Their area stops near 800 um2 because every leg loads vbp: with
* 1600 um2 legs vbp lags the supply ramp, I_B overshoots to about 2 uA at the
* fast corner and VREF rises above its final value during the ramp.
XMP1    loop_drive vbp        vdd     vdd sky130_fd_pr__pfet_01v8     W=56    L=14     nf=1 ad=16.24  as=16.24  pd=112.58 ps=112.58 $ 784 um2, its flicker noise sets that of I_B
XMP2    vbn        vbp        vdd     vdd sky130_fd_pr__pfet_01v8     W=56    L=14     nf=1 ad=16.24  as=16.24  pd=112.58 ps=112.58 $ 784 um2, matched to XMP1
XMP3    vbp        vbp        vdd     vdd sky130_fd_pr__pfet_01v8     W=16    L=4      nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 64 um2 only, keeps the vbp pole high
XMP4    ib_vth     vbp        vdd     vdd sky130_fd_pr__pfet_01v8     W=56    L=14     nf=1 ad=16.24  as=16.24  pd=112.58 ps=112.58 $ 784 um2, its noise reaches VREF through ln I_B
XMP5    ib_adda    vbp        vdd     vdd sky130_fd_pr__pfet_01v8     W=40    L=10     nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ 400 um2, the amplifier feed adds little noise
XMP6    ib_buf     vbp        vdd     vdd sky130_fd_pr__pfet_01v8     W=40    L=10     nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ 400 um2, the follower feed adds little noise

* ----------------------------------------------------------------------------
* Core, weak-inversion pair of ratio 32 and triode self-cascode
* ----------------------------------------------------------------------------
* Matched XMN3 and XMN2 hold the sources of the pair equal, so the triode
* stack carries the difference of the pair's gate-source voltages (about
* 120 mV). The inversion level of XMN3 and XMN2 (IC about 1) sets the
* temperature law of I_B: W/L 0.3 gives about T^0.5. XMN3, XMN2 and XMW1 keep
* their size. The start-up copies XMN3 and XMW1 at a quarter scale, and larger
* gates on vbn cost the bias loop more margin than their noise is worth.
XMN3    loop_drive vbn        left    vss sky130_fd_pr__nfet_01v8     W=6     L=20     nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 120 um2 for flicker, IC about 1 sets I_B near T^0.5 (T^0.46 at tt)
XMW1    left       left       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ IC about 0.05, weak inversion for nU_T ln N
XMN2    vbn        vbn        right   vss sky130_fd_pr__nfet_01v8     W=6     L=20     nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 120 um2, matched to XMN3

* Triode device as two parallel strings of four, for four times the area of
* one string of two at the same W/L, since its flicker noise adds directly
* to the voltage it carries.
XMNR1a  right      vbn        tr1a    vss sky130_fd_pr__nfet_01v8     W=2     L=15.9   nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ W/L 2/31.8 in all, sets I_B at 200 nA
XMNR1b  tr1a       vbn        tr1b    vss sky130_fd_pr__nfet_01v8     W=2     L=15.9   nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 254 um2 in all, for flicker
XMNR1c  tr1b       vbn        tr1c    vss sky130_fd_pr__nfet_01v8     W=2     L=15.9   nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ no model above L 20, so strings
XMNR1d  tr1c       vbn        ptat    vss sky130_fd_pr__nfet_01v8     W=2     L=15.9   nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ one of four in series, L 15.9 sets I_B at tt
XMNR2a  right      vbn        tr2a    vss sky130_fd_pr__nfet_01v8     W=2     L=15.9   nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ second string of four, doubles the area for flicker
XMNR2b  tr2a       vbn        tr2b    vss sky130_fd_pr__nfet_01v8     W=2     L=15.9   nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ one of four in series, as the first string
XMNR2c  tr2b       vbn        tr2c    vss sky130_fd_pr__nfet_01v8     W=2     L=15.9   nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ one of four in series, as the first string
XMNR2d  tr2c       vbn        ptat    vss sky130_fd_pr__nfet_01v8     W=2     L=15.9   nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ one of four in series, as the first string

* Pair, ratio 32
XMW2_1  ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_2  ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_3  ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_4  ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_5  ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_6  ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_7  ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_8  ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_9  ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_10 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_11 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_12 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_13 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_14 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_15 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_16 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_17 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_18 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_19 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_20 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_21 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_22 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_23 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_24 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_25 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_26 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_27 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_28 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_29 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_30 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_31 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair
XMW2_32 ptat       ptat       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one of 32 units, ratio N of the pair

* ----------------------------------------------------------------------------
* Feedback clamp
* ----------------------------------------------------------------------------
* The clamp device is a long stack in strong inversion with its gate near
* vbn. The drains of XMP1 and XMP2 differ by up to 0.27 V over the corners
* and crossings, the most at 85 C.
XMN0a   vbp        loop_sense clamp_a vss sky130_fd_pr__nfet_01v8     W=0.5   L=20     nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ clamp stack, W/L 1/120 for VGS near vbn
XMN0b   clamp_a    loop_sense clamp_b vss sky130_fd_pr__nfet_01v8     W=0.5   L=20     nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ no model above L 20, so a stack of three
XMN0c   clamp_b    loop_sense vss     vss sky130_fd_pr__nfet_01v8     W=0.5   L=20     nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ no model above L 20, so a stack of three

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* The capacitance sits on the clamp gate, the high-impedance node of the loop.
* On vbp, a diode node, it would lower the second pole and make the loop
* unstable. About a third of it is a MIM capacitor to vdd, so the clamp gate
* is lifted with the supply ramp and the start-up does not have to charge all
* of it from the small core current.
XCC     vss        loop_sense vss     vss sky130_fd_pr__nfet_01v8     W=17    L=17     nf=1 ad=4.93   as=4.93   pd=34.58  ps=34.58  $ MOS capacitor, about 2.5 pF, inverted
XCV     loop_sense vdd                    sky130_fd_pr__cap_mim_m3_1  W=25    L=25                                                         $ 1.3 pF to vdd, lifts the clamp gate with the supply ramp

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_vbp   vbp        vss  10f
Cw_vbn   vbn        vss  5f
Cw_drive loop_drive vss  5f
Cw_sense loop_sense vss  5f

.ends
