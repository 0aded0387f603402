* ============================================================================
* buffer_bench.spice     Follower circuit on the VREF load for buffer.sp
* ============================================================================
* Included by the case header that benches/blocks/buffer.sp writes, after
* the kit's .lib line and the case's vdd, temperature and bias current.

.include cells/suivet_buffer.spice

* KLU gives wrong .noise results, so the sparse solver is forced
.options sparse

.param ramp = 10u
.param run_at = -1u
.param bias_at = -1u
.param input_at = -1u

* ============================================================================
* Supply, bias, run and input
* ============================================================================
Vsup    supply  0     dc {vdd} ac 0 pwl(0 0 {ramp} {vdd})
Rsup    supply  vdd   10
* The bias and the input rise from bias_at and input_at on. A negative time
* holds them at their values from the start. Bib draws from vdd, so
* idd_buf_ua includes the bias diode current.
Bib     vdd     ib    i = {bias}*min(max((time - {bias_at})/1e-6, 0), 1)
Vinp    inp_dc  0     dc 0.84 ac 0
Bhold   inp     inp_dc  v = -v(inp_dc)*(1 - min(max((time - {input_at})/1e-6, 0), 1))

* run follows vdd from run_at on, through 1 kohm. A negative run_at holds it
* high from the start, the operating point included.
Brun    run_drive  0    v = v(vdd)*min(max((time - {run_at})/1e-6, 0), 1)
Rrun    run_drive  run  1k

* ============================================================================
* Follower with loop probe
* ============================================================================
XDUT    vdd  0  ib  run  inp  inn  out  suivet_buffer

* Middlebrook probe between out and inn, both injections zero outside the AC runs
Vprobe  inn     probe  dc 0 ac 0
Vshort  probe   out    dc 0
Iprobe  0       probe  dc 0 ac 0

* ============================================================================
* VREF load
* ============================================================================
Xload   out     0      sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
Xsample sample  0      sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

Xconnect out    gcon   sample  0  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump    sample gdump  0       0  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The connect phase is high at t = 0, so the operating point and the AC runs see 6 pF
Vcon    con     0      pulse({vdd} 0 4.9u 2n 2n 5.098u 10u)
Rcon    con     gcon   500
Vdump   dump    0      pulse(0 {vdd} 5u 2n 2n 4.898u 10u)
Rdump   dump    gdump  500
