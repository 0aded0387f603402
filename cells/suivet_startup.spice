* ============================================================================
* suivet_startup.spice   Current-sensing start-up and ordered output release
* ============================================================================

.subckt suivet_startup vdd vss vbn vbp vcore

* ----------------------------------------------------------------------------
* Current sense
* ----------------------------------------------------------------------------
* A copy of I_B pulls sense up against a replica of the XMN3 and XMW1 leg of
* the bias core. That leg carries the full I_B at the live point and less
* below it (0.48 at 1 %, 0.74 at half), so sense stays high, and the kick on,
* until I_B passes 0.31 (fast) to 0.61 (slow) of its nominal value. At the
* live point the copy is 0.66 to 0.83 of the replica's current.
XSP   sense   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     W=5    L=10  nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 0.15 to 0.17 of I_B, 28 to 34 nA once released
XSN   sense   vbn     replica vss  sky130_fd_pr__nfet_01v8     W=1.5  L=20  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ a quarter of XMN3 drawn, 0.21 to 0.23 of its current
XSW   replica replica vss     vss  sky130_fd_pr__nfet_01v8_lvt W=10   L=2   nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 $ a quarter of XMW1

* Only conducts while vbp sits more than a threshold above vbn, which happens
* below a few nA, so the zero-current state always asserts sense.
XSD   sense   vbn     vbp     vdd  sky130_fd_pr__pfet_01v8     W=0.5  L=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ long, off at the live point

* ----------------------------------------------------------------------------
* Kicks
* ----------------------------------------------------------------------------
* The fast kick pulls the 17 pF of vbp down during the supply ramp, while the
* ramp still lifts the clamp gate through its MIM capacitor. Its detector is
* fed from vbp, not vdd, so it only drives boost while vbp sits a threshold
* above vbn (under a few nA) and draws nothing at the live point.
XSBP  boost   vbn     vbp     vdd  sky130_fd_pr__pfet_01v8     W=0.5  L=2   nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ on only near zero current
XSBN  boost   vbn     vss     vss  sky130_fd_pr__nfet_01v8     W=0.42 L=1   nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ clears boost once vbn passes a threshold
XSF   vbp     boost   vss     vss  sky130_fd_pr__nfet_01v8     W=1    L=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ tens of uA, moves vbp within the ramp

* The held kick is a long stack on sense itself, so it eases off as I_B nears
* the threshold and never pulls more than about I_B out of vbp. A strong
* kick after the ramp overshoots the live current, drags the clamp gate of
* the bias core down, and the source falls back into a low-current state.
XSK1  vbp     sense   kick1   vss  sky130_fd_pr__nfet_01v8     W=0.5  L=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ kick stack, 80 um long, never more than about I_B
XSK2  kick1   sense   kick2   vss  sky130_fd_pr__nfet_01v8     W=0.5  L=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ kick stack
XSK3  kick2   sense   kick3   vss  sky130_fd_pr__nfet_01v8     W=0.5  L=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ kick stack
XSK4  kick3   sense   vss     vss  sky130_fd_pr__nfet_01v8     W=0.5  L=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ kick stack

* ----------------------------------------------------------------------------
* Output release
* ----------------------------------------------------------------------------
* vcore is held within a diode drop of ramp, and ramp is held at vss while
* hold is high. hold rises with the supply through its capacitor and is
* discharged from vbn, so it falls 10 to 20 us after the bias is up, once
* vth has settled. The amplifier's load current then charges the ramp
* capacitor through the diode, and vcore climbs into its own loop at about
* 7 mV/us.
XSHC  vdd     hold    vdd     vdd  sky130_fd_pr__pfet_01v8     W=10   L=20  nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 1.7 pF to vdd, lifts hold with the supply ramp
XSH1  hold    vbn     hold1   vss  sky130_fd_pr__nfet_01v8     W=0.5  L=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ discharge stack, off until vbn is up
XSH2  hold1   vbn     vss     vss  sky130_fd_pr__nfet_01v8     W=0.5  L=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ discharge stack
XSR   ramp    hold    vss     vss  sky130_fd_pr__nfet_01v8     W=1    L=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ resets ramp, sinks the amplifier's load
XSC   vcore   vcore   ramp    vss  sky130_fd_pr__nfet_01v8_lvt W=10   L=0.5 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 $ weak inversion at 0.4 uA, ceiling below VREF

* Long after the start, late falls, lift rises and XSU pulls ramp up to
* about vdd - VT, so the diode stays reverse biased for good. Left near vcore,
* ramp would follow a supply dip through its capacitors to vdd and pull vcore
* down. late is discharged by a 1/5 copy of the replica's current.
XSLC  vdd     late    vdd     vdd  sky130_fd_pr__pfet_01v8     W=10   L=20  nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 1.7 pF to vdd, lifts late with the supply ramp
XSL   late    replica vss     vss  sky130_fd_pr__nfet_01v8_lvt W=2    L=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ about 6 nA, late falls in some 150 us
XSIN  lift    late    vss     vss  sky130_fd_pr__nfet_01v8     W=0.5  L=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ long, limits the crossover current as late falls slowly
XSIP  lift    late    vdd     vdd  sky130_fd_pr__pfet_01v8     W=0.5  L=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ long, as XSIN
XSU   vdd     lift    ramp    vss  sky130_fd_pr__nfet_01v8     W=0.42 L=1   nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ follower, no current once ramp is up

* The ramp capacitor sets the climb rate, and the overshoot grows with it.
* 20 pF gave 15.7 % at tt and code 16, 40 pF 10.2 % and 60 pF 7.9 %.
XSCA  vdd     ramp    vdd     vdd  sky130_fd_pr__pfet_01v8     W=60   L=20  nf=1 ad=17.4  as=17.4  pd=120.58 ps=120.58 $ MOS capacitor, 10 pF unit, inverted
XSCB  vdd     ramp    vdd     vdd  sky130_fd_pr__pfet_01v8     W=60   L=20  nf=1 ad=17.4  as=17.4  pd=120.58 ps=120.58 $ MOS capacitor, 10 pF unit, inverted
XSCC  vdd     ramp    vdd     vdd  sky130_fd_pr__pfet_01v8     W=60   L=20  nf=1 ad=17.4  as=17.4  pd=120.58 ps=120.58 $ MOS capacitor, 10 pF unit, inverted
XSCD  vdd     ramp    vdd     vdd  sky130_fd_pr__pfet_01v8     W=60   L=20  nf=1 ad=17.4  as=17.4  pd=120.58 ps=120.58 $ MOS capacitor, 10 pF unit, inverted
XSCE  vdd     ramp    vdd     vdd  sky130_fd_pr__pfet_01v8     W=60   L=20  nf=1 ad=17.4  as=17.4  pd=120.58 ps=120.58 $ MOS capacitor, 10 pF unit, inverted
XSCF  vdd     ramp    vdd     vdd  sky130_fd_pr__pfet_01v8     W=60   L=20  nf=1 ad=17.4  as=17.4  pd=120.58 ps=120.58 $ MOS capacitor, 10 pF unit, inverted

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_sense sense vss 5f  $ estimated wire load
Cw_boost boost vss 2f  $ estimated wire load
Cw_ramp  ramp  vss 5f  $ estimated wire load
Cw_hold  hold  vss 2f  $ estimated wire load
Cw_late  late  vss 2f  $ estimated wire load
Cw_lift  lift  vss 2f  $ estimated wire load

.ends
