* ============================================================================
* suivet_buffer.spice    Two-stage follower driving the VREF pin
* ============================================================================

.subckt suivet_buffer vdd vss ib run inp inn out

* Bias mirror
XMNB   ib     ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ 174 to 233 nA diode over the corners, 202 nA at tt
XMNT1  tail   ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ one unit of the tail, VDS 0.22 V at the slow corner
XMNT2  tail   ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ as XMNT1
XMNS1  out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ 16 units give 2.8 to 3.8 uA (3.3 at tt), for gm2 of 57 to 59 uS
XMNS2  out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ as XMNS1, own mismatch draw
XMNS3  out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ as XMNS1, own mismatch draw
XMNS4  out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ as XMNS1, own mismatch draw
XMNS5  out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ as XMNS1, own mismatch draw
XMNS6  out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ as XMNS1, own mismatch draw
XMNS7  out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ as XMNS1, own mismatch draw
XMNS8  out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ as XMNS1, own mismatch draw
XMNS9  out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ as XMNS1, own mismatch draw
XMNS10 out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ as XMNS1, own mismatch draw
XMNS11 out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ as XMNS1, own mismatch draw
XMNS12 out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ as XMNS1, own mismatch draw
XMNS13 out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ as XMNS1, own mismatch draw
XMNS14 out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ as XMNS1, own mismatch draw
XMNS15 out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ as XMNS1, own mismatch draw
XMNS16 out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ as XMNS1, own mismatch draw

* Input pair
XMI1   vo1    inp    tail   vss    sky130_fd_pr__nfet_01v8_lvt W=7.2      L=14       nf=1       ad=2.088   as=2.088   pd=14.98   ps=14.98        $ 100 um2 for flicker, IC 0.5
XMI2   mirror inn    tail   vss    sky130_fd_pr__nfet_01v8_lvt W=7.2      L=14       nf=1       ad=2.088   as=2.088   pd=14.98   ps=14.98        $ 100 um2 for flicker, IC 0.5

* Mirror load
XMP1   mirror mirror vdd    vdd    sky130_fd_pr__pfet_01v8     W=10       L=2.5      nf=1       ad=2.9     as=2.9     pd=20.58   ps=20.58        $ weak inversion, 48 nA/sq
XMP2   vo1    mirror vdd    vdd    sky130_fd_pr__pfet_01v8     W=10       L=2.5      nf=1       ad=2.9     as=2.9     pd=20.58   ps=20.58        $ weak inversion, 48 nA/sq

* Output stage
XMPO   out    vo1    vdd    vdd    sky130_fd_pr__pfet_01v8     W=64       L=1        nf=1       ad=18.56   as=18.56   pd=128.58  ps=128.58       $ weak inversion, 51 nA/sq as the load

XMOFF  vo1    run    vdd    vdd    sky130_fd_pr__pfet_01v8     W=0.42     L=0.5      nf=1       ad=0.1218  as=0.1218  pd=1.42    ps=1.42         $ holds the output device off while run is low

* Miller compensation
* XMZ sits in triode with its gate on vdd, at 2.2 to 9.5/gm2 (34 to 179 kohm)
* over the corners and crossings, so the Miller zero stays in the left half plane.
XCC    vo1    zero                 sky130_fd_pr__cap_mim_m3_1  W=29.85    L=29.85                                                                $ Miller capacitor, 1.8 pF for 63 to 91 degrees with 6 pF on out
XMZ    zero   vdd    out    vss    sky130_fd_pr__nfet_01v8_lvt W=0.5      L=3.5      nf=1       ad=0.145   as=0.145   pd=1.58    ps=1.58         $ 4.0/gm2 at tt, long for a high triode resistance

* Wire loads
Cw_ib   ib    vss  5f   $ estimated wire load
Cw_inp  inp   vss  5f   $ estimated wire load
Cw_out  out   vss  10f  $ estimated wire load

.ends suivet_buffer
