Suivet buffer testbench, unity-gain follower on the VREF load
* ============================================================================
* buffer.sp              Buffer offset, settling, loop gain and noise
* ============================================================================

* Run from the project root with 'ngspice -b benches/blocks/buffer.sp'. A .lib
* line cannot expand $PDK_ROOT, so the control block expands it with setcs,
* writes a header into build/blocks and sources it. The header holds the
* .lib line of the tt corner and includes benches/blocks/buffer_bench.spice.

.control
setcs kit = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
shell mkdir -p build/blocks
echo "* buffer.sp corner tt" > build/blocks/buffer_tt.spice
echo ".lib $kit tt" >> build/blocks/buffer_tt.spice
echo ".include benches/blocks/buffer_bench.spice" >> build/blocks/buffer_tt.spice
echo ".end" >> build/blocks/buffer_tt.spice
source build/blocks/buffer_tt.spice
set wr_singlescale

* ============================================================================
* Operating point
* ============================================================================
op
let gm1 = @m.xdut.xmi1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm2 = @m.xdut.xmpo.msky130_fd_pr__pfet_01v8[gm]
let gm1_uS = gm1*1e6
let gm2_uS = gm2*1e6
let vout_op_v = v(out)
echo "vout_op_v = $&vout_op_v"

* A dead or railed follower has no meaningful loop gain or noise
if abs(v(out) - v(inp)) gt 0.01
  echo "error: operating point is not the live state"
  quit 1
end
echo "gm1_uS = $&gm1_uS"
echo "gm2_uS = $&gm2_uS"

* ============================================================================
* Loop gain, voltage then current injection
* ============================================================================
alter Vprobe acmag = 1
ac dec 50 10 100meg
let va = v(probe)
let vb = v(inn)
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 50 10 100meg
let ib2 = i(Vprobe)
let tv = -ac1.va/ac1.vb
let ti = -(1 + ib2)/ib2
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = cph(loop)*180/pi
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find loop_ph at=ugf_hz
let closed_db = db(loop/(1 + loop))
meas ac bw_closed_hz when closed_db=-3 fall=1
let pm_deg = 180 + phase_ugf
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
echo "bw_closed_hz = $&bw_closed_hz"
alter Iprobe acmag = 0

* ============================================================================
* Input-referred noise, 0.1 to 10 Hz
* ============================================================================
alter Vinp acmag = 1
noise v(out) Vinp dec 50 0.1 10
let vn_uvrms = inoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"

* ============================================================================
* Charge-sharing transient
* ============================================================================
save v(out) v(inp) i(Vsup)
tran 5n 60u
meas tran vout_before find v(out) at=49.99u
meas tran vout_settled find v(out) at=54.89u
meas tran vinp_settled find v(inp) at=54.89u
meas tran vout_dip min v(out) from=50u to=51u
let error_abs = abs(v(out) - vout_before)
meas tran settle_at when error_abs=0.1m cross=last from=50u to=54.85u
meas tran isup_avg avg i(Vsup) from=56u to=59.8u
let offset_mv = (vout_settled - vinp_settled)*1e3
let settle_err_mv = (vout_settled - vout_before)*1e3
let step_mv = (vout_before - vout_dip)*1e3
let settle_us = (settle_at - 50u)*1e6
let idd_buf_uA = -isup_avg*1e6
echo "step_mv = $&step_mv"
echo "settle_us = $&settle_us"
echo "offset_mv = $&offset_mv"
echo "settle_err_mv = $&settle_err_mv"
echo "idd_buf_uA = $&idd_buf_uA"
.endc

.end
