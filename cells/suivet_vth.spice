* ============================================================================
* suivet_vth.spice       Threshold extractor on a strong-inversion self-cascode
* ============================================================================

.subckt suivet_vth vdd vss ib vth

* ----------------------------------------------------------------------------
* Input mirror
* ----------------------------------------------------------------------------
* Each unit has an nfet_01v8_lvt cascode with its gate on ib. The lvt
* threshold sits about 0.11 V under the unit's, so the units' drains settle
* at 0.13 to 0.17 V, the same on both sides, and pb no longer reaches XMN3.
XMN1  n1     ib    vss   vss  sky130_fd_pr__nfet_01v8     W=20 L=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 87 to 116 nA over the corners, 400 um2 since its noise reaches vth through ln I
XMN2  n1     ib    vss   vss  sky130_fd_pr__nfet_01v8     W=20 L=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 400 um2 as XMN1, 100 nA at tt
XMN3  n3     ib    vss   vss  sky130_fd_pr__nfet_01v8     W=20 L=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 400 um2 as XMN1, 100 nA at tt
XMNC1 ib     ib    n1    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=1  nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ gm/Id 26 to 30, holds n1 42 to 59 mV above VDSsat + 50 mV
XMNC2 ib     ib    n1    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=1  nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ as XMNC1, one a unit
XMNC3 pb     ib    n3    vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=1  nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ as XMNC1, VDS 0.36 to 0.87 V

* ----------------------------------------------------------------------------
* PMOS feeds, 1 : 1 : 2
* ----------------------------------------------------------------------------
* A cascode on every feed, the diode side's included, holds each feed's
* drain 0.22 to 0.32 V under vdd, whatever vdd and the feed's load.
XMP1  p1     pb    vdd   vdd  sky130_fd_pr__pfet_01v8     W=20 L=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ IC 1.3 to 1.5, 400 um2 for flicker, W/L 1 keeps pb at 0.49 V when slow
XMP2  p2     pb    vdd   vdd  sky130_fd_pr__pfet_01v8     W=20 L=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 400 um2 as XMP1, a 100 nA feed at tt
XMP3  p3     pb    vdd   vdd  sky130_fd_pr__pfet_01v8     W=20 L=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 400 um2 as XMP1, a 100 nA feed at tt
XMP4  p4     pb    vdd   vdd  sky130_fd_pr__pfet_01v8     W=20 L=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 400 um2 as XMP1, a 100 nA feed at tt
XMQ1  pb     vcp   p1    vdd  sky130_fd_pr__pfet_01v8     W=40 L=1  nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/Id 19 to 21, low VSG leaves the feed 0.11 to 0.20 V over VDSsat + 50 mV
XMQ2  vth    vcp   p2    vdd  sky130_fd_pr__pfet_01v8     W=40 L=1  nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XMQ1, 0.32 to 0.53 V over VDSsat + 50 mV at vth
XMQ3  mid    vcp   p3    vdd  sky130_fd_pr__pfet_01v8     W=40 L=1  nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XMQ1, one a feed
XMQ4  mid    vcp   p4    vdd  sky130_fd_pr__pfet_01v8     W=40 L=1  nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XMQ1, one a feed

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
XMNB  vcp    ib    vss   vss  sky130_fd_pr__nfet_01v8     W=5  L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a quarter unit, 21 to 28 nA
XMPB1 vcp    vcp   pb1   vdd  sky130_fd_pr__pfet_01v8     W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W/L 1/80 with XMPB2, its VSG exceeds the cascodes' by the feeds' VSD, 0.22 to 0.32 V
XMPB2 pb1    vcp   vdd   vdd  sky130_fd_pr__pfet_01v8     W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of two in series, the kit has no pfet_01v8 model above L 20

* ----------------------------------------------------------------------------
* Self-cascode, upper stack
* ----------------------------------------------------------------------------
* Each device is a stack of four units, since the kit has no nfet_01v8 model
* above L = 20 um. The lower stack carries three times the upper current, so
* it stays in triode and vth sits twice the upper overdrive above threshold.
XMU1  vth    vth   up1   vss  sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ W/L 1/53 a stack, IC 10.9 to 11.0 at 83 to 121 nA
XMU2  up1    vth   up2   vss  sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ one of four in series, no model above L 20
XMU3  up2    vth   up3   vss  sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ one of four in series, no model above L 20
XMU4  up3    vth   mid   vss  sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ one of four in series, no model above L 20

* ----------------------------------------------------------------------------
* Self-cascode, lower stack
* ----------------------------------------------------------------------------
XML1  mid    vth   low1  vss  sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ W/L 1/53 a stack as the upper one, 120 um2 for flicker
XML2  low1   vth   low2  vss  sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ one of four in series, equal to the upper units
XML3  low2   vth   low3  vss  sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ one of four in series, equal to the upper units
XML4  low3   vth   vss   vss  sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ one of four in series, equal to the upper units

.ends suivet_vth
