* ============================================================================
* suivet_buffer.spice    Two-stage follower driving the VREF pin
* ============================================================================

.subckt suivet_buffer vdd vss ib run inp inn out

* Bias mirror
XMNB   ib     ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 174 to 233 nA diode over the corners, 202 nA at tt
XMNT1  tail   ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ one unit of the tail, VDS 0.13 V at slow with inp at 0.64 V, 2.8 VDSsat
XMNT2  tail   ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNT1
XMNS1  out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 15 units give 2.6 to 3.6 uA for gm2 of 51.7 to 55.1 uS, 14 give 48 uS at slow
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
XMI1   vo1    inp    tail   vss    sky130_fd_pr__nfet_01v8_lvt W=7.2      L=14       nf=1       ad=2.088   as=2.088   pd=14.98   ps=14.98   $ 100 um2 for flicker and offset, gm/Id 18 to 24 /V
XMI2   mirror inn    tail   vss    sky130_fd_pr__nfet_01v8_lvt W=7.2      L=14       nf=1       ad=2.088   as=2.088   pd=14.98   ps=14.98   $ 100 um2 for flicker and offset, gm/Id 18 to 24 /V

* Mirror load
XMP1   mirror mirror vdd    vdd    sky130_fd_pr__pfet_01v8     W=10       L=2.5      nf=1       ad=2.9     as=2.9     pd=20.58   ps=20.58   $ weak inversion, 39 to 57 nA/sq
XMP2   vo1    mirror vdd    vdd    sky130_fd_pr__pfet_01v8     W=10       L=2.5      nf=1       ad=2.9     as=2.9     pd=20.58   ps=20.58   $ weak inversion, 39 to 57 nA/sq, matched to XMP1

* Output stage
XMPO   out    vo1    vdd    vdd    sky130_fd_pr__pfet_01v8     W=64       L=1        nf=1       ad=18.56   as=18.56   pd=128.6   ps=128.6   $ weak inversion at the load's density, so vo1 sits on the mirror node

* Hold while run is low
XMH    vo1    run    vdd    vdd    sky130_fd_pr__pfet_01v8     W=2        L=0.5      nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ holds vo1 at vdd against the tail early in the ramp, below 0.01 pA off

* Replica bias of the zero resistor
* XMRD carries a fixed fraction of the bias with its source on out, so XMZ,
* which shares its gate-source voltage, stays at 3.3 to 4.4/gm2 over the
* corners and down to 1.45 V instead of following vdd.
XMNR1  pb     ib     rs1    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 4-stack of the unit, 44 to 63 nA
XMNR2  rs1    ib     rs2    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNR1
XMNR3  rs2    ib     rs3    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNR1
XMNR4  rs3    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMNR1
XMPB   pb     pb     vdd    vdd    sky130_fd_pr__pfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ diode of the replica feed
XMPR   zg     pb     vdd    vdd    sky130_fd_pr__pfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    $ copy of XMPB, VSD 0.23 V at slow with inp at 0.84 V
XMRD   zg     zg     out    vss    sky130_fd_pr__nfet_01v8_lvt W=4        L=1        nf=1       ad=1.16    as=1.16    pd=8.58    ps=8.58    $ 11 to 16 nA/sq, VGS 0.39 to 0.55 V keeps XMPR out of triode

XMOFF  vo1    run    vdd    vdd    sky130_fd_pr__pfet_01v8     W=0.42     L=0.5      nf=1       ad=0.1218  as=0.1218  pd=1.42    ps=1.42         $ holds the output device off while run is low

* Miller compensation
* XMK1-2 keep the capacitor's lower plate on out while run is high and the
* bias is absent, so the charge it would gather cannot pull vo1 down once
* XMZ turns on. They add at most 12 % to the conductance of XMZ.
XCC    vo1    zero                 sky130_fd_pr__cap_mim_m3_1  W=29.85    L=29.85                                                      $ 1.8 pF, unity gain at 280 to 380 kHz for gm1 of 3.7 to 4.2 uS
XMZ    zero   zg     out    vss    sky130_fd_pr__nfet_01v8_lvt W=40       L=1        nf=1       ad=11.6    as=11.6    pd=80.58   ps=80.58   $ 10 times XMRD, 62 to 75 kohm
XMK1   zero   run    rk     vss    sky130_fd_pr__nfet_01v8_lvt W=0.5      L=20       nf=1       ad=0.145   as=0.145   pd=1.58    ps=1.58    $ long and narrow, a shunt of 0.3 to 12 % across XMZ
XMK2   rk     run    out    vss    sky130_fd_pr__nfet_01v8_lvt W=0.5      L=20       nf=1       ad=0.145   as=0.145   pd=1.58    ps=1.58    $ as XMK1

* Estimated wire loads
Cw_ib   ib    vss  5f
Cw_inp  inp   vss  5f
Cw_run  run   vss  5f
Cw_out  out   vss  10f

.ends suivet_buffer
