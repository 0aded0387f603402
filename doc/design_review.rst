=====================================
Suivet design review
=====================================

1. Review of the plan
=====================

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
     - stability bench at every corner, which gives the bias loop 56.1° at
       tt and 55.4° at the fast corner, the least of every loop, in
       ``signoff run signoff/suivet.toml`` of commit 3badb8d (extracted
       core); planted fault moving the capacitor to vbp
   * - 5
     - The follower's poles give 49 to 52° instead of 60° (gm2 = 25 uS,
       Cc ≈ 3.2 pF, uncancelled right-half-plane zero), and its output-side
       drain had 0.14 V against 0.16 V needed.
     - serious
     - gm2 ≥ 50 uS and ≥ 8 gm1, output PMOS in weak inversion near 2 uA, a
       triode MOS in series with the Miller capacitor, both input-pair drains
       in the headroom rules.
     - stability bench, which gives the follower loop 71.8° at code 0 and
       65.7° at code 31 at tt, and every loop at least 55.4° (bias loop,
       fast), in ``signoff run signoff/suivet.toml`` of commit 3badb8d
       (extracted core); gm2 of 56.9 uS at tt in the follower testbench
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
       at tt on the first circuit, 48 to 50 % over the corners with the
       strong-inversion extractor in "Suivet design notes", section 5.5);
       noise bench operating points at every code and corner


2. Review of the first circuit
==============================

The first whole circuit (schematic with estimated wire loads) was reviewed by
reading its netlists and benches and by simulating it at tt, the slow and fast
corners and four crossings. The findings below were each shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 11
     - The amplifier has one asymmetric pair, not two input pairs of a
       differential difference amplifier.
     - wrong for this design
     - No change. The asymmetric differential difference amplifier of
       "Resistorless low-power temperature-stable voltage reference",
       section III-C, is one asymmetric pair whose input difference is forced
       to the PTAT term, its two currents set by a tail and by the mirror
       whose gain is trimmed (section IV). suivet_adda is that structure on an
       nfet_01v8_lvt pair. A second, symmetric pair has no function there and
       adds noise and offset.
     - this table
   * - 12
     - The start-up sensed vbn and released at 0.53 to 0.55 V against a live
       vbn of 0.85 to 1.08 V, so a state between about 0.4 % and 100 % of the
       nominal current was never kicked. Held at 1 to 4 % of its current, the
       first circuit recovered to 1 % only after 200 us at the slow corner
       (26.5 % error at 200 us).
     - serious
     - The start-up senses I_B through a mirrored leg against a replica of
       the core leg, and kicks until I_B passes 0.31 to 0.61 of its nominal
       value. The operating-point benches give a .nodeset at the live point.
     - lowstart bench, row startup_from_low_current at every corner; the
       32-code live-point check at ss, 1.62 V, −5 °C (design notes, section 6)
   * - 13
     - The extractor ran its matched devices at IC 0.4 to 1, not in strong
       inversion as block 3 of the specification requires.
     - serious
     - Strong-inversion self-cascode of two stacks of four nfet_01v8 W 1.5
       L 20, IC 10.9 to 11.0 (upper) and 52 to 57 (lower) at every corner,
       with the asymmetric pair reversed (finding 20).
     - benches/blocks/vth.sp (IC and headroom at tt, slow and fast); vref,
       tc, noise and psrr rows
   * - 14
     - A SAR sample sees the wideband noise, which no row holds. The first
       circuit gave 300 to 400 uVrms from 0.1 Hz to 100 MHz.
     - serious, beyond the rows
     - Measured at every corner and recorded. No row of the specification
       holds it, and this design has no fix for it. The specification lists
       a chopped follower, for lower flicker noise, as later work.
     - noise bench (vn_wideband_uvrms, 0.1 Hz to 10 MHz, worst of codes 16
       and 31, an estimate from .noise), 368 to 508 uVrms over the corners
       in ``signoff run signoff/suivet.toml`` of commit 3badb8d (extracted
       core)
   * - 15
     - VREF overshot to 1.19 to 1.26 V (+53 %) about 35 us after the 10 us
       supply ramp, because the amplifier's output railed before its loop
       took hold.
     - moderate
     - Ordered start (finding 22).
     - powerup bench (vref_peak_v, vref_overshoot_pct), rows
       powerup_overshoot and powerup_overshoot_mismatch
   * - 16
     - The tc bench and the trim-table generator started ngspice with -n and
       skipped the .spiceinit that signoff's decks read (0.23 to 0.27 mV
       apart at the slow corner).
     - moderate
     - Every ngspice of the tools reads the same .spiceinit lines
       (suivet/spice.py).
     - trim table against the powerup bench at code 16, tt (design notes,
       section 2)
   * - 17
     - The psrr bench ran the mid-scale code only, while code 31 was 7 to 8 dB
       worse.
     - moderate
     - Codes 0, 16 and 31, the worst printed as psrr_db.
     - psrr bench (psrr_code0_db, psrr_code16_db, psrr_code31_db)
   * - 18
     - The untrimmed TC was printed at code 0 only, while the datasheet's
       untrimmed figure is the mid-scale code's.
     - moderate
     - The tc bench prints both boxes.
     - tc bench (tc_untrimmed_ppm, tc_midscale_ppm)
   * - 19
     - Comments that disagreed with the circuit (XMZ, the trim unit, the
       clamp), and XMNS written with m=16 so that its units shared one
       mismatch draw.
     - minor
     - Comments give ranges over the corners; XMNS is 16 repeated instances.
     - reading the cells

3. Review of the changed plan
=============================

The changes above were reviewed again by simulating the extractor in strong
inversion with an ideal µT² bias.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 20
     - The self-cascode in strong inversion puts vth near 0.96 V, rising
       0.58 mV/K. With the pair unchanged VREF is 1.12 to 1.21 V and the box
       TC 300 to 440 ppm/°C, and the vth device sits in triode.
     - serious
     - The pair is reversed: the vth device is narrow and moderately
       inverted (lvt W 1.5 L 20, IC 3.3 to 4.3), the fb device wide and weakly
       inverted (lvt W 80 L 0.5, IC 0.16 to 0.19), so VREF is 0.72 to 0.74 V.
       mir_d − cs kept 55 mV or more over VDSsat + 50 mV at every corner in
       the runs of "Suivet design notes", section 5.5, which were not
       repeated after the bias legs grew.
       The trim table is regenerated and code 0 still gives every part a
       rising VREF. Its slope from 27 to 85 °C was 13.4 to 14.6 mV with the
       first trim table of this extractor, and is 10.9 to 12.0 mV over 60
       mismatch samples in ``signoff run signoff/suivet.toml`` of commit
       3badb8d (extracted core).
     - vref, tc, noise and psrr rows at every corner; benches/blocks/vth.sp
   * - 21
     - In strong inversion the extractor moves about 0.2 V per unit of
       ln I_B, so the bias noise alone would take 30 to 38 uVrms.
     - serious
     - Stacks of four units, feeds and input mirror at 400 um² each. That
       gave 44.2 (tt) to 48.3 uVrms (fast) on the extracted core, of which
       the bias source gave 32 to 35 uVrms. The core mirror legs and the
       extractor feed of the bias source then grew from 400 to 784 um², and
       its triode device to four times its area ("Suivet design notes",
       section 1.13).
     - noise bench at every corner and code, which gives 37.0 to 43.8 uVrms
       (40.0 at tt, 43.8 at fast, worst at code 31), of which the bias
       source gives 25.0 to 28.7 uVrms, in ``signoff run
       signoff/suivet.toml`` of commit 3badb8d (extracted core)
   * - 22
     - A clamp cannot bound the overshoot, because the final VREF moves by
       more than 10 % with the code.
     - serious
     - The start is ordered. The amplifier's output is tied to vss and the
       follower's output device is held off until the bias current is up;
       a release timer that follows the bias, not the supply, then lets the
       follower go once the amplifier has settled (design notes, section
       9). No clamp or rate limit on VREF is needed. The earlier claim that
       the powerup bench showed this at codes 0, 16 and 31 did not hold:
       that bench ran code 16 only, and the fast corner at code 31 peaked at
       +11.1 %.
     - powerup_codes bench (row powerup_overshoot_codes, worst of codes 0,
       16 and 31 at every corner); rows powerup_overshoot and
       powerup_overshoot_mismatch at code 16
   * - 23
     - The core was estimated at 100 um × 120 um; with the devices as sized it
       is larger.
     - minor
     - Plan corrected with the drawn area: 239 um × 222 um (53 179 um²) with
       the strong-inversion extractor and the split Miller capacitor.
     - suivet_core.area_um2 of the drawn core, from ``signoff run
       signoff/suivet_core.toml`` of commit 3badb8d
   * - 24
     - CI time with the drawn core and the extracted tc rows.
     - held
     - none
     - CI wall time printed by .ci/run and recorded in the README

4. Findings on the trim and noise benches
=========================================

Two findings on the benches of the first circuit are kept here.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 25
     - The wrong-sign test assumed a zero target slope. A good part at the
       low-TC end with concave curvature has a box-optimal 27 to 85 °C slope
       near −1.95 mV, reads about −0.4 mV at code 0 and is refused although a
       code near 3 trims it.
     - moderate
     - Fixed. The trim aims at the simulated box-optimal slope, not at
       zero. The trim table (schematic, tt) puts the box optimum at code
       12.73 with a 27 to 85 °C slope of 1.532 mV, which includes the
       curvature, and the trim accepts code-0 slopes from 1.03 to 25.25 mV.
       The code-0 slopes of the parts leave about 10 mV of that range to
       spare below and 13 mV above.
     - tc bench at every corner and sample (slope_code0_mv, code), which
       gives code-0 slopes of 10.9 to 12.0 mV over 60 mismatch samples and
       codes 11 (1 sample), 12 (25) and 13 (34) in ``signoff run
       signoff/suivet.toml`` of commit 3badb8d (extracted core); trim
       tests
   * - 26
     - A noise bench at mid-scale code reports about 41 uVrms while a part
       trimmed near code 28 has I_T/I_fb ≈ 4.7 and about 52 uVrms.
     - moderate
     - Fixed. The noise bench runs every code from 0 to 31 and reports the
       worst, so the trimmed code of any part is covered, and prints each
       block's share at code 31. On the first circuit the amplifier gave
       18.6 to 20.9 uVrms there against its 25 uVrms line, and the total
       was 25.5 to 27.5 uVrms. The core is now extracted flat, so the bench
       prints the extractor, amplifier and trim mirror as one block.
     - noise bench (vn_uvrms is the worst code; vn_code31_uvrms). Code 31
       is the worst at every corner, with a total of 37.0 to 43.8 uVrms, of
       which the core gives 25.6 to 31.4, the bias source 25.0 to 28.7 and
       the follower 9.5 to 10.5 uVrms, in ``signoff run
       signoff/suivet.toml`` of commit 3badb8d (extracted core)

5. Review of the signed-off circuit
===================================

The circuit signed off with the timed bleed was simulated at the crossings,
with mismatch at ss, 1.98 V, −20 °C, through a supply dip, on a 1 ms ramp and
below the supply range. Each finding below was shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 27
     - At ss, 1.98 V, −20 °C, 8 of 20 mismatch samples missed 1 % at 200 us
       (worst 2.34 %), because the bleed ended when a node lifted by the
       supply ramp was discharged by 6.6 to 12.6 nA. After the fast kick
       I_B overshot to 5.5 times nominal and fell to 21 % of it.
     - serious
     - The bleed is removed. The follower is held until a timer charged
       from a copy of I_B trips near an nfet threshold; the held kick
       charges the clamp gate, so I_B no longer falls back below half its
       value (design notes, sections 9.2 to 9.5).
     - row startup_slow_high_supply with 20 samples; row startup_100us at
       every corner
   * - 28
     - A dip from 1.8 V to 0.9 V for 50 us lifted VREF by 64 % (tt) to 87 %
       (ff, 1.98 V), because the holds were set only by coupling from the
       supply edges.
     - serious
     - Level-sensitive re-arm: a collapsed vbp or the zero-current state
       sets ok low, which ties vcore to vss, clears the timer and holds the
       follower, so the start runs as from power-up when the supply
       returns.
     - brownout bench, rows brownout_overshoot and brownout_recovery
   * - 29
     - The follower's margin fell to 5.9° at 1.50 V and −11° at 1.40 V
       (slow, code 0), because the zero resistor's gate was on vdd; on a
       1 ms ramp VREF rang ±0.1 V at about 1 MHz.
     - serious
     - Zero resistor replica-biased from the bias, so it stays at 3.3 to
       4.4/gm2 (design notes, section 10); the follower is released only
       after the timer.
     - row phase_margin_low_supply at 1.45 V; slowramp bench, row
       slowramp_overshoot
   * - 30
     - At ff, 1.98 V, 85 °C, code 31, VREF peaked 11.1 % above its final
       value during the ramp, because the unbiased follower followed the
       supply.
     - serious
     - The follower's output device is held off by run until its bias is
       up and the timer has run out.
     - powerup_codes bench, row powerup_overshoot_codes
   * - 31
     - Comments and notes of the start-up disagreed with the circuit
       (release and bleed times, the lowstart deck's initial voltage).
     - moderate
     - The cell was rebuilt; its description is in the design notes,
       section 9, with one line left in the cell; the lowstart deck's
       comment gives its 0.58 V.
     - reading the cell and the notes against the runs of section 9.7
   * - 32
     - XMR1 and XMR2 gave 16.8 of 40.0 uVrms at tt, code 31.
     - moderate
     - Four times their area in series-parallel units (design notes,
       section 11).
     - noise bench
   * - 33
     - The follower's sink took 3.3 of 6.28 uA; 10 units were proposed.
     - moderate
     - Cut to 15 units only: 14 give 48 uS of gm2 against the 50 uS of the
       budget, and 10 would give about 33 uS.
     - supply_current and phase_margin rows; block testbench of the
       follower
   * - 34
     - PSRR at 100 Hz is 33 to 35 dB and line regulation +17.1 mV/V,
       against 53 dB and +2.4 mV/V for the peer reference on this kit; the
       extractor's output moves 36.5 mV/V and the amplifier has a supply
       path of its own.
     - serious, beyond the rows
     - Cascodes on the extractor's input mirror and feeds, the fb device
       and the amplifier's reference leg, the mirror switches on a bias
       below vdd, self-cascoded bias legs with no capacitor to vdd, and a
       follower that returns its compensation current to a cascode (design
       notes, section 12).
     - rows supply_rejection_100hz, supply_rejection_1khz,
       supply_rejection_worst and line_regulation; extractor testbench
       prints vth per volt of supply
   * - 35
     - An extractor with a single-ended VTH output puts its floating
       stage's gate at 1.672 V (nfet_01v8, ss, −20 °C) against 1.62 V, and
       leaves 0.22 V for a feed with nfet_01v8_lvt.
     - serious
     - The self-cascode in strong inversion with the pair reversed is kept.
     - plan, section 7.1
   * - 36
     - Such an extractor's output falls at −0.78 mV/K, while a forward pair
       in weak inversion at a density ratio of 100 rises at only
       +0.477 mV/K, about 390 ppm/°C short, beyond the trim.
     - serious
     - as 35
     - plan, section 7.1
   * - 37
     - Chopping at half the clock with a follower that settles within 5 us
       leaves the whole offset in each reading, alternating in sign.
     - serious
     - The chopped mode's figures are to be the mean of each pair of
       readings, with the alternation printed beside them. Not built yet.
     - not yet
   * - 38
     - The 0 K intercept of the extractor is 0.776 V (nfet_01v8) and
       0.648 V (nfet_01v8_lvt), so a true extractor would put VREF 24 mV
       inside the upper limit of its row or below the lower one.
     - moderate
     - as 35
     - plan, section 7.1
   * - 39
     - Follower margin 49.6° at ff, 1.62 V, −20 °C, codes 26 and 27
       (schematic): the zero resistor, gated from vdd, fell to 74 kohm.
     - moderate
     - Replica-biased gate on vo1 (design notes, section 13).
     - row phase_margin_crossings; stability bench with --schematic

6. Cases that held
==================

The ADDA common source at 0.19 V (slow) and 0.27 V (fast), the follower input
pair at 0.16 V against 0.14 V needed with VREF at 0.80 V, recovery from the
125 mV charge-sharing step within the connect phase at −20 and 85 °C, the
static start-up with no zero-current solution, and the current (5.7 uA),
noise (41 uVrms) and settling arithmetic of the plan held when worked through.
