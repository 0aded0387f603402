* ============================================================================
* suivet_adda.spice      Asymmetric amplifier adding the PTAT term
* ============================================================================

.subckt suivet_adda vdd vss ib vth fb out mir_g mir_d

* ----------------------------------------------------------------------------
* Input diode, 4 units of 50 nA
* ----------------------------------------------------------------------------
XMB1  ib     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ NMOS unit, IC 0.2
XMB2  ib     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ NMOS unit
XMB3  ib     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ NMOS unit
XMB4  ib     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ NMOS unit

* ----------------------------------------------------------------------------
* Tail, 7 units (350 nA)
* ----------------------------------------------------------------------------
* 350 um2 in all, because tail noise reaches vcore scaled by I_T/I_fb.
XMT1  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ NMOS unit, VDSsat 0.05 V
XMT2  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ NMOS unit
XMT3  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ NMOS unit
XMT4  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ NMOS unit
XMT5  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ NMOS unit
XMT6  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ NMOS unit
XMT7  cs     ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ NMOS unit

* ----------------------------------------------------------------------------
* Mirror reference leg, 2 NMOS units into 16 PMOS units (100 nA)
* ----------------------------------------------------------------------------
XMR1  mir_g  ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ NMOS unit
XMR2  mir_g  ib     vss  vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ NMOS unit
* The always-on series switch copies the trim switches, so the diode units
* see the same drain voltage as the trim units.
XMSD  mir_g  vss    head vdd  sky130_fd_pr__pfet_01v8     W=16 L=0.5 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ 1 um a unit, as in the trim switches
XMD01 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim unit, 6.25 nA
XMD02 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim unit
XMD03 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim unit
XMD04 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim unit
XMD05 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim unit
XMD06 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim unit
XMD07 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim unit
XMD08 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim unit
XMD09 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim unit
XMD10 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim unit
XMD11 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim unit
XMD12 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim unit
XMD13 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim unit
XMD14 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim unit
XMD15 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim unit
XMD16 head   mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim unit

* ----------------------------------------------------------------------------
* Asymmetric pair
* ----------------------------------------------------------------------------
XMA   mir_d  vth    cs   vss  sky130_fd_pr__nfet_01v8_lvt W=176 L=2 nf=1 ad=51.04 as=51.04 pd=352.58 ps=352.58 $ weak inversion, IC 0.006 at 155 nA, 0.01 at code 31
XMF   vdd    fb     cs   vss  sky130_fd_pr__nfet_01v8_lvt W=3  L=12 nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ moderate inversion, IC 2.7 at 186 nA

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
XMC   out    mir_d  vss  vss  sky130_fd_pr__nfet_01v8     W=2  L=4  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ common source, weak inversion for gm
* The load is built from single-finger devices because the model bin of a
* multi-finger pfet depends on how the simulator reads nf.
XML1  out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ load, twelve of W/L 0.75 give about 400 nA
XML2  out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ load, as XML1
XML3  out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ load, as XML1
XML4  out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ load, as XML1
XML5  out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ load, as XML1
XML6  out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ load, as XML1
XML7  out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ load, as XML1
XML8  out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ load, as XML1
XML9  out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ load, as XML1
XML10 out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ load, as XML1
XML11 out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ load, as XML1
XML12 out    mir_g  vdd  vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ load, as XML1
XCC   out    mir_d  sky130_fd_pr__cap_mim_m3_1 W=28 L=28 $ Miller capacitor, 1.6 pF for 60 degrees at code 0

.ends suivet_adda
