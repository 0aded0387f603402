* ============================================================================
* suivet_adda.spice      Asymmetric amplifier adding the PTAT term
* ============================================================================

.subckt suivet_adda vdd vss ib vth fb out mir_g mir_d

* ----------------------------------------------------------------------------
* Input diode, 4 units of 50 nA
* ----------------------------------------------------------------------------
XMB1  ib     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ IC 0.4 to 0.5 at 50 nA, 50 um2 for flicker
XMB2  ib     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 50 nA, 50 um2 for flicker, as XMB1
XMB3  ib     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 50 nA, 50 um2 for flicker, as XMB1
XMB4  ib     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 50 nA, 50 um2 for flicker, as XMB1

* ----------------------------------------------------------------------------
* Tail, 7 units (350 nA)
* ----------------------------------------------------------------------------
* 350 um2 in all, because tail noise reaches vcore scaled by I_T/I_fb.
XMT1  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 50 nA of the 350 nA tail, VDSsat 0.04 to 0.06 V
XMT2  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 50 nA of the 350 nA tail, 50 um2 for flicker
XMT3  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 50 nA of the 350 nA tail, 50 um2 for flicker
XMT4  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 50 nA of the 350 nA tail, 50 um2 for flicker
XMT5  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 50 nA of the 350 nA tail, 50 um2 for flicker
XMT6  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 50 nA of the 350 nA tail, 50 um2 for flicker
XMT7  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 50 nA of the 350 nA tail, 50 um2 for flicker

* ----------------------------------------------------------------------------
* Mirror reference leg, 2 NMOS units into 16 PMOS units (100 nA)
* ----------------------------------------------------------------------------
XMR1  mir_g  ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 50 nA of the mirror reference, 50 um2 for flicker
XMR2  mir_g  ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 50 nA of the mirror reference, 50 um2 for flicker
* The always-on series switch copies the trim switches, so the diode units
* see the same drain voltage as the trim units.
XMSD  mir_g  vss    head vdd  sky130_fd_pr__pfet_01v8     W=16 L=0.5 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ 1 um a unit, as in the trim switches
XMD01 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ IC 1.2 to 1.5 at 6 nA, matched to the trim units
XMD02 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6.25 nA, 22 um2, matches the trim units
XMD03 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6.25 nA, 22 um2, matches the trim units
XMD04 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6.25 nA, 22 um2, matches the trim units
XMD05 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6.25 nA, 22 um2, matches the trim units
XMD06 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6.25 nA, 22 um2, matches the trim units
XMD07 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6.25 nA, 22 um2, matches the trim units
XMD08 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6.25 nA, 22 um2, matches the trim units
XMD09 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6.25 nA, 22 um2, matches the trim units
XMD10 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6.25 nA, 22 um2, matches the trim units
XMD11 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6.25 nA, 22 um2, matches the trim units
XMD12 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6.25 nA, 22 um2, matches the trim units
XMD13 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6.25 nA, 22 um2, matches the trim units
XMD14 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6.25 nA, 22 um2, matches the trim units
XMD15 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6.25 nA, 22 um2, matches the trim units
XMD16 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6.25 nA, 22 um2, matches the trim units

* ----------------------------------------------------------------------------
* Asymmetric pair
* ----------------------------------------------------------------------------
* The vth device is more strongly inverted than the fb device, so out sits
* below vth. The fb device is short because its higher threshold (about
* 70 mV over the vth device's) lifts VREF by the same amount.
XMA   mir_d  vth    cs   vss  sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ W/L 1/13, IC 3.3 to 4.3 at 140 to 175 nA
XMF   vdd    fb     cs   vss  sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2  as=23.2  pd=160.58 ps=160.58 $ W/L 160, IC 0.16 to 0.19 at 175 to 210 nA

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
XMC   out    mir_d  vss  vss  sky130_fd_pr__nfet_01v8     W=1  L=12 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ W/L 1/12, IC 7 to 9, holds mir_d at 0.72 to 0.78 V
* The load is built from single-finger devices because the model bin of a
* multi-finger pfet depends on how the simulator reads nf.
XML1  out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, twelve give 350 to 440 nA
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
XCC1  out    mir_d  sky130_fd_pr__cap_mim_m3_1 W=30 L=17 $ 2.1 pF with XCC2 for 60 degrees at code 31; the kit draws 30 um at most
XCC2  out    mir_d  sky130_fd_pr__cap_mim_m3_1 W=30 L=17 $ second half of the Miller capacitor

.ends suivet_adda
