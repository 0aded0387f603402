* ============================================================================
* suivet_buffer.spice    Two-stage follower driving the VREF pin
* ============================================================================

.subckt suivet_buffer vdd vss ib run inp inn out

* Bias mirror
XMNB   ib     ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 174 to 233 nA diode over the corners, 202 nA at tt
XMNT1  tail   ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ one unit of the tail, VDS 0.13 V at slow with inp at 0.64 V, 2.8 VDSsat
XMNT2  tail   ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNT1
XMNS1  out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 15 units give 2.7 to 3.6 uA for gm2 of 52.6 to 54.5 uS in the block testbench, 14 gave 48 uS at slow
XMNS2  out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNS1, own mismatch draw
XMNS3  out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNS1, own mismatch draw
XMNS4  out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNS1, own mismatch draw
XMNS5  out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNS1, own mismatch draw
XMNS6  out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNS1, own mismatch draw
XMNS7  out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNS1, own mismatch draw
XMNS8  out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNS1, own mismatch draw
XMNS9  out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNS1, own mismatch draw
XMNS10 out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNS1, own mismatch draw
XMNS11 out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNS1, own mismatch draw
XMNS12 out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNS1, own mismatch draw
XMNS13 out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNS1, own mismatch draw
XMNS14 out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNS1, own mismatch draw
XMNS15 out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNS1, own mismatch draw

* Input pair
XMI1   c1     inp    tail   vss    sky130_fd_pr__nfet_01v8_lvt W=7.2      L=14       nf=1       ad=2.088   as=2.088   pd=14.98   ps=14.98   $ 100 um2 for flicker and offset, gm/Id 18 to 24 /V
XMI2   c2     inn    tail   vss    sky130_fd_pr__nfet_01v8_lvt W=7.2      L=14       nf=1       ad=2.088   as=2.088   pd=14.98   ps=14.98   $ 100 um2 for flicker and offset, gm/Id 18 to 24 /V

* Cascodes
XMC1   vo1    cg     c1     vss    sky130_fd_pr__nfet_01v8_lvt W=8        L=1        nf=1       ad=2.32    as=2.32    pd=16.58   ps=16.58   $ lvt, VDSsat 39 to 57 mV; VDS 0.16 to 0.64 V at code 16, at least 66 mV over VDSsat with inp up to 0.84 V at slow
XMC2   mirror cg     c2     vss    sky130_fd_pr__nfet_01v8_lvt W=8        L=1        nf=1       ad=2.32    as=2.32    pd=16.58   ps=16.58   $ as XMC1, holds XMI2 at the drain voltage of XMI1

* Cascode gate
* cg sits a diode drop above a copy of the tail made from inp alone, so the
* pair's drains follow the input and do not move with out. XCG ties cg to
* inp above a few kHz: it carries cg along when vcore rises after release
* and keeps the cascodes' own capacitance from pulling on it.
XMNR1  rtail  ib     rs1    vss    sky130_fd_pr__nfet_01v8     W=2        L=16       nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 2-stack of L 16, 21 to 22 nA, half through XMRI and half through XMD
XMNR2  rs1    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=16       nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNR1
XMRI   pb     inp    rtail  vss    sky130_fd_pr__nfet_01v8_lvt W=1        L=14       nf=1       ad=0.29    as=0.29    pd=2.58    ps=2.58    $ lvt as the pair, 11 nA, its source rtail sits where the pair's tail would with out at inp
XMPB   pb     pb     vdd    vdd    sky130_fd_pr__pfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ diode of the replica feed, 11 nA
XMPR   cg     pb     vdd    vdd    sky130_fd_pr__pfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ copy of XMPB into XMD, VSD 0.72 to 1.10 V
XMD    cg     cg     rtail  vss    sky130_fd_pr__nfet_01v8     W=1        L=20       nf=1       ad=0.29    as=0.29    pd=2.58    ps=2.58    $ W/L 1/20, VGS 0.56 to 0.65 V at 11 nA lifts cg over rtail by a cascode's VGS and the pair's VDSsat
XCG    cg     inp                  sky130_fd_pr__cap_mim_m3_1  W=15.71    L=15.71                                                           $ about 0.5 pF

* Mirror load
XMP1   mirror mirror vdd    vdd    sky130_fd_pr__pfet_01v8     W=11       L=2.75      nf=1       ad=3.19    as=3.19    pd=22.58   ps=22.58   $ weak inversion, 43 to 59 nA/sq
XMP2   vo1    mirror vdd    vdd    sky130_fd_pr__pfet_01v8     W=11       L=2.75      nf=1       ad=3.19    as=3.19    pd=22.58   ps=22.58   $ weak inversion, 43 to 59 nA/sq, matched to XMP1

* Cascode keep-alive
* Matched bleeds on both cascode sources keep XMC1, XMC2 and XMP1 conducting
* while XMI2 is off during a large rise of out, so the mirror is live when out
* reaches inp and XMP2 can stop XMPO. Without bleeds VREF rose 8.5 and 9.3 %
* above its final value after release at fast and tt, code 31. With them on
* the mirror node and vo1 the floating c2 was pumped to 3.5 V by the rising
* out at fast, code 31, and VREF rang from +10.9 % to -13 % after release.
XMKM1  c2     ib     km1    vss    sky130_fd_pr__nfet_01v8     W=2        L=16       nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 4-stack of L 16, 11 nA, keeps XMC2 and XMP1 conducting
XMKM2  km1    ib     km2    vss    sky130_fd_pr__nfet_01v8     W=2        L=16       nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMKM1
XMKM3  km2    ib     km3    vss    sky130_fd_pr__nfet_01v8     W=2        L=16       nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMKM1
XMKM4  km3    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=16       nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMKM1
XMKO1  c1     ib     ko1    vss    sky130_fd_pr__nfet_01v8     W=2        L=16       nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMKM1, matched
XMKO2  ko1    ib     ko2    vss    sky130_fd_pr__nfet_01v8     W=2        L=16       nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMKO1
XMKO3  ko2    ib     ko3    vss    sky130_fd_pr__nfet_01v8     W=2        L=16       nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMKO1
XMKO4  ko3    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=16       nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMKO1

* Output stage
XMPO   out    vo1    vdd    vdd    sky130_fd_pr__pfet_01v8     W=64       L=1        nf=1       ad=18.56   as=18.56   pd=128.6   ps=128.6   $ weak inversion at the load's density, so vo1 sits on the mirror node

* Hold while run is low
XMH    vo1    run    vdd    vdd    sky130_fd_pr__pfet_01v8     W=2        L=0.5      nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ holds vo1 at vdd against the tail early in the ramp, below 0.01 pA off

* Compensation
* XCC returns the output's current to c1, the cascode's low-impedance source,
* rather than to vo1, so vo1 is held by the mirror and by XMPO's own gate
* capacitance to vdd: it follows vdd above the loop's dominant pole and XMPO
* keeps its current when the supply moves. With Miller compensation on vo1
* VREF followed vdd at -11.3 dB at 100 kHz, with XCC on c1 at -27 dB. The
* series XMRZ and XCD from vo1 to vdd damp the inner loop through XCC and
* XMC1. XCM, a tenth of XCC straight onto vo1, gives vo1 a pull-up while out
* rises and XMI2 is still off: without it VREF overshot 8.2 % after release
* at fast, code 31, with it 3.5 %, and the worst supply gain up to 100 kHz
* rises from -28.3 to -26.9 dB at tt (design notes, section 12.4).
XCC    c1     out                  sky130_fd_pr__cap_mim_m3_1  W=29.85    L=29.85                                                           $ about 1.8 pF, dominant pole; the loop's margin is 73 to 78 degrees at 6 pF at the three corners in the block testbench
XCM    vo1    out                  sky130_fd_pr__cap_mim_m3_1  W=10       L=10                                                              $ about 0.2 pF, a small direct Miller path that pulls vo1 up while out slews

* Zero resistor
* XMRZ carries no DC current. In weak inversion its conductance is then its
* W/L times XMRD's current density over UT, whatever the thresholds, so it
* scales as 1/gm2 does, less the rise of the bias current with temperature
* (8.7 to 13.8/gm2 over the crossings). XMF and XMD2 are matched and
* carry equal currents, which puts XMRD's source on vo1 and gives both the
* same body effect. With its gate on vdd XMRZ took XMPO's VSG and fell to
* 74 kohm at fast, 1.62 V, -20 C (design notes, section 13).
XMRZ   vo1    zgate  rdn    vss    sky130_fd_pr__nfet_01v8_lvt W=5.75     L=2        nf=1       ad=1.6675  as=1.6675  pd=12.08   ps=12.08   $ 11.5 times XMRD's W/L, 158 to 256 kohm or 8.6 to 14/gm2 at the three corners
XCD    rdn    vdd                  sky130_fd_pr__cap_mim_m3_1  W=31.41    L=31.41                                                           $ about 2 pF, with XMRZ a damping zero for the inner loop
XMPG   zgate  pb     vdd    vdd    sky130_fd_pr__pfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ copy of XMPB, 11 nA into XMRD
XMRD   zgate  zgate  zsrc   vss    sky130_fd_pr__nfet_01v8_lvt W=1        L=4        nf=1       ad=0.29    as=0.29    pd=2.58    ps=2.58    $ 10.1 to 11.7 nA in weak inversion, 4 um2 against its mismatch with XMRZ
XMD2   zsrc   zsrc   zfol   vss    sky130_fd_pr__nfet_01v8_lvt W=10       L=1        nf=1       ad=2.9     as=2.9     pd=20.58   ps=20.58   $ matched to XMF, zsrc 7 to 10 mV above vo1 in the range, 21 mV at slow, 1.45 V
XMF    vdd    vo1    zfol   vss    sky130_fd_pr__nfet_01v8_lvt W=10       L=1        nf=1       ad=2.9     as=2.9     pd=20.58   ps=20.58   $ deep weak inversion, zfol 0.19 V above vss at slow, 0.05 V at 1.45 V
XMNZ1  zfol   ib     zsink  vss    sky130_fd_pr__nfet_01v8     W=2        L=16       nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 2-stack of L 16, 20.5 to 23.8 nA, XMRD's current and XMF's within 7 %
XMNZ2  zsink  ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=16       nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNZ1

* Estimated wire loads
Cw_ib   ib    vss  5f
Cw_inp  inp   vss  5f
Cw_run  run   vss  5f
Cw_out  out   vss  10f

.ends suivet_buffer
