Suivet buffer testbench, unity-gain follower on the VREF load
* ============================================================================
* buffer.sp              Follower margin, supply gain, settling, noise, hold
* ============================================================================
* Run from the project root with 'ngspice -b benches/blocks/buffer.sp'. A .lib
* line cannot expand $PDK_ROOT, so the control block expands it with setcs,
* writes a header for each case into build/blocks and sources it. The header
* holds the .lib line, vdd, temperature and bias current of the case and
* includes benches/blocks/buffer_bench.spice.

.control
set num_threads = 1
set ngbehavior = hsa
set ng_nomodcheck
setcs kit = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
shell mkdir -p build/blocks
set wr_singlescale

* cases: the three corners, then each process and temperature at 1.45 V
set processes = ( tt ss ff tt ss ff )
set names     = ( tt slow fast tt_1v45 slow_1v45 fast_1v45 )
set supplies  = ( 1.8 1.62 1.98 1.45 1.45 1.45 )
set celsius   = ( 27 -20 85 27 -20 85 )

* The ideal bias takes the bias source's current at each case (whole circuit,
* schematic), since gm2 follows it. A flat 200 nA would leave the fast corner
* 14 % short of current and the slow one 15 % long.
set biases    = ( 202n 174n 233n 201n 173n 232n )

* follower inputs over the vcore range, code 31 at fast to code 0
set inputs    = ( 0.64 0.70 0.84 )
set labels    = ( in0p64 in0p70 in0p84 )

let case = 1
while case <= 6
  set c = $&case
  set process = $processes[$c]
  set name = $names[$c]
  set header = build/blocks/buffer_{$name}.spice

  * ---------------------------------------------------------------------------
  * Case header
  * ---------------------------------------------------------------------------
  echo "* buffer.sp case $name" > $header
  echo ".lib $kit $process" >> $header
  echo ".param vdd = $supplies[$c]" >> $header
  echo ".temp $celsius[$c]" >> $header
  echo ".param bias = $biases[$c]" >> $header
  echo ".include benches/blocks/buffer_bench.spice" >> $header
  echo ".end" >> $header
  source $header

  let level = 1
  while level <= 3
    set l = $&level
    set tag = {$name}_$labels[$l]
    alter Vinp dc = $inputs[$l]

    * -------------------------------------------------------------------------
    * Operating point
    * -------------------------------------------------------------------------
    op
    * A dead or railed follower has no meaningful loop gain or noise
    if abs(v(out) - v(inp)) gt 0.01
      echo "error: operating point of $tag is not the live state, out $&v(out)"
      quit 1
    end
    let gm1 = @m.xdut.xmi1.msky130_fd_pr__nfet_01v8_lvt[gm]
    let gm2 = @m.xdut.xmpo.msky130_fd_pr__pfet_01v8[gm]
    let gm1_us = gm1*1e6
    let gm2_us = gm2*1e6
    let gm_ratio = gm2/gm1
    let rdamp_kohm = 1e-3/@m.xdut.xmrz.msky130_fd_pr__nfet_01v8_lvt[gds]
    let offset_uv = (v(out) - v(inp))*1e6
    echo "gm1_us_$tag = $&gm1_us"
    echo "gm2_us_$tag = $&gm2_us"
    echo "gm2_over_gm1_$tag = $&gm_ratio"
    echo "rdamp_kohm_$tag = $&rdamp_kohm"
    echo "offset_uv_$tag = $&offset_uv"

    * Headroom: pair drains VDSsat + 50 mV, output cascode VDSsat
    let vdsat1 = @m.xdut.xmi1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let vdsat2 = @m.xdut.xmi2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let vdsatc = @m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let pair_out_margin_mv = (v(xdut.c1) - v(xdut.tail) - vdsat1 - 0.05)*1e3
    let pair_mirror_margin_mv = (v(xdut.c2) - v(xdut.tail) - vdsat2 - 0.05)*1e3
    let cascode_margin_mv = (v(xdut.vo1) - v(xdut.c1) - vdsatc)*1e3
    echo "pair_out_margin_mv_$tag = $&pair_out_margin_mv"
    echo "pair_mirror_margin_mv_$tag = $&pair_mirror_margin_mv"
    echo "cascode_margin_mv_$tag = $&cascode_margin_mv"

    * -------------------------------------------------------------------------
    * Loop gain, voltage then current injection
    * -------------------------------------------------------------------------
    alter Vprobe acmag = 1
    ac dec 50 10 100meg
    let va = v(probe)
    let vb = v(inn)
    set voltage_run = $curplot
    alter Vprobe acmag = 0
    alter Iprobe acmag = 1
    ac dec 50 10 100meg
    alter Iprobe acmag = 0
    let ib2 = i(Vprobe)
    let tv = -{$voltage_run}.va/{$voltage_run}.vb
    let ti = -(1 + ib2)/ib2
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_ph = cph(loop)*180/pi
    let closed_db = db(loop/(1 + loop))

    * A failed .meas keeps the old value, so each one starts out of range
    let ugf_hz = -1
    let phase_ugf = 1000
    let bw_closed_hz = -1
    meas ac ugf_hz when loop_db=0 fall=1
    meas ac phase_ugf find loop_ph at=ugf_hz
    meas ac bw_closed_hz when closed_db=-3 fall=1
    if ugf_hz lt 0 or bw_closed_hz lt 0 or phase_ugf gt 360
      echo "error: no unity-gain or closed-loop crossing at $tag"
      quit 1
    end
    let pm_deg = 180 + phase_ugf
    let dc_gain_db = loop_db[0]
    echo "dc_gain_db_$tag = $&dc_gain_db"
    echo "ugf_hz_$tag = $&ugf_hz"
    echo "pm_deg_$tag = $&pm_deg"
    echo "bw_closed_hz_$tag = $&bw_closed_hz"

    * -------------------------------------------------------------------------
    * Supply gain, vdd to out, ideal input and bias
    * -------------------------------------------------------------------------
    * 1 Hz stands for DC, since the loop's dominant pole lies above 10 Hz. The
    * sweep's points need not land on 100 kHz, so each worst value also takes
    * the interpolated point there.
    alter Vsup acmag = 1
    ac dec 50 1 10meg
    alter Vsup acmag = 0
    let supply_db = vdb(out)
    let supply_100hz_db = 1
    let supply_1khz_db = 1
    let supply_10khz_db = 1
    let supply_100khz_db = 1
    let supply_low_db = -1000
    let supply_high_db = -1000
    meas ac supply_100hz_db find supply_db at=100
    meas ac supply_1khz_db find supply_db at=1k
    meas ac supply_10khz_db find supply_db at=10k
    meas ac supply_100khz_db find supply_db at=100k
    meas ac supply_low_db max supply_db from=1 to=100k
    meas ac supply_high_db max supply_db from=100k to=10meg
    if supply_low_db lt -999 or supply_high_db lt -999
      echo "error: supply gain measurements failed at $tag"
      quit 1
    end
    if supply_100khz_db gt supply_low_db
      let supply_low_db = supply_100khz_db
    end
    if supply_100khz_db gt supply_high_db
      let supply_high_db = supply_100khz_db
    end
    echo "supply_gain_100hz_db_$tag = $&supply_100hz_db"
    echo "supply_gain_1khz_db_$tag = $&supply_1khz_db"
    echo "supply_gain_10khz_db_$tag = $&supply_10khz_db"
    echo "supply_gain_100khz_db_$tag = $&supply_100khz_db"
    echo "supply_gain_worst_to_100khz_db_$tag = $&supply_low_db"
    echo "supply_gain_worst_100khz_10mhz_db_$tag = $&supply_high_db"

    * -------------------------------------------------------------------------
    * Input-referred noise, 0.1 to 10 Hz
    * -------------------------------------------------------------------------
    alter Vinp acmag = 1
    noise v(out) Vinp dec 50 0.1 10
    alter Vinp acmag = 0
    let vn_uvrms = inoise_total*1e6
    echo "vn_uvrms_$tag = $&vn_uvrms"

    * -------------------------------------------------------------------------
    * Charge-sharing step of the connect phase at 50 us
    * -------------------------------------------------------------------------
    tran 5n 60u
    let vout_before = -1
    let vout_settled = -1
    let vout_dip = -1
    let isup_avg = 1
    meas tran vout_before find v(out) at=49.99u
    meas tran vout_settled find v(out) at=54.89u
    meas tran vout_dip min v(out) from=50u to=51u
    meas tran isup_avg avg i(Vsup) from=56u to=59.8u
    if vout_before lt 0 or vout_settled lt 0 or vout_dip lt 0 or isup_avg gt 0
      echo "error: charge-sharing measurements failed at $tag"
      quit 1
    end
    let error_abs = abs(v(out) - vout_before)
    let settle_at = 1
    meas tran settle_at when error_abs=0.1m cross=last from=50u to=54.85u
    if settle_at gt 54.85u
      echo "error: out never within 0.1 mV of its level in the connect phase at $tag"
      quit 1
    end
    let settle_err_uv = (vout_settled - vout_before)*1e6
    let step_mv = (vout_before - vout_dip)*1e3
    let settle_us = (settle_at - 50u)*1e6
    let idd_buf_ua = -isup_avg*1e6
    echo "step_mv_$tag = $&step_mv"
    echo "settle_us_$tag = $&settle_us"
    echo "settle_err_uv_$tag = $&settle_err_uv"
    echo "idd_buf_ua_$tag = $&idd_buf_ua"

    let level = level + 1
  end

  * ---------------------------------------------------------------------------
  * Run held low for 40 us of a 10 us supply ramp, code 0 input
  * ---------------------------------------------------------------------------
  * With the bias present the sink holds out at vss, without it out floats,
  * so both must stay near 0 until run rises.
  alterparam run_at = 40u
  foreach bias $biases[$c] 0
    alterparam bias = $bias
    reset
    alter Vinp dc = 0.84
    tran 20n 80u
    let vout_held = 1
    let vout_release = -1
    let vout_end = -1
    meas tran vout_held max v(out) from=0 to=39.9u
    meas tran vout_release max v(out) from=40u to=80u
    meas tran vout_end find v(out) at=74.89u
    if vout_end lt 0 or vout_release lt 0
      echo "error: run hold transient failed at $name"
      quit 1
    end
    let held_mv = vout_held*1e3
    if $bias eq 0
      echo "vref_run_low_no_bias_mv_$name = $&held_mv"
    else
      let release_peak_pct = (vout_release/0.84 - 1)*100
      let release_err_uv = (vout_end - 0.84)*1e6
      echo "vref_run_low_mv_$name = $&held_mv"
      echo "release_peak_pct_$name = $&release_peak_pct"
      echo "release_err_uv_$name = $&release_err_uv"
    end
  end
  alterparam bias = $biases[$c]

  * ---------------------------------------------------------------------------
  * Bias from 8 us and input from 40 us, run from 30 us or from the start
  * ---------------------------------------------------------------------------
  * The order of a real start. With run held until the bias is up, out stays
  * near 0 until the input rises. With run high from the start the unbiased
  * output stage follows the supply, which is what run is there to prevent.
  alterparam bias_at = 8u
  alterparam input_at = 40u
  foreach release 30u -1u
    alterparam run_at = $release
    reset
    alter Vinp dc = 0.84
    tran 20n 80u
    let vout_late = 1
    let vout_rise = -1
    meas tran vout_late max v(out) from=0 to=39.9u
    meas tran vout_rise max v(out) from=40u to=80u
    if vout_rise lt 0
      echo "error: late-bias transient failed at $name"
      quit 1
    end
    let late_bias_mv = vout_late*1e3
    let late_bias_rise_pct = (vout_rise/0.84 - 1)*100
    if $release lt 0
      echo "vref_late_bias_run_high_mv_$name = $&late_bias_mv"
    else
      echo "vref_late_bias_mv_$name = $&late_bias_mv"
      echo "late_bias_rise_peak_pct_$name = $&late_bias_rise_pct"
    end
  end
  alterparam bias_at = -1u
  alterparam input_at = -1u

  * ---------------------------------------------------------------------------
  * Slow start, 1 ms supply ramp with run high from the start
  * ---------------------------------------------------------------------------
  * Below about 1.4 V at slow the first stage's mirror cannot carry the tail,
  * so out rides the supply. The peak is recorded, and the error at the end
  * of each connect phase is checked once vdd has passed 1.45 V.
  alterparam run_at = -1u
  alterparam ramp = 1m
  reset
  tran 50n 1.2m
  let vout_peak = -1
  let vout_final = -1
  meas tran vout_peak max v(out) from=0 to=1.2m
  meas tran vout_final find v(out) at=1.19489m
  if vout_final lt 0
    echo "error: slow-ramp transient failed at $name"
    quit 1
  end
  let phase = time - 10e-6*floor(time/10e-6)
  let connect_end = (phase gt 4.6e-6) and (phase lt 4.85e-6) and (v(vdd) gt 1.449)
  let connect_err_mv = vecmax(abs(v(out) - v(inp))*connect_end)*1e3
  let ramp_peak_pct = (vout_peak/vout_final - 1)*100
  echo "ramp_peak_pct_$name = $&ramp_peak_pct"
  echo "ramp_connect_err_mv_$name = $&connect_err_mv"
  alterparam ramp = 10u
  reset

  let case = case + 1
end
.endc

.end
