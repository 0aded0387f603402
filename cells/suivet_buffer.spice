* ============================================================================
* suivet_buffer.spice    Two-stage follower driving the VREF pin
* ============================================================================

.subckt suivet_buffer vdd vss ib inp inn out

* Bias mirror
XMNB   ib     ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ 200 nA diode, IC 0.2
XMNT1  tail   ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ tail half, VDS 0.18 V worst
XMNT2  tail   ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58         $ tail half, VDS 0.18 V worst
XMNS   out    ib     vss    vss    sky130_fd_pr__nfet_01v8     W=2        L=2        nf=1       ad=0.58    as=0.58    pd=4.58    ps=4.58    m=16 $ 3.3 uA output sink, for gm2 of 50 uS at the fast corner

* Input pair
XMI1   vo1    inp    tail   vss    sky130_fd_pr__nfet_01v8_lvt W=7.2      L=14       nf=1       ad=2.088   as=2.088   pd=14.98   ps=14.98        $ 100 um2 for flicker, IC 0.5
XMI2   mirror inn    tail   vss    sky130_fd_pr__nfet_01v8_lvt W=7.2      L=14       nf=1       ad=2.088   as=2.088   pd=14.98   ps=14.98        $ 100 um2 for flicker, IC 0.5

* Mirror load
XMP1   mirror mirror vdd    vdd    sky130_fd_pr__pfet_01v8     W=10       L=2.5      nf=1       ad=2.9     as=2.9     pd=20.58   ps=20.58        $ weak inversion, 48 nA/sq
XMP2   vo1    mirror vdd    vdd    sky130_fd_pr__pfet_01v8     W=10       L=2.5      nf=1       ad=2.9     as=2.9     pd=20.58   ps=20.58        $ weak inversion, 48 nA/sq

* Output stage
XMPO   out    vo1    vdd    vdd    sky130_fd_pr__pfet_01v8     W=64       L=1        nf=1       ad=18.56   as=18.56   pd=128.58  ps=128.58       $ weak inversion, 51 nA/sq as the load

* Miller compensation
* MZ sits in triode at about 2.3/gm2, so the Miller zero lands in the left half plane.
XCC    vo1    zero                 sky130_fd_pr__cap_mim_m3_1  W=29.85    L=29.85                                                                $ Miller capacitor, 1.8 pF for 60 degrees with 6 pF on out
XMZ    zero   vdd    out    vss    sky130_fd_pr__nfet_01v8_lvt W=0.5      L=3.5      nf=1       ad=0.145   as=0.145   pd=1.58    ps=1.58         $ 65 kohm triode

* Wire loads
Cw_ib   ib    vss  5f   $ estimated wire load
Cw_inp  inp   vss  5f   $ estimated wire load
Cw_out  out   vss  10f  $ estimated wire load

.ends suivet_buffer
