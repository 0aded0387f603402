* ============================================================================
* suivet_trim.spice      Binary-weighted output side of the trim mirror
* ============================================================================

.subckt suivet_trim vdd vss g d cas trim0 trim1 trim2 trim3 trim4

* ----------------------------------------------------------------------------
* Pin inverters
* ----------------------------------------------------------------------------
* Minimum size, no current once settled
XMI0P  select0 trim0 vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds XMS0 off, 1 um of gate
XMI0N  select0 trim0 cas   vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets XMS0's gate on cas, 1 um of gate
XMI1P  select1 trim1 vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds XMS1 off, 2 um of gate
XMI1N  select1 trim1 cas   vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets XMS1's gate on cas, 2 um of gate
XMI2P  select2 trim2 vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds XMS2 off, 4 um of gate
XMI2N  select2 trim2 cas   vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets XMS2's gate on cas, 4 um of gate
XMI3P  select3 trim3 vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds XMS3 off, 8 um of gate
XMI3N  select3 trim3 cas   vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets XMS3's gate on cas, 8 um of gate
XMI4P  select4 trim4 vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds XMS4 off, 16 um of gate
XMI4N  select4 trim4 cas   vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets XMS4's gate on cas, 16 um of gate

* ----------------------------------------------------------------------------
* Series switches
* ----------------------------------------------------------------------------
* An enabled switch has its gate on cas, so it is the cascode of its units
* and holds their drains at the level of the diode side's (XMSD in the
* amplifier). Every switch runs at the same current per micron, 1 um a unit.
XMSF   d      cas     fixed vdd  sky130_fd_pr__pfet_01v8 W=4  L=0.5 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58 $ always on, four units
XMS0   d      select0 bit0  vdd  sky130_fd_pr__pfet_01v8 W=1  L=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 1 um a unit
XMS1   d      select1 bit1  vdd  sky130_fd_pr__pfet_01v8 W=2  L=0.5 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 1 um a unit
XMS2   d      select2 bit2  vdd  sky130_fd_pr__pfet_01v8 W=4  L=0.5 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 1 um a unit
XMS3   d      select3 bit3  vdd  sky130_fd_pr__pfet_01v8 W=8  L=0.5 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 1 um a unit
XMS4   d      select4 bit4  vdd  sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ 1 um a unit

* ----------------------------------------------------------------------------
* Fixed section, 4 units
* ----------------------------------------------------------------------------
* Unit W=1.5 L=15 at 5.5 to 7.7 nA over the corners (6.5 nA at tt), near
* weak inversion (gm/Id 15 to 20 /V). The long gate gives 22 um2 a unit for
* matching and keeps the diode's gate (mir_g) at 0.57 V at the slow corner.
XMF01  fixed  g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 22 um2 for matching, fixed share of the gain
XMF02  fixed  g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 22 um2 for matching, fixed share of the gain
XMF03  fixed  g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 22 um2 for matching, fixed share of the gain
XMF04  fixed  g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 22 um2 for matching, fixed share of the gain

* ----------------------------------------------------------------------------
* Bit 0, 1 unit
* ----------------------------------------------------------------------------
XM0A01 bit0   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching

* ----------------------------------------------------------------------------
* Bit 1, 2 units
* ----------------------------------------------------------------------------
XM1A01 bit1   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM1A02 bit1   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching

* ----------------------------------------------------------------------------
* Bit 2, 4 units
* ----------------------------------------------------------------------------
XM2A01 bit2   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM2A02 bit2   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM2A03 bit2   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM2A04 bit2   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching

* ----------------------------------------------------------------------------
* Bit 3, 8 units
* ----------------------------------------------------------------------------
XM3A01 bit3   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM3A02 bit3   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM3A03 bit3   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM3A04 bit3   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM3A05 bit3   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM3A06 bit3   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM3A07 bit3   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM3A08 bit3   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching

* ----------------------------------------------------------------------------
* Bit 4, 16 units
* ----------------------------------------------------------------------------
XM4A01 bit4   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM4A02 bit4   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM4A03 bit4   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM4A04 bit4   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM4A05 bit4   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM4A06 bit4   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM4A07 bit4   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM4A08 bit4   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM4A09 bit4   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM4A10 bit4   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM4A11 bit4   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM4A12 bit4   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM4A13 bit4   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM4A14 bit4   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM4A15 bit4   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching
XM4A16 bit4   g vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one LSB of mirror gain, 22 um2 for matching

.ends suivet_trim
