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
*
* Every device but the diode XMP3 is a self-cascode: a short, wide lower half
* on vbp holds the drain of the upper half at a fixed VSD, so neither vdd nor
* the drain node moves its current. The five lower halves stay alike, so the
* legs keep one residue of supply error that the core sees alike.
XMP1    mid_drive  vbp        vdd       vdd sky130_fd_pr__pfet_01v8   W=56    L=14     nf=1 ad=16.24  as=16.24  pd=112.58 ps=112.58 $ 784 um2, its flicker noise sets that of I_B
XMC1    loop_drive vbp        mid_drive vdd sky130_fd_pr__pfet_01v8   W=8     L=0.2    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ lower half, holds XMP1 at 0.22 to 0.34 V
XMP2    mid_vbn    vbp        vdd       vdd sky130_fd_pr__pfet_01v8   W=56    L=14     nf=1 ad=16.24  as=16.24  pd=112.58 ps=112.58 $ 784 um2, matched to XMP1
XMC2    vbn        vbp        mid_vbn   vdd sky130_fd_pr__pfet_01v8   W=8     L=0.2    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ as XMC1, so the core ratio stays 1
XMP3    vbp        vbp        vdd       vdd sky130_fd_pr__pfet_01v8   W=16    L=4      nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 64 um2 only, keeps the vbp pole high
XMP4    mid_vth    vbp        vdd       vdd sky130_fd_pr__pfet_01v8   W=56    L=14     nf=1 ad=16.24  as=16.24  pd=112.58 ps=112.58 $ 784 um2, its noise reaches VREF through ln I_B
XMC4    ib_vth     vbp        mid_vth   vdd sky130_fd_pr__pfet_01v8   W=8     L=0.2    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ as XMC1
XMP5    mid_adda   vbp        vdd       vdd sky130_fd_pr__pfet_01v8   W=40    L=10     nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ 400 um2, the amplifier feed adds little noise
XMC5    ib_adda    vbp        mid_adda  vdd sky130_fd_pr__pfet_01v8   W=8     L=0.2    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ as XMC1
XMP6    mid_buf    vbp        vdd       vdd sky130_fd_pr__pfet_01v8   W=40    L=10     nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ 400 um2, the follower feed adds little noise
XMC6    ib_buf     vbp        mid_buf   vdd sky130_fd_pr__pfet_01v8   W=8     L=0.2    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ as XMC1

* ----------------------------------------------------------------------------
* Core, weak-inversion pair of ratio 32 and triode self-cascode
* ----------------------------------------------------------------------------
* Matched XMN3 and XMN2 hold the sources of the pair equal, so the triode
* stack carries the difference of the pair's gate-source voltages (about
* 120 mV). The inversion level and width of XMN3 and XMN2 set the temperature
* law of I_B. With the self-cascoded mirror and these triode strings, W 4
* gives T^0.47 at tt (T^0.43 to T^0.51 over the corners), while W 6 gave
* T^0.01 and 142 nA at tt. The start-up copies XMN3 and XMW1 at a quarter
* scale, and larger gates on vbn cost the bias loop more margin than their
* noise is worth.
XMN3    loop_drive vbn        left    vss sky130_fd_pr__nfet_01v8     W=4     L=20     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 80 um2, W 4 for the temperature law of I_B
XMW1    left       left       vss     vss sky130_fd_pr__nfet_01v8_lvt W=40    L=2      nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ IC about 0.05, weak inversion for nU_T ln N
XMN2    vbn        vbn        right   vss sky130_fd_pr__nfet_01v8     W=4     L=20     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 80 um2, matched to XMN3

* Triode device as two parallel strings of four, for four times the area of
* one string of two at the same W/L, since its flicker noise adds directly
* to the voltage it carries.
XMNR1a  right      vbn        tr1a    vss sky130_fd_pr__nfet_01v8     W=1.9   L=18.24  nf=1 ad=0.551  as=0.551  pd=4.38   ps=4.38   $ W/L 1.9/36.5 in all, sets I_B at 200 nA
XMNR1b  tr1a       vbn        tr1b    vss sky130_fd_pr__nfet_01v8     W=1.9   L=18.24  nf=1 ad=0.551  as=0.551  pd=4.38   ps=4.38   $ 277 um2 in all, for flicker
XMNR1c  tr1b       vbn        tr1c    vss sky130_fd_pr__nfet_01v8     W=1.9   L=18.24  nf=1 ad=0.551  as=0.551  pd=4.38   ps=4.38   $ no model above L 20, so strings
XMNR1d  tr1c       vbn        ptat    vss sky130_fd_pr__nfet_01v8     W=1.9   L=18.24  nf=1 ad=0.551  as=0.551  pd=4.38   ps=4.38   $ W 1.9 and L 18.24 set I_B at 173, 200 and 230 nA at slow, tt and fast
XMNR2a  right      vbn        tr2a    vss sky130_fd_pr__nfet_01v8     W=1.9   L=18.24  nf=1 ad=0.551  as=0.551  pd=4.38   ps=4.38   $ second string of four, doubles the area for flicker
XMNR2b  tr2a       vbn        tr2b    vss sky130_fd_pr__nfet_01v8     W=1.9   L=18.24  nf=1 ad=0.551  as=0.551  pd=4.38   ps=4.38   $ one of four in series, as the first string
XMNR2c  tr2b       vbn        tr2c    vss sky130_fd_pr__nfet_01v8     W=1.9   L=18.24  nf=1 ad=0.551  as=0.551  pd=4.38   ps=4.38   $ one of four in series, as the first string
XMNR2d  tr2c       vbn        ptat    vss sky130_fd_pr__nfet_01v8     W=1.9   L=18.24  nf=1 ad=0.551  as=0.551  pd=4.38   ps=4.38   $ one of four in series, as the first string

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
* unstable. None of it returns to vdd, because a capacitor there lifted the
* clamp gate with every supply swing and set I_B's supply error from 1 kHz to
* 100 kHz. The MIM part returns to vbn instead: vbn rises by about 1 V when the
* start-up kicks the source, which lifts the clamp gate by about 0.4 V, and
* vbn holds still once the source runs. vbn falls with a dropout of the
* supply, though, and takes the clamp gate with it: after 2 us at 0 V the
* source hangs at a few per cent of I_B for 300 to 600 us at tt, and at slow
* for at least 300 us (design notes, section 12.7).
XCC     vss        loop_sense vss     vss sky130_fd_pr__nfet_01v8     W=16    L=16     nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ MOS capacitor, about 1.9 pF, inverted
XCV     loop_sense vbn                    sky130_fd_pr__cap_mim_m3_1  W=25    L=25                                                         $ 1.3 pF to vbn, a third of the clamp gate's lift

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_vbp   vbp        vss  10f
Cw_vbn   vbn        vss  5f
Cw_drive loop_drive vss  5f
Cw_sense loop_sense vss  5f

.ends
