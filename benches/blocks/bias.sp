* suivet_bias and suivet_startup testbench, three corners
* ============================================================================
* bias.sp                Bias source and start-up testbench
* ============================================================================

* Run from the project root with 'ngspice -b benches/blocks/bias.sp'. A .lib
* line cannot expand $PDK_ROOT, so the control block expands it with setcs,
* writes a corner header into build/blocks and sources it. The header holds
* the .lib line and supply of the corner and includes
* benches/blocks/bias_bench.spice.

.control
set num_threads = 1
set ngbehavior = hsa
set ng_nomodcheck
set wr_singlescale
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
  set supply = $supplies[$i]
  set header = build/blocks/bias_{$name}.spice

  * ---------------------------------------------------------------------------
  * Corner header
  * ---------------------------------------------------------------------------
  echo "* bias.sp corner $name" > $header
  echo ".lib $kit $process" >> $header
  echo ".param vdd = $supply" >> $header
  echo ".temp $celsius[$i]" >> $header
  echo ".include benches/blocks/bias_bench.spice" >> $header
  echo ".end" >> $header
  source $header

  * ---------------------------------------------------------------------------
  * Flicker noise of the unit current
  * ---------------------------------------------------------------------------
  noise v(ib_sense) vprobe dec 20 0.1 10
  set noise_run = $curplot

  * ---------------------------------------------------------------------------
  * Operating point
  * ---------------------------------------------------------------------------
  op
  set op_run = $curplot
  let i_vth  = i(vm_vth)
  let i_adda = i(vm_adda)
  let i_buf  = i(vm_buf)
  if i_adda < 50n
    echo "error: the operating point is not the live one"
    quit 1
  end
  let ib_vth_ua  = 1e6*i_vth
  let ib_adda_ua = 1e6*i_adda
  let ib_buf_ua  = 1e6*i_buf
  echo "ib_vth_ua_$name = $&ib_vth_ua"
  echo "ib_adda_ua_$name = $&ib_adda_ua"
  echo "ib_buf_ua_$name = $&ib_buf_ua"

  let vbp_v = v(vbp)
  let vbn_v = v(vbn)
  echo "vbp_$name = $&vbp_v"
  echo "vbn_$name = $&vbn_v"

  * Headroom
  let leg_vsd = v(vdd) - max(v(ib_vth), max(v(ib_adda), v(ib_buf)))
  let core_vsd = v(vdd) - max(v(drive), v(vbn))
  let vth_clamp = @m.xbias.xmn0c.msky130_fd_pr__nfet_01v8[vth]
  let margin_leg_v = leg_vsd - 0.2
  let margin_core_v = core_vsd - 0.2
  let margin_diode_v = v(vbp) - 0.45
  let margin_clamp_v = v(vbp) - (v(sense) - vth_clamp)
  let clamp_error_mv = 1000*(v(drive) - v(vbn))
  echo "margin_leg_v_$name = $&margin_leg_v"
  echo "margin_core_v_$name = $&margin_core_v"
  echo "margin_diode_v_$name = $&margin_diode_v"
  echo "margin_clamp_v_$name = $&margin_clamp_v"
  echo "clamp_error_mv_$name = $&clamp_error_mv"

  * Self-cascodes: the upper halves keep 0.2 V, the lower ones VDSsat and 50 mV
  let upper_drain = max(max(v(xbias.mid_drive), v(xbias.mid_vbn)), max(v(xbias.mid_vth), max(v(xbias.mid_adda), v(xbias.mid_buf))))
  let margin_upper_v = v(vdd) - upper_drain - 0.2
  let lower_c1 = v(xbias.mid_drive) - v(drive) - @m.xbias.xmc1.msky130_fd_pr__pfet_01v8[vdsat]
  let lower_c2 = v(xbias.mid_vbn) - v(vbn) - @m.xbias.xmc2.msky130_fd_pr__pfet_01v8[vdsat]
  let lower_c4 = v(xbias.mid_vth) - v(ib_vth) - @m.xbias.xmc4.msky130_fd_pr__pfet_01v8[vdsat]
  let lower_c5 = v(xbias.mid_adda) - v(ib_adda) - @m.xbias.xmc5.msky130_fd_pr__pfet_01v8[vdsat]
  let lower_c6 = v(xbias.mid_buf) - v(ib_buf) - @m.xbias.xmc6.msky130_fd_pr__pfet_01v8[vdsat]
  let margin_lower_v = min(min(lower_c1, lower_c2), min(lower_c4, min(lower_c5, lower_c6))) - 0.05
  echo "margin_upper_v_$name = $&margin_upper_v"
  echo "margin_lower_v_$name = $&margin_lower_v"

  let ib_noise_ppm = 1e6*{$noise_run}.onoise_total/i_adda
  echo "ib_noise_ppm_$name = $&ib_noise_ppm"

  * ---------------------------------------------------------------------------
  * Loop gain, Tian probe between loop_drive and loop_sense
  * ---------------------------------------------------------------------------
  ac dec 40 1 1g
  set voltage_run = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1 1g
  let ip2 = i(vprobe)
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  let tv = -{$voltage_run}.drive/{$voltage_run}.sense
  let ti = (1 - ip2)/ip2
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac dc_gain_db find loop_db at=1
  meas ac ugf_hz when loop_db=0
  meas ac phase_ugf find loop_deg at=ugf_hz
  let pm_deg = 180 + phase_ugf
  echo "dc_gain_db_$name = $&dc_gain_db"
  echo "ugf_hz_$name = $&ugf_hz"
  echo "pm_deg_$name = $&pm_deg"

  * Same loop at 1.45 V, below the supply range
  alter vsup dc = 1.45
  ac dec 40 1 1g
  set voltage_run = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1 1g
  let ip2 = i(vprobe)
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  let tv = -{$voltage_run}.drive/{$voltage_run}.sense
  let ti = (1 - ip2)/ip2
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac ugf_low when loop_db=0
  meas ac phase_low find loop_deg at=ugf_low
  let pm_1v45_deg = 180 + phase_low
  echo "pm_1v45_deg_$name = $&pm_1v45_deg"
  alter vsup dc = $supply

  * ---------------------------------------------------------------------------
  * Supply sensitivity of the legs, relative change per volt
  * ---------------------------------------------------------------------------
  alter @vprobe[acmag] = 0
  alter @vsup[acmag] = 1
  ac dec 20 1 10meg
  let s_vth  = 100*mag(i(vm_vth))/{$op_run}.i_vth
  let s_adda = 100*mag(i(vm_adda))/{$op_run}.i_adda
  let s_buf  = 100*mag(i(vm_buf))/{$op_run}.i_buf
  let s_two = (s_vth + s_adda + abs(s_vth - s_adda))/2
  let s_legs = (s_two + s_buf + abs(s_two - s_buf))/2
  meas ac leg_supply_100hz find s_legs at=100
  meas ac leg_supply_1khz find s_legs at=1k
  meas ac leg_supply_10khz find s_legs at=10k
  meas ac leg_supply_100khz find s_legs at=100k
  meas ac leg_supply_worst max s_legs from=1 to=100k
  meas ac leg_supply_peak max s_legs from=100k to=10meg
  echo "leg_supply_100hz_pct_$name = $&leg_supply_100hz"
  echo "leg_supply_1khz_pct_$name = $&leg_supply_1khz"
  echo "leg_supply_10khz_pct_$name = $&leg_supply_10khz"
  echo "leg_supply_100khz_pct_$name = $&leg_supply_100khz"
  echo "leg_supply_worst_pct_$name = $&leg_supply_worst"
  echo "leg_supply_peak_pct_$name = $&leg_supply_peak"
  alter @vsup[acmag] = 0
  alter @vprobe[acmag] = 1

  * ---------------------------------------------------------------------------
  * Unit current over temperature
  * ---------------------------------------------------------------------------
  dc temp -20 85 1
  let ib_t = i(vm_adda)
  meas dc ib_m20 find ib_t at=-20
  meas dc ib_85 find ib_t at=85
  let ib_m20_ua = 1e6*ib_m20
  let ib_85_ua = 1e6*ib_85
  let ib_exponent = ln(ib_85/ib_m20)/ln(358.15/253.15)
  echo "ib_m20_ua_$name = $&ib_m20_ua"
  echo "ib_85_ua_$name = $&ib_85_ua"
  echo "ib_exponent_$name = $&ib_exponent"

  * ---------------------------------------------------------------------------
  * Lowest working supply, unit current within 1 % of its corner value
  * ---------------------------------------------------------------------------
  dc vsup 1.0 $supply 0.005
  let ib_v = i(vm_adda)
  let ib_low = 0.99*{$op_run}.i_adda
  meas dc vdd_min_v when ib_v=$&ib_low cross=last
  echo "vdd_min_v_$name = $&vdd_min_v"

  * ---------------------------------------------------------------------------
  * Power-up, 10 us ramp through 10 ohm
  * ---------------------------------------------------------------------------
  tran 20n 80u uic
  let idd_core = -i(vsup) - i(vm_vth) - i(vm_adda) - i(vm_buf)
  meas tran idd_bias avg idd_core from=70u to=80u
  meas tran ib_final avg i(vm_adda) from=75u to=80u
  let settle_error = abs(i(vm_adda)/ib_final - 1)
  meas tran t_settle when settle_error=0.01 cross=last
  let idd_bias_ua = 1e6*idd_bias
  let t_settle_us = 1e6*t_settle
  echo "idd_bias_ua_$name = $&idd_bias_ua"
  echo "t_settle_us_$name = $&t_settle_us"

  let index = index + 1
end
quit
.endc

.end
