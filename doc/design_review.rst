=====================================
Suivet design review
=====================================

1. Findings
===========

The plan of the reference was broken by working concrete cases through it
(headroom, range, stability and start-up at the worst corner, budgets and CI
time). Each fault that could be shown is listed below with its failing case,
its severity, the fix taken into the design and the run of this project that
shows the fix. A run that does not exist yet is named "not yet" and stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 1
     - A mirror gain of ±30 % moves ΔVGS of a weak- and a moderate-inversion
       device by only −13/+17 mV at 27 °C (−58/+76 ppm/°C), so a part at
       +150 ppm/°C stays at +92 ppm/°C at the end code.
     - serious
     - The trim mirror current is subtracted from a fixed tail: the vth device
       carries A·I_ref and the fb device I_T − A·I_ref. Trim figures come from
       a simulated table of slope and TC against code.
     - tc bench (tc_untrimmed_ppm, code, tc_ppm); code table in the trim table
       generator's output
   * - 2
     - With an inverting second stage, a trim written from a linear
       VREF = VTH + A·VPTAT moves the code the wrong way and leaves a
       +60 ppm/°C part at +77 to +106 ppm/°C.
     - serious
     - The mirror feeds the vth device, so a higher code lowers the PTAT term.
       The sign and the code map come from simulation only.
     - trim tests (a larger slope gives a higher code; known codes); the table
       generator refuses a slope that does not fall with every code
   * - 3
     - At mid-scale good parts have either slope sign, so a swapped reading
       trims a +60 ppm/°C part to +120 ppm/°C.
     - serious
     - Readings are taken at code 0, the most positive TC. A slope at or below
       zero and a hot temperature not above the cold one are refused.
     - trim tests: known codes, swapped temperatures, wrong sign, missing
       reading, slope beyond the range
   * - 4
     - An nfet MOS capacitor on vbp is depleted at the slow corner and gives
       0.3 Cox, so a bias loop set to 60° at tt falls to about 30°.
     - serious
     - MOS capacitors stay inverted at every corner. The bias loop's
       capacitor sits on the clamp gate, its high-impedance node: an
       nfet_01v8 inverted near 1.0 V plus a MIM capacitor to vdd (a capacitor
       on vbp, a diode node, left the loop unstable).
     - stability bench at every corner (bias loop 66.8 to 69.8°); planted
       fault moving the capacitor to vbp
   * - 5
     - The follower's poles give 49 to 52° instead of 60° (gm2 = 25 uS,
       Cc ≈ 3.2 pF, uncancelled right-half-plane zero), and its output-side
       drain had 0.14 V against 0.16 V needed.
     - serious
     - gm2 ≥ 50 uS and ≥ 8 gm1, output PMOS in weak inversion near 2 uA, a
       triode MOS in series with the Miller capacitor, both input-pair drains
       in the headroom rules.
     - stability bench (follower loop, 66.6 to 100.6° over the corners);
       gm2 of 56.9 uS at tt in the follower testbench
   * - 6
     - A strongly inverted fb device gives VREF ≈ 0.89 V and +520 ppm/°C,
       beyond any trim.
     - moderate
     - The fb device runs in moderate inversion (IC 1.5 to 2), both pair
       devices sized with the EKV interpolation.
     - powerup bench (vref_typical); tc_untrimmed_ppm at tt
   * - 7
     - The TC budget left out the code-map error away from tt and the
       simulator tolerance (reltol 1e-3 allows 0.75 mV on one reading).
     - moderate
     - Budget restated at 51 ppm/°C with a code-map line; the tc deck runs at
       reltol 1e-5.
     - tc deck options; one tc sample rerun at reltol 1e-6 outside CI moved
       nothing (design notes, simulator tolerance)
   * - 8
     - The CI time budget left out the untrimmed box, the model bench and the
       faults' reruns (56 to 104 minutes on 2 cores).
     - moderate
     - One ngspice process a sample, stepping code and temperature in that
       process; the untrimmed box from the same process; the fault aimed at
       the stability bench.
     - CI wall time printed by .ci/run and recorded in the README
   * - 9
     - Tail and mirror noise of the amplifier reach the output multiplied by
       I_T/I_fb ≈ 2.7, so a 100 um² tail alone takes most of its 25 uVrms.
     - moderate
     - Tail and mirror devices of about 400 um² each.
     - noise bench at every corner
   * - 10
     - If the tail ratio is forced for +250 ppm/°C, the fb device keeps 7 % of
       its mid-scale current at code 31, and 1.7 % of mismatch cuts it off.
     - moderate
     - The fb device keeps at least 40 % of its mid-scale current at code 31;
       operating point and stability are run at codes 0 and 31.
     - stability bench at codes 0 and 31; core testbench (48 % at code 31
       at tt); noise bench operating points at every code and corner
   * - 11
     - The required amplifier is a differential difference amplifier with two
       input pairs. The design has one asymmetric pair (vth against fb), whose
       mirror only moves current between its two sides. No row checks the
       structure.
     - serious
     - Still open. The single asymmetric pair follows the amplifier of
       "Resistorless low-power temperature-stable voltage reference",
       section III-C, where the pair alone both makes ΔVGS and adds it to the
       threshold. A second, symmetric pair comparing vth with fb cannot carry a
       0.2 V offset. A two-pair structure changes the amplifier, trim law,
       table, noise budget, layout and model together, and waits for a
       decision on what the specification's block 4 requires.
     - not yet; listed in signoff/pending
   * - 12
     - The wrong-sign test assumed a zero target slope. A good part at the
       low-TC end with concave curvature has a box-optimal 27 to 85 °C slope
       near −1.95 mV, reads about −0.4 mV at code 0 and is refused although a
       code near 3 trims it.
     - moderate
     - Fixed. Code 0 lies far above the spread: over 60 mismatch samples at
       the three corners its 27 to 85 °C slope is 12.3 to 12.9 mV, against a
       box-optimal target of 2.4 mV (which includes the curvature), and every
       part trims to code 16 or 17, so the reach has far more than 20 % to
       spare at both ends. The trim aims at the simulated box-optimal slope,
       not at zero.
     - tc bench at every corner and sample (slope_code0_mv, code); trim
       tests
   * - 13
     - A noise bench at mid-scale code reports about 41 uVrms while a part
       trimmed near code 28 has I_T/I_fb ≈ 4.7 and about 52 uVrms.
     - moderate
     - Fixed. The noise bench runs every code from 0 to 31 and reports the
       worst, so the trimmed code of any part is covered, and prints each
       block's share at code 31. Code 31 is the worst at every corner, where
       the amplifier gives 18.6 to 20.9 uVrms against its 25 uVrms line and
       the total is 25.5 to 27.5 uVrms.
     - noise bench (vn_uvrms is the worst code; vn_code31_uvrms)

2. Cases that held
==================

The ADDA common source at 0.19 V (slow) and 0.27 V (fast), the follower input
pair at 0.16 V against 0.14 V needed with VREF at 0.80 V, recovery from the
125 mV charge-sharing step within the connect phase at −20 and 85 °C, the
static start-up with no zero-current solution, and the current (5.7 uA),
noise (41 uVrms) and settling arithmetic of the plan held when worked through.
