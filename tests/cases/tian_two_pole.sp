* Two-pole follower with a loaded break, Tian probe runs
* ============================================================================
* tian_two_pole.sp       Known loop for the phase-margin tests
* ============================================================================
* Loop gain: 1000 / (1 + s R1 C1) times Z / (Rout + Z), Z = Rin || 1/(s Cl).
* Run from this folder: ngspice -b tian_two_pole.sp

G1 0 n1 inp inn 1e-3
R1 n1 0 1e6
C1 n1 0 1.59e-9
E2 e 0 n1 0 1
Rout e x 10k
Cl x 0 1.59e-9
Rin y 0 100k
Vin inp 0 dc 0
Vshort inn y 0

* probe: sense node y, drive node x
Vi y x dc 0 ac 1
Ii 0 x dc 0 ac 0

.control
ac dec 20 1 1e6
let v_voltage = v(x)
let i_voltage = i(vi)
alter vi acmag=0
alter ii acmag=1
ac dec 20 1 1e6
wrdata tian_two_pole.txt ac1.v_voltage ac1.i_voltage v(x) i(vi)
.endc

.end
