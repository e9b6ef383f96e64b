# hodretimer receive lane

hodretimer is the receive lane of a retimer for a pluggable optical module, on SKY130 at 1.8 V ±5 % from -40 to 105 °C. It takes 1.6 GBd NRZ from the host through a 14 dB board route and connector, equalises it with a one-tap feed-forward analog equaliser, samples it at half rate with StrongARM data and edge slicers clocked by two CML phase interpolators, and hands 16 data bits and 16 edge bits a word to the logic at 100 MHz. Every block is a hand-written transistor subcircuit on the kit's devices.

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

Figures are from the schematic (no layout is drawn yet) at the typical corner unless a row says otherwise. The model figures come from the peak-distortion model built from the same corner's block runs. "Open" means the row stands in `signoff/pending`.

| Row | Limit | Typical | Worst of five corners | Source and run | Status |
|---|---|---|---|---|---|
| PRBS7 bit errors, transistor lane | 0 | 0 | 0 at every corner | schematic, lane bench (`signoff sim signoff/rx.toml lane`, 2026-12-21) | met |
| Bits compared | at least 254 | 304 | 288 (ss_hot) | schematic, lane bench (`signoff sim signoff/rx.toml lane`, 2026-12-21) | met |
| Eye height at the slicer input | at least 50 mVppd | 191 mV | 156 mV (ff_hot) | schematic, lane bench (`signoff sim signoff/rx.toml lane`, 2026-12-21) | met |
| Eye width at the slicer input (tt) | at least 0.45 UI | 0.89 UI | | schematic, lane bench (`signoff sim signoff/rx.toml lane`, 2026-12-21) | met |
| Energy (tt) | at most 60 pJ/b | 21.4 pJ/b | | schematic, lane bench (`signoff sim signoff/rx.toml lane`, 2026-12-21) | met |
| Model against transistors, eye height | at most 20 % | 2.1 % | 7.3 % (ss_cold) | model and schematic, same run | met |
| Boost at 800 MHz, tap code 0 | under 2 dB | 0.67 dB | 1.10 dB (ss_cold) | schematic, equalizer bench | met |
| Boost at 800 MHz, tap code 31 | at least 14 dB | 27.1 dB | 21.9 dB (ff_hot) | schematic, equalizer bench | met |
| Tap delay after trim | 0.85 to 1.15 UI | 0.995 UI | 1.038 UI (ss_hot) | schematic, equalizer bench | met |
| Slicer offset after trim, 20 samples | within 12 mV | -1.5 to 1.0 mV | -2.3 mV (ff_hot) | schematic, slicer bench | met |
| Interpolator monotonic over 64 codes | yes | yes | yes | schematic, interpolator bench | met |
| Smallest interpolator step | at least 8 ps | 15.5 ps | 4.8 ps (ss_hot) | schematic, interpolator bench | open |
| Largest interpolator step | at most 32 ps | 24.3 ps | 38.5 ps (ss_cold) | schematic, interpolator bench | open |
| Interpolator supply sensitivity | at most 0.5 ps/mV | 0.34 ps/mV | 0.69 ps/mV (ss_cold) | schematic, interpolator bench | open |
| Training, CDR lock, timing margin, logic, flow | | | | not built | open |

The block figures come from `signoff sim signoff/rx.toml BENCH --corner CORNER` on the committed schematics, and the lane figures from `signoff sim signoff/rx.toml lane` at all five corners on 2026-12-21, which runs the same lane bench as CI's `signoff run signoff/rx.toml`. The lane compares every bit of 18 or 19 whole 16-bit words sent after bit 132 of the PRBS7. Other figures measured on the way:

| Figure | Value | Source and run |
|---|---|---|
| Channel SDD21 at 800 MHz, pads included | -14.01 dB | channel model, `make channel` |
| Channel pulse response against the FFT of SDD21 | within 0.05 % of the peak | channel model, `make channel` |
| Peak-distortion eye at the chosen tap, transient pulse | 150 to 198 mV over the five corners (180 mV at tt) | model, lane bench (`signoff sim signoff/rx.toml lane`, 2026-12-21) |
| Supply ripple at the die (DR4 budget 20 mVpp) | 14.3 mVpp at tt, 15.3 mVpp at worst (ss_hot) | schematic, lane bench (`signoff sim signoff/rx.toml lane`, 2026-12-21) |
| Worst hand-off slack, retimers to word (DR12) | 174 ps (tt), 180 ps (ss_cold, 400 ps clock-to-Q) | schematic, `make handoff`, 48 samples a stream |
| Equaliser current | 9.7 mA (8 mA budget) | schematic, equaliser block run |
| Interpolator current | 3.7 mA | schematic, interpolator bench |
| Mean differential voltage at the pad, whole PRBS7 periods (DR1, at most 5 mV) | 2.6 to 3.2 mV | schematic, lane bench (`signoff sim signoff/rx.toml lane`, 2026-12-21) |
| Launched swing at the transmitter pads (DR14, 800 mVppd within 10 %) | 829 to 851 mVppd | schematic, lane bench (`signoff sim signoff/rx.toml lane`, 2026-12-21) |
| Edge bits that differ from two equal data bits around them (SR2) | 0 at every corner | schematic, lane bench (`signoff sim signoff/rx.toml lane`, 2026-12-21) |
| Lane bench CPU time | 35 minutes at tt, 45 at ff_cold, on one CPU a corner (budget 12) | schematic, lane bench (`signoff sim signoff/rx.toml lane`, 2026-12-21) |


The lane run compares the bits that the deserializers deliver with the PRBS7 sent, so a count of errors is only as good as its number of bits. A run of a few hundred bits proves no low error rate, and ngspice's devices are silent in a transient.

![Eye at the slicer input, transistor lane at tt](doc/plots/eye_tt.png)

The eye above is the equaliser's output around each slicer clock edge of the tt run named in the table (schematic); `make lane` redraws it.

## Set-up and use

The project needs ngspice 45, the SKY130 kit under `PDK_ROOT` (sky130A with its standard cells), Python 3.11, Verilator 5, Icarus Verilog, gcc and g++, and the project's sign-off tool, `signoff`. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. Both commands below install the Python packages of `requirements.txt` where they are missing and build the logic harness from source, so nothing else needs setting up.

You run the lane at the typical corner with

    make lane

which characterises the blocks at the corner, chooses the tap and phase codes, runs the transistor lane and prints its figures, and writes the eye plot `doc/plots/eye_tt.png`. `make lane CORNER=ss_hot` runs another corner. You pass the tests with

    make test

which builds the device tables and the channel check, runs the unit tests and `signoff run signoff/rx.toml`, and prints `signoff/pending`. CI runs `.ci/run`, which installs what the run needs and calls `make test`.

Longer runs are make targets outside CI:

| Target | What it runs |
|---|---|
| `make tables` | gm/ID, delay and passive tables of the kit at every corner, into `build/`; `make tables-commit` copies them over `characterization/tables/` |
| `make channel` | channel loss and its pulse response against an FFT of SDD21 |
| `make handoff` | retiming and deserializer hand-offs with the divider at ss_hot, ss_cold and tt (design-review item DR12) |

## Layout of the project

| Folder | Contents |
|---|---|
| `blocks/` | one subcircuit a block, with the reason beside each size |
| `lane/` | the lane top `rx_lane.sp` and the lane bench that characterises, chooses codes, runs and measures |
| `benches/` | channel, transmitter, package and the block benches |
| `model/` | peak-distortion analysis and spectral helpers |
| `characterization/` | the table generator and its tables |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | block pages, the design review table, the failure notes and plots |
| `tests/` | unit tests; `tests/cases/` holds inputs written for them |

The design review table is in `doc/design_review.rst` and the design failures met so far in `doc/failures.md`.
