* ============================================================================
* suivet_startup.spice   Static start-up of the bias source
* ============================================================================

.subckt suivet_startup vdd vss vbn vbp

* Sense inverter
* XMS2 is long so that its leak stays small once vbn is up.
XMS2  kick    vbn     vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.5 L=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ weak pull-up, static leg
XMS3  kick    vbn     vss  vss  sky130_fd_pr__nfet_01v8      W=1   L=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ strong pull-down once vbn is live

* Kick device
XMS1  vbp     kick    vss  vss  sky130_fd_pr__nfet_01v8      W=1   L=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ pulls vbp down while the source is off

Cw_kick kick vss 2f  $ estimated wire load

.ends
