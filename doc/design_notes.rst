=====================================
Suivet design notes
=====================================

1. Design failures
==================

Each failure met while the first circuit was built is listed with its cause
and its fix. Every figure is from the schematic with estimated wire loads, at
tt (1.8 V, 27 °C) unless a corner is named. A figure of one block comes from
its testbench in benches/blocks, with ideal neighbours. A figure of the whole
reference comes from `signoff sim signoff/suivet.toml BENCH --corner tt`
with the circuit as the note describes it, or, where a corner range or a
mismatch sample is quoted, from the `signoff run` recorded in the README.

1.1 Bias loop unstable with the capacitor on vbp
------------------------------------------------

A pfet_01v8 capacitor from vbp to vdd, as first planned, gave a bias-loop
phase margin of −16° (unity gain at 202 kHz), and the source did not settle.
In this source vbp is the gate of a diode-connected PMOS, a low-impedance
node, and the capacitor there only lowers the second pole. The high-impedance
node of the loop is the gate of the clamp device, as in the dominant pole of
"Resistorless low-power temperature-stable voltage reference", section III-A.
The capacitor was moved to the clamp gate (loop_sense): an nfet_01v8 with its
body on vss and its gate near 1.0 V, inverted at every corner. The margin is
67.7° at tt. The planted fault of the project moves this capacitor to vbp.

1.2 Follower gm2 below 50 uS
----------------------------

The first output PMOS of suivet_buffer at 2 uA gave gm2 of 35.5 uS at tt (32
to 41 uS over the corners), against the rule of at least 50 uS. In this kit
the pfet_01v8 gm/Id flattens at about 17.5 /V in weak inversion (a slope
factor near 2.2), so 50 uS needs about 3 uA. The output sink now carries
16 units (3.3 uA) and the output PMOS is 64 um wide at the same current
density as the load. With an ideal 200 nA bias, gm2 is 56.9 uS at tt,
50.8 uS at the fast corner and 65 uS at the slow one, always more than 12
gm1. The triode device in series with the Miller capacitor stays, and the
follower margin is 76° in its block testbench. The follower line of the
current budget grows from 2.6 to 3.9 uA and the whole reference draws 6.2 uA
at tt, inside the 8 uA of the specification.

1.3 Follower offset under mismatch
----------------------------------

Four fixed-seed mismatch samples of the follower alone gave offsets of −1.1,
+2.6, −0.66 and +0.59 mV, against 0.09 mV systematic. The offset shifts VREF
directly and is taken out by the trim only as far as it is constant over
temperature. The planned fix is a larger mirror load and input pair, traded
against the mirror pole.

1.4 Output noise of the bias source
-----------------------------------

The first bias source had a relative current noise of 665 ppm rms from 0.1 to
10 Hz, and the whole reference gave 55.7 uVrms (worst code, code 0) against
the limit of 50 uVrms. The per-device breakdown of the .noise run put 49 uVrms
of it in the bias core (the core mirror legs XMP1 and XMP2 alone 31 and
25 uVrms), because VREF moves with ln(I_B) through the moderate-inversion fb
device. The gate-referred flicker noise per area is about the same for every
device type in this kit, so area and the pair ratio were the levers. The core
mirror legs grew from 64 to 400 um², XMN2 and XMN3 from 40 to 120 um², and
the weak-inversion pair ratio from 8 to 32, which raises the voltage across
the triode device from about 72 to 114 mV. The relative noise fell to
180 ppm and the output noise to 26.3 uVrms at tt, now worst at code 31.

1.5 Bias source that did not start
----------------------------------

The larger bias devices needed about 3.4 pF on the clamp gate for a margin
above 60°. With all of it as an nfet_01v8 to vss, the source never started
within 100 us: the start-up kick overshoots and pulls the clamp gate down, and
the core then charges that gate only with its own small current. About a
third of the capacitance is now a MIM capacitor from the clamp gate to vdd,
so the gate rises with the supply ramp. I_B settles in 34 us at tt and within
43 us at the slow and fast corners.

1.6 Threshold extractor in strong inversion
-------------------------------------------

A ground-referenced threshold cannot be taken with the strong-inversion
extractor of "Resistorless low-power temperature-stable voltage reference",
section III-B, inside this supply. There the threshold appears between two
internal nodes and is read by the amplifier. A single-ended copy needs a
floating triode device whose gate sits near (1 + n)·VT0 plus an overdrive,
about 1.5 to 1.6 V at the slow corner, which leaves no room for the PMOS that
feeds it. The extractor is therefore a ratioed self-cascode of two equal
nfet_01v8, with the lower device in triode fed three times the current of the
upper one. Its output is VTH plus a term set by the inversion level, with no
mobility term. That term is PTAT and is absorbed by the trim.

1.7 Trim reach with the planned tail ratio
------------------------------------------

A tail ratio I_T/I_fb of about 2.7 with a 24-unit fixed mirror section gave a
reach of only about ±135 ppm/°C. The tail is now 350 nA with 8 fixed units
(a ratio of about 1.9), and the fb device runs at IC 2.7. The reach at tt is
+217/−165 ppm/°C about code 16, and the fb device keeps 48 % of its code-16
current at code 31.

1.8 Multi-finger PMOS binned by total width
-------------------------------------------

Without ngbehavior=hsa, ngspice picks the model bin of a multi-finger
pfet_01v8 from its total width. The second-stage current of the amplifier then
read 275 nA instead of 413 nA. Every device is now a single finger, and the
results agree with and without that setting.

1.9 Residual curvature over the budget
--------------------------------------

The best box TC at tt is 29.7 ppm/°C for the whole circuit (28.4 ppm/°C for
the core on an ideal µT² bias) against the budget of 25 ppm/°C for residual
curvature. The threshold of nfet_01v8 is linear in this kit's model, and the
bowl comes from the partly inverted devices, about two thirds from the fb
device and one third from the extractor. Fifteen sets of extractor and pair
sizes gave 28.7 to 35.8 ppm/°C. The trimmed TC still meets 75 ppm/°C with
margin. A curvature-correcting term is the planned fix, and the stretch row
of 30 ppm/°C waits for it.

1.10 Slow start of the threshold node
-------------------------------------

During power-up at tt the threshold node charges the gate of the wide
weak-inversion pair device (about 350 um²) and the extractor from 100 nA, so
it is ready only at about 20 us, and the amplifier loop takes over at about
30 us once the bias has settled. Its first stage is then saturated, so the
output slews up to 1.28 V before the loop takes hold, and VREF follows to
1.24 V at 35.5 us. VREF is within 1 % of its final value from about 40 us
(doc/powerup.png). The start-up row (1 % at 200 us) holds with margin. A
faster, cleaner start would need a larger extractor current, a start-up path
into the threshold node, or a clamp on the amplifier output during start.

1.11 Simulator tolerance
------------------------

One mismatch sample of the tc bench (tt, sample 1, code 19) was rerun outside
CI at reltol 1e-6. Its box TC and both code-0 readings agreed with the
reltol 1e-5 run to every printed digit (33.016 ppm/°C), so the simulator
error is well inside its 3 ppm/°C line.

1.12 Probe files lost in the stability testbench
------------------------------------------------

ngspice read a file name such as stability_op_$code.txt as the variable
"code.txt", since control-language variable names may hold dots, and every
write failed. The file names now end with the variable.

2. Crossing runs
================

The whole circuit was run once outside CI at crossings that the corners of
the specification do not hold. The fast corner at 1.62 V gave VREF 0.7696 V,
a start-up error under 1e-6 % and a worst phase margin of 62.7°. With the
passives opposite the transistors, the slow corner with low resistors and
capacitors gave VREF 0.7912 V and a worst margin of 61.6°, and the fast corner
with high ones gave VREF 0.7675 V and 62.1°. Every row held. The psrr, noise
and tc benches have not been run at these crossings.

3. Block budgets still missed
=============================

The misses below leave every row of the specification met at the three
corners, and each is listed with its planned fix.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Item
     - Budget
     - First cut (tt)
     - Planned fix
   * - Residual curvature at the best code
     - 25 ppm/°C
     - 29.7 ppm/°C
     - curvature-correcting term
   * - Trim reach about the best code
     - +230/−180 ppm/°C
     - +217/−165 ppm/°C
     - none needed while the spread stays at codes 16 and 17
   * - fb device current at code 31
     - ≥ 50 % of code 16 (aim)
     - 48 %
     - follows the reach; the 40 % floor holds
   * - Bias settling
     - about 30 us
     - 34 us (43 us slow)
     - start-up help on the clamp gate
   * - Bias diode drain at the slow corner
     - ≥ 0.45 V
     - 0.53 V (0.08 V margin)
     - shorter XMP3 once settling allows
   * - Supply current
     - 5.7 uA
     - 6.24 uA
     - the follower takes 3.9 uA for gm2 ≥ 50 uS

4. End codes at the extreme corners
===================================

The power-up testbench was run once outside CI at codes 0 and 31 at the slow
and fast corners. The reference started every time, with a start-up error
under 1e-6 %. VREF was 0.8434 V (slow) and 0.8393 V (fast) at code 0, and
0.7453 V and 0.7044 V at code 31. The supply current at the fast corner
reached 7.4 uA; the specification bounds it at tt only.

5. Start-up and power-up order
==============================

The start-up cell, suivet_startup, has three parts. A current comparator
holds a proportional kick on vbp until the bias current passes about half
its nominal value. A fast kick moves vbp during the supply ramp. A hold on
the amplifier's output, vcore, keeps it low until the bias and vth are up and
then lets it climb at a limited rate into its own loop. The cell gained the
port vcore for the hold, placed between suivet_core and the follower's input
at the top level.

Its ports are listed below in netlist order.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - vdd, vss
     - supply
   * - vbn, vbp
     - gate lines of the bias source; vbp is pulled down by the kicks
   * - vcore
     - amplifier output, held below a rising ceiling during power-up

5.1 Operation
-------------

A pfet_01v8 copy of the bias current (W 5 L 10, 0.15 to 0.17 of an output
leg) pulls the node sense up against a replica of the XMN3 and XMW1 leg of
the bias core (W 1.5 L 20 on vbn over an nfet_01v8_lvt diode W 10 L 2). That
leg carries the full bias current only at the live point and less below it,
0.48 of it at 1 % and 0.74 at half, at every corner. sense therefore stays
high until the bias current passes a fixed fraction of its nominal value,
whatever the supply and temperature. sense drives a stack of four nfet_01v8
W 0.5 L 20 on vbp, which draws at most about the bias current and eases off
as sense falls, so the kick regulates the current near the threshold while
the clamp gate of the bias core charges. A pfet fed from vbp (XSD) pulls
sense up in the zero-current state, where the copy and the replica both
carry nothing.

The fast kick (XSBP, XSBN, XSF) drives an nfet_01v8 W 1 L 1 on vbp only while
vbp sits a threshold above vbn, that is below a few nA. It moves the 17 pF of
gate capacitance on vbp within the supply ramp, so the follower is biased
before its unbiased output stage can pull VREF up with the supply.

The hold capacitor of node hold rises with the supply and is discharged from
vbn, so hold falls some 10 to 20 us after the bias is up. While hold is high,
XSR ties ramp to vss and an nfet_01v8_lvt diode (W 10 L 0.5) from vcore to
ramp keeps vcore at most 0.3 to 0.5 V above vss. Then the amplifier's load
current charges 60 pF of pfet_01v8 MOS capacitance on ramp through the diode,
and vcore climbs at about 7 mV/us until the loop takes over. Some 150 us
later the node late falls, and XSU lifts ramp to about vdd − VT, so the
diode stays reverse biased and a supply dip cannot pull vcore down through
the capacitors on ramp.

5.2 Results
-----------

Every figure below comes from the schematic with estimated wire loads, from
`signoff sim signoff/suivet.toml BENCH --corner CORNER --samples 0` at
tt, slow and fast, or, for codes 0 and 31, from a copy of the powerup deck
with the trim resistors moved, run outside CI at the same corners. The
release thresholds come from the bias cell alone with its loop opened and its
clamp gate swept, with the start-up's copy and replica beside it.

The start-up's own figures are listed first.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - Nominal bias current, output leg (nA)
     - 196
     - 165
     - 227
   * - Release threshold against nominal bias current
     - 0.43
     - 0.61
     - 0.31
   * - Copy against replica current at the live point
     - 0.73
     - 0.83
     - 0.66
   * - Static current once released, 390 to 400 us (nA)
     - 32.9
     - 29.8
     - 36.8
   * - Bias-loop phase margin (degrees)
     - 64.1
     - 66.1
     - 63.4

The lowstart testbench holds the clamp gate of the bias core (bias_loop) at
0.58 V in its initial operating point, which leaves the bias current at about
1 to 4 % of its nominal value, and then lets it go with the supply on. Its error
at 200 us for the first start-up, which sensed vbn and released at about
0.53 V, and for the current-sensing one is listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - VREF error at 200 us from the low-current state (%)
     - tt
     - slow
     - fast
   * - First start-up (vbn sense)
     - 1.0e-3
     - 26.5
     - 3.0e-8
   * - Current-sensing start-up
     - 1.8e-5
     - 3.6e-5
     - 1.1e-5

The power-up peak of VREF above its own final value is listed below. The
first circuit reached +57 % at tt, code 16, in a copy of the powerup deck.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Overshoot, % (peak, V)
     - Code 0
     - Code 16
     - Code 31
   * - tt
     - 11.7 (0.936)
     - 8.0 (0.839)
     - 9.3 (0.791)
   * - slow
     - 25.8 (1.061)
     - 15.8 (0.916)
     - 10.3 (0.822)
   * - fast
     - 7.3 (0.900)
     - 6.1 (0.815)
     - 7.7 (0.759)

The start-up error at 200 us of the power-up testbench stays under 1.2e-5 %
at every corner and code of the table. The row of 10 % holds at the fast
corner only. At ss, 1.62 V and −5 °C the operating point of the static
reference (suivet.circuit.StaticReference on write_schematic_deck) is the
live one at all 32 codes, both with each code's point taken directly and
after a point at −20 °C as in the tc testbench, with VREF from 0.8446 V at
code 0 to 0.7421 V at code 31 and a supply current of 5.37 to 5.42 uA. The
same operating point is live at codes 0, 16 and 31 at tt, slow and fast.

At two crossings, run once with `--at vdd=...` outside CI at code 16, the
lowstart error at 200 us was 1.1e-5 % (fast at 1.62 V) and 3.1e-5 % (slow at
1.98 V), and the power-up overshoot 6.4 % and 19.7 %.

5.3 Replica too narrow
----------------------

The replica was first drawn as 1/6 of XMN3 and XMW1 (W 1 L 20 and W 6.67 L 2).
Narrow-width effects leave such a device with 0.13 to 0.15 of the full leg's
current instead of 0.17, so the copy stayed above the replica at the live
point at every corner (1.03 to 1.36 of it), sense never fell, and the kick
held the source above its live point. The replica is now W 1.5, sized from
the simulated ratio, which gives 0.66 to 0.83 at the live point.

5.4 Kick that latched
---------------------

A kick of nfet_01v8 W 1 L 1 on sense pulled vbp so far down that the mirror
legs left saturation and the copy outran the replica. The circuit latched
with sense high and drew about 1 mA at tt. The held kick is now a stack that
draws at most about the bias current.

5.5 Kick after the ramp that collapsed the source
-------------------------------------------------

A stronger held kick (a single W 0.5 L 20 on sense, or a 2-stack driven rail
to rail through inverters) drove the bias current well above its live value
once the supply ramp had ended. XMN3 then pulled the clamp gate down, and when
the kick stopped the source fell into a low-current state. Falling, vbn lags
the current on its 2.8 pF of gate capacitance, so the replica reads high and
sense stays low: at tt the supply current was 66 nA after 1 ms. The held kick
stays a proportional 4-stack, and the strong kick acts only during the supply
ramp, when the MIM capacitor of the clamp gate lifts it with the supply.

5.6 Follower pulled up before the bias
--------------------------------------

With only the 4-stack kick, vbp took about 20 us to fall, and the unbiased
follower pulled VREF up to 0.99 V with the supply (+27 % at tt). The fast
kick of section 5.1 biases the follower within the ramp, and VREF then
stays under 0.49 V until the hold releases.

5.7 Model bin at the slow corner
--------------------------------

nfet_01v8 W 0.42 L 20 has a negative Pclm in the slow-corner bin at −20 °C.
In a direct ngspice run it stops on a fatal parameter check; inside the
powerup deck it made the initial operating point fail. Every W 0.42 L 20
nfet of the cell is W 0.5 instead.

5.8 Timing capacitors depleted near vdd
---------------------------------------

The timing nodes hold and late are lifted with the supply by pfet_01v8
capacitors to vdd, which are depleted while the node sits within a threshold
of vdd. late, discharged from vbn through a 6-stack, fell to 0.15 V in 50 us
instead of the intended 200 us. late is now discharged by a 1/5 copy of the
replica diode's current (about 6 nA), and drives XSU through a long
inverter, so it acts only once it has fallen below the inverter's trip
point, some 120 to 150 us after the start at tt.

5.9 Overshoot of the ordered release
------------------------------------

While the output is held below its target, the amplifier's first stage is
saturated and mir_d sits on the common source (0.22 to 0.25 V at the
crossing). When vcore passes the target, mir_d must rise to the gate voltage
of XMC (0.61 to 0.65 V) through the 1.6 pF Miller capacitor, from the trim
mirror's current less that of the vth device. That takes 6 us at tt, code 16,
and 14 us at slow, code 0, where the mirror carries only its 8 fixed units.
The ceiling goes on climbing meanwhile, so the overshoot grows about as the
square root of the climb rate. The climb rate is the load current over the
ramp capacitance: 20, 40 and 60 pF gave 15.7, 10.2 and 7.9 % at tt, code 16,
and 100 pF gave 10.3 % at slow, code 16. At slow, code 0, the 60 pF behind the
diode also lets the amplifier and the follower ring at about 1.2 MHz during
the recovery, which adds about 0.1 V at VREF. A single climb rate slow enough
for slow, code 0, misses the 200 us start-up row, so the 10 % row stays unmet
at tt (code 0) and at slow. The planned fix is a climb that slows near the
target, which needs a level that tracks VREF across corners and codes.
