* ============================================================================
* suivet_vth.spice       Threshold extractor on a ratioed self-cascode
* ============================================================================

.subckt suivet_vth vdd vss ib vth

* ----------------------------------------------------------------------------
* Input mirror
* ----------------------------------------------------------------------------
XMN1  ib     ib    vss   vss  sky130_fd_pr__nfet_01v8 W=5  L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ input diode, 100 nA each
XMN2  ib     ib    vss   vss  sky130_fd_pr__nfet_01v8 W=5  L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ input diode, 100 nA each
XMN3  pb     ib    vss   vss  sky130_fd_pr__nfet_01v8 W=5  L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of the input, 100 um2 for flicker

* ----------------------------------------------------------------------------
* PMOS feeds, 1 : 2
* ----------------------------------------------------------------------------
XMP1  pb     pb    vdd   vdd  sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ diode, 100 um2 for flicker, W/L 1 for headroom at the slow corner
XMP2  vth    pb    vdd   vdd  sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ feed of the upper device
XMP3  mid    pb    vdd   vdd  sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ midpoint feed, first of two
XMP4  mid    pb    vdd   vdd  sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ midpoint feed, second of two

* ----------------------------------------------------------------------------
* Self-cascode
* ----------------------------------------------------------------------------
* The lower device carries three times the upper current, so it stays in
* triode and the gate sits a fixed inversion level above threshold.
XMN4  vth    vth   mid   vss  sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ saturated, 100 um2 for flicker
XMN5  mid    vth   vss   vss  sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ triode, equal to the upper device

.ends suivet_vth
