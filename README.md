# Suivet

Suivet is a resistorless, trimmed voltage reference of about 0.76 V on SKY130, for the ECG front end of a wearable patch. The output is the threshold voltage of an nfet_01v8, taken by a threshold extractor in strong inversion, plus a PTAT term made by an asymmetric amplifier on a µT² bias:

    VREF = VTH(T) + A(code) · VPTAT(T)

The weight A is the gain of a 5-bit binary-weighted PMOS mirror that moves current between the two sides of the amplifier's pair. A production trim reads VREF at 27 °C and 85 °C at code 0 and picks the code from a simulated table. A two-stage follower drives the pin. The reference uses nfet_01v8, nfet_01v8_lvt and pfet_01v8 only, with no resistor, and runs from 1.62 to 1.98 V.

The datasheet, doc/datasheet.rst, gives the electrical characteristics, the TC spread before and after trim, the typical curves, the trim procedure and its yield, and the behavioural model. A Verilog-A model of VREF (model/suivet.va) is fitted at each corner from block simulations and held to within 1 mV of the transistors.

## 1. Block diagram

The blocks are shown below. Every feedback loop closes at the top level through a port pair. The extractor's output sits about 1 V above vss and rises with temperature, so the amplifier's PTAT term is negative (the pair is reversed) and the sum is flat after the trim.

    vdd ──┬──────────────┬─────────────────────────────────────────────┐
          │              │                suivet_core (drawn)          │
     suivet_startup   suivet_bias ── ib_vth ──► suivet_vth ── vth ──┐   │
          │ (vbn, vbp,   │  µT² bias                                ▼   │
          │  loop,       ├── ib_adda ──────────────► suivet_adda ◄── suivet_trim ◄── trim[4:0]
          │  vcore, run) │                              vcore │ fb
          └──────run─────┴── ib_buf ──► suivet_buffer ◄───────┘
                                          inp    out ──► vref ──► 5 pF MIM + switched 1 pF

The start-up kicks the bias source until its current passes about half of its nominal value, charging the clamp gate of the bias loop so that the current does not fall back after a supply ramp of 10 us or longer. Static logic then watches two levels: the zero-current state and a collapsed vbp, which a supply dip leaves behind. While either is present, the amplifier's output is tied to vss, the follower's output device is held off through its run input and a release timer is cleared. The timer charges about 2.6 pF from a copy of the bias current and trips near a threshold, so the follower is released 43 to 60 us after the bias is up, whatever the supply, and VREF rises once into its final value. A dip of the supply runs the whole sequence again when the supply returns.

## 2. Results

The table below gives each row of the specification and of the project. Typ is the typical corner (tt, 1.8 V, 27 °C); Min and Max run over tt, the slow corner (ss, 1.62 V, −20 °C) and the fast corner (ff, 1.98 V, 85 °C), and over 20 fixed-seed mismatch samples at each corner where the conditions say so. Every figure comes from the run `signoff run signoff/suivet.toml` of commit 1d5695a outside CI (verdict SIGNOFF PASS, 26 of 26 spec items, both planted faults caught), with the core (suivet_vth, suivet_adda, suivet_trim) extracted from its layout and the bias source, start-up and follower as schematics with estimated wire loads. The later commits change comments and documents only; the clean-clone CI run of section 7 repeats the whole run. The line-regulation row runs each process corner at 27 °C. The model row compares the Verilog-A model with the whole circuit on transistors (core extracted) at each corner's trimmed code.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status |
|---|---|---|---|---|---|---|---|
| VREF (vref_typical, vref_every_corner) | code 16, end of a connect phase | 0.7382 | 0.7563 | 0.7761 | V | 0.70 to 0.80 at tt, 0.65 to 0.85 | met |
| VREF with mismatch (vref_mismatch) | code 16, 60 samples | 0.7210 | | 0.7859 | V | 0.65 to 0.85 | met |
| TC after trim (tc_trimmed) | box, −20 to 85 °C, 60 samples | 16.9 | | 27.8 | ppm/°C | ≤ 75 | met |
| TC stretch (tc_trimmed_stretch) | as above | 16.9 | | 27.8 | ppm/°C | ≤ 30 | met (stretch) |
| TC at code 16, untrimmed (tc_midscale_ppm) | box, 60 samples | 63.9 | | 96.2 | ppm/°C | none | recorded |
| TC at code 0, untrimmed (tc_untrimmed_ppm) | box, 60 samples | 218.7 | | 240.4 | ppm/°C | none | recorded |
| PSRR at 100 Hz (psrr_100hz, supply_rejection_100hz) | worst of codes 0, 16, 31 | 67.7 | 72.5 | 72.5 | dB | ≥ 30, ≥ 50 | met |
| PSRR at 1 kHz (supply_rejection_1khz) | worst of codes 0, 16, 31 | 61.2 | 70.6 | 70.6 | dB | ≥ 45 | met |
| Least PSRR up to 100 kHz (supply_rejection_worst) | 1 Hz to 100 kHz, worst of codes 0, 16, 31 | 21.2 | 23.9 | 24.7 | dB | ≥ 20 | met |
| Line regulation (line_regulation) | 1.62 to 1.98 V, 27 °C, worst of codes 0, 16, 31, magnitude | 0.23 | 0.25 | 0.27 | mV/V | ≤ 3 | met |
| Noise 0.1 to 10 Hz (noise_0p1_10hz) | worst of 32 codes, estimate | 36.0 | 37.7 | 40.6 | uVrms | ≤ 50 | met |
| Noise stretch (noise_stretch) | as above | 36.0 | 37.7 | 40.6 | uVrms | ≤ 20 | missed (stretch) |
| Wideband noise (vn_wideband_uvrms) | 0.1 Hz to 10 MHz, worst of codes 16, 31, estimate | 406 | 465 | 536 | uVrms | none | recorded |
| Supply current (supply_current) | settled, tt only | | 6.24 | | uA | ≤ 8 | met |
| Start-up error at 200 us (startup) | code 16, 10 us ramp | | 0.0002 | 0.005 | % | ≤ 1 | met |
| Start-up error at 100 us (startup_100us) | code 16, 10 us ramp | | 0.053 | 0.053 | % | ≤ 1 | met |
| Start-up error with mismatch (startup_mismatch) | 60 samples | | | 0.006 | % | ≤ 1 | met |
| Start at slow process and 1.98 V (startup_slow_high_supply) | code 16, 20 samples | | | 0.007 | % | ≤ 1 | met |
| Start from a low bias current (startup_from_low_current) | error at 200 us | | 3.1e-4 | 3.7e-4 | % | ≤ 1 | met |
| Power-up overshoot (powerup_overshoot) | code 16 | 3.0 | 3.0 | 3.5 | % | ≤ 10 | met |
| Power-up overshoot, three codes (powerup_overshoot_codes) | worst of codes 0, 16, 31 | 3.1 | 3.1 | 3.7 | % | ≤ 10 | met |
| Overshoot with mismatch (powerup_overshoot_mismatch) | 60 samples | 2.7 | | 6.9 | % | ≤ 10 | met |
| Brown-out overshoot (brownout_overshoot) | dip to 0.9 V for 50 us, 1 us edges | 3.3 | 3.9 | 4.1 | % | ≤ 10 | met |
| Brown-out recovery (brownout_recovery) | error 200 us after the supply returns | | 1.1e-4 | 0.003 | % | ≤ 1 | met |
| Slow-ramp overshoot (slowramp_overshoot) | 0 to vdd in 1 ms | 2.9 | 3.4 | 9.1 | % | ≤ 10 | met |
| Phase margin (phase_margin) | every loop, codes 0, 26, 27, 31, 6 pF | 53.8 | 54.2 | | ° | ≥ 50 | met |
| Phase margin at the crossings (phase_margin_crossings) | as above, 1.62 and 1.98 V with −20 and 85 °C at each corner | 52.9 | | | ° | ≥ 50 | met |
| Phase margin at 1.45 V (phase_margin_low_supply) | as above, 1.45 V | 53.7 | | | ° | ≥ 45 | met |
| Model against transistors (model_agreement) | trimmed code, −20 to 85 °C, every corner | 0.258 | 0.280 | 0.303 | mV | ≤ 1 | met |

The noise is an estimate from .noise on the static circuit in the connect phase, since ngspice has no periodic noise analysis. It is worst at code 0 at every corner, with code 31 within 1.7 uVrms of it. The bias source gives most of it through the extractor, which moves VREF by 0.16 to 0.23 V per unit of ln I_B in strong inversion. The wideband figure is what one SAR sample sees, and no row holds it. The trim reads VREF at 27 and 85 °C at code 0, where the slope lies between 12.2 and 13.9 mV over the 60 samples, and picks code 10 (12 samples), 11 (20) or 12 (28). The slow-ramp overshoot of 9.1 % at fast, with the core extracted, has the least margin of the transient rows. The design notes record the crossings of process, supply and temperature (section 2), the start at the crossings (section 9.7), the supply rejection path by path (section 12) and the follower's margin at the crossings (section 13). At one crossing, ss at 1.62 V and −20 °C with the passives low, the power-up overshoot at code 0 is 10.96 %, over the 10 % of its row; it stands in signoff/pending.

The main configuration also catches both planted faults of its circuits: the bias capacitor on the wrong node takes the phase margin to 38.7° at fast, and trim bit 3 drawn with four units takes the model's error to 17.6 to 21.0 mV. The core configuration, `signoff run signoff/suivet_core.toml`, passes DRC, LVS and the extraction, catches the planted layout fault, and ends SIGNOFF OPEN. Its one row, the TC after trim, is met by the extracted core in every sample, but signoff holds it open because the bench runs the whole reference and the bias source, start-up and follower are not drawn.

The supply rejection at codes 0, 16 and 31 from 1 Hz to 1 MHz is shown below (tt, extracted core), with VREF against temperature at five codes (tt schematic) and the power-up transient at code 16 (tt, extracted core), all made by `make plots` (tools/plot_curves.py and tools/plot_datasheet.py) on commit 1d5695a. The short spikes after start are the 1 pF sampling capacitor being connected every 10 us.

![Supply rejection](doc/psrr.png)
![VREF against temperature](doc/vref_temperature.png)
![Power-up](doc/powerup.png)

The three loops (bias, amplifier, follower) have their margins at the four codes of the stability bench listed below for tt, from the same run. Over the corners and the crossings of the supply and temperature ranges the least margins, all at ff, 1.62 V, −20 °C, are 56.5° (bias source), 52.9° (amplifier, code 26) and 61.0° (follower, code 27); on the schematic core the follower has at least 58.9° (`signoff sim signoff/suivet.toml stability --samples 0 --schematic`, same commit).

| Loop | Code 0 | Code 26 | Code 27 | Code 31 |
|---|---|---|---|---|
| bias source | 63.7° | 63.7° | 63.7° | 63.7° |
| asymmetric amplifier | 77.0° | 54.2° | 54.3° | 55.0° |
| follower | 68.0° | 64.7° | 64.7° | 64.9° |

The core is drawn by a Magic script (layout/suivet_core.tcl) on the kit's device generators, with the trim mirror as one common-centroid array inside a ring of dummies, the amplifier's bias units (input diode, tail and the series-parallel mirror reference) interdigitated in one row of 21, the asymmetric pair common-centroid about its shared source and the extractor's stacks interleaved. It measures 302 um × 288 um (suivet_core.area_um2 = 87 070 um², `signoff run signoff/suivet_core.toml` of commit 5c6adf0); the cascodes of the extractor's input units and feeds take a row each beside their devices, the reference leg's cascodes and the cas sink a row beside the trim logic, and the fb device's cascode stands outside the pair's dummies. The picture below is made by `make layout-plot` (tools/plot_layout.py).

![Core layout](doc/layout.png)

## 3. Ports

The pins of the top cell, suivet, are listed below in netlist order.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, ramped from 0 V in 10 us or longer |
| vss | supply | ground |
| trim0 … trim4 | input | trim code, static CMOS levels on vdd; trim4 is the most significant bit |
| vref | output | reference voltage, for up to 6 pF including a switched sampling capacitor |

The cells and their ports follow.

| Cell | Ports |
|---|---|
| suivet_bias | vdd vss vbp vbn loop_drive loop_sense ib_vth ib_adda ib_buf |
| suivet_startup | vdd vss vbn vbp loop vcore run |
| suivet_vth | vdd vss ib vth |
| suivet_adda | vdd vss ib vth fb out mir_g mir_d cas |
| suivet_trim | vdd vss g d cas trim0 trim1 trim2 trim3 trim4 |
| suivet_core | vdd vss ib_vth ib_adda trim0 trim1 trim2 trim3 trim4 fb vcore |
| suivet_buffer | vdd vss ib run inp inn out |
| suivet | vdd vss trim0 trim1 trim2 trim3 trim4 vref |

## 4. Use

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole circuit at tt through `signoff sim`, and prints VREF, the supply current and the start-up error. The second runs the unit tests and then `signoff run` on every configuration in signoff/, prints each verdict and the pending list, and fails on SIGNOFF FAIL or ERROR.

    make
    make test

`make layout` draws the core into build/layout/suivet_core.gds, and `make model` compiles the Verilog-A model into build/model/suivet.osdi with OpenVAF. `make test` does both before sign-off, since every signoff run loads the compiled model. `make yield` runs the trim yield over 200 parts a corner on the model, outside CI, and writes doc/trim_yield.rst. `make plots` draws the curves of the README and the datasheet. `make trim-table` simulates the trim table (suivet/trim_table.py, a generated file) again after a change to the circuit, and `make blocks` runs the block testbenches in benches/blocks with ideal neighbours, at tt and, for the extractor, also at the slow and fast corners. `make crossings` runs every bench once at the crossings of process, supply and temperature, outside CI. CI runs `.ci/run`, which installs what it uses and calls `make test`.

## 5. Tools

The project needs ngspice (45), the SKY130 kit under $PDK_ROOT, Magic and Netgen for the core layout, Python 3.11 with numpy, scipy and pytest, GNU make, and `signoff`, the sign-off command of this machine. KLayout's Python module (under $PYTHON_EXE) renders the layout picture, and matplotlib the curves. OpenVAF compiles the Verilog-A model. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in signoff/pending, the list of what is not met yet.

## 6. Run time

The wall time of each bench at tt, one `signoff sim signoff/suivet.toml BENCH --corner tt --samples 0` each with its netlisting and extraction, is listed below. The psrr and line benches were timed on commit 5c6adf0 beside the CI run, the others on earlier commits; the last three were timed beside one other simulation. Most of the line bench's time goes to gmin stepping at the points of its sweeps.

| Bench | Wall time at tt |
|---|---|
| powerup (1 ms transient) | 36 s |
| lowstart (600 us transient) | 25 s |
| psrr (3 codes, 1 Hz to 100 kHz) | 15.6 s |
| line (3 codes, DC sweeps of the supply, core extracted) | 239 s |
| noise (32 codes, two wideband runs) | 32 s |
| stability (3 loops, 4 codes; ngspice on the deck alone, commit 1d5695a) | 49 s |
| tc (one sample) | 14 s |
| model (block runs, fit, model and transistors) | 30 s |
| brownout (1 ms transient with a supply dip) | 40 s |
| slowramp (2.01 ms transient) | 72 s |
| powerup_codes (three 1 ms transients) | 100 s |

One whole `signoff run signoff/suivet.toml` of commit 1d5695a took 21 min 27 s of wall time and 161 CPU-min on 8 cores, with nothing else running. `make yield` took 49 min of wall time on two cores beside other runs, most of it in the 20 mismatch samples of the model bench.

## 7. CI

`.ci/run` prints its wall time on its last line. On a clean clone of commit fc86e9c on 8 cores, with an empty HOME and a copy of the shared documents beside it and nothing else running, it took 1561 s: pytest passed 202 tests, `signoff run signoff/suivet.toml` ended with SIGNOFF PASS (spec 1149 s, faults 98 s) and `signoff run signoff/suivet_core.toml` with SIGNOFF OPEN on its TC row only (exit 0). That is within the CI budget of 30 minutes, with 239 s to spare, and beyond the 15 minutes aimed at for 8 cores. The 80 mismatch power-up runs (about 48 CPU-min at 36 s each), the line bench's DC sweeps (about 4 minutes a corner with the core extracted) and the 18 stability runs (about 49 s each) take most of the time.
