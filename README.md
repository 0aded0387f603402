# Suivet

Suivet is a resistorless, trimmed voltage reference of about 0.73 V on SKY130, for the ECG front end of a wearable patch. The output is the threshold voltage of an nfet_01v8, taken by a threshold extractor in strong inversion, plus a PTAT term made by an asymmetric amplifier on a µT² bias:

    VREF = VTH(T) + A(code) · VPTAT(T)

The weight A is the gain of a 5-bit binary-weighted PMOS mirror that moves current between the two sides of the amplifier's pair. A production trim reads VREF at 27 °C and 85 °C at code 0 and picks the code from a simulated table. A two-stage follower drives the pin. The reference uses nfet_01v8, nfet_01v8_lvt and pfet_01v8 only, with no resistor, and runs from 1.62 to 1.98 V.

## 1. Block diagram

The blocks are shown below. Every feedback loop closes at the top level through a port pair. The extractor's output sits about 1 V above vss and rises with temperature, so the amplifier's PTAT term is negative (the pair is reversed) and the sum is flat after the trim.

    vdd ──┬──────────────┬─────────────────────────────────────────────┐
          │              │                suivet_core (drawn)          │
     suivet_startup   suivet_bias ── ib_vth ──► suivet_vth ── vth ──┐   │
          │ (vbn, vbp,   │  µT² bias                                ▼   │
          │  vcore,      ├── ib_adda ──────────────► suivet_adda ◄── suivet_trim ◄── trim[4:0]
          │  ib_vth)     │                              vcore │ fb
          └──────────────┴── ib_buf ──► suivet_buffer ◄───────┘
                                          inp    out ──► vref ──► 5 pF MIM + switched 1 pF

The start-up kicks the bias source until its current passes about half of its nominal value, holds the amplifier's output at vss until the bias is up, and bleeds part of the extractor's current for about 100 us, so VREF comes up into its final value from below.

## 2. Results

The table below gives each row of the specification at the typical corner (tt, 1.8 V, 27 °C) and its worst value over the tt, slow (ss, 1.62 V, −20 °C) and fast (ff, 1.98 V, 85 °C) corners. Every figure comes from the schematic with estimated wire loads, in the run `signoff run signoff/suivet.toml` of the commit that added this table (verdict SIGNOFF OPEN); no layout is drawn and no model is built yet. The TC rows hold 20 fixed-seed mismatch samples at each corner.

| Row | Limit | tt | Worst, corner | Netlist | Status |
|---|---|---|---|---|---|
| VREF at mid-scale code (vref_typical) | 0.70 to 0.80 V | 0.7771 V | | schematic | met |
| VREF at every corner (vref_every_corner) | 0.65 to 0.85 V | 0.7771 V | 0.7913 V, slow | schematic | met |
| TC after trim (tc_trimmed) | ≤ 75 ppm/°C | 33.5 ppm/°C | 33.5 ppm/°C, slow | schematic core | met on the schematic; the extracted core is pending |
| TC stretch (tc_trimmed_stretch) | ≤ 30 ppm/°C | 33.5 ppm/°C | 33.5 ppm/°C, slow | schematic core | missed (stretch) |
| PSRR at 100 Hz (psrr_100hz) | ≥ 30 dB | 44.4 dB | 43.4 dB, slow | schematic core | met on the schematic; the extracted core is pending |
| Output noise 0.1 to 10 Hz, worst code (noise_0p1_10hz) | ≤ 50 uVrms | 26.3 uVrms | 27.5 uVrms, fast | schematic | met |
| Noise stretch (noise_stretch) | ≤ 20 uVrms | 26.3 uVrms | 27.5 uVrms, fast | schematic | missed (stretch) |
| Supply current (supply_current) | ≤ 8 uA | 6.24 uA | | schematic | met |
| Start-up error at 200 us (startup) | ≤ 1 % | 0 % | 1.5e-7 %, fast | schematic | met |
| Phase margin, every loop, codes 0 and 31 (phase_margin) | ≥ 50° | 64.2° | 62.8°, fast | schematic | met |
| Model against transistors (model_agreement) | ≤ 1 mV | | | model | not built, pending |

The extractor has since moved to strong inversion (Suivet design notes, section 5), and this table waits for the next whole sign-off run. The noise is an estimate from .noise on the static circuit in the connect phase, since ngspice has no periodic noise analysis. It is the worst over all 32 codes, which is code 31 at every corner; there the amplifier gives 19.7 uVrms, the bias 12.1, the follower 9.9, the extractor 6.5 and the trim mirror 3.8 (tt). The TC rows trim every corner and sample with the trim function before the box is taken. At code 0 the box TC lies between 199 and 223 ppm/°C and the 27 to 85 °C slope between 12.3 and 12.9 mV over the 60 samples, and the trim picks codes 16 and 17. VREF against temperature at five codes and the power-up transient at code 16 are shown below, both from the tt schematic (made by `make plots`, tools/plot_curves.py). The short spikes after start are the 1 pF sampling capacitor being connected every 10 us.

![VREF against temperature](doc/vref_temperature.png)
![Power-up](doc/powerup.png)

The three loops (bias, amplifier, follower) have their margins at codes 0 and 31 listed below for tt.

| Loop | Code 0 | Code 31 |
|---|---|---|
| bias source | 67.7° | 67.7° |
| asymmetric amplifier | 64.2° | 67.8° |
| follower | 74.9° | 70.6° |

The core (suivet_vth, suivet_adda and suivet_trim) is drawn by a Magic script on the kit's device generators. It passes DRC and LVS in `signoff run signoff/suivet_core.toml --only drc,lvs` and measures 239 um × 222 um (53 179 um²). The picture below is made by `make layout-plot` (tools/plot_layout.py).

![Core layout](doc/layout.png)

## 3. Ports

The pins of the top cell, suivet, are listed below in netlist order.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| trim0 … trim4 | input | trim code, static CMOS levels on vdd; trim4 is the most significant bit |
| vref | output | reference voltage, for up to 6 pF including a switched sampling capacitor |

The cells and their ports follow.

| Cell | Ports |
|---|---|
| suivet_bias | vdd vss vbp vbn loop_drive loop_sense ib_vth ib_adda ib_buf |
| suivet_startup | vdd vss vbn vbp vcore ib_vth |
| suivet_vth | vdd vss ib vth |
| suivet_adda | vdd vss ib vth fb out mir_g mir_d |
| suivet_trim | vdd vss g d trim0 trim1 trim2 trim3 trim4 |
| suivet_core | vdd vss ib_vth ib_adda trim0 trim1 trim2 trim3 trim4 fb vcore |
| suivet_buffer | vdd vss ib inp inn out |
| suivet | vdd vss trim0 trim1 trim2 trim3 trim4 vref |

## 4. Use

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole circuit at tt through `signoff sim`, and prints VREF, the supply current and the start-up error. The second runs the unit tests and then `signoff run` on every configuration in signoff/, prints each verdict and the pending list, and fails on SIGNOFF FAIL or ERROR.

    make
    make test

`make layout` draws the core into build/layout/suivet_core.gds, and `make test` draws it before sign-off. `make trim-table` simulates the trim table (suivet/trim_table.py, a generated file) again after a change to the circuit, and `make blocks` runs the block testbenches in benches/blocks with ideal neighbours, at tt and, for the extractor, also at the slow and fast corners. `make crossings` runs every bench once at the crossings of process, supply and temperature, outside CI. CI runs `.ci/run`, which installs what it uses and calls `make test`.

## 5. Tools

The project needs ngspice (45), the SKY130 kit under $PDK_ROOT, Python 3.11 with numpy, scipy and pytest, GNU make, and `signoff`, the sign-off command of this machine. OpenVAF, Magic, Netgen and KLayout are checked by CI for the model and layout that come next. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in signoff/pending, the list of what is not met yet.

## 6. Run time

The CPU time of each bench at tt, from `signoff sim signoff/suivet.toml BENCH --corner tt --samples 0`, is listed below.

| Bench | CPU time at tt |
|---|---|
| powerup (1 ms transient) | 31 s |
| lowstart (600 us transient) | 18 s |
| psrr | 2.3 s |
| noise (32 codes) | 23 s |
| stability (3 loops, 2 codes) | 6.5 s |
| tc (one sample) | 16 s |

The whole `signoff run signoff/suivet.toml` took 3 min 45 s of wall time and 25 min of CPU on 8 cores.

## 7. CI

`.ci/run` prints its wall time on its last line. On a clean clone on 8 cores, with an empty HOME, it took 235 s and ended with SIGNOFF OPEN (exit 0). The CI time budget is 30 minutes on 8 cores.
