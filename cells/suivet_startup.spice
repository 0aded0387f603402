* ============================================================================
* suivet_startup.spice   Current-sensing start-up and ordered output release
* ============================================================================

.subckt suivet_startup vdd vss vbn vbp vcore ib_vth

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
* The fast kick pulls the about 27 pF of vbp down during the supply ramp, while the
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
XSK2  kick1   sense   kick2   vss  sky130_fd_pr__nfet_01v8     W=0.5  L=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ one of four, 80 um of gate in all
XSK3  kick2   sense   kick3   vss  sky130_fd_pr__nfet_01v8     W=0.5  L=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ one of four, 80 um of gate in all
XSK4  kick3   sense   vss     vss  sky130_fd_pr__nfet_01v8     W=0.5  L=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ one of four, 80 um of gate in all

* ----------------------------------------------------------------------------
* Output hold
* ----------------------------------------------------------------------------
* hold rises with the supply through its capacitor and is discharged from
* vbn, so it falls 10 to 20 us after the bias is up. Until then XSR keeps
* vcore at vss, so the follower cannot carry VREF up with the supply. The
* release needs no rate limit. The extractor is still off when hold falls, so
* the amplifier itself keeps vcore low and lets it rise with vth, and its
* first stage never has to recover from saturation above the target.
XSHC  vdd     hold    vdd     vdd  sky130_fd_pr__pfet_01v8     W=10   L=20  nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 1.7 pF to vdd, lifts hold with the supply ramp
XSH1  hold    vbn     hold1   vss  sky130_fd_pr__nfet_01v8     W=0.5  L=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ discharge stack, off until vbn is up
XSH2  hold1   vbn     vss     vss  sky130_fd_pr__nfet_01v8     W=0.5  L=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ second of two, keeps the discharge of hold slow
XSR   vcore   hold    vss     vss  sky130_fd_pr__nfet_01v8     W=1    L=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ sinks the 0.35 to 0.44 uA load of the amplifier

* ----------------------------------------------------------------------------
* Extractor bleed
* ----------------------------------------------------------------------------
* vth overshoots its final value by 27 to 55 mV as the extractor starts, and
* the amplifier follows it to VREF. While late is high, XST2 takes 0.10 to
* 0.15 of ib_vth, so vth settles 25 to 40 mV low at tt and fast. late then
* turns XST1 off slowly, and vth and VREF rise into their final values from
* below. At slow the bleed is already fading when vth peaks. It is gone
* 86 us (slow) to 153 us (fast) after the start.
XSLC  vdd     late    vdd     vdd  sky130_fd_pr__pfet_01v8     W=10   L=20  nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 1.7 pF to vdd, lifts late with the supply ramp
XSL   late    replica vss     vss  sky130_fd_pr__nfet_01v8_lvt W=2.5  L=2   nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  $ a quarter of the replica's current, no current once late is down
XST1  ib_vth  late    steal   vss  sky130_fd_pr__nfet_01v8     W=1    L=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ short, its threshold sets the end of the bleed
XST2  steal   ib_vth  vss     vss  sky130_fd_pr__nfet_01v8     W=2    L=5   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ W/L 0.4 beside the input diodes' 2, 17 to 34 nA at its peak

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_sense sense vss 5f  $ estimated wire load
Cw_boost boost vss 2f  $ estimated wire load
Cw_hold  hold  vss 2f  $ estimated wire load
Cw_late  late  vss 2f  $ estimated wire load
Cw_steal steal vss 2f  $ estimated wire load

.ends
