# hodretimer receive lane

hodretimer is the receive lane of a retimer for a pluggable optical module, on SKY130 at 1.8 V ±5 % from -40 to 105 °C. It takes 1.6 GBd NRZ from the host through a 14 dB board route and connector, equalises it with a one-tap feed-forward analog equaliser, samples it at half rate with StrongARM data and edge slicers clocked by two CML phase interpolators, and hands 16 data bits and 16 edge bits a word to the logic at 100 MHz. Every block is a hand-written transistor subcircuit on the kit's devices. The equaliser is drawn, and every lane, model and equaliser figure is taken on its extracted netlist.

```
 bench TX         channel            rx_termination
 PRBS7 --------- RLGC ladder ------- pad --+-- equalizer --+-- slicer d0 --+
 800 mVppd       14 dB at 800 MHz          | main pair     +-- slicer d1 --+-- retimers --> deserializer x4 --> data words
 100 ohm, 80 ps  100 nF coupling           | delay chain   +-- slicer e0 --+                               --> edge words
                 200 fF pads               | tap pair      +-- slicer e1 --+
 bench I/Q 800 MHz --+-- phase_interpolator (data) --> d0, d1, retimers, deserializers, clock_divider --> word_clk
                     +-- phase_interpolator (edge, +16 codes) --> e0, e1, clock_load (dummy equal to the data side)
 package 0.1 ohm + 1 nH in VDD and VSS, decoupling, 20 mA aggressor every 10 ns
```

## Results

The equaliser is drawn, and every figure that involves it is taken on its extracted netlist ("extracted" below); the other blocks are simulated from their schematics. The model figures come from the lane model built from the same corner's block runs, with each equaliser path through its static curve at the lane's swing and each transition delayed as a front-end run with clocked slicers measured it, trained by the logic and training code, whose first step is the equaliser's gain calibration. Every figure in the table below comes from one run, R12: `.ci/run` on a clean clone of commit a3d878b with an empty HOME, 2026-12-23, which runs `signoff run signoff/equalizer.toml` and `signoff run signoff/rx.toml` whole (verdicts below the table). The equaliser in R12 has every transistor simulated as drawn, the gain lock sized by area, the supply straps and the drawn matching of the design review's items ER1 to ER6, ER12 and ER13. The run before it, R11 (commit 847057e), stopped at ff_hot in the slicer's characterisation, and its failure note is in doc/failures.md. "Open" would mean a row standing in `signoff/pending`; none of the rows in this table does. `signoff/pending` holds the findings that are still open outside it: tap_delay_crossed, slicer_offset_dr9, the supply's remaining ground and wiring-resistance misses (equalizer_supply_er1_er2), the tap DAC's centroid and the other matching details not drawn yet (equalizer_matching_er5_er6), and the gain lock's reach above code 47 (cal_lock_top_codes).

| Row | Limit | Typical | Worst of five corners | Source | Status |
|---|---|---|---|---|---|
| PRBS7 bit errors, transistor lane on trained codes | 0 | 0 | 0 at every corner | extracted equaliser, lane bench | met |
| Bits compared | at least 254 | 256 | 256 at every corner | extracted equaliser, lane bench | met |
| Eye height at the slicer input | at least 50 mVppd | 174 mV | 149 mV (ff_hot) | extracted equaliser, lane bench | met |
| Eye width at the slicer input (tt) | at least 0.45 UI | 0.86 UI | | extracted equaliser, lane bench | met |
| Energy (tt) | at most 60 pJ/b | 21.4 pJ/b | | extracted equaliser, lane bench | met |
| Model against transistors, eye height | at most 20 % | 2.7 % | 4.4 % (ss_cold) | model and extracted equaliser, lane bench | met |
| Model against transistors, zero-crossing time (the project's own row), worst median over the runs before a transition | within ±10 ps | -4.6 ps | -6.6 ps (ff_cold) | model and extracted equaliser, lane bench | met |
| Training on the nominal channel | passes | passed | passed at every corner | model, model bench | met |
| CDR lock from 16 phases at ±200 ppm, 40 µs runs | under 20 µs | 1.73 µs | 1.83 µs (ss_hot) | model, model bench | met |
| Timing margin at 1e-12, 5 mV rms and 10 ps rms (stretch) | at least 0.2 UI | 0.50 UI | 0.43 UI (ff_cold) | model estimate, model bench | met |
| Eye height, peak distortion (stretch) | at least 50 mVppd | 163 mV | 127 mV (ff_hot) | model, model bench | met |
| Boost at 800 MHz, tap code 0 | under 2 dB | 0.41 dB | 0.59 dB (ss_cold) | extracted, equaliser bench | met |
| Boost at 800 MHz, tap code 31, reset gain code | at least 14 dB | 21.3 dB | 14.5 dB (ff_cold) | extracted, equaliser bench, in both configurations | met |
| Tap delay after trim | 0.85 to 1.15 UI | 1.065 UI | 1.065 UI (tt) | extracted, equaliser bench | met |
| b/a at tap code 31 after the gain calibration (the project's own row), 20 dies | 0.70 to 0.98 | | 0.849 to 0.921 (ss_cold) | extracted, calibration bench | met |
| Boost at tap code 31 after the gain calibration (the project's own row), 20 dies | at least 14 dB | | 19.3 dB (ss_cold) | extracted, calibration bench | met |
| Least DC gain over tap codes after the gain calibration (the project's own row), 20 dies | above 0 | | 0.063 (ss_cold) | extracted, calibration bench | met |
| Equaliser DRC and LVS | clean | clean | | extracted, `signoff run signoff/equalizer.toml` | met (SIGNOFF PASS) |
| Slicer offset after trim, 20 samples | within 12 mV | -1.6 to 0.8 mV | 2.4 mV (ff_cold) | schematic, slicer bench | met |
| Interpolator monotonic over 64 codes | yes | yes | yes | schematic, interpolator bench | met |
| Smallest interpolator step | at least 8 ps | 15.3 ps | 11.9 ps (ff_cold) | schematic, interpolator bench | met |
| Largest interpolator step | at most 32 ps | 23.6 ps | 29.1 ps (ff_cold) | schematic, interpolator bench | met |
| Interpolator supply sensitivity | at most 0.5 ps/mV | 0.23 ps/mV | 0.32 ps/mV (ss_cold) | schematic, interpolator bench | met |
| Logic bench failures | 0 | 0 | | logic bench | met |
| Outputs unknown after reset (Icarus) | 0 | 0 | | logic bench | met |
| Unreachable channel reported | yes | yes | | logic bench | met |
| Logic setup slack, slow and fast corners, 5 % derate | at least 0 | | 0.156 ns (slow) | routed logic, flow bench | met |
| Logic hold slack, slow and fast corners, 5 % derate | at least 0 | | 0.125 ns (fast) | routed logic, flow bench | met |
| Logic routing and antenna violations | 0 | | 0 | routed logic, flow bench | met |

Each lane run carries 299 bits and compares every bit of 16 whole words sent after the first 40, on the tap, phase and slicer trims that the logic found on the model at the same corner. A run of a few hundred bits proves no low error rate, and ngspice's devices are silent in a transient. The timing margin is an estimate from the model's statistical eye, with 5 mV rms noise and 10 ps rms random jitter, read at the loop's settled point with its dither. The planted faults are all caught in R12: equalizer_tap_polarity (boost_max), interpolator_quadrant (cdr_lock) and loop_filter_sign (logic_failures) in signoff/rx.toml, and layout_cal_switch_gates (LVS) in signoff/equalizer.toml.

Other figures measured on the way:

| Figure | Value | Source and run |
|---|---|---|
| Channel SDD21 at 800 MHz, pads included | -14.01 dB | channel model, `make channel` |
| Channel pulse response against the FFT of SDD21 | within 0.05 % of the peak | channel model, `make channel` |
| Equaliser cell | 630.8 x 130.5 µm, 82,328 µm² | layout, R12 |
| Routed logic | 9,301 cells in a 227,718 µm² core (7,420 in 186,026 µm² before the gain calibration, R10) | OpenROAD flow, `make flow` on b145e8e |
| Chain node capacitance, c1 to c10 | 19.8 to 21.1 fF, 0.7 fF between p and n | extracted, `signoff extract layout/extract.toml equalizer` |
| Equaliser output capacitance, outp and outn | 35.6 and 35.5 fF | extracted, the same extraction |
| Delay codes | 5 (tt), 1 (ss), 10 (ff), nearest 1.0 UI at 27 °C | extracted with the transistors as drawn, delay-code sweep (benches/delay_codes) |
| Trained tap code | 12 at tt, 8 (ff_hot) to 14 (ss_cold) over the corners | model, lane bench, R10 |
| Phase detector vote balance on the trained codes, transistor and model | +0.07 and +0.13 at tt; +0.05 to +0.32 on the transistors (16 words) against -0.11 to +0.18 in the model (256 words) | extracted and model, lane bench, R10 |
| Edge slicers' sampling instant from the median zero crossing, transistor and model | -10.8 and -12.1 ps at tt; the two within 3.3 ps at every corner | extracted and model, lane bench, R10 |
| Transition delays the model takes, by the run of equal bits before (1 to 5 or more) | 6.1 to 11.2 ps at tt, 1.2 (ff_cold, single bits) to 22.1 ps (ss_cold, five or more) over the corners | front-end timing run in the characterisation, R10 |
| Loop latency, code change to moved clock edge plus the deserializer's word | 13.07 ns at tt, 13.07 to 14.35 ns, 2 words at every corner | schematic interpolator, characterisation, R10 |
| Baseline wander of the coupling capacitors over PRBS7's longest run | 0.06 to 0.08 mV | model bench, R10 |
| Settled point against the eye centre | -0.003 UI at tt, -0.038 to +0.025 UI over the corners | model, model bench, R10 |
| Supply ripple at the die (DR4 budget 20 mVpp) | 14.3 mVpp at tt, at most 15.7 mVpp (ss_hot) | extracted equaliser, lane bench, R12 |
| Mean differential voltage at the pad, whole PRBS7 periods (DR1, at most 5 mV) | 2.6 to 3.2 mV | extracted equaliser, lane bench, R10 |
| Worst hand-off slack, retimers to word (DR12) | 185 ps (ss_cold), 190 ps (ff_cold), 166 ps (ss_cold, 400 ps clock-to-Q), 225 ps or more at the crossed corners | schematic, `make handoff`, `make handoff-fast` and the crossed corners, 64 samples a stream, 2026-12-22 |
| Interpolator code round all 64 codes and back, one step a word, divider and deserializers attached (DR10) | 8 clock edges in every word, 129 words on their boundary, shortest clock pulse 540.6 ps (ff_cold), at ss_cold and ff_cold | schematic, `make quadrants`, 2026-12-22 |
| Slicer d0 offset after the logic's trim, equaliser and slicer with mismatch (DR9) | -2.5 to +5.4 mV at tt, -12.4 to +11.0 mV at ss_cold (misses 12 mV in one sample); -8.6 to +9.9 mV on the transistors at the trained trims | schematic offsets and model search, `make mismatch`, 10 samples at tt and ss_cold |
| Equaliser current | 9.17 mA at tt, 6.72 (ss_cold) to 14.79 mA (ff_hot) (8 mA budget) | extracted, equaliser bench, run E1 in the equaliser's page |
| CPU time, lane bench a corner (budget 15 min) | 12.8 to 13.1 min (12.8 at tt) | R12 |
| CPU time, model bench a corner (budget 5 min) | 5.7 to 6.3 min, over its budget since the gain sweep joined the characterisation | R12 |
| CPU time, flow bench (about 10 min planned) | 24.0 min | R12 |
| CPU time, interpolator bench a corner (budget 4 min) | 0.9 min | R10 |
| CPU time, the whole of CI (budget 200 min) | 182.7 min, 50.5 minutes of wall time on 8 cores; both configurations SIGNOFF PASS | R12 |
| Interpolator current | 3.6 mA at tt, 3.0 to 5.1 mA over corners | schematic, interpolator bench, R10 |
| Equaliser paths at 0.36 V on the pads, output over the small-signal line | tap path 0.51 (tap 2) to 0.83 (tap 31) at tt, 0.42 to 0.94 over the corners; main path 0.97 to 0.98 | extracted, characterisation in the model bench, R10 |

![Eye at the slicer input, transistor lane at tt](doc/plots/eye_tt.png)

The eye above is the equaliser's output around each slicer clock edge of the tt lane run of R10 (extracted equaliser); `make lane` redraws it.

![Equaliser layout](doc/plots/equalizer_layout.png)

The equaliser's layout above, left to right: bias and gain lock, input select and code inverters, the eleven delay cells, and the main path, tap pair, DAC and loads. `make layout` draws it, and the equaliser's page (doc/blocks/equalizer.md) has its floorplan and extracted figures.

![Routed logic](doc/plots/logic_layout.png)

The lane logic above, routed by OpenROAD-flow-scripts on sky130hd with li1 and the five metals shown, comes from `make flow` on b145e8e, with the gain calibration; `make flow` redraws it. The lane logic's page has its constraints and figures.

## Set-up and use

The project needs ngspice 45, the SKY130 kit under `PDK_ROOT` (sky130A with its standard cells), Magic, netgen, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3.11 with gdstk, Verilator 5, Icarus Verilog, gcc and g++, and the project's sign-off tool, `signoff`. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. Both commands below install the Python packages of `requirements.txt` where they are missing and build the logic harness from source, so nothing else needs setting up.

You run the lane at the typical corner with

    make lane

which reads the equaliser's calibration step over the gain codes, lets the logic pick the gain code on a model of those readings, characterises the blocks at that code, builds the lane model from them, trains the logic and training code on the model, runs the transistor lane on the trained codes and prints its figures, and writes the eye plot `doc/plots/eye_tt.png`. `make lane CORNER=ss_hot` runs another corner. You pass the tests with

    make test

which builds the device tables, the channel check, the logic harness and the drawn equaliser with its extraction, runs the unit tests, `signoff run signoff/equalizer.toml` and `signoff run signoff/rx.toml` (whose flow bench also takes the logic through the OpenROAD flow), and prints `signoff/pending`. CI runs `.ci/run`, which installs what the run needs, calls `make test` and prints the CPU minutes of the whole run.

Longer runs are make targets outside CI:

| Target | What it runs |
|---|---|
| `make layout` | the equaliser's GDS and its extraction with merged fingers into `build/`, and its picture `doc/plots/equalizer_layout.png` |
| `make tables` | gm/ID, delay and passive tables of the kit at every corner, into `build/`; `make tables-commit` copies them over `characterization/tables/` |
| `make channel` | channel loss and its pulse response against an FFT of SDD21 |
| `make logic` | the logic bench alone: training cases and lock sweep around the analytic lane, and the Icarus reset run |
| `make flow` | the logic through OpenROAD-flow-scripts on sky130hd at the slow and fast corners, its slack and routing violations, and the picture `doc/plots/logic_layout.png` (the same script is the flow bench of CI) |
| `make harness` | the Verilator harness of the logic and the training code, into `build/harness/` |
| `make handoff` | retiming and deserializer hand-offs with the divider at ss_hot, ss_cold and tt (design-review item DR12) |
| `make handoff-fast` | the same hand-offs at ff_hot and ff_cold, where the same-edge holds are tightest |
| `make crossed` | equaliser, slicer and hand-off benches at the crossed corners of supply, temperature and passives |
| `make decoupling` | the lane bench at tt with the decoupling at 0.8 and 1.2 times its size, ripple at the die and bit errors of each run (DR4) |
| `make quadrants` | the data interpolator's code once round all 64 codes and back at ss_cold and ff_cold with the divider and deserializers attached: clock edges a word, word boundary and shortest clock pulses (DR10) |
| `make mismatch` | the equaliser schematic and data slicer d0 with mismatch, 10 samples at tt and ss_cold, trimmed by the logic's search on the model, residual offset against 12 mV (DR9) |
| `make crossings` | the front end at ss_cold on PRBS7 at full and a quarter of the swing, at the tap code and at code 0: each path's crossings and each stage's compression (IR4) |
| `make fingers-check` | Magic's per-finger netlist of the equaliser against the merged one at the operating point, every device's current within 0.1 % (also part of `make test`) |
| `make mismatch-gain` | the gain calibration over 50 mismatch dies of the extracted equaliser at tt and ss_cold, b/a, boost and DC gain after it (ER4) |
| `make wiring` | the equaliser on Magic's RC extraction against capacitance only at tt and ff_hot, at the reset gain code and after each netlist's own gain calibration, and the supply drop to every tail (ER1) |

### Crossed corners

The figures of this section come from the schematic before the equaliser was drawn, and were not run again on its extraction. `make crossed` runs the equaliser, slicer (4 samples) and hand-off benches once at slow transistors and -40 °C at 1.89 V, fast transistors and 105 °C at 1.71 V, and slow and fast transistors against low and high resistors and capacitors at 27 °C and 1.8 V. The interpolator bench was run at the first two. Every block works at each crossing and no word is wrong. The tap delay misses and stands in `signoff/pending`. It reads 0.757 UI and 1.372 UI at the crossed passive corners, because the static delay code is chosen per transistor process while the chain follows its poly loads (codes 11 and 4 give 0.996 and 0.995 UI there). The divider ring's hold slack read 149.4 ps against 150 ps with fast transistors and high passives, and reads 245 ps since the flops' input pull-downs were lengthened (schematic, 2026-12-22). The block pages hold the tables.

## Layout of the project

| Folder | Contents |
|---|---|
| `blocks/` | one subcircuit a block, with the reason beside each size |
| `layout/` | the equaliser's layout: `equalizer.py` places its four blocks, each drawn by its own module on the device and wire functions of `devices.py`; `fingers.py` merges the extraction's fingers |
| `lane/` | the lane top `rx_lane.sp`, the block characterisation for the model, training and loop runs on the model, and the lane and model bench |
| `benches/` | channel, transmitter, package, the block benches and the logic bench |
| `model/` | the lane model: analytic lane, pulse responses and peak-distortion analysis, statistical eye and bathtub, the sample source the logic sees, lock time |
| `rtl/` | the logic in SystemVerilog, one module a file |
| `flow/` | the logic's OpenROAD flow: the script `flow.py`, its `config.mk`, the constraint file `rx_logic.sdc`, the flow's hooks and the report session |
| `firmware/` | the training code in C |
| `harness/` | the Verilator harness that joins the logic, the training code and the Python model |
| `characterization/` | the table generator and its tables |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | block pages, the design review table, the failure notes and plots |
| `tests/` | unit tests; `tests/cases/` holds inputs written for them, `tests/faults/` the planted faults, `tests/logic/` the logic testbenches |

The design review table is in `doc/design_review.rst` and the design failures met so far in `doc/failures.md`. The logic's registers and training steps are in `doc/blocks/logic.md`.
