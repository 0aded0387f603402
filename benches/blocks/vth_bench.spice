* ============================================================================
* vth_bench.spice        Extractor and pair circuit for vth.sp
* ============================================================================
* Included by the corner header that benches/blocks/vth.sp writes, after the
* kit's .lib line and the vdd and temperature of the corner.

.include cells/suivet_vth.spice
.include cells/suivet_adda.spice
.include cells/suivet_trim.spice

* ----------------------------------------------------------------------------
* Supply, µT² bias stand-ins and trim pins
* ----------------------------------------------------------------------------
.param code=16 bias_scale=1
Vsupply  vdd      0        dc {vdd} ac 0
Bib_vth  vdd      ib_vth   I = bias_scale*200n*sqrt((temper+273.15)/300.15)
Bib_adda vdd      ib_adda  I = bias_scale*200n*sqrt((temper+273.15)/300.15)
Vtrim0   pin0     0        dc {vdd*(floor(code/1)  - 2*floor(code/2))}
Vtrim1   pin1     0        dc {vdd*(floor(code/2)  - 2*floor(code/4))}
Vtrim2   pin2     0        dc {vdd*(floor(code/4)  - 2*floor(code/8))}
Vtrim3   pin3     0        dc {vdd*(floor(code/8)  - 2*floor(code/16))}
Vtrim4   pin4     0        dc {vdd*(floor(code/16) - 2*floor(code/32))}
Rtrim0   pin0     trim0    1k
Rtrim1   pin1     trim1    1k
Rtrim2   pin2     trim2    1k
Rtrim3   pin3     trim3    1k
Rtrim4   pin4     trim4    1k

* ----------------------------------------------------------------------------
* Extractor, amplifier and trim mirror, loop closed
* ----------------------------------------------------------------------------
* The cells are placed one by one, as in suivet_core, so that vth, mir_d and
* mir_g are top-level nodes of the testbench.
Vmeas    vdd      vdd_vth  dc 0
Xvth     vdd_vth  0  ib_vth  vth                                  suivet_vth
Xadda    vdd      0  ib_adda vth vcore vcore mir_g mir_d cas       suivet_adda
Xtrim    vdd      0  mir_g mir_d cas trim0 trim1 trim2 trim3 trim4 suivet_trim
Cload    vcore    0  50f

* ----------------------------------------------------------------------------
* Replica units for the inversion coefficient
* ----------------------------------------------------------------------------
* One unit of each stack and a copy of the vth device, saturated, at the gate
* and source voltage of the original. The gm/Id of a unit gives the forward
* inversion coefficient of its whole stack. The source voltages are set from
* the operating point before the replicas are read.
Ereplica rgate    0  vth 0  1
Vupper   rupper   0  dc 0
Vlower   rlower   0  dc 0
Vpair    rpair    0  dc 0
XRU      vdd rgate rupper 0  sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRL      vdd rgate rlower 0  sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRA      vdd rgate rpair  0  sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.options reltol=1e-6 abstol=1e-15 vntol=1e-9
