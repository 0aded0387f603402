* ============================================================================
* suivet_adda.spice      Asymmetric amplifier adding the PTAT term
* ============================================================================

.subckt suivet_adda vdd vss ib vth fb out mir_g mir_d cas

* ----------------------------------------------------------------------------
* Input diode, 4 units of 50 nA at tt
* ----------------------------------------------------------------------------
XMB1  ib       ib     vss      vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 44 to 59 nA over the corners, gm/Id 20 to 27, 50 um2 for flicker
XMB2  ib       ib     vss      vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ as XMB1, 50 um2 for flicker
XMB3  ib       ib     vss      vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ as XMB1, 50 um2 for flicker
XMB4  ib       ib     vss      vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ as XMB1, 50 um2 for flicker

* ----------------------------------------------------------------------------
* Tail, 7 units (350 nA at tt)
* ----------------------------------------------------------------------------
* 350 um2 in all, because tail noise reaches vcore scaled by I_T/I_fb.
XMT1  cs       ib     vss      vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ one seventh of the tail, 42 to 59 nA, VDSsat 0.04 to 0.06 V
XMT2  cs       ib     vss      vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ one seventh of the tail, 50 um2 for flicker
XMT3  cs       ib     vss      vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ one seventh of the tail, 50 um2 for flicker
XMT4  cs       ib     vss      vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ one seventh of the tail, 50 um2 for flicker
XMT5  cs       ib     vss      vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ one seventh of the tail, 50 um2 for flicker
XMT6  cs       ib     vss      vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ one seventh of the tail, 50 um2 for flicker
XMT7  cs       ib     vss      vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ one seventh of the tail, 50 um2 for flicker

* ----------------------------------------------------------------------------
* Mirror reference leg, 2 NMOS halves into 16 PMOS units (100 nA at tt)
* ----------------------------------------------------------------------------
* 382 um2 in all, because mirror noise reaches vcore scaled by I_T/I_fb as
* the tail's does. Each half is a parallel pair on top of another pair. In
* the kit's model such a stack of W 5 units carries 5 to 6 % more than one
* W 5 unit, so the units are 4.78 um wide: the leg then carries what two
* tail units carry, within 1.2 % at tt, slow and fast.
XMR1A ref_mid1 ib     vss      vss  sky130_fd_pr__nfet_01v8     W=4.78 L=10 nf=1 ad=1.3862 as=1.3862 pd=10.14 ps=10.14 $ W 9.56 L 20 a half as two by two units, 44 to 62 nA a half over the corners
XMR1B ref_mid1 ib     vss      vss  sky130_fd_pr__nfet_01v8     W=4.78 L=10 nf=1 ad=1.3862 as=1.3862 pd=10.14 ps=10.14 $ lower pair, 191 um2 a half for flicker
XMR1C ref_top  ib     ref_mid1 vss  sky130_fd_pr__nfet_01v8     W=4.78 L=10 nf=1 ad=1.3862 as=1.3862 pd=10.14 ps=10.14 $ upper pair, 191 um2 a half for flicker
XMR1D ref_top  ib     ref_mid1 vss  sky130_fd_pr__nfet_01v8     W=4.78 L=10 nf=1 ad=1.3862 as=1.3862 pd=10.14 ps=10.14 $ upper pair, 191 um2 a half for flicker
XMR2A ref_mid2 ib     vss      vss  sky130_fd_pr__nfet_01v8     W=4.78 L=10 nf=1 ad=1.3862 as=1.3862 pd=10.14 ps=10.14 $ lower pair, 191 um2 a half for flicker
XMR2B ref_mid2 ib     vss      vss  sky130_fd_pr__nfet_01v8     W=4.78 L=10 nf=1 ad=1.3862 as=1.3862 pd=10.14 ps=10.14 $ lower pair, 191 um2 a half for flicker
XMR2C ref_top  ib     ref_mid2 vss  sky130_fd_pr__nfet_01v8     W=4.78 L=10 nf=1 ad=1.3862 as=1.3862 pd=10.14 ps=10.14 $ upper pair, 191 um2 a half for flicker
XMR2D ref_top  ib     ref_mid2 vss  sky130_fd_pr__nfet_01v8     W=4.78 L=10 nf=1 ad=1.3862 as=1.3862 pd=10.14 ps=10.14 $ upper pair, 191 um2 a half for flicker
* The leg's lvt cascodes, gates on ib, hold its drain at 0.16 to 0.19 V, so
* its current no longer follows mir_g, which moves with vdd.
XMRC1 mir_g    ib     ref_top  vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=1  nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 $ gm/Id about 28, 45 to 55 nA, drain 69 to 90 mV over VDSsat + 50 mV
XMRC2 mir_g    ib     ref_top  vss  sky130_fd_pr__nfet_01v8_lvt W=20 L=1  nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 $ as XMRC1, one a half of the leg
* The series switches of the mirror are its cascodes: their gates sit on cas
* when on, so the drain of every unit, diode side and trim side alike, is held
* 0.22 to 0.33 V under vdd at every code and supply. cas is a diode stack's
* drop under vdd, fed by a copy of the input current.
XMCN  cas      ib     vss      vss  sky130_fd_pr__nfet_01v8     W=5  L=10 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ one input unit, 45 to 56 nA
XMCP1 cas      cas    cp1      vdd  sky130_fd_pr__pfet_01v8     W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W/L 1/80 with XMCP2, its VSG exceeds the switches' by the units' VSD
XMCP2 cp1      cas    vdd      vdd  sky130_fd_pr__pfet_01v8     W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of two in series, the kit has no pfet_01v8 model above L 20
XMSD  mir_g    cas    head     vdd  sky130_fd_pr__pfet_01v8     W=16 L=0.5 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ 1 um a unit as in the trim switches, weak inversion
XMD01 head     mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 5.5 to 7.7 nA over the corners, gm/Id 15 to 20, matched to the trim units
XMD02 head     mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD03 head     mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD04 head     mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD05 head     mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD06 head     mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD07 head     mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD08 head     mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD09 head     mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD10 head     mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD11 head     mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD12 head     mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD13 head     mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD14 head     mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD15 head     mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units
XMD16 head     mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMD01, 22 um2 to match the trim units

* ----------------------------------------------------------------------------
* Asymmetric pair
* ----------------------------------------------------------------------------
* The vth device is more strongly inverted than the fb device, so out sits
* below vth. The fb device is short because its higher threshold (about
* 70 mV over the vth device's) lifts VREF by the same amount.
XMA   mir_d    vth    cs       vss  sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ W/L 1/13, 44 to 301 nA from code 0 to 31 over the corners, gm/Id 9 to 21
XMF   fdrain   fb     cs       vss  sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2  as=23.2  pd=160.58 ps=160.58 $ W/L 160, 82 to 350 nA, gm/Id 24 to 34, near weak inversion
* The fb device is short, so its drain is cascoded: on vdd its VGS followed
* the supply through DIBL by about 10 mV/V.
XMFC  vdd      vth    fdrain   vss  sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/Id about 29, holds fdrain 0.09 to 0.18 V over cs at every code

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
XMC   out      mir_d  vss      vss  sky130_fd_pr__nfet_01v8     W=1  L=12 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ W/L 1/12, 337 to 468 nA, gm/Id 8 to 11, holds mir_d at 0.73 to 0.78 V
* The load is built from single-finger devices because the model bin of a
* multi-finger pfet depends on how the simulator reads nf.
XML1  out      mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, twelve give 337 to 468 nA over the corners
XML2  out      mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML3  out      mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML4  out      mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML5  out      mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML6  out      mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML7  out      mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML8  out      mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML9  out      mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML10 out      mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML11 out      mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XML12 out      mir_g  vdd      vdd  sky130_fd_pr__pfet_01v8     W=3  L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ W/L 0.75, one twelfth of the second-stage load
XCC1  out      mir_d  sky130_fd_pr__cap_mim_m3_1 W=30 L=17 $ 2.1 pF with XCC2, 58.1 to 58.4 degrees at code 31; the kit draws 30 um at most
XCC2  out      mir_d  sky130_fd_pr__cap_mim_m3_1 W=30 L=17 $ second half of the Miller capacitor

.ends suivet_adda
