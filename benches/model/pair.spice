* ============================================================================
* pair.spice             Asymmetric pair: current split against fb - vth
* ============================================================================
* The amplifier with its input current, vth, the drain of the vth device and
* its own output held by sources, so the pair's split follows fb alone. The
* vth device's current is the current of vdrain. The trim mirror hangs on
* the amplifier's mirror gate with its output held at the same drain level,
* and vtrim carries its current at each code.

.param code=0

vsupply  vdd    0  dc {vdd}
iinput   vdd    ib      dc 200n
vvth     vth    0       dc 1.0
vfb      fb     0       dc 0.7
vdrain   mir_d  0       dc 0.75
vout     out    0       dc 0.75

vtrim    trim_d 0       dc 0.75

xamp   vdd 0 ib vth fb out mir_g mir_d cas                 suivet_adda
xpins  trim0 trim1 trim2 trim3 trim4                       suivet_trim_pins code={code}
xtrim  vdd 0 mir_g trim_d cas trim0 trim1 trim2 trim3 trim4 suivet_trim

.save v(fb) v(vth) i(vdrain) i(vtrim) v(xamp.cs) @m.xamp.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
.options reltol=1e-6
