Suivet extractor and asymmetric pair testbench, three corners
* ============================================================================
* vth.sp                 Extractor inversion levels and pair headroom
* ============================================================================
* Run from the project root with 'ngspice -b benches/blocks/vth.sp'. A .lib
* line cannot expand $PDK_ROOT, so the control block expands it with setcs,
* writes a corner header into build/blocks and sources it. The header holds
* the .lib line of the corner and includes benches/blocks/vth_bench.spice.

.control
set num_threads = 1
set ngbehavior = hsa
set ng_nomodcheck
setcs kit = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
shell mkdir -p build/blocks

set processes = ( tt ss ff )
set names     = ( tt slow fast )
set supplies  = ( 1.8 1.62 1.98 )
set celsius   = ( 27 -20 85 )

let index = 1
while index <= 3
  set i = $&index
  set process = $processes[$i]
  set name = $names[$i]
  set header = build/blocks/vth_{$name}.spice

  * ---------------------------------------------------------------------------
  * Corner header
  * ---------------------------------------------------------------------------
  echo "* vth.sp corner $name" > $header
  echo ".lib $kit $process" >> $header
  echo ".param vdd = $supplies[$i]" >> $header
  echo ".temp $celsius[$i]" >> $header
  echo ".include benches/blocks/vth_bench.spice" >> $header
  echo ".end" >> $header
  source $header
  let thermal = 1.380649e-23*($celsius[$i] + 273.15)/1.602177e-19

  * ---------------------------------------------------------------------------
  * Headroom of the vth device at codes 0 and 31
  * ---------------------------------------------------------------------------
  * VDSsat of the vth device is read on its replica unit.
  foreach code 0 31
    alterparam code = $code
    reset
    op
    alter vpair dc = v(xadda.cs)
    op
    let vdsat_vth_device = @m.xra.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let vdsat_tail = @m.xadda.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
    let headroom = v(mir_d) - v(xadda.cs) - vdsat_vth_device - 0.05
    let tail = v(xadda.cs) - vdsat_tail - 0.05
    set ifb_c$code = $&@m.xadda.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
    echo "op $name code $code vcore $&v(vcore) vth $&v(vth) cs $&v(xadda.cs) mir_d $&v(mir_d)"
    echo "headroom_c{$code}_{$name}_v = $&headroom"
    echo "tail_margin_c{$code}_{$name}_v = $&tail"
  end

  * ---------------------------------------------------------------------------
  * Inversion coefficients at code 16
  * ---------------------------------------------------------------------------
  * IC from gm/Id by the EKV interpolation, with n = 1 + gmbs/gm.
  alterparam code = 16
  reset
  op
  alter vupper dc = v(xvth.mid)
  alter vpair dc = v(xadda.cs)
  op
  let gm = @m.xru.msky130_fd_pr__nfet_01v8[gm]
  let gmid = gm/@m.xru.msky130_fd_pr__nfet_01v8[id]
  let slope = 1 + @m.xru.msky130_fd_pr__nfet_01v8[gmbs]/gm
  let ic = ((2/(gmid*slope*thermal) - 1)^2 - 1)/4
  echo "gmid_upper_$name = $&gmid"
  echo "ic_upper_$name = $&ic"
  let gm = @m.xrl.msky130_fd_pr__nfet_01v8[gm]
  let gmid = gm/@m.xrl.msky130_fd_pr__nfet_01v8[id]
  let slope = 1 + @m.xrl.msky130_fd_pr__nfet_01v8[gmbs]/gm
  let ic = ((2/(gmid*slope*thermal) - 1)^2 - 1)/4
  echo "ic_lower_forward_$name = $&ic"
  let gm = @m.xra.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gmid = gm/@m.xra.msky130_fd_pr__nfet_01v8_lvt[id]
  let slope = 1 + @m.xra.msky130_fd_pr__nfet_01v8_lvt[gmbs]/gm
  let ic = ((2/(gmid*slope*thermal) - 1)^2 - 1)/4
  echo "ic_vth_device_$name = $&ic"
  let gm = @m.xadda.xmf.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gmid = gm/@m.xadda.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
  let slope = 1 + @m.xadda.xmf.msky130_fd_pr__nfet_01v8_lvt[gmbs]/gm
  let ic = ((2/(gmid*slope*thermal) - 1)^2 - 1)/4
  echo "ic_fb_device_$name = $&ic"

  let fb_share = $ifb_c31/@m.xadda.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
  let supply = (i(vmeas) + 200e-9*sqrt(($celsius[$i] + 273.15)/300.15))*1e6
  echo "vth_{$name}_v = $&v(vth)"
  echo "vcore_c16_{$name}_v = $&v(vcore)"
  echo "fb_share_c31_$name = $&fb_share"
  echo "idd_vth_{$name}_ua = $&supply"

  set vcore_nominal = $&v(vcore)

  * ---------------------------------------------------------------------------
  * Supply rejection and cascode headroom, code 16
  * ---------------------------------------------------------------------------
  * The bias stand-ins do not follow the supply, so this is the extractor's
  * and the amplifier's own path. Each margin is VDS - VDSsat - 50 mV.
  let feed = v(vdd) - v(xvth.p2) - abs(@m.xvth.xmp2.msky130_fd_pr__pfet_01v8[vdsat]) - 0.05
  let feed_mid = v(vdd) - v(xvth.p3) - abs(@m.xvth.xmp3.msky130_fd_pr__pfet_01v8[vdsat]) - 0.05
  let cascode = v(xvth.p2) - v(vth) - abs(@m.xvth.xmq2.msky130_fd_pr__pfet_01v8[vdsat]) - 0.05
  let input = v(xvth.n3) - @m.xvth.xmn3.msky130_fd_pr__nfet_01v8[vdsat] - 0.05
  let input_cascode = v(xvth.pb) - v(xvth.n3) - @m.xvth.xmnc3.msky130_fd_pr__nfet_01v8_lvt[vdsat] - 0.05
  let fb_device = v(xadda.fdrain) - v(xadda.cs) - @m.xadda.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat] - 0.05
  let reference = v(xadda.ref_top) - @m.xadda.xmr1c.msky130_fd_pr__nfet_01v8[vdsat] - 0.05
  let mirror = v(vdd) - v(xadda.head) - abs(@m.xadda.xmd01.msky130_fd_pr__pfet_01v8[vdsat]) - 0.05
  echo "margin_feed_{$name}_v = $&feed"
  echo "margin_feed_mid_{$name}_v = $&feed_mid"
  echo "margin_feed_cascode_{$name}_v = $&cascode"
  echo "margin_input_{$name}_v = $&input"
  echo "margin_input_cascode_{$name}_v = $&input_cascode"
  echo "margin_fb_device_{$name}_v = $&fb_device"
  echo "margin_reference_{$name}_v = $&reference"
  echo "margin_mirror_{$name}_v = $&mirror"
  alter vsupply acmag = 1
  ac lin 1 100 100
  let vth_gain = 1000*abs(v(vth))
  let vcore_gain = 1000*abs(v(vcore))
  echo "vth_per_volt_{$name}_mv = $&vth_gain"
  echo "vcore_per_volt_{$name}_mv = $&vcore_gain"
  alter vsupply acmag = 0

  * ---------------------------------------------------------------------------
  * VREF against ln I_B, both bias currents stepped by 1 %
  * ---------------------------------------------------------------------------
  alterparam bias_scale = 1.01
  reset
  op
  let per_ln_ib = (v(vcore) - $vcore_nominal)/ln(1.01)
  echo "vcore_per_ln_ib_{$name}_v = $&per_ln_ib"
  alterparam bias_scale = 1

  let index = index + 1
end
.endc

.end
