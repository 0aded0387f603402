* ============================================================================
* suivet_vth.spice       Threshold extractor on a strong-inversion self-cascode
* ============================================================================

.subckt suivet_vth vdd vss ib vth

* ----------------------------------------------------------------------------
* Input mirror
* ----------------------------------------------------------------------------
XMN1  ib     ib    vss   vss  sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 87 to 116 nA over the corners, 400 um2 since its noise reaches vth through ln I
XMN2  ib     ib    vss   vss  sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 400 um2 as XMN1, 100 nA at tt
XMN3  pb     ib    vss   vss  sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 400 um2 as XMN1, 100 nA at tt

* ----------------------------------------------------------------------------
* PMOS feeds, 1 : 1 : 2
* ----------------------------------------------------------------------------
XMP1  pb     pb    vdd   vdd  sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ IC 1.3 to 1.5, 400 um2 for flicker, W/L 1 keeps pb at 0.49 V when slow
XMP2  vth    pb    vdd   vdd  sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 400 um2 as XMP1, a 100 nA feed at tt
XMP3  mid    pb    vdd   vdd  sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 400 um2 as XMP1, a 100 nA feed at tt
XMP4  mid    pb    vdd   vdd  sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 400 um2 as XMP1, a 100 nA feed at tt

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
