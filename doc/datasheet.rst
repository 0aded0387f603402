=====================================
Suivet datasheet
=====================================

1. Description
==============

Suivet is a voltage reference of about 0.76 V for the ECG front end of a
wearable patch on SKY130. It contains no resistor and is built from
nfet_01v8, nfet_01v8_lvt and pfet_01v8 only. It runs from 1.62 to 1.98 V and
draws 6.24 uA at 1.8 V and 27 °C.

The output is the threshold voltage of an nfet_01v8 plus a weighted PTAT
term::

    VREF = VTH(T) + A(code) · VPTAT(T)

A self-cascode extractor in strong inversion gives the threshold voltage. An
asymmetric amplifier adds the PTAT term, which is the gate-source difference
of one asymmetric pair biased by a current proportional to µT². The weight A
is the gain of a 5-bit binary-weighted PMOS mirror that moves current between
the two sides of the pair, so a higher trim code lowers the PTAT term. The
extractor's output sits about 1 V above vss and rises with temperature, so
the pair is reversed and its term falls with temperature. A trim at two
temperatures picks the code that gives the flattest VREF. A two-stage
follower with an nfet_01v8_lvt input pair drives the pin.

The blocks are shown below. Every loop closes at the top level through a
pair of ports. The extractor, the amplifier and the trim mirror form the
drawn core, suivet_core. The bias source, the start-up and the follower are
schematics with estimated wire loads.

::

    vdd ──┬──────────────┬─────────────────────────────────────────────┐
          │              │                suivet_core (drawn)          │
     suivet_startup   suivet_bias ── ib_vth ──► suivet_vth ── vth ──┐   │
          │ (vbn, vbp,   │  µT² bias                                ▼   │
          │  loop,       ├── ib_adda ──────────────► suivet_adda ◄── suivet_trim ◄── trim[4:0]
          │  vcore, run) │                              vcore │ fb
          └──────run─────┴── ib_buf ──► suivet_buffer ◄───────┘
                                          inp    out ──► vref ──► 5 pF MIM + switched 1 pF

The start-up kicks the bias source until its current passes about half of
its nominal value, ties the amplifier's output to vss and holds the
follower's output device off until the bias is up, and releases the follower
43 to 60 us later through a timer that follows the bias current, not the
supply. A supply dip that collapses the bias runs the sequence again.

The electrical characteristics, the TC spread, the curves, the model's terms
and agreement and the application notes come from the sign-off run and
``make plots`` of commit 1d5695a, whose follower has the replica-biased zero
resistor. The trim yield of section 6.1 comes from ``make yield`` on commit
5c6adf0, before that change, which moved VREF by less than 2 uV.

2. Pins
=======

The pins of the top cell, suivet, are listed below in netlist order.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V, ramped from 0 V in 10 us or longer
   * - vss
     - supply
     - ground
   * - trim0 … trim4
     - input
     - trim code as static CMOS levels on vdd, trim4 the most significant
       bit
   * - vref
     - output
     - reference voltage, for a load of up to 6 pF including a switched 1 pF
       sampling capacitor

3. Electrical characteristics
=============================

Typ is the typical corner (tt, 1.8 V, 27 °C). Min and Max run over tt, the
slow corner (ss, 1.62 V, −20 °C, passives high) and the fast corner (ff,
1.98 V, 85 °C, passives low), and over 20 fixed-seed mismatch samples at each
corner where the conditions name samples. VREF is read at the end of a
connect phase of the switched load. A source of "extracted" means that the
core is simulated from its extracted layout and the bias source, start-up
and follower as schematics.

The figures come from ``signoff run signoff/suivet.toml`` of commit 1d5695a,
with the core extracted, and the core's area from ``signoff run
signoff/suivet_core.toml`` of commit 5c6adf0, whose layout is the same. The
figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 17 21 8 8 8 7 9 22

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Run
   * - VREF
     - code 16
     - 0.7382
     - 0.7563
     - 0.7761
     - V
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - VREF with mismatch
     - code 16, 60 samples
     - 0.7210
     -
     - 0.7859
     - V
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - TC after trim
     - box, −20 to 85 °C, 60 samples
     - 16.9
     -
     - 27.8
     - ppm/°C
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - TC at code 16, untrimmed
     - box, −20 to 85 °C, 60 samples
     - 63.9
     -
     - 96.2
     - ppm/°C
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - TC at code 0, untrimmed
     - box, −20 to 85 °C, 60 samples
     - 218.7
     -
     - 240.4
     - ppm/°C
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - PSRR at 100 Hz
     - worst of codes 0, 16 and 31
     - 67.7
     - 72.5
     - 72.5
     - dB
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - PSRR at 1 kHz
     - worst of codes 0, 16 and 31
     - 61.2
     - 70.6
     - 70.6
     - dB
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - Least PSRR up to 100 kHz
     - 1 Hz to 100 kHz, worst of codes 0, 16 and 31
     - 21.2
     - 23.9
     - 24.7
     - dB
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - Line regulation
     - 1.62 to 1.98 V at 27 °C, worst of codes 0, 16 and 31, magnitude
     - 0.23
     - 0.25
     - 0.27
     - mV/V
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - Noise, 0.1 to 10 Hz
     - worst of the 32 codes (code 0), estimate from .noise
     - 36.0
     - 37.7
     - 40.6
     - uVrms
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - Wideband noise
     - 0.1 Hz to 10 MHz, worst of codes 16 and 31, estimate from .noise
     - 406
     - 465
     - 536
     - uVrms
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - Supply current
     - code 16, settled, tt only
     -
     - 6.24
     -
     - uA
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - Start-up error
     - code 16, 200 us after a 10 us supply ramp
     -
     - 0.0002
     - 0.005
     - %
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - Start-up error at 100 us
     - code 16, 100 us after a 10 us supply ramp
     -
     - 0.053
     - 0.053
     - %
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - Start-up error with mismatch
     - as above at 200 us, 60 samples
     -
     -
     - 0.006
     - %
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - Start-up error, slow at 1.98 V
     - code 16, 200 us after the ramp, 20 samples
     -
     -
     - 0.007
     - %
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - Start-up error from a low bias current
     - 200 us after a held low current is let go
     -
     - 3.1e-4
     - 3.7e-4
     - %
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - Power-up overshoot
     - code 16, peak above the final value
     - 3.0
     - 3.0
     - 3.5
     - %
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - Power-up overshoot, three codes
     - worst of codes 0, 16 and 31
     - 3.1
     - 3.1
     - 3.7
     - %
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - Power-up overshoot with mismatch
     - code 16, 60 samples
     - 2.7
     -
     - 6.9
     - %
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - Brown-out overshoot
     - dip to 0.9 V for 50 us, 1 us edges
     - 3.3
     - 3.9
     - 4.1
     - %
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - Slow-ramp overshoot
     - 0 to vdd in 1 ms
     - 2.9
     - 3.4
     - 9.1
     - %
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - Phase margin
     - every loop, codes 0, 26, 27 and 31, 6 pF on vref
     - 53.8
     - 54.2
     -
     - °
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - Phase margin at the crossings
     - as above, 1.62 and 1.98 V with −20 and 85 °C at each corner
     - 52.9
     -
     -
     - °
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - Phase margin at 1.45 V
     - as above, 1.45 V
     - 53.7
     -
     -
     - °
     - extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a
   * - Core area
     - suivet_core, 302 um × 288 um
     -
     - 87 070
     -
     - um²
     - extracted
     - ``signoff run signoff/suivet_core.toml``, 5c6adf0
   * - Model against transistors
     - VREF over −20 to 85 °C at the trimmed code, every corner
     - 0.258
     - 0.280
     - 0.303
     - mV
     - model against extracted
     - ``signoff run signoff/suivet.toml``, 1d5695a

ngspice has no periodic noise analysis, so both noise rows are estimates from
.noise on the static circuit in the connect phase. The wideband figure is
what one sample of a SAR converter sees. The line regulation is simulated
at 27 °C at each process corner, as its row states.

The margins of the three loops at tt, from the same run, are listed below.
Over the corners and the crossings of the supply and temperature ranges the
least margins, all at ff, 1.62 V, −20 °C, are 56.5° for the bias source,
52.9° for the amplifier (code 26) and 61.0° for the follower (code 27). On
the schematic core the follower keeps at least 58.9° there (``signoff sim
signoff/suivet.toml stability --samples 0 --schematic``, 1d5695a).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Loop
     - Code 0
     - Code 26
     - Code 27
     - Code 31
   * - Bias source
     - 63.7°
     - 63.7°
     - 63.7°
     - 63.7°
   * - Asymmetric amplifier
     - 77.0°
     - 54.2°
     - 54.3°
     - 55.0°
   * - Follower
     - 68.0°
     - 64.7°
     - 64.7°
     - 64.9°

The limits that sign-off holds these figures to are listed below. The rows
of supply rejection above 100 Hz, line regulation and overshoot are the
project's own, and a stretch row gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Row
     - Limit
     - Status
   * - VREF, code 16
     - 0.70 to 0.80 V at tt, 0.65 to 0.85 V
     - met
   * - TC after trim
     - ≤ 75 ppm/°C (stretch ≤ 30)
     - met, stretch met
   * - PSRR at 100 Hz
     - ≥ 30 dB (project ≥ 50 dB)
     - met
   * - PSRR at 1 kHz
     - ≥ 45 dB
     - met
   * - Least PSRR up to 100 kHz
     - ≥ 20 dB
     - met
   * - Line regulation
     - ≤ 3 mV/V
     - met
   * - Noise, 0.1 to 10 Hz
     - ≤ 50 uVrms (stretch ≤ 20)
     - met, stretch missed
   * - Supply current
     - ≤ 8 uA at tt
     - met
   * - Start-up error at 200 us
     - ≤ 1 %
     - met
   * - Phase margin
     - ≥ 50°
     - met
   * - Power-up, brown-out and slow-ramp overshoot
     - ≤ 10 %
     - met
   * - Model against transistors
     - ≤ 1 mV
     - met

4. Temperature coefficient
==========================

Every TC is a box figure over −20 to 85 °C from the tc bench. In each sample
the bench reads VREF at code 0 at 27 and 85 °C, applies the trim function of
section 6, and sweeps eight temperatures at code 0, at code 16 and at the
trimmed code. Process and supply follow the corner, while the temperature is
swept by the bench. The static circuit is simulated with the core extracted.

4.1 Spread over the corners
---------------------------

The spread over tt, slow and fast with 20 samples each (60 parts) is listed
below, from ``signoff run signoff/suivet.toml`` of commit 1d5695a.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Figure
     - Min
     - Max
     - Unit
   * - TC at code 0, untrimmed
     - 218.7
     - 240.4
     - ppm/°C
   * - TC at code 16, untrimmed
     - 63.9
     - 96.2
     - ppm/°C
   * - TC after trim
     - 16.9
     - 27.8
     - ppm/°C
   * - Slope at code 0, 27 to 85 °C
     - 12.2
     - 13.9
     - mV

The trim picked code 10 for 12 parts, code 11 for 20 and code 12 for 28.
The trim accepts code-0 slopes from 0.93 to 27.62 mV, so the spread of 12.2
to 13.9 mV leaves about 11 mV to spare below and 14 mV above. At tt the trim table
(suivet/trim_table.py, generated from the schematic) reaches from
+230 ppm/°C at code 0 to a falling VREF at code 31, with its box optimum of
20.5 ppm/°C at code 11.46.

4.2 Each corner
---------------

The three corners were run again one after another with
``signoff sim signoff/suivet.toml tc --corner CORNER --samples 20 -j 2 --out
build/plots/tc_CORNER`` on commit 1d5695a. These runs are the ones that
``make plots`` (tools/plot_datasheet.py) makes. Their extremes over the 60
parts equal those of section 4.1 to the printed digit. The figures of each
corner are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - slow
     - fast
   * - TC at code 0 (ppm/°C)
     - 225.9 to 238.5
     - 228.0 to 240.4
     - 218.7 to 231.2
   * - TC at code 16 (ppm/°C)
     - 72.6 to 81.7
     - 63.9 to 72.8
     - 87.4 to 96.2
   * - TC after trim (ppm/°C)
     - 21.1 to 27.7
     - 18.4 to 24.9
     - 16.9 to 27.8
   * - Slope at code 0, 27 to 85 °C (mV)
     - 13.04 to 13.44
     - 13.46 to 13.86
     - 12.24 to 12.63
   * - Trimmed code (parts)
     - 11 (12), 12 (8)
     - 12 (20)
     - 10 (12), 11 (8)
   * - VREF after trim, 25 °C (V)
     - 0.7625 to 0.7849
     - 0.7728 to 0.8003
     - 0.7521 to 0.7749

The fast corner moves the untrimmed TC at code 16 up by about 15 ppm/°C and
its code-0 slope down by about 0.9 mV, so its parts trim one code lower.

5. Typical curves
=================

.. figure:: vref_temperature.png
   :alt: VREF against temperature at codes 0, 8, 16, 24 and 31

   VREF against temperature at codes 0, 8, 16, 24 and 31, static circuit at
   tt and 1.8 V, schematic, from ``make plots`` (tools/plot_curves.py) on
   commit 1d5695a.

.. figure:: tc_trim.png
   :alt: Box TC at code 0, code 16 and after trim, each sample and corner

   Box TC at code 0, at code 16 and after trim for each of 20 mismatch
   samples at tt, slow and fast, extracted core, from the tc runs of
   ``make plots`` (tools/plot_datasheet.py) on commit 1d5695a.

.. figure:: psrr.png
   :alt: PSRR against frequency at codes 0, 16 and 31

   PSRR from 1 Hz to 1 MHz at codes 0, 16 and 31, tt, extracted core, from
   ``make plots`` (tools/plot_datasheet.py). The AC deck is the psrr deck of
   ``signoff sim signoff/suivet.toml psrr --corner tt --samples 0`` with a
   wider sweep, on commit 1d5695a. It gives 77.7, 72.5 and 74.0 dB at
   100 Hz, the bench's own figures, 70.6 to 75.4 dB at 1 kHz, 35.2 to
   37.5 dB at 10 kHz and 23.9 to 27.0 dB at 100 kHz. Above that it falls to
   its least, 6.8 to 7.0 dB, between 794 kHz and 1 MHz.

.. figure:: noise_density.png
   :alt: Output noise density at codes 16 and 31

   Output noise density from 0.1 Hz to 1 MHz at codes 16 and 31, tt,
   extracted core, .noise on the static circuit (an estimate), from the same
   deck and run as the PSRR curve. Flicker noise dominates up to about
   100 Hz (16.7 and 16.8 uV/√Hz at 1 Hz), and a floor of about 1.4 uV/√Hz
   holds up to 10 kHz. Integrated from 0.1 to 10 Hz the curves give 36.3
   and 36.4 uVrms, and from 0.1 Hz to 1 MHz 424 and 446 uVrms.

.. figure:: powerup.png
   :alt: VREF during power-up at code 16

   Power-up at code 16, tt, supply ramp of 10 us, extracted core, from
   ``make plots`` (tools/plot_curves.py) on commit 1d5695a, which runs
   ``signoff sim signoff/suivet.toml powerup --corner tt --samples 0``. The
   short downward spikes are the 1 pF sampling capacitor, connected every
   10 us (section 8.2).

.. figure:: layout.png
   :alt: Layout of the drawn core

   Drawn core, suivet_core, 302 um × 288 um, from ``make layout-plot``
   (tools/plot_layout.py) on the GDS that ``make layout`` writes, drawn
   layout of commit 5c6adf0.

6. Trim procedure
=================

The trim is done once in production. VREF is read at code 0 at two
temperatures, nominally 27 and 85 °C, and ``suivet.trim.code_from_readings``
turns the two readings into a code, which is then written into the fuse
register that drives the trim pins. Code 0 gives every good part its most
positive TC, so its slope is always positive and a single table maps it to
a code.

The function works in these steps:

1. Each temperature and reading is checked to be present, numeric and
   finite, and the hot temperature must lie above the cold one.
2. The slope is scaled to the span of 27 to 85 °C, in mV, so that readings
   at other temperatures can be used.
3. A slope at or below zero is refused.
4. The slope that the part would have at each code is predicted as its
   code-0 slope plus the shift of the trim table between code 0 and that
   code.
5. The code whose predicted slope lies nearest the target slope is
   returned, unless the target lies more than half a step beyond code 0 or
   code 31.

The trim table (suivet/trim_table.py, generated by tools/make_trim_table.py
with ``make trim-table``) comes from the schematic at tt and 1.8 V. Its slope
falls with every code, from 13.20 mV at code 0 to −12.37 mV at code 31. The
target of 1.670 mV is the 27 to 85 °C slope of the box optimum found at code
11.46, not zero, because the residual curvature makes the best box slightly
rising. The accepted code-0 slopes are therefore 0.93 to 27.62 mV. As an
example, tt sample 1 of the sign-off run of commit 1d5695a read 0.859336 V at
27 °C and 0.872645 V at 85 °C, a slope of 13.31 mV, and was trimmed to code
12 with 21.1 ppm/°C.

Every refusal raises ``suivet.trim.TrimError``, a ValueError, with a
message that names the fault. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Case
     - Condition
     - Message
   * - Missing reading or temperature
     - the value is None
     - NAME is missing
   * - Non-numeric reading or temperature
     - the value cannot be read as a number
     - NAME is not a number
   * - Non-finite reading or temperature
     - NaN or infinity
     - NAME is not finite
   * - Swapped or equal temperatures
     - hot not above cold
     - swapped temperatures
   * - Slope of the wrong sign
     - slope at or below 0 mV
     - slope at code 0 is … at or below zero
   * - Slope below the trim range
     - slope under 0.93 mV
     - slope at code 0 is … below the trim range
   * - Slope beyond the trim range
     - slope over 27.62 mV
     - slope at code 0 is … beyond the trim range

6.1 Trim yield
--------------

The trim was run on the model over 200 parts at each corner by ``make
yield`` (tools/trim_yield.py) on commit 5c6adf0. Each part is the corner's
fitted model with its terms moved by a random mixture (numpy seed 20261) of
the deviations found in 20 fixed-seed mismatch samples of the model bench at
tt, the trim mirror's drawn bit weights included, so the correlation
between the terms is kept. Each part is read at code 0 at 27 and 85 °C on
the compiled model in ngspice, trimmed by suivet.trim, and its box TC is
taken at the trimmed code. The yield is listed below. "Suivet trim yield on
the model" holds the record, with every part that the trim rejects or that
misses a limit.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 16 22 22

   * - Corner
     - Rejected
     - TC ≤ 75 ppm/°C
     - TC ≤ 30 ppm/°C
     - Trimmed TC (ppm/°C)
     - Codes (parts)
   * - tt
     - 0
     - 200 (100 %)
     - 180 (90.0 %)
     - 22.5 to 32.0
     - 11 (190), 12 (10)
   * - slow
     - 0
     - 200 (100 %)
     - 196 (98.0 %)
     - 22.9 to 30.7
     - 11 (14), 12 (186)
   * - fast
     - 0
     - 200 (100 %)
     - 143 (71.5 %)
     - 22.0 to 35.3
     - 10 (196), 11 (4)

No part was rejected and every part met 75 ppm/°C. The parts that miss the
30 ppm/°C stretch lie between 30 and 35.3 ppm/°C. The spread is wider than
over the 60 transistor-level parts of section 4 (16.9 to 27.8 ppm/°C),
because the model's parts carry the bit mismatch of the trim mirror, and every
corner uses the mismatch spread found at tt.

7. Behavioural model
====================

The behavioural model, model/suivet.va, is a Verilog-A module with the pins
of the top cell (vdd, vss, trim0 to trim4, vref). It is compiled by OpenVAF
(``make model``) into build/model/suivet.osdi, which every signoff run loads.
It is continuous-time only and holds no start-up or settling behaviour.

7.1 Equations
-------------

VREF is the sum of the extractor's output, the pair's PTAT term at the
trim code, the follower's offset and a supply term::

    VREF = VTH(T) + ΔV(n, T) + VOS(T) + (kv + kd) · (VDD − VDD0)

    ΔV   = ΔVT(T) + 2 nF UT ln(exp(√(IF/ISF)) − 1) − 2 nA UT ln(exp(√(IA/ISA)) − 1)
    IA   = n · u,   n = 8 + w0 b0 + w1 b1 + w2 b2 + w3 b3 + w4 b4
    IF   = NT · u · (1 + λ Δcs) − IA
    u    = u0 · (T/300.15 K)^xu · (1 + ku (VDD − VDD0))
    NT   = (nt0 + nt1 t) · (1 + kn (VDD − VDD0))

VTH is a quartic and VOS a quadratic in t = T − 27 °C. Each bit b is read
from its pin against vdd/2. The weights w are 1, 2, 4, 8 and 16, the drawn
binary counts, and the fit never changes them. IA is the current of the vth
device of the pair, IF that of its fb device, and both follow the EKV law
with slope factors nF and nA and specific currents ISF and ISA, each with
its own temperature law. The tail current NT · u falls as the vth device's
gate-source voltage rises with the code (Δcs is the shift of the pair's
source from code 0), by λ per volt. The output is a source of that value
with white and 1/f noise (white + flicker/f, in V²/Hz) behind an impedance
Rdc (1 + jf/fz)/(1 + jf/fp), the closed-loop output impedance of the
follower. A constant supply current idd flows from vdd to vss.

7.2 Fit
-------

suivet/model_fit.py fits every term from block simulations at the corner
being judged, run by the model bench (benches/model.py) through the header
and netlist that sign-off supplies, so the core is the extracted one. The
blocks and what each gives are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Block simulation
     - Readings
     - Terms
   * - Bias, start-up, core and follower, unloaded, codes 0 and 31, nine
       temperatures from −25 to 95 °C
     - vth, vcore, the follower's output, the amplifier's input current
     - VTH, VOS, u0, xu, nt0, nt1 and the pair's own offset (in ΔVT)
   * - The same at 1.62 and 1.98 V, 20 °C
     - vth, output and input current at both supplies
     - kv, ku (read), kd, kn (fitted at codes 0 and 31)
   * - The same, AC current into the output, code 16
     - output impedance, 1 Hz to 10 MHz
     - Rdc, fz, fp
   * - The same, .noise at code 16
     - output noise density, 0.1 Hz to 10 kHz
     - white, flicker
   * - Asymmetric pair on the schematic amplifier, vth and input current
       from the chain, fb swept, without mismatch
     - split of the pair's currents against fb − vth, tail against its drain
     - ΔVT, nF, nA, ISF, ISA with their temperature laws, λ
   * - Trim mirror on the schematic amplifier's mirror gate, code 0 and
       each bit alone
     - mirror current
     - the drawn weights, printed for the trim yield only

The code law is fitted at codes 0 and 31 only and counts binary units, so a
bit drawn with the wrong number of units shows at the trimmed code. The
planted fault of bit 3 drawn with four units moves the model's error at the
trimmed code to 17.6 to 21.0 mV over the three corners in ``signoff run
signoff/suivet.toml`` of commit 1d5695a, against the 1 mV limit, so the
fault is caught.

7.3 Terms per corner
--------------------

The main terms of the three corners are listed below, as the model bench
fitted them in ``signoff run signoff/suivet.toml`` of commit 1d5695a. The
supply terms are taken about each corner's own supply.

.. list-table::
   :header-rows: 1
   :widths: 16 36 16 16 16

   * - Term
     - Meaning
     - tt
     - slow
     - fast
   * - vth0
     - extractor output at 27 °C (V)
     - 1.001
     - 1.012
     - 0.9892
   * - vth1
     - its slope (V/°C)
     - 0.0007945
     - 0.0007992
     - 0.0007883
   * - dvt0
     - pair offset ΔVT at 27 °C (V)
     - -0.1219
     - -0.126
     - -0.1204
   * - nf0
     - slope factor, fb device
     - 1.27
     - 1.264
     - 1.274
   * - na0
     - slope factor, vth device
     - 1.299
     - 1.31
     - 1.291
   * - isf0
     - specific current, fb device (A)
     - 1.025e-06
     - 8.68e-07
     - 1.152e-06
   * - isa0
     - specific current, vth device (A)
     - 5.129e-08
     - 5.148e-08
     - 5.158e-08
   * - u0
     - mirror unit current at 27 °C (A)
     - 6.323e-09
     - 5.937e-09
     - 6.704e-09
   * - xu
     - its temperature exponent
     - 0.5357
     - 0.5685
     - 0.5058
   * - nt0
     - tail in units at 27 °C
     - 56.59
     - 56.57
     - 56.54
   * - lam0
     - tail modulation (1/V)
     - 0.09998
     - 0.1012
     - 0.09877
   * - off0
     - follower offset at 27 °C (V)
     - 1.875e-05
     - 1.902e-05
     - 2.013e-05
   * - kv
     - supply term of vth (V/V)
     - 0.000562
     - 0.0004143
     - 0.0007408
   * - kd
     - supply term of the pair (V/V)
     - -0.0004858
     - -0.0005658
     - -0.0004392
   * - ku
     - supply term of the bias current (1/V)
     - 2.855e-05
     - -0.0007266
     - 0.0006249
   * - kn
     - supply term of the tail ratio (1/V)
     - 0.001314
     - 0.00219
     - 0.0006454
   * - rdc
     - output resistance at DC (Ω)
     - 14.67
     - 14.86
     - 15.78
   * - fzero
     - impedance zero fz (Hz)
     - 209.5
     - 179.5
     - 271
   * - fpole
     - impedance pole fp (Hz)
     - 4.349e+05
     - 3.811e+05
     - 5.071e+05
   * - white
     - white noise (V²/Hz)
     - 1.714e-12
     - 1.407e-12
     - 2.204e-12
   * - flicker
     - 1/f noise at 1 Hz (V²/Hz)
     - 2.917e-10
     - 2.632e-10
     - 3.396e-10
   * - idd
     - supply current (A)
     - 6.166e-06
     - 5.33e-06
     - 7.121e-06

7.4 Agreement
-------------

The model and the whole circuit on transistors (core extracted) are compared
at each corner at the code that the trim gives for that corner's own
readings at 27 and 85 °C. The largest difference of VREF over the eight box
temperatures is the row model_agreement, with a limit of 1 mV. The supply
term is compared as the change of VREF from the corner's supply to 1.62 and
to 1.98 V at 27 °C, the impedance at 1 kHz and the noise density at 1 Hz
and 10 kHz at the corner's temperature, all with the bench's load. The
figures are from the model bench of ``signoff run signoff/suivet.toml`` of
commit 1d5695a.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - Trimmed code
     - 11
     - 12
     - 10
   * - Largest difference of VREF, −20 to 85 °C (mV)
     - 0.280
     - 0.303
     - 0.258
   * - Supply term error, 1.62 and 1.98 V (mV)
     - 0.022
     - 0.099
     - 0.034
   * - Output impedance at 1 kHz, transistors (Ω)
     - 73.6
     - 86.0
     - 62.8
   * - Output impedance at 1 kHz, model (Ω)
     - 71.5
     - 84.1
     - 60.3
   * - Noise at 1 Hz, transistors (nV/√Hz)
     - 16843
     - 15957
     - 18227
   * - Noise at 1 Hz, model (nV/√Hz)
     - 17128
     - 16266
     - 18487
   * - Noise at 10 kHz, transistors (nV/√Hz)
     - 1340
     - 1215
     - 1517
   * - Noise at 10 kHz, model (nV/√Hz)
     - 1320
     - 1197
     - 1496

The curves of VREF over temperature at the trimmed code, model and
transistors, are shown below for the three corners.

.. figure:: model_agreement.png
   :alt: VREF of the model and of the transistors at the trimmed code

   VREF against temperature at each corner's trimmed code, whole circuit on
   transistors (points, core extracted) and model (lines), from the model
   bench runs ``signoff sim signoff/suivet.toml model --corner C --samples 0``
   on commit 1d5695a, drawn by tools/plot_datasheet.py.

Over the 20 mismatch samples of tt, each with its own fit, the model bench
gives 0.177 to 0.753 mV ("Suivet trim yield on the model", section 4, from
``make yield`` on commit 5c6adf0). The model keeps binary weights, while a
sample's bits carry their own mismatch (section 6.1), so these samples show
what the model leaves out, and no row holds them.

8. Application notes
====================

8.1 Load
--------

The reference is characterised with 5 pF of MIM capacitance holding vref and
a 1 pF MIM sampling capacitor, switched at 100 kHz by nfet_01v8 switches with
non-overlapping phases. The sampling capacitor is discharged in one
half-period and connected to vref in the other. The value to use is the one
at the end of a connect phase. The transient figures of section 3 are read
there, and the static ones with the sampling capacitor held connected.
The load, the 5 pF included, must not exceed 6 pF, since the phase margins
are set with 6 pF on vref.

8.2 Sampling kick
-----------------

Each connection of the discharged 1 pF capacitor shares the charge of the
hold capacitor, so VREF steps down by nearly VREF/6 at the start of every
connect phase, and the follower restores it within the phase. In the
power-up record of the sign-off run of commit 1d5695a (tt, code 16,
extracted core) every connection from 500 us on pulls VREF from 0.7563 to
0.6452 V, a step of 111 mV. VREF then rises to a peak of 0.7790 V and is
within 0.1 mV of its end value 2.96 us after the connection. At the end of
the phase it lies 39 uV above the static value of 0.75624 V (0.21 LSB of
12 bits) from the psrr bench of the same run, and the excess decays in the
discharge phase that follows. The value to use is therefore the one at the
end of the connect phase. A converter that samples VREF earlier in the
phase, or a faster clock, sees a larger error.

8.3 Supply
----------

The supply may lie anywhere from 1.62 to 1.98 V. The benches feed it through
10 Ω. PSRR is at least 67.7 dB at 100 Hz and 61.2 dB at 1 kHz at every
corner and at codes 0, 16 and 31, so 10 mV of ripple at 100 Hz gives about
4 uV at vref. Above 1 kHz the rejection falls with the follower's and the
bias loop's gain, to 21.2 dB at worst up to 100 kHz (slow, near 100 kHz).
The line regulation is at most 0.27 mV/V from 1.62 to 1.98 V at 27 °C.
Above 100 kHz no row holds the rejection, so the supply should still be
quiet at the 100 kHz sampling clock and its harmonics.

8.4 Trim pins
-------------

The trim pins drive the gates of local inverters only, so they draw no
current once settled. They must be held at static CMOS levels on vdd, since
a floating or mid-rail pin leaves its switch undefined and its inverter
conducting. In the benches each pin is driven through 1 kΩ from a source
held at its final level from the start of the supply ramp. A code that
changes while the reference runs was not simulated.

8.5 Power-up order
------------------

The trim code should be valid when the supply ramps. In the benches vdd
ramps from 0 V in 10 us. The start-up then kicks the bias source, ties the
amplifier's output to vss and holds the follower off until the bias current
is up, and releases the follower 43 to 60 us later. VREF stays at most
6.9 % above its final value over 60 parts and 3.7 % at codes 0, 16 and 31,
and is within 0.06 % of it 100 us after the start of the ramp (sign-off run
of commit 1d5695a), so the converter should not use it earlier than
100 us. A dip of the supply to 0.9 V for 50 us lifts VREF by at most 4.1 %,
and a 1 ms ramp by at most 9.1 % (fast).

The start-up figures hold for a supply ramp of 10 us from 0 V. A faster ramp
can let the bias current fall back after the kick, and with a 1 us ramp VREF
fails the 200 us start at tt. The supply must ramp in 10 us or longer.

9. Known limits
===============

The items below are not met, not yet built or held open by sign-off.

- The stretch row of noise (20 uVrms from 0.1 to 10 Hz) is missed, at
  40.6 uVrms in the worst case (fast, code 0, sign-off run of commit
  1d5695a). The extractor in strong inversion moves VREF by 0.16 to 0.23 V
  per unit of ln I_B, so the bias source gives most of it. Its devices cannot grow further
  without losing the bias loop's margin or the start, as "Suivet design
  notes", section 1.13, records.
- The wideband noise is 406 to 536 uVrms from 0.1 Hz to 10 MHz, 2.2 to 2.9
  LSB of a 12-bit converter whose full scale is VREF (185 uV at 0.7563 V).
  No row of the specification holds it, and this design has no fix for it. The
  specification names a chopped follower for lower flicker noise as later
  work.
- Above 100 kHz no row holds the supply rejection. At tt it falls to 6.8
  to 7.0 dB between 794 kHz and 1 MHz (section 5).
- The slow-ramp overshoot is 9.1 % at fast with the core extracted, within
  its 10 % but with the least margin of the transient rows.
- At the crossing of ss, 1.62 V and −20 °C with the passives low, VREF
  peaks 10.96 % above its final value at code 0 during power-up, over the
  10 % of the project's row ("Suivet design notes", section 2).
- A dropout of the supply to 0 V for 2 us leaves the bias source at a few
  per cent of its current and VREF near 0.22 V for 300 to 600 us at tt
  ("Suivet design notes", section 12.7). Dips to 1.3 V and line steps lift
  VREF by up to 12.7 % and 15.8 %. No row holds these waveforms yet; the
  supply supervision that resets the reference on a supply fault is not
  built.
- The start needs a supply ramp of 10 us or longer from 0 V. With a 1 us
  ramp VREF fails the 200 us start at tt (section 8.5).
- The trim sets the TC only. VREF after trim spreads from 0.7521 to
  0.8003 V over the parts of section 4.2.
- The row tc_trimmed of the core configuration (``signoff run
  signoff/suivet_core.toml``) is held open by sign-off. Its bench runs the
  whole reference, and the bias source, start-up and follower stay
  schematic, while the core itself is extracted and meets the row in every
  sample (16.9 to 27.8 ppm/°C over 60 parts, sign-off run of commit
  1d5695a).
- The model holds binary bit weights, so it does not follow the bit
  mismatch of one part (section 7.4), and it has no start-up or settling
  behaviour. Its supply term is linear over 1.62 to 1.98 V and fitted at
  20 °C.
