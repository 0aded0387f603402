* ============================================================================
* suivet_startup.spice   Start-up and level-sensed power-up sequence
* ============================================================================

.subckt suivet_startup vdd vss vbn vbp loop vcore run

* ----------------------------------------------------------------------------
* Current sense
* ----------------------------------------------------------------------------
XSP   sense   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     W=5     L=10   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ 0.15 to 0.17 of I_B, half the 62 to 70 nA static current
XSN   sense   vbn     replica vss  sky130_fd_pr__nfet_01v8     W=1     L=20   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ a quarter of XMN3 drawn, 0.16 to 0.18 of its current
XSW   replica replica vss     vss  sky130_fd_pr__nfet_01v8_lvt W=10    L=2    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58                $ a quarter of XMW1
XSD   sense   vbn     vbp     vbp  sky130_fd_pr__pfet_01v8     W=0.5   L=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58              $ long, conducts only near zero current; its own well on vbp, since with the well on vdd the body effect held it off at zero current at fast, 1.45 V

* ----------------------------------------------------------------------------
* Kicks
* ----------------------------------------------------------------------------
* The held kick charges the clamp gate, not vbp (design notes, section 9).
XSBP  fast    vbn     vbp     vdd  sky130_fd_pr__pfet_01v8     W=0.5   L=2    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58              $ on only while vbp sits a threshold above vbn
XSBN  fast    vbn     vss     vss  sky130_fd_pr__nfet_01v8     W=0.42  L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ clears fast once vbn passes a threshold
XSF   vbp     fast    vss     vss  sky130_fd_pr__nfet_01v8     W=1     L=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ moves the 27 pF of vbp within the 10 us ramp
XKN   kickn   sense   vss     vss  sky130_fd_pr__nfet_01v8     W=0.5   L=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58              $ long, loses to XKU at the live sense level
XKU   kickn   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     W=2     L=10   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ about I_B/16, lifts kickn once I_B passes the threshold
XKP1  loop    kickn   kp1     vdd  sky130_fd_pr__pfet_01v8     W=0.5   L=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58              $ stack of three, the clamp gate rises at tens of mV/us
XKP2  kp1     kickn   kp2     vdd  sky130_fd_pr__pfet_01v8     W=0.5   L=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58              $ one of three in series
XKP3  kp2     kickn   vdd     vdd  sky130_fd_pr__pfet_01v8     W=0.5   L=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58              $ one of three in series

* ----------------------------------------------------------------------------
* Bias monitor
* ----------------------------------------------------------------------------
XLP   vlow    vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     W=0.5   L=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58              $ about I_B/120, lifts vlow once vbp has collapsed
XLN   vlow    vbp     vss     vss  sky130_fd_pr__nfet_01v8_lvt W=28    L=0.5  nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58              $ holds vlow down while vbp is above about 0.2 V; vbp is 0.36 V at slow and 1.45 V
XRP1  ok      fast    rp1     vdd  sky130_fd_pr__pfet_01v8     W=0.42  L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ NOR of fast and vlow, minimum width
XRP2  rp1     vlow    vdd     vdd  sky130_fd_pr__pfet_01v8     W=0.42  L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ as XRP1
XRN1  ok      fast    vss     vss  sky130_fd_pr__nfet_01v8     W=0.42  L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ as XRP1
XRN2  ok      vlow    vss     vss  sky130_fd_pr__nfet_01v8     W=0.42  L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ as XRP1
XIOP  okb     ok      vdd     vdd  sky130_fd_pr__pfet_01v8     W=0.42  L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ minimum width, no current once settled
XION  okb     ok      vss     vss  sky130_fd_pr__nfet_01v8     W=0.42  L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ as XIOP

* ----------------------------------------------------------------------------
* Amplifier hold
* ----------------------------------------------------------------------------
XSR   vcore   okb     vss     vss  sky130_fd_pr__nfet_01v8     W=1     L=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ sinks the 0.35 to 0.44 uA load of the amplifier

* ----------------------------------------------------------------------------
* Release timer
* ----------------------------------------------------------------------------
XTP   tmr     vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     W=0.5   L=10   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58              $ about I_B/60, so the time tracks the bias
XTR   tmr     okb     vss     vss  sky130_fd_pr__nfet_01v8     W=0.5   L=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58              $ clears the timer while ok is low
XTC   tmr     vss     sky130_fd_pr__cap_mim_m3_1  W=36    L=36                                                       $ about 2.6 pF, run 43 to 60 us after ok over the corners
XTD   tdn     tmr     vss     vss  sky130_fd_pr__nfet_01v8     W=1     L=2    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ trips near VT, so the time does not follow vdd
XTU   tdn     vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     W=0.5   L=10   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58              $ about I_B/60, trips tdn near VT of XTD
XTS   tdn     ok      vdd     vdd  sky130_fd_pr__pfet_01v8     W=0.42  L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ sets tdn while ok is low
XIDP  run     tdn     vdd     vdd  sky130_fd_pr__pfet_01v8     W=0.42  L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ minimum width, no current once settled
XIDN  run     tdn     vss     vss  sky130_fd_pr__nfet_01v8     W=0.42  L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ as XIDP

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_sense   sense   vss  5f
Cw_fast    fast    vss  2f
Cw_kickn   kickn   vss  2f
Cw_ok      ok      vss  2f
Cw_okb     okb     vss  2f
Cw_vlow    vlow    vss  2f
Cw_tmr     tmr     vss  2f
Cw_tdn     tdn     vss  2f
Cw_run     run     vss  5f

.ends
