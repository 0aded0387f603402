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
mismatch sample is quoted, from a `signoff run signoff/suivet.toml` of that
circuit. A figure of the circuit as it now stands names its run, mostly
`signoff run signoff/suivet.toml` of commit 3badb8d with the core extracted.

1.1 Bias loop unstable with the capacitor on vbp
------------------------------------------------

A pfet_01v8 capacitor from vbp to vdd, as first planned, gave a bias-loop
phase margin of −16° (unity gain at 202 kHz), and the source did not settle.
In this source vbp is the gate of a diode-connected PMOS, a low-impedance
node, and the capacitor there only lowers the second pole. The high-impedance
node of the loop is the gate of the clamp device, as in the dominant pole of
"Resistorless low-power temperature-stable voltage reference", section III-A.
The capacitor was moved to the clamp gate (loop_sense): an nfet_01v8 with its
body on vss and its gate near 1.0 V, inverted at every corner. The margin was
67.7° at tt with the first bias source. Since the bias legs grew (section
1.13) it is 56.1° at tt and 55.4° at the fast corner in `signoff run
signoff/suivet.toml` of commit 3badb8d (extracted core). The planted fault of
the project moves this capacitor to vbp.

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
current budget grows from 2.6 to 3.9 uA. The first circuit drew 6.2 uA at tt,
and the circuit as it now stands draws 6.28 uA in `signoff run
signoff/suivet.toml` of commit 3badb8d, inside the 8 uA of the specification.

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
180 ppm and the output noise of the first circuit to 26.3 uVrms at tt, worst
at code 31. Section 1.13 gives the bias noise with the strong-inversion
extractor.

1.5 Bias source that did not start
----------------------------------

The larger bias devices needed about 3.4 pF on the clamp gate for a margin
above 60°. With all of it as an nfet_01v8 to vss, the source never started
within 100 us: the start-up kick overshoots and pulls the clamp gate down, and
the core then charges that gate only with its own small current. About a
third of the capacitance is now a MIM capacitor from the clamp gate to vdd,
so the gate rises with the supply ramp. I_B then settled in 34 us at tt and
within 43 us at the slow and fast corners. Since the bias legs grew it takes
79 us at tt in the block testbench (section 1.13).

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
(a ratio of about 1.9), and the fb device runs at IC 2.7. On the first
circuit the reach at tt was +217/−165 ppm/°C about code 16, and the fb device
kept 48 % of its code-16 current at code 31. Section 3 gives the reach of the
circuit as it now stands.

1.8 Multi-finger PMOS binned by total width
-------------------------------------------

Without ngbehavior=hsa, ngspice picks the model bin of a multi-finger
pfet_01v8 from its total width. The second-stage current of the amplifier then
read 275 nA instead of 413 nA. Every device is now a single finger, and the
results agree with and without that setting.

1.9 Residual curvature over the budget
--------------------------------------

The best box TC at tt was 29.7 ppm/°C for the first circuit (28.4 ppm/°C for
the core on an ideal µT² bias) against the budget of 25 ppm/°C for residual
curvature. The threshold of nfet_01v8 is linear in this kit's model, and the
bowl came from the partly inverted devices, about two thirds from the fb
device and one third from the extractor. Fifteen sets of extractor and pair
sizes gave 28.7 to 35.8 ppm/°C. The trimmed TC still met 75 ppm/°C with
margin. A curvature-correcting term was then the planned fix.

The strong-inversion extractor of section 5 brought the curvature under its
line without such a term, and the stretch row of 30 ppm/°C is now met
(section 5.5).

1.10 Slow start of the threshold node
-------------------------------------

During power-up of the first circuit at tt the threshold node charged the
gate of the wide weak-inversion pair device (about 350 um²) and the extractor
from 100 nA, so it was ready only at about 20 us, and the amplifier loop took
over at about 30 us once the bias had settled. Its first stage was then
saturated, so the output slewed up to 1.28 V before the loop took hold, and
VREF followed to 1.24 V at 35.5 us. VREF was within 1 % of its final value
from about 40 us. The start-up row (1 % at 200 us) held with margin. A
faster, cleaner start would have needed a larger extractor current, a
start-up path into the threshold node, or a clamp on the amplifier output
during start. Section 6 gives the ordered start that replaced it.

1.11 Simulator tolerance
------------------------

One mismatch sample of the tc bench on the first circuit (tt, sample 1,
code 19) was rerun outside CI at reltol 1e-6. Its box TC and both code-0
readings agreed with the reltol 1e-5 run to every printed digit
(33.016 ppm/°C), so the simulator error is well inside its 3 ppm/°C line.

1.12 Probe files lost in the stability testbench
------------------------------------------------

ngspice read a file name such as stability_op_$code.txt as the variable
"code.txt", since control-language variable names may hold dots, and every
write failed. The file names now end with the variable.

1.13 Bias noise with the strong-inversion extractor
---------------------------------------------------

With the extractor in strong inversion (section 5), VREF moves 0.16 to 0.23 V
per unit of ln I_B, and the bias source gave 31 to 35 uVrms of the 41 to
48 uVrms at code 31. The per-device list of the .noise run put most of it in
the core mirror legs XMP2 and XMP1 (18 and 13 uVrms at tt), XMN3 and the pair
unit XMW1 (13 each), the two halves of the triode device (9 and 6) and the
extractor feed XMP4 (8). The devices that changed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Device
     - Before
     - After
   * - XMP1, XMP2, XMP4
     - W 40 L 10, 400 um²
     - W 56 L 14, 784 um²
   * - Triode device
     - one string of two W 2 L 16.26, 65 um²
     - two strings of four W 2 L 15.9, 254 um²
   * - XCC
     - W 16 L 16, about 2.2 pF
     - W 17 L 17, about 2.5 pF

The triode length is set to hold VREF at tt. XMN3, XMN2, XMW1, the ratio of
32, the amplifier and follower feeds and the MIM capacitor are unchanged. The
figures below come from `signoff sim signoff/suivet.toml BENCH --corner CORNER
--samples 0`, with the bias, start-up and follower as schematic and the core
extracted from its drawn layout. The earlier figures are from the commit
before this change. Both were taken with the start-up of section 6.10, whose
ramp capacitor was still in place, so the power-up rows belong to that
start-up. With the ordered start of section 6.15 and these bias devices,
`signoff run signoff/suivet.toml` of commit 3badb8d gives an overshoot of 1.5
to 4.5 % at code 16 over the three corners.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - Output noise, worst code (uVrms)
     - 44.19
     - 39.96
     - 41.39
     - 36.98
     - 48.32
     - 43.77
   * - Bias share at code 31 (uVrms)
     - 32.36
     - 26.26
     - 30.93
     - 24.98
     - 35.19
     - 28.65
   * - Bias-loop margin
     - 64.1°
     - 56.1°
     - 66.1°
     - 58.4°
     - 63.4°
     - 55.4°
   * - Amplifier loop, codes 0 and 31
     - 68.7°, 57.6°
     - 68.6°, 57.6°
     - 69.8°, 57.4°
     - 69.8°, 57.3°
     - 67.6°, 57.8°
     - 67.6°, 57.8°
   * - Follower loop, codes 0 and 31
     - 71.9°, 65.8°
     - 71.9°, 65.8°
     - 90.4°, 73.1°
     - 91.3°, 73.4°
     - 67.1°, 63.1°
     - 67.0°, 63.1°
   * - VREF after power-up (V)
     - 0.7291
     - 0.7287
     - 0.7419
     - 0.7435
     - 0.7188
     - 0.7161
   * - Power-up overshoot
     - 7.67 %
     - 7.53 %
     - 21.5 %
     - 16.0 %
     - 4.18 %
     - 3.39 %
   * - Start-up error, power-up and low-current start
     - < 1e-4 %
     - < 2e-4 %
     - < 2e-4 %
     - < 5e-4 %
     - < 1e-4 %
     - < 1e-4 %
   * - PSRR at 100 Hz (dB)
     - 33.6
     - 33.6
     - 34.2
     - 34.1
     - 33.3
     - 33.4
   * - Supply current (uA)
     - 6.25
     - 6.28
     - 5.29
     - 5.38
     - 7.31
     - 7.29

The block testbench (benches/blocks/bias.sp, tt) gives a relative noise of
I_B of 148 ppm rms from 0.1 to 10 Hz, against 180 ppm before, and I_B
settles within 1 % 79 us after the start of the supply ramp, against 41 us.
Four attempts failed on the way.

Legs at W/L 2 lowered their gm/ID for the same area, but the start-up copies
I_B through a device of fixed W/L on vbp. Its copy doubled against its
replica leg, the kick never let go, and I_B settled at 0.52 uA in the block
testbench. The legs keep W/L 4.

With legs of 1600 um² and XMN3, XMN2 and the triode device four times larger,
the bias-loop margin fell from 64° to 18° at tt, since the added gate
capacitance on vbp and vbn lowers the non-dominant poles. Larger XMN3 and XMN2
alone cost 27°, the core legs 10°, XMP4 5° and the triode device 6°. Two to
four times the clamp-gate capacitance restored 65 to 71°, but I_B then took
130 to 190 us to settle within 1 %. With 2.5 times the capacitance, VREF was
still 4.4 % off 200 us after the low-current start at the slow corner. XMN3
and XMN2 therefore keep their size, and the capacitance grows by 13 % only.

The legs load vbp with their gates. With legs of 900 um² or more, vbp lags
the supply ramp, the start-up lets go late, and I_B reaches about 2 uA at the
end of the ramp at the fast corner. VREF then peaked 6 to 11 % above its final
value at 8.2 to 8.4 us. A larger MIM share of the clamp-gate capacitance made it
worse (9.8 %), because it lifts the clamp gate with the ramp. At 784 um² the
peak is the usual one after the release, 3.4 %.

A longer XMW1 of W 80 L 4 or W 60 L 3, with legs of 784 to 900 um², lowered
the temperature exponent of I_B to 0.41 and 0.49 in the block testbench, and at
W 60 L 3 I_B took 174 us to settle at the slow corner. Two parallel units halve
its current density against the start-up's quarter-scale replica, and the
block testbench then found an exponent of 0.20 and no bias-loop crossover.
XMW1 keeps its size.

Three aims are not met yet. The output noise at the fast corner is 43.8 uVrms
against the aim of 42, and the bias-loop margin is 55 to 58° against 60°. The
temperature exponent of I_B falls from 0.53 to 0.46 (block testbench, tt),
mostly through the longer triode strings. The tc bench at tt
(`signoff sim signoff/suivet.toml tc --corner tt --samples 0`) trimmed to
27.1 ppm/°C at code 12, against 20.9 ppm/°C at code 16 before, while the trim
table was still simulated on the earlier bias. With the table simulated
again on this bias source, the same bench on commit b215177 (extracted core,
cells as in 3badb8d) reads a code-0 slope of 11.8 mV and trims to
21.7 ppm/°C at code 13.

1.14 Two ngspice set-ups
------------------------

The tc bench and the trim-table generator drove ngspice with -n, so they
skipped the .spiceinit that signoff writes for its decks, and VREF differed
from the power-up testbench by 0.23 to 0.27 mV at the slow corner. Every
ngspice that the tools start now reads the same lines: signoff's own file
under signoff, and a copy written into the run folder outside it
(suivet/spice.py). After the change the trim table gives 0.728650 V at
code 16 and 27 °C, and `signoff sim signoff/suivet.toml powerup --corner tt
--samples 0 --schematic` gives 0.728652 V at the end of a connect phase,
2 uV apart (schematic, tt).

2. Crossing runs
================

Every bench was run once outside CI at the crossings that the ranges of the
specification allow beyond its three corners, with `make crossings`
(benches/crossings.toml, which takes the cells, benches and rows of
signoff/suivet.toml and adds these corners). The core is extracted in these
runs and the other blocks are schematic, with no mismatch. The figures
below come from the run on commit 1d5695a, with ff, 1.62 V, −20 °C added to
the crossings. The tc bench sweeps its own temperatures, so only process and
supply move its figures.

.. list-table::
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - Figure
     - ss, 1.62 V, −20 °C
     - ff, 1.62 V, 85 °C
     - ff, 1.62 V, −20 °C
     - ss, 1.62 V, 85 °C
     - ff, 1.98 V, −20 °C
     - ff, 1.98 V, 85 °C, passives high
     - ss, 1.62 V, −20 °C, passives low
   * - VREF at code 16 (V)
     - 0.7761
     - 0.7380
     - 0.7452
     - 0.7706
     - 0.7453
     - 0.7382
     - 0.7761
   * - Start-up error at 200 us (%)
     - 0.0035
     - 0.0015
     - 0.00058
     - 0.00013
     - 3.8e-05
     - 3.5e-05
     - 0.00094
   * - Overshoot at power-up, code 16 (%)
     - 4.18
     - 3.10
     - 2.98
     - 3.07
     - 3.03
     - 2.97
     - 4.60
   * - Overshoot at power-up, worst of codes 0, 16, 31 (%)
     - 6.85
     - 3.71
     - 3.05
     - 3.17
     - 3.17
     - 3.03
     - 10.96
   * - Start from a low current, error at 200 us (%)
     - 0.00042
     - 0.00012
     - 0.00034
     - 0.00032
     - 0.00034
     - 0.00012
     - 0.0012
   * - Brown-out overshoot (%)
     - 3.63
     - 3.43
     - 3.52
     - 3.28
     - 3.68
     - 3.43
     - 4.06
   * - Slow-ramp overshoot (%)
     - 3.12
     - 3.12
     - 2.96
     - 3.17
     - 3.01
     - 3.01
     - 3.35
   * - PSRR at 100 Hz, worst of codes 0, 16, 31 (dB)
     - 67.7
     - 63.2
     - 68.8
     - 61.1
     - 77.7
     - 70.6
     - 67.6
   * - Least PSRR up to 100 kHz (dB)
     - 22.0
     - 23.6
     - 23.4
     - 22.3
     - 24.7
     - 23.1
     - 22.9
   * - Noise 0.1 to 10 Hz, worst code (uVrms)
     - 36.0
     - 40.6
     - 35.8
     - 40.8
     - 35.8
     - 40.6
     - 36.0
   * - Worst phase margin, codes 0, 26, 27, 31 (°)
     - 53.9
     - 54.6
     - 53.9
     - 54.0
     - 54.0
     - 55.5
     - 52.9
   * - Trimmed TC (ppm/°C), code
     - 22.0, 12
     - 26.2, 10
     - 26.2, 10
     - 22.0, 12
     - 27.1, 10
     - 27.1, 10
     - 22.0, 12

Every row held at every crossing but one. At ss, 1.62 V, −20 °C with the
passives low, VREF peaked 10.96 % above its final value at code 0 during
power-up, against the 10 % of the project row powerup_overshoot_codes. The
circuit before the change of section 13 gave 10.90 % there (the same bench
on commit 72385a0), so the miss is older than that change, and it is listed
in signoff/pending. At code 0 the peak grows as the capacitors fall: 3.34 %
with the passives high (the slow corner, sign-off run of commit 1d5695a),
6.85 % with typical passives and 10.96 % with low ones, which points at the
MIM release timer of the start-up. That was not isolated.

The stability bench's rows that set their own supply and temperature
(phase_margin_crossings, phase_margin_low_supply) ran at each crossing's
process and passives too. Their least margin is 52.9° in the range and
51.98° at 1.45 V, the amplifier at code 26 at ss with the passives low.

The start at slow process and 1.98 V, which the list above does not hold,
was found the latest on an earlier circuit, because the node late of the
start-up rose with the supply and was discharged by a fixed current. It is
kept as the project row startup_slow_high_supply, with 20 mismatch samples.

The first circuit had been run at the same crossings before the extractor,
the start-up and the bias source changed. It held every row there too, with
VREF from 0.767 to 0.792 V, PSRR of at least 35.7 dB, noise of at most
27.5 uVrms, a phase margin of at least 61.6° and a trimmed TC of 30.3 to
32.1 ppm/°C.

3. Block budgets still missed
=============================

The misses below leave every row of the specification met at the three
corners. Each is listed with the circuit as it now stands, from the runs of
sections 2, 5 and 6 (extracted core, other blocks schematic) and the trim
table at tt (schematic), and with its planned fix.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Item
     - Budget
     - Now
     - Planned fix
   * - Noise of the bias source at VREF
     - 15 uVrms
     - 25.0 to 28.7 uVrms
     - the strong-inversion extractor moves VREF 0.16 to 0.23 V per unit of
       ln I_B (section 1.13 gives the limits of larger bias devices)
   * - Trim reach about the best code
     - +230/−180 ppm/°C
     - +220/−340 ppm/°C (box at codes 0 and 31, best code 12.7)
     - a tail ratio that centres the best code at 16, with the core redrawn
   * - Bias settling
     - about 30 us
     - 79 us (block testbench, tt)
     - faster start-up help on the clamp gate
   * - VREF within 1 % after power-up
     - 100 us
     - 90 to 170 us, 180 us at slow process and 1.98 V (section 6.15,
       before the bias legs grew, not rerun)
     - a timer for the extractor's bleed that tracks the supply
   * - Supply current
     - 5.7 uA
     - 6.28 uA
     - the follower takes 3.9 uA for gm2 ≥ 50 uS
   * - Core area
     - 150 um × 145 um
     - 239 um × 222 um
     - tighter spine fields and shared tap lines

4. End codes at the extreme corners
===================================

The power-up testbench was run once outside CI at codes 0 and 31 at tt, the
slow and the fast corner, on the circuit as it now stands (section 6.15
gives the overshoot and settling at these codes before the bias legs grew).
The reference started every time. At tt the trim table gives VREF of
0.8129 V at code 0 and 0.6637 V at code 31. The end codes are never chosen
by the trim, which picks codes 11 to 13 over the 60 mismatch samples of
`signoff run signoff/suivet.toml` of commit 3badb8d, and the limits of VREF
hold at mid-scale code only.
The supply current at the fast corner reaches 7.3 uA; the specification
bounds it at tt only.

5. Extractor in strong inversion
================================

The threshold extractor now runs in strong inversion, as block 3 of the
specification requires. It keeps the ratioed self-cascode of section 1.6, and
each of its two devices is a stack of four nfet_01v8 units of W 1.5 L 20
(W/L 1/53 a stack), fed 1 : 1 : 2 at 100 nA a unit by PMOS feeds of
400 um². Its output sits 0.97 to 1.06 V above vss, so the asymmetric pair is
reversed. The vth device is narrow and moderately inverted, the fb device wide
and weakly inverted, and out settles 0.24 to 0.34 V below vth. The common source
then sits at VREF less the gate-source voltage of the fb device, whatever the
extractor does, so the headroom of the vth device is set by the fb device and
by mir_d. The fb device is short (L 0.5) because its threshold then lies about
70 mV above that of the long vth device, which lifts VREF by as much. The
common-source device of the second stage is lengthened to hold mir_d at 0.72
to 0.78 V.

Every figure below comes from the schematic with estimated wire loads. A
figure of the whole reference comes from
`signoff sim signoff/suivet.toml BENCH --corner CORNER --samples 0`, with no
mismatch. Inversion coefficients, the headroom of the block and the bias
sensitivity come from benches/blocks/vth.sp, whose bias is an ideal µT²
current of 200 nA at 27 °C at every corner.

5.1 Inversion coefficient
-------------------------

The inversion coefficient of a stack is read on a replica unit, saturated, at
the stack's gate and source voltage, from its gm/Id through the EKV
interpolation with n = 1 + gmbs/gm. A unit read inside the stack overstates
it, because the units below the top one run in triode (IC 22 read on the
bottom unit of a W 2 stack whose replica gives 7.6).

5.2 Attempt 1: stacks of W 2 L 20
---------------------------------

Stacks of four W 2 L 20 units, a vth device of W 3 L 12, an fb device of
W 33 L 0.5 and the second stage unchanged gave VREF 0.767 V, noise
40.4 uVrms, PSRR 35.7 to 42.1 dB over codes 0, 16 and 31 and a core phase
margin of 59.4° at code 31, all at tt. The upper stack reached only IC 7.6
at every corner (lower stack 36 to 41 forward). At the fast corner the vth
device missed its headroom by 46 mV at code 0 (ideal bias), because the
common source rose to 0.49 V while mir_d fell to 0.57 V. Widening the fb
device to W 60 centred the trim (box optimum at code 16.2, 14.3 ppm/°C,
code-0 slope 10.6 mV at tt) and lowered VREF to 0.747 V. The tc bench was not
run on this attempt.

The units were narrowed to W 1.5, which gives IC 11 and lifts vth by 70 mV,
the vth device was made W 1.5 L 20 (IC 3.3 to 4.3) to take up the larger
difference, the fb device was widened to W 80 to centre the trim again, and
the common-source device went from W 2 L 4 to W 1 L 12, which raises mir_d
by 0.12 to 0.16 V.

5.3 Attempt 2: stacks of W 1.5 L 20
-----------------------------------

Every row held at tt, slow and fast. The worst noise was 48.3 uVrms (fast,
code 31), inside 50 but over the aim of 42, and the amplifier loop had 57.8°
to 58.3° at code 31, under the aim of 60°. The other figures are those of
section 5.5, which differ from this attempt only in the Miller capacitor.

5.4 Attempt 3: vth device as a stack of two
-------------------------------------------

The vth device was drawn as two W 3 L 20 units in series, four times the
area at the same W/L, to cut its flicker noise. The worst noise fell to 43.1
(tt), 40.8 (slow) and 46.8 uVrms (fast), but the amplifier's margin at
code 31 fell to 52.1°, 51.7° and 52.3°, and a Miller capacitor of
36 um × 36 um brought it back only to 56.3° at tt. The single W 1.5 L 20
device of attempt 2 was kept, and the Miller capacitor was grown from
28 um × 28 um to 32 um × 32 um (2.1 pF), which gives 60.2° at code 31 at tt.

5.5 Result
----------

The figures of this extractor at the end of these attempts are listed below.
They were taken before the start-up of section 6.15 and the larger bias legs of
section 1.13, with the first trim table of this extractor, and were not
repeated since. Codes are the trim codes, and the headroom margin is
mir_d − cs − (VDSsat + 50 mV) of the vth device, in the whole reference at
its own bias.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - IC, upper stack (block)
     - 11.0
     - 10.9
     - 11.0
   * - IC, lower stack, forward (block)
     - 54
     - 52
     - 57
   * - IC, vth device / fb device at code 16 (block)
     - 4.0 / 0.17
     - 4.3 / 0.19
     - 3.6 / 0.16
   * - vth (block)
     - 1.009 V
     - 0.987 V
     - 1.041 V
   * - VREF at code 16 (powerup)
     - 0.7290 V
     - 0.7418 V
     - 0.7188 V
   * - Slope 27 to 85 °C at code 0 (tc)
     - 14.36 mV
     - 14.44 mV
     - 13.80 mV
   * - Trimmed box TC, −20 to 85 °C (tc), code
     - 20.9 ppm/°C, 16
     - 21.4 ppm/°C, 16
     - 24.7 ppm/°C, 15
   * - Box TC at code 0 (tc)
     - 274 ppm/°C
     - 271 ppm/°C
     - 270 ppm/°C
   * - Noise 0.1 to 10 Hz, worst code (noise)
     - 44.2 uVrms, 31
     - 41.4 uVrms, 0
     - 48.3 uVrms, 31
   * - PSRR at 100 Hz, codes 0 / 16 / 31
     - 33.6 / 35.2 / 39.7 dB
     - 34.2 / 35.9 / 40.6 dB
     - 33.3 / 35.1 / 40.1 dB
   * - Amplifier phase margin, codes 0 / 31
     - 70.2° / 60.2°
     - 71.2° / 59.8°
     - 69.2° / 60.5°
   * - Headroom margin, codes 0 / 31
     - 174 / 193 mV
     - 276 / 297 mV
     - 55 / 71 mV
   * - Tail VDS − (VDSsat + 50 mV), codes 0 / 31
     - 342 / 249 mV
     - 287 / 207 mV
     - 410 / 301 mV
   * - fb device current at code 31, share of code 16 (block)
     - 49 %
     - 50 %
     - 48 %
   * - Supply current at code 16 (powerup)
     - 6.22 uA
     - 5.26 uA
     - 7.35 uA

The PSRR at codes 0 and 31 comes from copies of the psrr deck with other trim
pins, run outside the committed bench. The bias loop kept 66.8° to 69.8°
and the follower 61.0° to 89.5°. The extractor draws 0.62 uA at
tt with its 200 nA input, against its 1.0 uA line. The first trim table
(`make trim-table`) put the box optimum at code 16.0 with a slope of 1.58 mV
and 20.7 ppm/°C, and its slope fell from 14.37 mV at code 0 to −9.35 mV at
code 31 with every step, so a higher code still lowers the PTAT term. With
20 fixed-seed mismatch samples at each corner (`--samples 20`), the tc bench
gave 17.7 to 26.5 ppm/°C after trim on that table, codes 15 and 16, and
code-0 slopes of 13.4 to 14.6 mV, while the table covered code-0 slopes from
1.6 to 25.3 mV.

The trim table as it now stands was simulated again after the bias legs grew
(schematic, tt). Its box optimum lies at code 12.73 with a slope of 1.532 mV
and 19.75 ppm/°C, so the residual curvature is under its 25 ppm/°C line
(section 1.9). Its slope falls from 11.80 mV at code 0 to −11.52 mV at
code 31 with every step, and the trim accepts code-0 slopes from 1.03 to
25.25 mV. Over 60 mismatch samples, `signoff run signoff/suivet.toml` of
commit 3badb8d (extracted core) gives 17.2 to 28.1 ppm/°C after trim, codes
11 (1 sample), 12 (25) and 13 (34), and code-0 slopes of 10.9 to 12.0 mV,
which leaves about 10 mV to spare below and 13 mV above. In the same run the
bias loop keeps 56.1° at tt and 55.4° at the fast corner, the least of every
loop.

5.6 Noise
---------

The bias source sets most of the noise. A 1 % step of both bias currents moves
VREF at code 16 by 0.19 V (tt), 0.16 V (slow) and 0.23 V (fast) per unit of
ln I_B (block), because the overdrive of a strongly inverted device grows as
the square root of its current. The shares at code 31 before the bias legs
grew, with a schematic core, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - tt
     - slow
     - fast
   * - suivet_bias
     - 32.4 uVrms
     - 30.9 uVrms
     - 35.2 uVrms
   * - suivet_adda
     - 23.1 uVrms
     - 20.9 uVrms
     - 25.4 uVrms
   * - suivet_vth
     - 16.0 uVrms
     - 14.2 uVrms
     - 17.9 uVrms
   * - suivet_buffer
     - 9.9 uVrms
     - 9.5 uVrms
     - 10.5 uVrms
   * - suivet_trim
     - 4.1 uVrms
     - 3.8 uVrms
     - 4.5 uVrms

Sizing the pair for less sensitivity does not help. A vth device of W 1 L 20
with an fb device of W 20 lowers the sensitivity only from 0.19 to 0.18 V at
tt (block circuit, ideal bias) while its own noise grows. The largest devices
left were in suivet_bias, the core mirror legs XMP1 and XMP2, XMN3 and the pair
unit XMW1, with 13 to 20 uVrms each at fast, so the aim of 42 uVrms needed a
quieter bias source. Section 1.13 records the one that followed. With it,
`signoff run signoff/suivet.toml` of commit 3badb8d gives 37.0 to 43.8 uVrms
at the worst code, code 31, of which the bias source gives 25.0 to 28.7, the
core 25.6 to 31.4 and the follower 9.5 to 10.5 uVrms. The core is extracted
flat there, so the extractor, amplifier and trim mirror are not split.

5.7 Crossing at low supply
--------------------------

The fast corner at 1.62 V (ff, 85 °C) was run once outside CI, since it
combines the hot corner, where the vth device has the least headroom, with
the low supply. VREF was 0.7125 V at code 16, the worst noise 47.3 uVrms
(code 31), PSRR 33.2, 34.8 and 38.7 dB at codes 0, 16 and 31, the smallest
phase margin 59.1° and the headroom margin 62 and 78 mV at codes 0 and 31.
The runs with the passives opposite the transistors were not repeated,
because the decks do not take the capacitor corner as a parameter. Section 2
gives this crossing for the circuit as it now stands.

6. Start-up and power-up order
==============================

This section records the first start-up and its ordered release. It was
replaced by the level-sensed sequence of section 9, and its figures belong
to that earlier circuit.

The start-up cell, suivet_startup, has four parts. A current comparator
holds a proportional kick on vbp until the bias current passes about half
its nominal value. A fast kick moves vbp during the supply ramp. A hold on
the amplifier's output, vcore, keeps it at vss until the bias is up. A bleed
on the extractor's input current then lets vth, and with it VREF, come up
from below. The cell gained the port vcore for the hold, placed between
suivet_core and the follower's input at the top level, and the port ib_vth
for the bleed, on the extractor's bias line from suivet_bias.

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
     - amplifier output, held at vss until the bias is up
   * - ib_vth
     - bias current of the extractor; a part is bled off during power-up

6.1 Operation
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
vbp sits a threshold above vbn, that is below a few nA. It moves the gate capacitance
on vbp (about 27 pF since the bias legs grew, 17 pF before) within the supply ramp, so the follower is biased
before its unbiased output stage can pull VREF up with the supply.

The hold capacitor of node hold rises with the supply and is discharged from
vbn, so hold falls some 10 to 20 us after the bias is up. While hold is high,
XSR (nfet_01v8 W 1 L 1) ties vcore to vss. When hold falls, the extractor is
still off (vth comes up 41 to 63 us after the start), so the amplifier
itself keeps vcore low and lets it rise with vth. Its first stage then never
has to recover from saturation above the target, and no rate limit is
needed.

The extractor's own start makes vth overshoot its final value by 27 to
55 mV, and the amplifier carries that to VREF. The node late rises with the
supply through a pfet_01v8 capacitor and is discharged by a quarter of the
replica's current. While it is high, XST1 (nfet_01v8 W 1 L 1) connects XST2
(W 2 L 5, gate on ib_vth) beside the extractor's input diodes, so 0.10 to
0.15 of ib_vth is bled off and vth settles 25 to 40 mV low at tt and fast.
As late falls, XST1 turns off slowly, and vth and VREF rise into their final
values from below. The bleed is gone 86 us (slow) to 153 us (fast) after the
start, and draws nothing afterwards.

The times and fractions of this section come from the runs of section 6.15,
before the bias legs grew, and were not repeated since.

6.2 Results
-----------

The figures of this section belong to the first release, with its 60 pF
ramp capacitor and a schematic core. Section 6.15 gives those of the ordered
start, before the bias legs grew. Every figure below comes from the
schematic with estimated wire loads, from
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

6.3 Replica too narrow
----------------------

The replica was first drawn as 1/6 of XMN3 and XMW1 (W 1 L 20 and W 6.67 L 2).
Narrow-width effects leave such a device with 0.13 to 0.15 of the full leg's
current instead of 0.17, so the copy stayed above the replica at the live
point at every corner (1.03 to 1.36 of it), sense never fell, and the kick
held the source above its live point. The replica is now W 1.5, sized from
the simulated ratio, which gives 0.66 to 0.83 at the live point.

6.4 Kick that latched
---------------------

A kick of nfet_01v8 W 1 L 1 on sense pulled vbp so far down that the mirror
legs left saturation and the copy outran the replica. The circuit latched
with sense high and drew about 1 mA at tt. The held kick is now a stack that
draws at most about the bias current.

6.5 Kick after the ramp that collapsed the source
-------------------------------------------------

A stronger held kick (a single W 0.5 L 20 on sense, or a 2-stack driven rail
to rail through inverters) drove the bias current well above its live value
once the supply ramp had ended. XMN3 then pulled the clamp gate down, and when
the kick stopped the source fell into a low-current state. Falling, vbn lags
the current on its 2.8 pF of gate capacitance, so the replica reads high and
sense stays low: at tt the supply current was 66 nA after 1 ms. The held kick
stays a proportional 4-stack, and the strong kick acts only during the supply
ramp, when the MIM capacitor of the clamp gate lifts it with the supply.

6.6 Follower pulled up before the bias
--------------------------------------

With only the 4-stack kick, vbp took about 20 us to fall, and the unbiased
follower pulled VREF up to 0.99 V with the supply (+27 % at tt). The fast
kick of section 6.1 biases the follower within the ramp, and VREF then
stays under 0.49 V until the hold releases.

6.7 Model bin at the slow corner
--------------------------------

nfet_01v8 W 0.42 L 20 has a negative Pclm in the slow-corner bin at −20 °C.
In a direct ngspice run it stops on a fatal parameter check; inside the
powerup deck it made the initial operating point fail. Every W 0.42 L 20
nfet of the cell is W 0.5 instead.

6.8 Timing capacitors depleted near vdd
---------------------------------------

The timing nodes hold and late are lifted with the supply by pfet_01v8
capacitors to vdd, which are depleted while the node sits within a threshold
of vdd. late, discharged from vbn through a 6-stack, fell to 0.15 V in 50 us
instead of the intended 200 us. late is now discharged by a 1/5 copy of the
replica diode's current (about 6 nA), and drives XSU through a long
inverter, so it acts only once it has fallen below the inverter's trip
point, some 120 to 150 us after the start at tt.

6.9 Overshoot of the ordered release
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
for slow, code 0, misses the 200 us start-up row, so the 10 % row stayed
unmet at tt (code 0) and at slow. Sections 6.10 to 6.14 record the attempts
that followed, and section 6.15 the release without a ramp capacitor.

6.10 Overshoot on the extracted core
------------------------------------

The figures from here on come from the extracted core with the other cells
as schematics, in
`signoff sim signoff/suivet.toml powerup --corner CORNER --samples 0` for
code 16 and in copies of the powerup deck at codes 0 and 31, run outside CI.
With the extracted core and the 60 pF ramp capacitor, the overshoot was
8.7, 7.7 and 7.3 % at codes 0, 16 and 31 at tt, but 48.3, 21.5 and 47.5 %
at slow (peaks 1.207, 0.902 and 1.014 V). The fast corner was not rerun.

On the extracted core vth comes up only 36 to 64 us after the start, long
after hold has fallen. The ceiling therefore starts its climb late, and at
slow it is still below the target when late falls at about 100 us. XSU then
lifts ramp by 0.5 V within 4 us and frees vcore, whose first stage is still
saturated. Above about 1.0 V at slow the follower also oscillates at about
1.3 MHz, with VREF swinging ±0.15 V about vcore, which is the ringing of
section 6.9.

6.11 Attempt 1: no lift of ramp
-------------------------------

With XSU removed, the ceiling climbed into the target undisturbed. The
overshoot at slow fell to 29.5, 13.1 and 11.6 % at codes 0, 16 and 31
(peaks 1.054, 0.839 and 0.767 V). Code 0 at slow crossed its target at
7.5 mV/us, and mir_d needed 16 us to recover. A climb slow enough for 10 %
there, about 0.6 mV/us from the square-root rule, cannot reach the target
within 200 us.

6.12 Attempt 2: smaller ramp capacitor
--------------------------------------

A faster climb was tried with the lift in place. 10 pF gave 46.4, 19.5 and
4.0 % at slow, codes 0, 16 and 31, and 2 pF gave 13.4 % at tt, code 16,
13.9 % at slow, code 0, and 4.0 % at fast, code 31. With no capacitor the
overshoot was 8.9, 9.5 and 1.7 % at tt, 9.55, 7.9 and 1.4 % at slow, and
6.2, 7.7 and 2.4 % at fast, all inside 10 % but with 0.45 % to spare.
Without a capacitor vcore follows vth within the loop, and the peak is the
overshoot of vth itself (1.062 V against 1.011 V at tt), carried to VREF with
a gain of about 1.2.

6.13 Attempt 3: hold directly on vcore
--------------------------------------

With no ramp capacitor the diode and ramp have no task left, so XSR was
moved to vcore and the diode removed. The overshoot was unchanged (9.47 % at
tt, code 16, 9.52 % at slow, code 0, 2.40 % at fast, code 31). This hold is
kept in the final circuit.

6.14 Attempt 4: extractor held off
----------------------------------

To let the amplifier settle with vth fully low, ib_vth was pulled to vss
through an nfet_01v8 W 0.5 L 20 on late in series with one on vbn. That took
all of ib_vth, and the extractor stayed off until late fell, 105 to 170 us
after the start. The overshoot fell to 1.6 % (tt, code 16), 5.4 % (slow,
code 0) and 1.75 % (fast, code 31), but the start-up error at 200 us rose to
0.28 % at fast, code 31, where VREF arrived at about 175 us.

A partial bleed of W 4 L 5 beside the input diodes kept the extractor
running. With late discharged by a replica copy of W 3, it had faded at slow
before vth came up (9.5 % at slow, code 0). With W 2 it held at slow (4.3 %)
and at tt (1.5 %, code 16), but at fast, code 31, VREF was still 3.6 % low at
200 us, because late falls most slowly at 1.98 V. The final bleed is half as
wide (W 2 L 5) and late is discharged by a copy of W 2.5.

6.15 Result
-----------

The circuit of section 6.1 removes the six W 60 L 20 ramp capacitors, the
diode, XSU and the lift inverter, and adds XST1 and XST2. The cell is about
7,200 um² of gate area smaller. The figures of this section were taken before
the bias legs grew (section 1.13) and with the first trim table of the
strong-inversion extractor. Those of the circuit as it now stands are given
in "Suivet datasheet", section 3, from `signoff run signoff/suivet.toml` of
commit 3badb8d. The overshoot and peak at each corner and code are listed
below, with the time after which VREF stays within 1 % of its final value at
the end of every connect phase. The peaks of 1.3 to 1.8 % at code 31 are the
sampling-capacitor spikes of the settled output.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Overshoot, % (peak, V), within 1 % from
     - Code 0
     - Code 16
     - Code 31
   * - tt
     - 3.24 (0.840), 130 us
     - 3.32 (0.753), 130 us
     - 1.56 (0.675), 140 us
   * - slow
     - 6.73 (0.869), 90 us
     - 2.50 (0.761), 100 us
     - 1.32 (0.697), 110 us
   * - fast
     - 1.86 (0.832), 170 us
     - 2.60 (0.737), 170 us
     - 1.76 (0.653), 170 us

The start-up error at 200 us is at most 4.7e-4 % at tt, 1.5e-4 % at slow
and 0.022 % at fast over the three codes. The 1 % window is reached later
than with the ramp capacitor, because vth rises into its final value only as
the bleed fades, and the aim of 100 us is missed at tt and fast. The other
figures of the whole reference, from the committed testbenches at code 16,
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - Start-up error from the low-current state at 200 us (lowstart)
     - 5.5e-5 %
     - 1.2e-4 %
     - 3.8e-5 %
   * - Phase margin, bias loop
     - 64.1°
     - 66.1°
     - 63.4°
   * - Phase margin, amplifier loop, codes 0 / 31
     - 68.8° / 57.7°
     - 69.9° / 57.5°
     - 67.7° / 57.9°
   * - Phase margin, follower loop, codes 0 / 31
     - 71.8° / 65.7°
     - 90.4° / 73.1°
     - 67.0° / 63.0°
   * - Supply current (powerup)
     - 6.25 uA
     - 5.29 uA
     - 7.31 uA
   * - Start-up static current, 390 to 400 us
     - 31.1 nA
     - 28.4 nA
     - 34.1 nA
   * - Bleed current, peak / 390 to 400 us
     - 22.8 nA / 0.5 pA
     - 16.7 nA / 0.5 pA
     - 33.8 nA / 2.5 pA
   * - PSRR at 100 Hz, codes 0 / 16 / 31
     - 33.6 / 35.2 / 39.7 dB
     - 34.2 / 35.9 / 40.6 dB
     - 33.3 / 35.1 / 40.1 dB
   * - Noise 0.1 to 10 Hz, worst code
     - 44.2 uVrms, 31
     - 41.4 uVrms, 0
     - 48.3 uVrms, 31

The static and bleed currents come from a copy of the powerup deck with a
0 V source in the start-up's vdd and ib_vth connections, run outside CI.
PSRR and noise equal those of section 5.5, since the bleed is off at the
operating point, and the tc bench gave 20.9, 21.4 and 24.6 ppm/°C after
trim (codes 16, 16 and 15) at tt, slow and fast. With the bias legs grown and
the trim table simulated again, the tc runs of commit 1225575
(`signoff sim signoff/suivet.toml tc --corner CORNER --samples 20`, extracted
core) give 18.3 to 25.1, 19.7 to 26.3 and 17.2 to 28.1 ppm/°C after trim at
tt, slow and fast, with codes 12 and 13, 12 and 13, and 11 and 12
("Suivet datasheet", section 4.2).

At two supply crossings, run once with `--at vdd=...` outside CI, the
overshoot at codes 0, 16 and 31 was 5.4, 2.5 and 1.4 % at slow and 1.98 V,
and 2.4, 2.4 and 1.7 % at fast and 1.62 V. The start-up error at 200 us was
at most 0.060 %, but at slow and 1.98 V VREF stays within 1 % only from 170
to 180 us, because late starts higher and falls more slowly there. The
crossings with the passives opposite the transistors were not repeated.

7. Core layout
==============

The core (suivet_vth, suivet_adda and suivet_trim) is drawn as one flat cell
by layout/suivet_core.tcl, a Magic batch script that places the kit's device
generators and wires them with straight runs of its own. `make layout` writes
build/layout/suivet_core.gds. Each size is generated once, with no guard ring
of its own, and placed again by getcell. Devices stand in rows with their
gates across the row. Every terminal rises on metal 1 to a horizontal metal 2
track of its net above the row, and the tracks run out to a field of vertical
metal 3 spines at the left or right edge. Nets used on both sides cross over
the top on metal 4, and the ports are labelled on metal 2 above them. Each
group sits inside its own tap ring, tied to vdd or vss at every row.

The groups are placed as listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Group
     - Devices
     - Arrangement
   * - Trim mirror
     - 51 pfet_01v8 units W 1.5 L 15 (16 reference, 4 fixed, 1, 2, 4, 8
       and 16 switched)
     - 5 × 11 places, every set point-symmetric about the bit 0 unit at the
       centre, four places and a ring of 36 dummies with gates on vdd
   * - Amplifier bias
     - 13 nfet_01v8 units W 5 L 10 (4 diode, 7 tail, 2 mirror reference)
     - one row, symmetric about a tail unit at the centre, a dummy at each end
   * - Asymmetric pair
     - XMF as two halves of W 40 L 0.5, XMA (W 1.5 L 20) between them,
       the cascode XMFC
     - common centroid about cs, a dummy at each end, XMFC outside the
       dummies
   * - Second stage
     - 12 load units, XMC, the Miller capacitor as two MIM halves
     - two rows of six loads and XMC above the pair, the capacitors apart
       with both plates brought out on metal 4 and no metal 3 under them
   * - Trim logic
     - 5 inverters, XMSF, XMS0 to XMS4, XMSD and the cas diode stack
       (XMCP1, XMCP2)
     - a strip at the left edge, next to the spine field
   * - Reference cascodes
     - XMRC1, XMRC2 and the cas sink XMCN
     - one row beside the logic strip, the sink between the cascodes
   * - Extractor
     - the upper and lower stacks (XMU1 to XMU4, XML1 to XML4), the input
       units XMN1 to XMN3 and their cascodes XMNC1 to XMNC3, the vcp sink
       XMNB, the feeds XMP1 to XMP4, their cascodes XMQ1 to XMQ4 and the
       vcp stack XMPB1, XMPB2
     - the stacks interleaved as ULLU over LUUL, the input units in a row
       of their own and their cascodes in the next in the same order, the
       feeds in the order mid, pb, vth, mid with each cascode above its
       feed

The layout passes DRC (the kit's KLayout deck and Magic's full rules) and LVS
in `signoff run signoff/suivet_core.toml --only drc,lvs`, which gives an area
(suivet_core.area_um2) of 53 179 um², 239 um × 222 um. That is 2.4 times the
estimate of 150 um × 145 um. With the cascodes of section 12 the core
measures 302 um × 288 um, 87 070 um² (`signoff run signoff/suivet_core.toml`
of commit 5c6adf0). The width is set by the bias row (181 um) and the
spine fields, and every row of the trim array carries up to seven tracks.

7.4 Miller capacitor beyond the generator
-----------------------------------------

The Miller capacitor of the reversed pair was sized as one 32 um × 32 um MIM
device in the schematic, but the kit's generator draws at most 30 um a side
and clipped it, and LVS lost mir_d. It is now two devices of W 30 L 17 in the
schematic and in the layout.

7.5 Floor plan with the strong-inversion extractor
--------------------------------------------------

With the new extractor the first floor plan grew to 67 724 um², because every
band was as tall as its taller stack and as wide as its two widest groups.
The second stage and the Miller capacitors now stand beside the trim array
above the pair, the loads in two rows of six, and the extractor's stacks in
two rows of four without dummies. The area fell to 53 179 um².

7.1 Latch-up distance in the trim array
---------------------------------------

With a tap ring around each group only, Magic reported 120 errors of LU.3
(p-diffusion more than 15 um from an n-tap) in the inner units of the trim
array. A tap line now crosses every group above each row of devices.

7.2 Metal 3 area of a lone via
------------------------------

In a trial of the via stacks, a lone via2 with a 0.48 um metal 3 pad covered
0.23 um² and failed met3.6 (0.24 um² at least). The metal 3 pad of every via2
is 0.52 um square.

7.3 Wire loads in the drawn cells
---------------------------------

LVS refused the estimated wire-load capacitors of suivet_vth, suivet_adda and
suivet_trim as ideal elements that cannot be drawn. They were removed from
those cells, since the extraction gives the wiring capacitance.

8. Behavioural model
====================

Each failure met while the model was fitted is listed with its cause and its
fix. The figures are from the model bench, ``signoff sim
signoff/suivet.toml model``, from its schematic form, ``python3
benches/model.py --schematic tt 1.8 27 FOLDER``, or from a sweep of the
whole schematic over all 32 codes at −20, 27 and 85 °C (tt), as named.

8.1 Code law as a log ratio
---------------------------

A code law of the form a + b·ln(I_F/I_A), with the currents counted in
mirror units and a and b fitted at codes 0 and 31, missed the schematic's
VREF (all-code sweep) by 1.2 to 1.9 mV at its worst code, and by 2.3 to
3.2 mV with the tail taken as its drawn 56 units. The vth device of the pair runs in
moderate inversion (IC 3 to 4), the fb device near weak inversion, and the
tail current falls by about 1 % from code 0 to code 31 as the pair's source
drops. The law is now the EKV inverse for each device, with the shape
taken from a sweep of the pair alone on the schematic amplifier, and the
tail drifts with the vth device's gate-source swing. With that shape the
all-code sweep was met within 0.12 mV at every code when the unit current
was known, and within 0.22 mV with the unit current and tail fitted at
codes 0 and 31 (schematic form of the bench).

8.2 Supply term as one slope
----------------------------

One slope of VREF against the supply, the mean of codes 0 and 31, missed
the change at the trimmed code (13) by 0.45 mV over 1.62 to 1.98 V at tt,
schematic form of the bench, since the change falls from 7.5 mV at code 0
to 3.6 mV at code 31, not in a straight line (all-code sweep at 27 °C). The change of vth (13.1 mV) and of the bias
current are now read directly, and the pair's share is fitted at codes 0
and 31 as a constant (the fb device's drain is vdd) plus a drift of the
tail against the mirror units. The error fell to 0.13 mV.

8.3 Pair law with the schematic's own mismatch
----------------------------------------------

The pair sweep runs on the schematic amplifier, which under a mismatch
sample draws its own offsets, not those of the extracted core. With that
sweep the model missed its own mismatch sample by 0.29 to 4.2 mV over 20
samples at tt (``signoff sim signoff/suivet.toml model --corner tt
--samples 20``, commit 408473c), since the unit current and the tail took up
an offset that the pair did not have. The pair is now swept without
mismatch, and the pair's own offset is fitted from the chain at codes 0 and
31 together with the unit current and the tail. The same samples then gave
0.18 to 0.56 mV, and the three corners 0.10 to 0.31 mV (commit 2bee35f).
The remaining error of a sample comes mostly from its bit weights, which
the model keeps binary.

9. Start and supply transients
==============================

The start-up was rebuilt so that every hold ends on a level and every hold is
asserted again by a level. The timed bleed of section 6 ended when a node
lifted by the supply ramp was discharged by a few nA, so its end moved with
the supply (117 us at ss and 1.62 V, 211 us at ss and 1.98 V), and its hold
nodes were set only by coupling from the supply edges, so a supply dip to
0.9 V lifted VREF by up to 87 %.

9.1 Operation
-------------

The cell, suivet_startup, has four parts. It lost the port ib_vth with the
bleed, and gained loop and run. Its ports are listed below in netlist order.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - vdd, vss
     - supply
   * - vbn, vbp
     - gate lines of the bias source; vbp is pulled down by the fast kick
   * - loop
     - clamp gate of the bias source (bias_loop), charged by the held kick
   * - vcore
     - amplifier output, tied to vss while ok is low
   * - run
     - follower's run input, low until the release timer has run out

The current sense (XSP, XSN, XSW, XSD) is that of section 6: sense is high
until I_B passes 0.31 to 0.61 of its nominal value. The fast kick (XSF) still
pulls vbp down during the supply ramp. The held kick now charges the clamp
gate of the bias source through a stack of three pfet_01v8 W 0.5 L 20
instead of pulling vbp, so that the loop's integrator is near its live value
when the kick stops.

The bias monitor makes ok with static logic from two detectors whose inputs
are firmly driven at the live point. fast is high only while vbp sits a
threshold above vbn, that is in the zero-current state. vlow is high once vbp
has collapsed below about 0.2 V, which happens in a supply dip, because the
clamp pulls vbp to vss when the PMOS mirror runs out of headroom (vbp falls
to 0.07 to 0.12 V at the fast corner and below 0.04 V at tt and slow with the
supply at 0.9 V). ok is the NOR of the two. While ok is low, vcore is tied to
vss and the release timer is cleared.

The release timer charges about 2.6 pF from a copy of about I_B/40 and trips
an nfet_01v8 near its threshold, so its time follows the bias and the
threshold, not the supply. run goes high 43 to 60 us after ok at the three
corners (35 to 51 us with the first 2 pF, section 12.5). While run is low the follower's output device is
held off, so VREF cannot follow the supply or the amplifier's own start. The
amplifier is released when ok rises, keeps vcore low while vth is low, and
has settled by the time run rises.

9.2 Bias monitor on the PMOS copy and the held kick on vbp
----------------------------------------------------------

The first version kept the held kick on vbp and made ok from a copy of I_B
on vbp against a replica of the XMN3 leg on vbn, with ok forced low while
sense was high. At slow, I_B fell to 0.14 to 0.23 of its nominal value after
the fast kick (bias cell alone with the start-up, transient), sense rose
again and ok fell at 45 us, so the sequence restarted and VREF reached 1 %
only at 120 us. A replica stack of four W 1.5 L 20 on vbn also added 1 pF to
vbn and left the source in a low state for 180 us at tt. The replica was cut
to one device and the held kick was moved to the clamp gate (section 9.1).

9.3 Fast kick limited in strength
---------------------------------

A weaker fast kick (W 0.5, L 4 to 20 instead of W 1 L 1) did not limit the
peak of I_B much (6 to 12 times nominal at slow), since the kick runs until
vbn rises, and vbn lags I_B on its own capacitance. A kick through a diode
in parallel with XMP3 held the source in a state near 0.25 of I_B, where
the diode stayed connected. With the held kick on the clamp gate the peak is
still 2.4 to 14 times nominal for a few microseconds, but the source no
longer falls back below 0.5 of nominal, and I_B is within 2 % by 55 to 76 us
(bias cell and start-up alone, tt, slow, fast and both supply crossings).

9.4 Extractor primed and vth overshoot
--------------------------------------

An extra current of about 2 I_B into ib_vth for a short time after ok made
the extractor start faster, but vth then overshot to 1.15 V at tt and 1.48 V
at fast, and the amplifier's output overshot to 1.19 V at slow, code 0. The
follower's hold made the overshoot harmless, and with the held kick on the
clamp gate the extractor starts early enough without it: the 1 % time and the
peak were the same with and without the extra current at tt, slow and fast,
codes 0 and 31. It was removed, together with the bleed.

9.5 Release time
----------------

With a 1.3 pF timer (21 um square) run rose 20 us after ok, and at slow,
code 0, VREF followed the amplifier's output while it was still recovering
from its overshoot: 20.7 % peak. The timer capacitor is now 31 um square.
At slow, code 0, the amplifier's output settles about 3 us before run rises,
the smallest margin of the matrix below.

9.6 Static operating point
--------------------------

The sequence's logic nodes made the operating point of the static benches
fail at some codes: ngspice fell back to its transient operating point,
which stops after 10 us with run still low (VREF 0 V, 1 to 20 uA). Three
changes made every code converge at tt, slow and fast (a copy of the noise
bench's operating-point loop over 32 codes, outside CI): ok is made from the
firmly driven fast and vlow rather than from sense or from a current
comparator of about 12 nA, the timer's detector load is no longer switched
off by run, and the static benches allow 400 Newton iterations. A gate on
sense or a weak comparator on ok left 10 to 27 of the 32 codes live at fast.
The .nodeset of every static bench also gives the released start-up.

vlow's threshold is a compromise: its nfet_01v8_lvt must be off in the dip at
the fast corner (vbp at 0.12 V) and on at the slow corner at 1.45 V (vbp at
0.36 V, stability bench). W 10 missed the second and W 40 the first; W 28
meets both.

9.7 Results
-----------

The table below gives, for each corner and code, the peak of VREF above its
final value and the time from which VREF stays within 1 % at the end of
every connect phase. It comes from copies of the powerup bench with the code
set by ``--at code=N``, run with `signoff sim` outside CI on the circuit of
commit 8f39bbd (core extracted).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Peak, within 1 % from
     - Code 0
     - Code 16
     - Code 31
   * - tt
     - 5.1 %, 70 us
     - 5.3 %, 70 us
     - 6.1 %, 70 us
   * - slow
     - 6.4 %, 80 us
     - 5.8 %, 70 us
     - 5.1 %, 80 us
   * - fast
     - 3.9 %, 60 us
     - 3.9 %, 60 us
     - 4.7 %, 60 us
   * - ss, 1.98 V, −20 °C
     - 5.1 %, 70 us
     - 5.1 %, 70 us
     - 5.6 %, 70 us
   * - ff, 1.62 V, 85 °C
     - 8.2 %, 60 us
     -
     -

The supply dip of the brownout bench gave 1.6 to 2.7 % above the final
value at tt, slow and fast, with VREF within 1 % 58 to 68 us after the
supply returns, and the 1 ms ramp 3.2 to 5.0 % (same copies, code 16).
The figures of the committed benches are those of the sign-off run given in
the README. The start-up draws 62 nA at tt once settled (64 nA at fast, 70 nA
at slow; a copy of the powerup deck with a 0 V source in the start-up's
supply, outside CI), against its 50 nA budget, most of it in the copy of
the current sense. The whole reference draws 6.16 uA at tt.

9.8 Wire loads
--------------

The estimated wire loads of the schematic cells (bias source, start-up,
follower) are 5 fF for a net local to a cell and 10 fF for one that runs
across the block, about 0.1 fF per micrometre of minimum-width metal 2 with
its fringe. The drawn core's extraction gives 30 to 100 fF on its nets of
200 to 400 um, which fits that scale.

10. Follower compensation and hold
==================================

The follower's Miller zero was set by XMZ with its gate on vdd, whose
resistance rose from 175 kohm at 1.62 V to 4.4 Mohm at 1.40 V, so the margin
at slow, code 0 fell to 5.9° at 1.50 V. XMZ (nfet_01v8_lvt W 40 L 1) now
shares its gate-source voltage with XMRD (W 4 L 1), a diode whose source is
on the output and which is fed 44 to 63 nA from a four-stack of the bias
unit through a PMOS mirror, so XMZ stays at 3.3 to 4.4/gm2 (62 to 75 kohm)
at every corner and at 1.45 V. The follower draws 3.7 to 3.8 uA at tt in its
block testbench, against its 2.6 uA budget, since the output device needs
2.5 to 3.2 uA for 50 uS of gm2. run holds the output device off through XMH,
and two long devices gated by run keep the Miller capacitor's lower plate on
the output while the bias is absent. The figures are in the sign-off run and
in the block testbench (benches/blocks/buffer.sp, six cases).

The failures met on the way are listed below.

- The replica fed from the output device's gate oscillated in a limit cycle
  (VREF 0.36 to 1.13 V at tt) although its AC margin was 83°: when XMPO
  turned off, the replica current and XMZ went off with it. The replica is
  fed from the bias.
- XMRD W 2 L 2 left its mirror with 0.197 V at slow with the input at
  0.84 V. W 4 L 1 gives 0.233 V.
- A wider output device (W 96 to 256, L 0.5) raised gm/Id by 8 to 10 % at
  fast but added 0.7 to 0.95 mV of offset. W 64 L 1 was kept.
- The sink stays at 15 units, not 10: pfet_01v8 reaches gm/Id of 15.5 to
  20 /V in weak inversion, and 14 units give 48 uS at tt and slow against
  the 50 uS of the budget.
- With run high while the bias was absent, the charge on the Miller
  capacitor pulled the output device fully on when the bias arrived (fast
  peak 1.115 V, +55.6 %). The shunts gated by run, and the start-up's run,
  remove it.

11. Mirror reference of the amplifier
=====================================

XMR1 and XMR2 gave 16.8 of 40.0 uVrms at tt, code 31. Each is now a pair of
units in series with another pair, about four times the area at the same
W/L. In the kit's model such a stack of W 5 units carries 5 to 6 % more than
one W 5 unit, which moved VREF by −5.6 mV and the code-16 TC by +38 ppm/°C,
so the units are W 4.78: the leg then carries what the two single units did,
within 0.6 % at tt, slow and fast. A single W 10 L 20 device a half gave
VREF −10.6 mV and a trimmed TC of 46.9 ppm/°C at tt. The share of the leg at
code 31 fell to 8.3 uVrms at tt (9.1 at fast), and the worst noise to 37.6
uVrms at tt (`signoff sim signoff/suivet.toml noise`, commit 50403f1). PSRR
at 100 Hz fell by 0.8 to 1.0 dB, since the stiffer leg removes part of the
cancellation between the extractor's and the amplifier's supply paths. The
bias row of the core now holds 21 units and the core measures 295 um ×
224 um.

12. Supply rejection
====================

At commit 0abbb5b the reference rejected the supply by 32.6 to 33.1 dB at
100 Hz over the corners (`signoff run signoff/suivet.toml`, core extracted),
regulated the line at +17.1 mV/V, and rejected only 9.5 dB at 20 kHz. Each
supply path was traced to its device and cut there. The figures below are
from the schematic with estimated wire loads, at code 16 and 100 Hz unless
said, and name their run.

12.1 Extractor
--------------

At tt the extractor's output moved 36.5 mV/V, and 2.3 mV/V with its input
mirror (XMN3) and PMOS feeds (XMP2 to XMP4) replaced by ideal mirrors. Each
input unit now has an nfet_01v8_lvt cascode (XMNC1 to XMNC3, W 20 L 1) with
its gate on ib, and each feed, the diode side's included, a pfet_01v8
cascode (XMQ1 to XMQ4, W 40 L 1) on vcp. vcp comes from a quarter-unit sink
(XMNB, 21 to 28 nA) into a stack of two pfet_01v8 W 0.5 L 20, whose VSG
exceeds the cascodes' by the feeds' VSD. The extractor's testbench
(`make blocks`, benches/blocks/vth.sp, with ideal bias currents) gives the
figures below.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - slow
     - fast
   * - vth per volt of supply, mV/V
     - 0.56
     - 0.65
     - 0.50
   * - feed margin over VDSsat + 50 mV, V
     - 0.16
     - 0.11
     - 0.20
   * - input unit margin over VDSsat + 50 mV, V
     - 0.050
     - 0.043
     - 0.059

The cascodes lowered the extractor's temperature slope by about 65 uV/K, so
the fixed section of the trim mirror went from eight units to four
(XMSF W 4) to keep the trimmed code near mid-scale.

12.2 Amplifier
--------------

The amplifier's own path was measured with vth from an ideal source at its
operating value, 200 nA of ideal bias and 50 fF on vcore, on suivet_adda and
suivet_trim as they now stand and on test copies with one cut taken back.

.. list-table::
   :header-rows: 1
   :widths: 40 30 10 10 10

   * - Path
     - Cut
     - tt
     - slow
     - fast
   * - none cut, vcore per volt
     -
     - 14.5
     - 14.5
     - 15.4
   * - fb device XMF (L 0.5) with its drain on vdd
     - lvt cascode XMFC, gate on vth
     - 10.0
     - 9.8
     - 10.4
   * - reference leg XMR with its drains on mir_g
     - lvt cascodes XMRC1 and XMRC2, gate on ib
     - 4.9
     - 5.1
     - 4.6
   * - mirror switches with their gates on vss
     - gates and inverter sources on cas, a bias 0.7 to 0.8 V below vdd
     - 0.33
     - 0.33
     - 1.04
   * - every path cut, vcore per volt
     -
     - 0.31
     - 0.33
     - 0.30

Each row but the first and last gives vcore per volt (mV/V) with that one
cut taken back. The fb device's DIBL was the main path: its drain sat on vdd,
so the supply moved the pair's balance directly. What remains (the tail, the
second stage and its load) is 0.3 mV/V. With the extractor in place the
block testbench gives 0.24, 0.32 and 0.20 mV/V at vcore.

12.3 Bias source
----------------

Above 100 Hz the bias source set the rejection. The whole reference at tt
(schematic, 1 Hz to 10 MHz with AC on the supply) gave vcore −53.4 dB at
100 Hz, −34.6 dB at 1 kHz and −14.5 dB at 10 kHz, with vth peaking at −7.9 dB
near 20 kHz. Two causes were found. The bias legs' currents moved with their
own drain voltages, and a third of the loop's compensation (XCV) returned to
vdd, so every supply swing lifted the clamp gate. The legs are now
self-cascodes (a lower half W 8 L 0.2 under each leg, all five alike), and
XCV returns to vbn. With the legs' drains no longer in the loop, I_B followed
T^0.63 with XMN3 and XMN2 at W 6, and W 4 brings it back to T^0.47; the
triode strings went to W 1.9 L 18.24 to hold I_B at 173, 200 and 230 nA at
slow, tt and fast. The same run then gives vcore −72.5, −71.0 and −40.0 dB
at 100 Hz, 1 kHz and 10 kHz.

The start-up's replica XSN stayed a quarter of XMN3, so it went from W 1.5
to W 1.

12.4 Follower
-------------

With the core fixed, VREF followed the supply at −11.3 dB at 100 kHz while
vcore stayed at −36.8 dB (tt). The Miller capacitor held the output device's
gate to out, so its VSG took the whole supply swing above the loop's
bandwidth. The follower now has cascodes on its input pair (XMC1, XMC2) and
returns the compensation current to the cascode's source c1, so the gate vo1
is held by the mirror load and XMPO's own gate capacitance to vdd. The
cascode gate cg sits a diode above a replica of the tail made from inp
alone. The follower's own supply gain (benches/blocks/buffer.sp, ideal input
and bias) is −26.6 to −28.1 dB at 100 kHz, and was −37 to −43 dB without
XCM.

The first cut rang at release. At fast, code 31, VREF rose 10.9 % above its
final value and fell 13 % below it. While out rose and XMI2 was still off,
c2 floated and the rising out pumped it to 3.5 V, and vo1 had no pull-up but
the mirror's bleed. The bleeds were moved from the mirror node and vo1 to c2
and c1, which cut the peak to 8.2 %, and a direct Miller capacitor XCM from
vo1 to out gives vo1 its pull-up while out slews. Its size was chosen from
the runs below (whole reference, fast, code 31, power-up, and tt supply gain
of VREF).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - XCM
     - VREF peak above final, %
     - worst VREF per supply to 100 kHz, dB
   * - none
     - 8.2
     - −28.3
   * - 0.1 pF
     - 4.1
     - −27.4
   * - 0.2 pF
     - 3.5
     - −26.9
   * - 0.3 pF
     - 3.1
     - −24.8
   * - 0.6 pF
     - 2.4
     - −20.0
   * - 1.0 pF
     - 1.8
     - −16.0

0.2 pF was kept. XMOFF, which duplicated XMH, and the zero resistor with its
replica and shunts went with the Miller capacitor.

12.5 Start of the extractor
---------------------------

With the new bias source the clamp gate is no longer lifted by the supply
ramp, so I_B no longer overshoots during the start, and vth reached its
value about 10 us later. The feeds' gate pb (1600 um² of gate) is slewed by
XMN3's 100 nA alone. With the release timer at 35 to 51 us after ok the
follower let go while vth and vcore were still rising. On the schematic the
rows held (7.7 % at worst, tt, code 0), but the sign-off run with the core
extracted gave 11.4 % at tt, code 0, and 10.9 % at fast, mismatch sample 7.
The extracted core at tt, code 0, had vth within 1 % at 68 us, and run rose
at 52 us.

Attempt 1 put three long PMOS diodes, gated by vth, from pb, vcp and the
amplifier's mirror gate mir_g to vss. They pulled each node to vth + |VTP|
while vth was low, vth settled by 40 us and the overshoot fell to 5.6 % at tt
on the schematic. With all three in place the operating point of the
static decks at fast, 1.45 V, code 31 settled with the bias source off and
VREF at the supply, whatever the .nodeset guesses, so they were taken out.
Attempt 2 moved the whole of the loop's compensation to a MIM capacitor on
vbn (W 40 L 40), so that vbn's jump lifts the clamp gate fully. vth then
settled at 63, 60 and 58 us at tt, slow and fast, which is not enough.
Attempt 3, kept, lengthens the release timer: XTC is W 36 L 36 (about
2.6 pF), and run rises 43 to 60 us after ok. On the extracted core VREF then
peaks 3.0 to 3.9 % above its final value at codes 0 and 31 and at slow,
1.98 V, and is within 0.07 % of it at 100 us.

The static circuit at fast, 1.45 V also had an operating point with the
bias source off (vbn 0.29 V) and the start-up released, and the stability
bench's operating point at code 31 landed on it with the core extracted.
There the sense device XSD, whose source is vbp, sat 0.53 V below its well
on vdd, and the body effect held it off at zero current (30 pA), so sense
stayed low and the kick never fired. XSD now has its own well on vbp. With
.nodeset guesses at that dead point the operating point then still lands on
the live one, and when live XSD carries 1e-14 A at most (fast). The
stability and static decks also give .nodeset guesses for vcore, vref, vth,
the bias legs and the bias core.

12.6 Result
-----------

The rows of supply rejection and line regulation from `signoff run
signoff/suivet.toml` of commit 5c6adf0 (core extracted, SIGNOFF PASS) are
listed below, each the worst of codes 0, 16 and 31.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Row
     - tt
     - slow
     - fast
     - Limit
   * - supply_rejection_100hz, dB
     - 72.5
     - 67.7
     - 70.6
     - ≥ 50
   * - supply_rejection_1khz, dB
     - 69.9
     - 61.7
     - 61.4
     - ≥ 45
   * - supply_rejection_worst, dB
     - 24.5
     - 21.5
     - 24.8
     - ≥ 20
   * - line_regulation, mV/V (27 °C)
     - 0.25
     - 0.27
     - 0.23
     - ≤ 3

The least rejection up to 100 kHz lies at 100 kHz, where the follower's loop
gain has fallen. On the schematic core it is 25.1 dB at slow, so the
extracted core costs 3.6 dB there. In the same run the noise from 0.1 to
10 Hz is 36.0 to 40.6 uVrms (it was 37.6 to 41.3 before), the supply current
6.22 uA at tt, the smallest phase margin 54.7° (the amplifier at code 31,
fast), the model within 0.26 to 0.30 mV of the transistors, and the trimmed
TC 16.9 to 27.8 ppm/°C over 60 samples. The slow-ramp overshoot is 9.2 % at
fast with the core extracted, against 4.5 % on the schematic core, the
least margin of the transient rows. `make yield` on the model ("Suivet
trim yield on the model") trims every part of 200 a corner within
75 ppm/°C, and 180, 196 and 143 of them within 30 ppm/°C at tt, slow and
fast, against 195, 195 and 187 before (commit d06c2c5). The model draws
200 parts a corner from the spread of 20 samples at tt, ten times the
transistor samples a corner of the sign-off run, and its worst part reaches
35.3 ppm/°C at fast.

At the six crossings of benches/crossings.toml (`signoff sim
benches/crossings.toml powerup psrr stability --samples 0`, commit 5c6adf0
with the core extracted, no mismatch) the rejection is at least 61.1 dB at
100 Hz, 58.8 dB at 1 kHz and 22.4 dB up to 100 kHz, the power-up overshoot
at most 5.0 %, and the smallest phase margin 53.6° in the range and 52.9° at
1.45 V (ss, passives low). The crossings were not run with mismatch.

12.7 Supply waveforms beyond the benches
----------------------------------------

The circuit of commit 5c6adf0 and that of commit 977709e (the bias source,
start-up and follower before this section) were run through four supply
waveforms that no row holds yet, with the core extracted, at code 16, one
transient each at tt, slow and fast (the power-up deck with its supply
waveform replaced, run outside the project's benches, no mismatch). The peak is
VREF's largest excursion above its final value after the event, the error
is taken 200 us after the supply returns to its value, and for the line step
the step's error 20 us after each edge.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Waveform
     - 977709e (tt / slow / fast)
     - 5c6adf0 (tt / slow / fast)
   * - dropout to 0 V for 2 us, 0.1 us edges, peak
     - +47 / +61 / +99 %
     - +28 / +19 / +46 %
   * - the same, error 200 us after the return
     - 0.000 / 0.000 / 0.000 %
     - 70 / 66 / 0.005 %, VREF near 0.22 to 0.26 V
   * - dip to 1.3 V for 20 us, 1 us edges, peak
     - +26.8 / +1.3 / +39.6 %
     - +12.7 / +3.5 / +10.2 %
   * - ramp to 1.0 V held 300 us, then to the supply, peak
     - +3.7 / +3.6 / +32.2 %
     - +3.7 / +3.8 / +15.8 %
   * - line step 1.62 to 1.98 V and back, 1 us edges, peak
     - 29.6 / 31.3 / 27.1 %
     - 15.6 / 14.4 / 15.8 %
   * - the same, error 20 us after each edge
     - 9.5 / 9.8 / 8.6 %
     - 0.66 / 0.74 / 0.55 %

Every waveform but the dropout improved. The dropout regressed: with no
capacitor to vdd the clamp gate no longer rises with the returning supply,
and XCV, now on vbn, follows vbn down while the supply is at 0 V. At tt and
slow the bias source then hangs at a few per cent of I_B with the start-up's
sense reading a live current, ok and run stay high, and VREF sits near
0.22 V. At tt it is still there 300 us after the return and has recovered
600 us after it; slow was run only to 300 us after the return. Returning XCV to vss instead of
vbn was tried and hangs as well (clamp gate 0.45 V at tt). The supervision
of the supply-good detector, which resets every state node when the supply
falls, is the fix, and is listed in signoff/pending; none of these
waveforms is yet a row, and the peaks above 10 % miss the limits that the
supervision's rows will set.

13. Follower margin at the crossings
====================================

At ff, 1.62 V, −20 °C the follower loop had 49.62° at codes 26 and 27 and
49.96° at code 31, against the specification's 50°, on the schematic
(`signoff sim signoff/suivet.toml stability --samples 0 --schematic` on
commit 72385a0 with the stability bench of commit 1d5695a). The stability
bench had run codes 0 and 31 only, and no bench held ff at low supply and
low temperature. With the core extracted (the same command without
--schematic) the same crossing gives the follower 53.8°, and the least margin there, 52.98°, is the amplifier's at
code 26, so the row phase_margin_crossings, as `signoff run` judges it with
the core extracted, holds on that circuit and misses only on the schematic.
The extracted core loads vcore, the follower's input, and the follower's
margin depends on that load: 0.1 pF added to vcore on the schematic raised
it from 49.7° to 50.9°, 0.3 pF to 53.4° and 1 pF to 60.1° (the stability
deck with a capacitor added, outside the project's benches).

The zero resistor XMRZ (nfet_01v8_lvt W 0.42 L 5 in series with XCD from
vo1 to vdd) had its gate on vdd, so its gate drive was XMPO's VSG and its
body effect grew with vo1. Its resistance spread from 74 to 313 kohm over the
crossings of the three processes with 1.62 and 1.98 V and −20 and 85 °C, or
4.5 to 15.5/gm2, and the margin followed that ratio. The figures below, and
those of the attempts, come from the stability deck as `signoff sim`
writes it, with the follower swapped and the core schematic, at code 26,
run outside the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Crossing
     - XMRZ (kohm)
     - XMRZ · gm2
     - Follower margin (°)
   * - ff, 1.62 V, −20 °C
     - 74
     - 4.5
     - 49.7
   * - ff, 1.98 V, −20 °C
     - 83
     - 5.1
     - 51.2
   * - tt, 1.8 V, 27 °C
     - 140
     - 7.5
     - 59.4
   * - ff, 1.98 V, 85 °C
     - 217
     - 11.9
     - 61.9
   * - ss, 1.98 V, 85 °C
     - 313
     - 15.5
     - 70.6

13.1 Attempt 1: a longer resistor on vdd
----------------------------------------

A longer XMRZ raised the margin at every crossing, as listed below (code 26).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - XMRZ length
     - ff, 1.62 V, −20 °C (°)
     - ff, 1.98 V, 85 °C (°)
   * - 3 um
     - 44.8
     - 55.9
   * - 5 um
     - 49.7
     - 61.9
   * - 7.5 um
     - 54.1
     - 65.9
   * - 10 um
     - 57.4
     - 68.1
   * - 15 um
     - 61.8
     - 70.1

It kept the 4:1 spread, so the cold margin was bought with a larger
resistance when hot. At L 10 the power-up overshoot at fast rose from 3.7 to
5.8 % (worst of codes 0, 16 and 31) and from 3.4 to 5.3 % at code 16
(`signoff sim signoff/suivet.toml powerup_codes powerup --corner fast
--samples 0` on a copy of the project), with 6.7 % already seen over the
mismatch samples of fast. The supply rejection did not move (21.53 and
21.49 dB at 100 kHz, slow). This attempt was not kept.

13.2 Attempt 2: a replica on a PMOS diode
-----------------------------------------

XMRZ's gate was taken from a weak-inversion diode XMRD fed 11 nA, whose
source sat on a pfet_01v8 diode meant to copy vo1 at XMPO's current
density. The narrow diode (W 0.42 L 1.8, then W 0.5 L 1) sat 77 to 132 mV
above vo1 against the wide XMPO, and the offset changed with temperature, so
XMRZ read 12 to 37 kohm and the follower had 37.6 to 47.9°. This attempt was
not kept.

13.3 Attempt 3: a replica on vo1
--------------------------------

XMRD's source is returned to vo1 by a source follower on vo1 (XMF) and a
diode matched to it (XMD2), fed equal currents, so the offset is a matter of
matching and sits 7 to 10 mV above vo1. XMRZ carries no DC current, so in
weak inversion its conductance is its W/L times XMRD's density over UT and
scales as 1/gm2, which is XMPO's n·UT over a copy of the same bias current.
The geometries tried are listed below (code 26, thirteen crossings and
corners).

.. list-table::
   :header-rows: 1
   :widths: 24 24 26 26

   * - XMRD
     - XMRZ
     - XMRZ (kohm)
     - Follower margin (°)
   * - W 0.5 L 2
     - W 5.75 L 2
     - 120 to 308
     - 58.6 to 67.0
   * - W 1 L 1
     - W 11.5 L 1
     - 107 to 240
     - 55.0 to 66.6
   * - W 2 L 2
     - W 23 L 2
     - 118 to 235
     - 54.6 to 67.0
   * - W 0.5 L 8
     - W 3 L 4
     - 161 to 301
     - 60.5 to 68.4
   * - W 1 L 4 (kept)
     - W 5.75 L 2
     - 162 to 252
     - 58.8 to 67.8

A deeper weak inversion of XMRD did not narrow the spread over temperature,
since XMRD's current is flat while UT rises. The power-up overshoot at fast,
worst of codes 0, 16 and 31 (`signoff sim signoff/suivet.toml powerup_codes
--corner fast --samples 0` on a copy of the project), was 4.0 % with XMRD at
W 0.5 L 2, 3.7 % at W 1 L 1 and 4.3 % at W 0.5 L 8. The kept pair puts
252 kohm at fast, 85 °C, against 217 kohm before, and gives 3.73 % (section
13.4). Over 20 fixed-seed mismatch samples (seeds 1 to 20) at ff, 1.62 V,
−20 °C and codes 0, 26, 27 and 31, the follower keeps 55.5 to 63.9°, the
amplifier 54.5 to 55.8° and the bias loop 55.1 to 58.1°. The circuit before
gave the follower 48.1 to 52.0° over the same samples at codes 26, 27 and
31.

13.4 Result
-----------

The least margin of each loop over the three corners, the twelve crossings of
the row phase_margin_crossings and 1.45 V is listed below, from
`signoff sim signoff/suivet.toml stability --samples 0 --schematic` and from
`signoff run signoff/suivet.toml` (core extracted), both on commit 1d5695a.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Loop
     - Schematic, in the range
     - Extracted, in the range
     - Extracted, 1.45 V
   * - bias source
     - 56.5° (fast, 1.62 V, −20 °C)
     - 56.5°
     - 69.8°
   * - asymmetric amplifier
     - 55.1° (code 26)
     - 52.9° (fast, 1.62 V, −20 °C, code 26)
     - 53.7°
   * - follower
     - 58.9° (fast, 1.62 V, −20 °C, code 26)
     - 61.0°
     - 57.0° (tt, code 0)

Codes 26 and 27 also hold the amplifier's least margin, 52.9° against the
54.7° of code 31 that the sign-off run of commit 5c6adf0 gave as the least.
At slow, 1.45 V every operating point of the stability bench is reached
only through ngspice's transient fallback, as it was before this change,
and the bench's script checks that each is the live point.

The same sign-off run ended SIGNOFF PASS with every row met and both
planted faults caught. Against the run of commit 5c6adf0 the power-up
overshoot at fast is 3.46 % (3.7 before), 3.73 % over codes 0, 16 and 31
(3.8) and 6.85 % over 60 mismatch samples (6.7), the slow-ramp overshoot
9.08 % (9.2), the least supply rejection up to 100 kHz 21.16 dB at slow
(21.53), the noise 35.96 to 40.61 uVrms (36.0 to 40.6) and the supply
current 6.24 uA at tt (6.22). Above 100 kHz, where no row holds it, the
rejection at tt falls to 6.8 to 7.0 dB between 794 kHz and 1 MHz, against
7.3 to 7.9 dB between 630 and 800 kHz before (`make plots` on both
commits). VREF moved by less than 2 uV, so the trim
table and the model fit stand. The follower's block testbench
(benches/blocks/buffer.sp) gives 73.4 to 78.4° at the three corners, against
70.2 to 77.1° before.

With 20 mismatch samples at ff, 1.62 V, −20 °C (`signoff sim
signoff/suivet.toml powerup --corner fast --at vdd=1.62 --at temp=-20
--samples 20`), the power-up overshoot is 3.2 to 7.5 %. The circuit before
gave 4.4 to 10.6 % there, sample 7 above the 10 % of the project row, so the
zero resistor also set the overshoot at that crossing.

The supply waveforms of section 12.7 were run again for the circuit before
and after this change (the power-up deck of the sign-off run with its supply
waveform replaced, code 16, core extracted, outside the project's benches,
no mismatch, the event at 400 us), with a dip to 1.45 V and a 1 us ramp
added. The peak is VREF's largest value after the event over its value at
the end of the run, at any point of the record, so it includes the rise of
about 3 % that follows each connection of the sampling capacitor. The error
is read at the end of a connect phase.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Waveform, tt / slow / fast
     - 72385a0
     - 1d5695a
   * - dip to 1.3 V for 20 us, 1 us edges, peak (%)
     - 8.1 / 3.5 / 6.2
     - 6.5 / 3.1 / 6.8
   * - dip to 1.45 V for 50 us, 1 us edges, peak (%)
     - 5.1 / 4.3 / 6.4
     - 4.8 / 3.5 / 7.0
   * - ramp to 1.0 V held 300 us, then to the supply, peak (%)
     - 3.7 / 3.8 / 15.1
     - 3.7 / 3.3 / 15.1
   * - line step 1.62 to 1.98 V and back, 1 us edges, peak (%)
     - 5.2 / 6.0 / 4.7
     - 5.0 / 4.9 / 4.9
   * - the same, error 20 us after each edge (%)
     - 0.59 / 0.67 / 0.48
     - 0.59 / 0.67 / 0.48
   * - 1 us ramp from 0 V, error 200 us after its start (%)
     - 100 / 0.006 / 0.013
     - 100 / 0.006 / 0.013
   * - dropout to 0 V for 2 us, VREF 500 us after the return (V)
     - 0.709 / 0.258 / 0.738
     - 0.703 / 0.366 / 0.738

The dropout still leaves the bias source hanging at tt and slow, as section
12.7 records (VREF settles at 0.756 and 0.776 V there), and the 1 us ramp fails the start at tt for both circuits;
neither waveform is a row yet, and the change of this section moves neither
outcome.
