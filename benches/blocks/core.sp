Suivet core testbench: extractor, asymmetric amplifier and trim mirror
* ============================================================================
* core.sp                Core operating point, trim law, loop and noise
* ============================================================================

* Run from the project root with 'ngspice -b benches/blocks/core.sp'. A .lib
* line cannot expand $PDK_ROOT, so the control block expands it with setcs,
* writes a header into build/blocks and sources it. The header holds the
* .lib line of the tt corner and includes benches/blocks/core_bench.spice.

.control
setcs kit = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
shell mkdir -p build/blocks
echo "* core.sp corner tt" > build/blocks/core_tt.spice
echo ".lib $kit tt" >> build/blocks/core_tt.spice
echo ".include benches/blocks/core_bench.spice" >> build/blocks/core_tt.spice
echo ".end" >> build/blocks/core_tt.spice
source build/blocks/core_tt.spice
set noaskquit

* ----------------------------------------------------------------------------
* Operating point at codes 0, 31 and 16
* ----------------------------------------------------------------------------
* Scalars are kept in variables, since each analysis opens a new plot.
set vcs_min = 10
foreach code 0 31 16
  alter vtrim0 dc = 1.8*($code - 2*floor($code/2))
  alter vtrim1 dc = 1.8*(floor($code/2) - 2*floor($code/4))
  alter vtrim2 dc = 1.8*(floor($code/4) - 2*floor($code/8))
  alter vtrim3 dc = 1.8*(floor($code/8) - 2*floor($code/16))
  alter vtrim4 dc = 1.8*floor($code/16)
  op
  let ifb = @m.xcore.xadda.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
  let ivth = @m.xcore.xadda.xma.msky130_fd_pr__nfet_01v8_lvt[id]
  let vcs = v(xcore.xadda.cs)
  set vcore_c$code = $&v(vcore)
  set ifb_c$code = $&ifb
  if vcs < $vcs_min
    set vcs_min = $&vcs
  end
  echo "op code $code vcore $&v(vcore) vth $&v(xcore.vth) cs $&vcs mir_d $&v(xcore.mir_d) mir_g $&v(xcore.mir_g) ifb $&ifb ivth $&ivth"
end

* Currents at code 16
let ivth_pmos = abs(@m.xcore.xvth.xmp1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcore.xvth.xmp2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcore.xvth.xmp3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcore.xvth.xmp4.msky130_fd_pr__pfet_01v8[id])
let idd_vth = (ivth_pmos + @bib_vth[i])*1e6
let idd_adda = (i(vmeas) - ivth_pmos + @bib_adda[i])*1e6
let ifb_ratio = $ifb_c31/$ifb_c16
echo "vth_v = $&v(xcore.vth)"
echo "vcore_c0_v = $vcore_c0"
echo "vcore_c16_v = $vcore_c16"
echo "vcore_c31_v = $vcore_c31"
echo "ifb_ratio_c31 = $&ifb_ratio"
echo "vcs_v = $vcs_min"
echo "idd_vth_uA = $&idd_vth"
echo "idd_adda_uA = $&idd_adda"

* ----------------------------------------------------------------------------
* Noise at codes 16 and 31
* ----------------------------------------------------------------------------
foreach code 16 31
  alter vtrim0 dc = 1.8*($code - 2*floor($code/2))
  alter vtrim1 dc = 1.8*(floor($code/2) - 2*floor($code/4))
  alter vtrim2 dc = 1.8*(floor($code/4) - 2*floor($code/8))
  alter vtrim3 dc = 1.8*(floor($code/8) - 2*floor($code/16))
  alter vtrim4 dc = 1.8*floor($code/16)
  noise v(vcore) vnoise dec 20 0.1 10
  let vn = onoise_total*1e6
  echo "vn_c{$code}_uvrms = $&vn"
end

* ----------------------------------------------------------------------------
* Loop gain at codes 0 and 31 (Tian probe at vcore to fb)
* ----------------------------------------------------------------------------
* T = Q/(1 - Q) with Q = i1*v2 - v1*i2, run 1 with the voltage injection and
* run 2 with the current injection into fb.
foreach code 0 31
  alter vtrim0 dc = 1.8*($code - 2*floor($code/2))
  alter vtrim1 dc = 1.8*(floor($code/2) - 2*floor($code/4))
  alter vtrim2 dc = 1.8*(floor($code/4) - 2*floor($code/8))
  alter vtrim3 dc = 1.8*(floor($code/8) - 2*floor($code/16))
  alter vtrim4 dc = 1.8*floor($code/16)
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 40 1 1G
  let v1 = v(vcore)
  let i1 = i(vprobe)
  set voltage_run = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 40 1 1G
  let q = {$voltage_run}.i1*v(vcore) - {$voltage_run}.v1*i(vprobe)
  let loop = q/(1 - q)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac ugf_hz_c{$code} when loop_db=0
  meas ac phase_ugf_c{$code} find loop_deg at=ugf_hz_c{$code}
  meas ac loop_dc_c{$code}_db find loop_db at=1
  let pm = 180 + phase_ugf_c{$code}
  let ugf_khz = ugf_hz_c{$code}/1e3
  echo "pm_c{$code}_deg = $&pm"
  echo "ugf_c{$code}_khz = $&ugf_khz"
  alter iprobe ac = 0
end

* ----------------------------------------------------------------------------
* Box TC and 27 to 85 C slope against code
* ----------------------------------------------------------------------------
set best_tc = 1e9
set best = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vtrim0 dc = 1.8*($code - 2*floor($code/2))
  alter vtrim1 dc = 1.8*(floor($code/2) - 2*floor($code/4))
  alter vtrim2 dc = 1.8*(floor($code/4) - 2*floor($code/8))
  alter vtrim3 dc = 1.8*(floor($code/8) - 2*floor($code/16))
  alter vtrim4 dc = 1.8*floor($code/16)
  dc temp -20 85 15
  let vbox = v(vcore)
  let box_tc = (vecmax(vbox) - vecmin(vbox))/(mean(vbox)*105)*1e6
  set box = $&box_tc
  dc temp 27 85 58
  let vpair = v(vcore)
  let slope = (vpair[1] - vpair[0])*1e3
  if $code = 0
    set slope_c0 = $&slope
  end
  echo "table code $code tc_ppm $box slope_mv $&slope"
  if $code = 16
    set tc_c16 = $box
  end
  if $box < $best_tc
    set best_tc = $box
    set best = $code
  end
end
echo "tc_c16_ppm = $tc_c16"
echo "best_code = $best"
echo "tc_best_ppm = $best_tc"
echo "slope_c0_mv = $slope_c0"

* ----------------------------------------------------------------------------
* Supply ramp at code 16
* ----------------------------------------------------------------------------
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 1.8
tran 0.2u 200u
meas tran vcore_ramp_v find v(vcore) at=200u
let ramp_error = (vcore_ramp_v - $vcore_c16)*1e3
echo "vcore_ramp_error_mv = $&ramp_error"
.endc

.end
