* ============================================================================
* suivet_adda.spice      Asymmetric amplifier adding the PTAT term
* ============================================================================

.subckt suivet_adda vdd vss ib vth fb out mir_g mir_d

* ----------------------------------------------------------------------------
* Input diode, 4 units of 50 nA at tt
* ----------------------------------------------------------------------------
XMB1  ib     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 44 to 59 nA over the corners, gm/Id 20 to 27, 50 um2 for flicker
XMB2  ib     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ as XMB1, 50 um2 for flicker
XMB3  ib     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ as XMB1, 50 um2 for flicker
XMB4  ib     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ as XMB1, 50 um2 for flicker

* ----------------------------------------------------------------------------
* Tail, 7 units (350 nA at tt)
* ----------------------------------------------------------------------------
* 350 um2 in all, because tail noise reaches vcore scaled by I_T/I_fb.
XMT1  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ one seventh of the tail, 42 to 59 nA, VDSsat 0.04 to 0.06 V
XMT2  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ one seventh of the tail, 50 um2 for flicker
XMT3  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ one seventh of the tail, 50 um2 for flicker
XMT4  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ one seventh of the tail, 50 um2 for flicker
XMT5  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ one seventh of the tail, 50 um2 for flicker
XMT6  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ one seventh of the tail, 50 um2 for flicker
XMT7  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ one seventh of the tail, 50 um2 for flicker

* ----------------------------------------------------------------------------
* Mirror reference leg, 2 NMOS units into 16 PMOS units (105 nA at tt)
* ----------------------------------------------------------------------------
XMR1  mir_g  ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ half the mirror reference, 44 to 62 nA, 50 um2 for flicker
XMR2  mir_g  ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ half the mirror reference, 44 to 62 nA, 50 um2 for flicker
* The always-on series switch copies the trim switches, so the diode units
* see the drain voltage of the trim units within 5 mV at tt and slow. At
* fast it is fully on and their drains sit 0.25 V above the trim units', a
* mirror gain error common to every code that the trim absorbs.
XMSD  mir_g  vss    head vdd  sky130_fd_pr__pfet_01v8     W=16 L=0.5 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ 1 um a unit, as in the trim switches
XMD01 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 5.5 to 7.7 nA over the corners, gm/Id 15 to 20, matched to the trim units
XMD02 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD03 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD04 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD05 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD06 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD07 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD08 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD09 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD10 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD11 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD12 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD13 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD14 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD15 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD16 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units

* ----------------------------------------------------------------------------
* Asymmetric pair
* ----------------------------------------------------------------------------
* The vth device is more strongly inverted than the fb device, so out sits
* below vth. The fb device is short because its higher threshold (about
* 70 mV over the vth device's) lifts VREF by the same amount.
XMA   mir_d  vth    cs   vss  sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ W/L 1/13, 44 to 301 nA from code 0 to 31 over the corners, gm/Id 9 to 21
XMF   vdd    fb     cs   vss  sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2  as=23.2  pd=160.58 ps=160.58 $ W/L 160, 83 to 350 nA, gm/Id 24 to 34, near weak inversion

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
XMC   out    mir_d  vss  vss  sky130_fd_pr__nfet_01v8     W=1  L=12 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ W/L 1/12, 337 to 468 nA, gm/Id 8 to 11, holds mir_d at 0.73 to 0.78 V
* The load is built from single-finger devices because the model bin of a
* multi-finger pfet depends on how the simulator reads nf.
XML1  out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, twelve give 337 to 468 nA over the corners
XML2  out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML3  out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML4  out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML5  out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML6  out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML7  out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML8  out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML9  out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML10 out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML11 out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML12 out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XCC1  out    mir_d  sky130_fd_pr__cap_mim_m3_1 W=30 L=17 $ 2.1 pF with XCC2, 57.4 to 57.9 degrees at code 31; the kit draws 30 um at most
XCC2  out    mir_d  sky130_fd_pr__cap_mim_m3_1 W=30 L=17 $ second half of the Miller capacitor

.ends suivet_adda
