# Supply decoupling

The decoupling block holds the lane's on-die capacitance between vdd and vss. The supply reaches the die through 0.1 Ω and 1 nH in each rail (benches/package.sp), and 200 pF of plain capacitance on that package rings at 252 MHz with a Q of 16 (design-review item DR4). The block therefore keeps only part of its capacitance plain and places the larger part behind a 2 Ω damping resistor, which takes the Q out of the resonance.

## Ports

| Port | Kind | Description |
|---|---|---|
| vdd, vss | supply | die supply, 1.8 V ±5 % |
| scale | parameter | multiplies both banks, 1 in the design |

## Banks

Both banks are nfet_01v8 gates of 10 × 10 µm in inversion, with the channel and body on vss.

| Bank | Devices | Capacitance |
|---|---|---|
| Plain | m = 440, gate on vdd | 347 pF |
| Damped | m = 1030, gate on vdd through res_generic_po, 5/120 squares (2.0 Ω) | 811 pF at tt, 805 pF at ss_hot |

The whole block reads 1158 pF at tt (small signal at 1 MHz on 1.8 V). The damped bank is sized to keep 800 pF at ss_hot, where the gate capacitance is lowest.

## Supply ripple

The lane bench draws a triangular 20 mA, 0.5 ns pulse every 10 ns from the die supply beside the lane itself, and prints `supply_ripple_mvpp`, the peak-to-peak of vdd_die less vss_die over the compared words. The budget is 20 mVpp, and the bench prints the figure against it.

## Decoupling sweep

You run the lane bench at tt with both banks 20 % smaller and 20 % larger with

    make decoupling

It calls `signoff sim signoff/rx.toml lane --corner tt --at decap_scale=0.8,1.2 -j 2`, which runs the two points in parallel on one core each. signoff writes `.param decap_scale=...` into each run's header, and every instance of the block (in lane/rx_lane.sp and in the characterisation decks of lane/characterise.py) passes it as `scale`, so the model, the training and the transistor lane all see the scaled capacitance. Without `--at` the decks define `decap_scale` as 1. The target then prints the ripple against the budget, the bit errors of the bits compared and the CPU time of each run, and it fails when a run fails or lacks one of these figures. `make decoupling DECAP_SCALES=0.8,1.0,1.2` adds a nominal point, and `CORNER=` selects another corner. The target is not part of `make test`.

The damping resistor stays at 2 Ω in the sweep, and both banks move together.

| Scale | Capacitance, tt | Ripple at the die | Bit errors | CPU time |
|---|---|---|---|---|
| 0.8 | 926 pF | 15.8 mVpp | 0 of 256 | 389.3 s |
| 1.0 | 1158 pF | 14.0 mVpp | 0 of 256 | 360.4 s |
| 1.2 | 1389 pF | 13.1 mVpp | 0 of 256 | 378.5 s |

The rows at 0.8 and 1.2 come from one `make decoupling` at tt, and the row at 1.0 from `signoff sim signoff/rx.toml lane --corner tt` on the same tree without `--at`, both on commit ebedc17, whose lane model still scaled each equaliser path by one gain (before the static curves and transition delays of design-review item IR4). The model sets only the trained codes here, and the ripple comes from the transistor lane. Each is a transistor lane run on the extracted equaliser, with the other blocks from their schematics, on the codes that training found on the model at the same scale, and compares 256 bits of PRBS7. The nominal ripple equals that of run R8 at tt (README), and the eye at the slicer input stays between 180.5 and 180.9 mV at the three sizes. The capacitance column is the small-signal figure at 1 MHz, simulated separately.
