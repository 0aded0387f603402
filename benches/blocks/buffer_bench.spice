* ============================================================================
* buffer_bench.spice     Follower circuit on the VREF load for buffer.sp
* ============================================================================
* Included by the header that benches/blocks/buffer.sp writes, after the
* kit's .lib line.

.include cells/suivet_buffer.spice
.temp 27

* KLU gives wrong .noise results, so the sparse solver is forced
.options sparse

* ============================================================================
* Supply, bias and input
* ============================================================================
Vsup    supply  0     dc 1.8 pwl(0 0 10u 1.8)
Rsup    supply  vdd   10
* Iib draws from vdd, so idd_buf_uA includes the bias diode current
Iib     vdd     ib    200n
Vinp    inp     0     dc 0.75 ac 0

* ============================================================================
* Follower with loop probe
* ============================================================================
XDUT    vdd  0  ib  inp  inn  out  suivet_buffer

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
Vcon    con     0      pulse(1.8 0 4.9u 2n 2n 5.098u 10u)
Rcon    con     gcon   500
Vdump   dump    0      pulse(0 1.8 5u 2n 2n 4.898u 10u)
Rdump   dump    gdump  500
