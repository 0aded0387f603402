* ============================================================================
* core_bench.spice       Core circuit with bias stand-ins for core.sp
* ============================================================================
* Included by the header that benches/blocks/core.sp writes, after the
* kit's .lib line.

.include cells/suivet_vth.spice
.include cells/suivet_adda.spice
.include cells/suivet_trim.spice
.include cells/suivet_core.spice

* ----------------------------------------------------------------------------
* Supply and bias stand-ins
* ----------------------------------------------------------------------------
Vsrc     vsrc     0        DC 1.8 PWL(0 0 10u 1.8)
Rsrc     vsrc     vdd      10
Vmeas    vdd      vdd_core DC 0
Bib_vth  vdd      ib_vth   I = 200n*sqrt((temper+273.15)/300.15)
Bib_adda vdd      ib_adda  I = 200n*sqrt((temper+273.15)/300.15)

* ----------------------------------------------------------------------------
* Trim pins
* ----------------------------------------------------------------------------
Vtrim0   pin0     0        DC 0
Vtrim1   pin1     0        DC 0
Vtrim2   pin2     0        DC 0
Vtrim3   pin3     0        DC 0
Vtrim4   pin4     0        DC 1.8
Rtrim0   pin0     trim0    1k
Rtrim1   pin1     trim1    1k
Rtrim2   pin2     trim2    1k
Rtrim3   pin3     trim3    1k
Rtrim4   pin4     trim4    1k

* ----------------------------------------------------------------------------
* Core, loop probe and load
* ----------------------------------------------------------------------------
Xcore    vdd_core 0 ib_vth ib_adda trim0 trim1 trim2 trim3 trim4 fb vcore suivet_core
Vprobe   vcore    fb       DC 0 AC 0
Iprobe   0        fb       DC 0 AC 0
Cload    vcore    0        50f

* Noise analysis input, not connected to the core
Vnoise   nin      0        DC 0 AC 1
Rnoise   nin      0        1k

.options reltol=1e-6 abstol=1e-15 vntol=1e-9
