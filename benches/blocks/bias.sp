* suivet_bias and suivet_startup testbench, tt corner
* ============================================================================
* bias.sp                Bias source and start-up testbench
* ============================================================================

* Run from the project root with 'ngspice -b benches/blocks/bias.sp'. A .lib
* line cannot expand $PDK_ROOT, so the control block expands it with setcs,
* writes a header into build/blocks and sources it. The header holds the
* .lib line of the tt corner and includes benches/blocks/bias_bench.spice.

.control
setcs kit = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
shell mkdir -p build/blocks
echo "* bias.sp corner tt" > build/blocks/bias_tt.spice
echo ".lib $kit tt" >> build/blocks/bias_tt.spice
echo ".include benches/blocks/bias_bench.spice" >> build/blocks/bias_tt.spice
echo ".end" >> build/blocks/bias_tt.spice
source build/blocks/bias_tt.spice
set wr_singlescale

* ----------------------------------------------------------------------------
* Flicker noise of the unit current
* ----------------------------------------------------------------------------
noise v(ib_sense) vprobe dec 20 0.1 10
let ib_noise_arms = noise2.onoise_total

save vdd vbp vbn drive sense ib_vth ib_adda ib_buf ib_sense
+ vsup#branch vm_vth#branch vm_adda#branch vm_buf#branch vprobe#branch
+ @m.xbias.xmn0c.msky130_fd_pr__nfet_01v8[vth]

* ----------------------------------------------------------------------------
* Operating point at 27 C
* ----------------------------------------------------------------------------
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
echo "ib_uA = $&ib_vth_ua"
echo "ib_uA = $&ib_adda_ua"
echo "ib_uA = $&ib_buf_ua"

let vbp_v = v(vbp)
let vbn_v = v(vbn)
echo "vbp = $&vbp_v"
echo "vbn = $&vbn_v"

* Headroom against the rules of the plan
let leg_vsd = v(vdd) - max(v(ib_vth), max(v(ib_adda), v(ib_buf)))
let core_vsd = v(vdd) - max(v(drive), v(vbn))
let vth_clamp = @m.xbias.xmn0c.msky130_fd_pr__nfet_01v8[vth]
let margin_leg_v = leg_vsd - 0.2
let margin_core_v = core_vsd - 0.2
let margin_diode_v = v(vbp) - 0.45
let margin_clamp_v = v(vbp) - (v(sense) - vth_clamp)
let clamp_error_mv = 1000*(v(drive) - v(vbn))
echo "margin_leg_v = $&margin_leg_v"
echo "margin_core_v = $&margin_core_v"
echo "margin_diode_v = $&margin_diode_v"
echo "margin_clamp_v = $&margin_clamp_v"
echo "clamp_error_mv = $&clamp_error_mv"

let ib_noise_ppm = 1e6*noise2.ib_noise_arms/i_adda
echo "ib_noise_ppm = $&ib_noise_ppm"

* ----------------------------------------------------------------------------
* Loop gain, Tian probe between loop_drive and loop_sense
* ----------------------------------------------------------------------------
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
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"

* ----------------------------------------------------------------------------
* Unit current over temperature
* ----------------------------------------------------------------------------
dc temp -20 85 1
let ib_t = i(vm_adda)
meas dc ib_m20 find ib_t at=-20
meas dc ib_85 find ib_t at=85
let ib_m20_ua = 1e6*ib_m20
let ib_85_ua = 1e6*ib_85
let ib_exponent = ln(ib_85/ib_m20)/ln(358.15/253.15)
echo "ib_m20_uA = $&ib_m20_ua"
echo "ib_85_uA = $&ib_85_ua"
echo "ib_exponent = $&ib_exponent"

* ----------------------------------------------------------------------------
* Lowest working supply, unit current within 1 % of its 1.8 V value
* ----------------------------------------------------------------------------
dc vsup 1.0 1.8 0.005
let ib_v = i(vm_adda)
let ib_low = 0.99*{$op_run}.i_adda
meas dc vdd_min_v when ib_v=$&ib_low cross=last
echo "vdd_min_v = $&vdd_min_v"

* ----------------------------------------------------------------------------
* Power-up, 10 us ramp through 10 ohm
* ----------------------------------------------------------------------------
tran 20n 80u uic
let idd_core = -i(vsup) - i(vm_vth) - i(vm_adda) - i(vm_buf)
meas tran idd_bias avg idd_core from=70u to=80u
meas tran ib_final avg i(vm_adda) from=75u to=80u
let settle_error = abs(i(vm_adda)/ib_final - 1)
meas tran t_settle when settle_error=0.01 cross=last
let idd_bias_ua = 1e6*idd_bias
let t_settle_us = 1e6*t_settle
echo "idd_bias_uA = $&idd_bias_ua"
echo "t_settle_us = $&t_settle_us"
quit
.endc

.end
