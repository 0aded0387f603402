* ============================================================================
* suivet_core.spice      Extractor, asymmetric amplifier and trim mirror
* ============================================================================

.subckt suivet_core vdd vss ib_vth ib_adda trim0 trim1 trim2 trim3 trim4 fb vcore
Xvth   vdd vss ib_vth  vth                           suivet_vth
Xadda  vdd vss ib_adda vth fb vcore mir_g mir_d cas  suivet_adda
Xtrim  vdd vss mir_g mir_d cas trim0 trim1 trim2 trim3 trim4 suivet_trim
.ends suivet_core
