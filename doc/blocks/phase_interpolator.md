# Phase interpolator

The phase interpolator makes the lane's sampling clocks. It takes the 800 MHz quadrature clocks from the bench, mixes them in a current-mode (CML) interpolator with 16 units of current per quadrant, and delivers a complementary rail-to-rail CMOS clock pair. A 6-bit Gray code selects one of 64 phases per 1.25 ns period, so the mean step is 19.5 ps. The lane uses two of these cells: one for the data slicers and one, 16 codes later, for the edge slicers.

## Ports

| Port | Direction | Description |
|---|---|---|
| cki_p, cki_n | input | I clock, 800 MHz, 0.4 Vpp a side around 1.3 V |
| ckq_p, ckq_n | input | Q clock, a quarter period after I |
| code5 .. code0 | input | Gray-coded phase, static CMOS levels |
| band1, band0 | input | Static band trim of the summing node, per process |
| outp, outn | output | Complementary CMOS clocks, rail to rail |
| iref | input | 50 uA bias current into the pin |
| vdd, vss | supply | 1.8 V ±5% |

outp rises a fixed delay after the I clock's rising crossing at code 0, and each code step moves it later by one 64th of the period. outn rises half a period after outp and clocks the odd-bit slicer. In the lane, each output drives one slicer clock, the clock pins of the retimers, deserializers and divider (or the clock_load dummy on the edge interpolator) and about 20 to 40 fF of wire.

## Phase code

The code is a reflected Gray code, so every step of one code changes exactly one bit, including the step from 63 back to 0. You must move the code one step at a time. Each bit is synchronised by one flop on the interpolator's own clock, decoded to unit weights and two quadrant signs, and registered on the rising edge of outn, which is away from the rising outp edge that samples the even bits. A new code reaches the current switches one to two clock periods after it is applied, depending on where it falls in the period.

| Codes | Phase moves from | to | Gray bit 5 | Gray bit 4 |
|---|---|---|---|---|
| 0 to 15 | +I | +Q | 0 | 0 |
| 16 to 31 | +Q | -I | 0 | 1 |
| 32 to 47 | -I | -Q | 1 | 1 |
| 48 to 63 | -Q | +I | 1 | 0 |

Gray bit 4 selects the negative I pair and Gray bit 5 the negative Q pair. The low four Gray bits, read as a plain binary number k, count the units on the Q side, because the reflected code runs them backwards in the odd quadrants. Bit 0 of k drives a single-unit cell, bits 3 to 1 are decoded to a thermometer of seven double-unit cells, and one more single-unit cell joins the Q side in the odd quadrants. The Q side therefore carries k units, plus one in the odd quadrants, and the I side carries the rest of the 16.

## Band trim

The band code switches MOS capacitance onto both summing nodes (band0 one unit, band1 two units, about 210 fF a unit when switched on). A larger code slows the summing node, which straightens the phase steps when the devices are fast. The code is chosen per process at 27 °C and kept unchanged at hot and cold, as a trim at test would be. Both the lane bench and the interpolator testbench take it from the process through `lane/trims.py`.

| Process | band1 | band0 | Summing-node capacitance added |
|---|---|---|---|
| ss | 0 | 0 | none |
| tt | 1 | 0 | about 420 fF a side |
| ff | 1 | 1 | about 630 fF a side |

## Schematic

```
 cki --[CML buffer, RC-shaped]--+--> +I pair --+              +-- sump --[CML gain]--+--[AC-coupled inverter x3]--> outn
                                +--> -I pair --+-- 700 ohm ---+                      |
 ckq --[CML buffer, RC-shaped]--+--> +Q pair --+   loads,     +-- sumn --------------+--[AC-coupled inverter x3]--> outp
                                +--> -Q pair --+   band caps                                         |
                                     |                                                               +-> register clock
                          sign switches (Gray bits 4, 5), 10 uA bleed under each pair
                                     |
                tail_i / tail_q <- 1 + 7 x 2 + 1 units of 40 uA, each cell steered to I or Q

 code[5:0] --> 1 flop --> Gray to weights --> register on outn --> unit-cell and sign switches
```

The input buffers slow the bench clock edges to about 180 ps with MIM capacitors, so that the weighted sum of I and Q crosses zero at a phase close to linear in the weight. The pairs are sized so that their tanh shaping cancels most of the bow left by the RC edges. A 10 µA bleed under every pair keeps the source node of a pair with no weight near its working point. Both signs of a side carry the same bleed, so it cancels in the sum, and a code next to a quadrant end settles as fast as the others.

A CML gain stage follows the summing nodes. At mid-code it swings about 0.6 V a side at ss_cold and 0.3 V at ff, where the band trim leaves the smallest summing-node swing. It drives two AC-coupled CMOS chains, each with a first inverter self-biased through 15 kΩ from its own output. That first inverter uses a low-threshold pfet, because a standard pfet has too little overdrive at ss_cold and its delay followed the supply. The self-bias holds the duty cycle near the ratio of the inverter's trip point to vdd, so the pair is sized to keep the trip point near vdd/2.

The flops are true single-phase clock flops written in the block, because the kit's static flops cost 24 to 28 devices each and the lane simulates two interpolators. They are refreshed every clock period and need a sharp clock, which a two-stage driver from the outp chain provides. The combinational decode uses kit standard cells. The block holds 363 transistors, 203 of them in the flops and their clock driver, which switch every cycle.

## Testbench

`benches/interpolator.py` is a command bench. It writes one ngspice deck with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, runs it and measures the result. Run it the way CI does, from the project root:

```
signoff sim signoff/rx.toml interpolator --corner tt -j 1 --out build/sim/interp/tt
```

The block is loaded as the lane's edge interpolator: 20 fF of wire on each output, a slicer clocked by each output (with a fixed 20 mV input, so both decide every cycle) and the clock_load dummy across both. The band code comes from the corner's process. The transient steps the Gray code through all 64 codes and back to 0, two clock periods a code, then holds codes 8 and 40 for one window at 20 mV above and one at 20 mV below the supply. Each code changes just after an outp rising edge of the code before it, so every code reaches the switches with the same latency, 1.5 periods after that edge. The phase of a code is read on the outp rising edge one period after its window ends, which is the second edge after its own switch and half a period before the next code's switch. The supply steps one period after the code, so that the step spans the read edge. The maximum time step is 15 ps. The solver runs with device bypass, which saves about a quarter of each iteration's load time, with reltol tightened to 5e-4 so that every step stays within 0.3 ps of a run without bypass at the default reltol, and with chgtol at 1e-13 C, which removes about 580 rejected time points a run. Every code's phase shifts together by -0.4 to +0.9 ps under bypass, which cancels in every figure. On codes 0 to 11, steps from the earlier three-period settings were within 0.35 ps at tt and 0.65 ps at ss_cold of a run with six periods a code and a 10 ps step, and the two-period reading moved every code's phase by at most 0.05 ps at tt against the three-period one.

The phase of a code is the delay from the I clock's rising crossing to the outp crossing of half the supply. The bench prints the figures below and the CPU time, and writes the phase table (per code, in ps) to `interpolator_phase_table.csv` in the run folder. `monotonic` is 1 only if all 64 steps around the circle, 63 to 0 included, are positive and add up to one period. `supply_ps_per_mv` is the larger phase shift of codes 8 and 40 between the two supply windows, per mV. The mid-quadrant codes have the smallest summing-node swing and moved most with the supply at ss_cold. The edge rates and duty cycle are medians over the sweep.

## Results

Every figure below is from the schematic with estimated wire loads, run with `signoff sim signoff/rx.toml interpolator --corner CORNER -j 1 --out build/sim/interpcpu/CORNER` on 2026-12-21 (run folder build/sim/interpcpu/CORNER).

| Figure | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| monotonic | 1 | 1 | 1 | 1 | 1 | 1 |
| step_min_ps | at least 8 | 15.30 | 17.32 | 14.85 | 15.45 | 11.87 |
| step_max_ps | at most 32 | 23.63 | 22.83 | 24.74 | 23.22 | 29.13 |
| supply_ps_per_mv | at most 0.5 | 0.232 | 0.206 | 0.323 | 0.123 | 0.183 |
| current_ma | | 3.61 | 3.27 | 3.02 | 5.06 | 4.23 |
| outp_rise_ps, 20 to 80% | | 40.4 | 40.0 | 38.3 | 56.4 | 42.2 |
| outp_fall_ps, 20 to 80% | | 36.0 | 33.3 | 27.7 | 51.0 | 39.3 |
| outp_duty_pct | | 53.0 | 51.3 | 51.2 | 48.5 | 52.7 |
| cpu_seconds | 240 | 160 | 210 | 218 | 201 | 200 |

The CPU time varies by about 20% with the machine's load. The ss_cold deck took 59,621 Newton iterations against 59,188 at tt, yet 218 s against 160 s, with a load average of 5 to 7.

Read one edge later (the third after the switch, with three-period windows), the supply windows that follow the code jumps of 8 and 32 codes move by 1.2 and 2.2 ps, and the supply figure at tt falls to 0.175 ps/mV. The figure in the table therefore still carries some of the code's settling and errs high.

The steps are largest mid-quadrant at ff_cold (up to 29.1 ps, from code 8 to code 10 of each quadrant) and smallest next to the quadrant ends. The four quadrants agree within 1.2 ps at every code.

The crossed corners were run once each with the three-period bench that stood before the change above:

| Figure | ss_cold at 1.89 V | ff_hot at 1.71 V |
|---|---|---|
| monotonic | 1 | 1 |
| step_min_ps | 15.17 | 15.95 |
| step_max_ps | 24.65 | 22.69 |
| supply_ps_per_mv | 0.174 | 0.207 |
| outp_duty_pct | 50.7 | 50.6 |

They come from `signoff sim signoff/rx.toml interpolator --corner ss_cold --at vdd=1.89 -j 1 --out build/sim/interp/ss_cold_1v89` and `--corner ff_hot --at vdd=1.71 -j 1 --out build/sim/interp/ff_hot_1v71` on 2026-12-21, schematic, with the band code of the process (0 and 3).

## Phase table and loop latency of the lane model

The lane model takes its phase table from its own run of this block, made by the model and lane benches in `lane/characterise.py`, and not from the testbench above. That run loads the interpolator as the lane's edge clock and steps the Gray code through all 64 codes, 2.5 clock periods a code, in one transient. Each code is read on the last outp edge before the next code can reach the output, and the slicer's aperture is added. Every code is measured, so the table needs no interpolation. The table is not required to rise with code, so that a faulty interpolator still reaches the model, where it fails the lock row.

The same run gives the loop latency that the model applies to every code the logic drives. For each code change the run finds the first outp edge that moved by a tenth of the step (or 2 ps), and the longest of these delays is taken. The deserializer's word (10 ns) is added, and the sum is rounded up to whole words. The bench prints the delay, the latency and the words.

| Figure | tt | ss_cold |
|---|---|---|
| Code change to first moved edge, longest | 3.07 ns (2.45 periods) | 3.83 ns (3.06 periods) |
| Loop latency | 13.07 ns, 2 words | 13.83 ns, 2 words |
| Phase steps | 14.5 to 24.3 ps | 15.1 to 25.1 ps |
| CPU time of the phase run, 64 codes | 70.8 s | 68.3 s |
| CPU time of the phase run, 20 codes | 21.2 s | 23.4 s |

These figures are from the schematic interpolator (the equaliser is extracted), run with `signoff sim signoff/rx.toml model --corner CORNER -j 1 --out build/sim/ir9_model_CORNER`. The 20-code rows are from the same bench before the change, when the table was measured at codes 0, 4, 8, 12 and 15 of each quadrant and interpolated between them. At tt that interpolation was up to 3.1 ps (code 42) and 1.6 ps rms from the 64 measured codes, and its steps spanned 16.7 to 22.2 ps.

The 64-code run costs about three times the 20-code one, and the periods a code and the 25 ps step cap are kept. At two periods a code, as in the testbench, the edge taken would come 2.25 to 3.25 periods after its change, so a code whose first edge moves 2.45 periods after it (tt) would be read on that edge, which carries only part of the step. A 50 ps step cap saves only 8 % of the run and moves edges by up to 2.5 ps.

At ss_cold, codes 58, 60 and 62 reach the output a period later than their neighbours, and their first edge moves by under a tenth of the step. The run reads each of them on the next edge, which carries the rest of the step, and flags them as possibly unsettled. The steps at ss_cold agree with the testbench's 14.85 to 24.74 ps, so these readings are taken as settled.

## Quadrant crossings with the divider and deserializers

The code changes on the clock that the interpolator makes, so a badly timed change at a quadrant boundary could cut or add a clock edge, and the divider would then move the word boundary (design-review item DR10). `benches/quadrants.py` checks this on transistors with the interpolator loaded and clocking its blocks as in the lane. You run it with

```
make quadrants
```

which runs ss_cold and ff_cold (set `CORNERS` for others) from the model headers in `build/headers` and writes each run into `build/quadrants/CORNER`. The script exits non-zero if any check fails or any figure is missing. `--schedule boundaries` runs four steps up and back at each boundary in four short transients in place of the full climb, and `--reuse` measures runs already on disk.

The deck holds the data interpolator with every block that its two outputs drive in `lane/rx_lane.sp`: the wire loads, the two data slicers, the seven retimers, the divider and all four deserializers. The Gray code comes from kit flops (`dfrtp_1` or `dfstp_1`, reset to the first code) clocked by the divider's word clock through a `clkbuf_4`, and reaches the code pins through 150 Ω and 10 to 35 fF, a different load on each bit. The flops' D inputs change half a word away from the word clock edge that takes them. The quadrature clocks and the bias are the lane's bench sources. The slicers see PRBS7 at ±50 mV a side around 1.35 V, whose bit edges are placed halfway between the expected sampling instants and follow the code, as data from a transmitter with a frequency offset would. The edge streams' retimers take a tied-low input. A short run at the first code measures the clock phases and the first word clock edge that place the data, and the code register then climbs once round all 64 codes and back down, one step a word (130 words, 1.31 µs), which crosses every quadrant boundary in both directions.

| Check | Pass condition |
|---|---|
| Rising edges of dclk, dclkb and the divider's local clock in each word | exactly 8 |
| Change of the divider's latency (word period less the span of the 8 clock periods it counted) | at most 10 ps |
| Word period less 10 ns, and dclk period less 1.25 ns | at most one step (32 ps) either way |
| Phase change of each word whose code changed, in the code's direction | 8 to 32 ps |
| Phase at the end against the start, after the round trip | within 3 ps |
| Runt pulses (a crossing of 30 % or 70 % of the supply that turns back before the other) | none |
| Code bit changes that reach the interpolator's pins | as many as the schedule makes |
| Words of the even and odd deserializers, from the third word clock edge, each 16 bits after the last | all on their place in the pattern |
| Code changes at the flops' D inputs from a word clock edge | at least 2 ns |

The word at the second word clock edge holds bits sampled during start-up, before the divider's reset ends, so words are compared from the third edge, whose bits all come before the first code step. The shortest high and low pulses are taken at half the supply between the first and last word clock edges. The run also prints the time from each code bit's arrival at the interpolator to the nearest rising edge of the register clock (clk_reg), where the synchroniser samples it.

The figures below are from the schematic with estimated wire loads, from `make quadrants` on 2026-12-22 (run folders build/quadrants/ss_cold/climb and build/quadrants/ff_cold/climb).

| Figure | ss_cold | ff_cold |
|---|---|---|
| Clock edges in every word | 8 | 8 |
| Divider latency change, largest | 2.8 ps | 2.2 ps |
| Word period less 10 ns, largest | -25.2 ps | -29.7 ps |
| dclk period less 1.25 ns, largest | -23.9 ps | +20.2 ps |
| Phase steps, both directions | 14.9 to 24.4 ps | 11.8 to 29.4 ps |
| Phase after the round trip | -0.26 ps | +0.10 ps |
| Runt pulses | 0 | 0 |
| Words compared, off their place | 129, 0 | 129, 0 |
| Shortest high and low pulse, dclk | 608.6 and 595.5 ps | 635.6 and 553.5 ps |
| Shortest high and low pulse, dclkb | 616.6 and 590.4 ps | 634.4 and 560.2 ps |
| Shortest high and low pulse, divider's local clock | 609.0 and 597.5 ps | 648.9 and 540.6 ps |
| Code bit arrival to the nearest clk_reg rising edge, least | 365 ps | 0.04 ps |
| CPU time of the corner, alignment run included | 1149 s | 1251 s |

No clock edge was cut or added and no word moved at either corner. The shorter schedule, run the same day with `python3 benches/quadrants.py --corners ss_cold ff_cold --schedule boundaries --out build/quadrants_boundaries`, passed at both corners as well: 8 clock edges in every word, 36 words on their place, steps of 14.1 to 20.7 ps (ss_cold) and 11.9 to 15.8 ps (ff_cold) next to the boundaries, a shortest pulse of 579.4 ps (ff_cold, the divider's local clock low), in 427 and 462 CPU seconds. The steps agree with the interpolator testbench's at the same corners, and every pulse stays within 85 ps of the half period.

At ff_cold the code bits reach the interpolator between 15 ps before and 201 ps after a rising edge of clk_reg, so the synchroniser samples every change inside its own setup and hold window. The relation is fixed by the word clock's path through the divider and the logic's clock tree, so it holds for every code of the climb. Because only one bit changes a step, the flop resolves to the old or the new code, and either way the new code reached the current switches within its word (every step measured 11.8 to 29.4 ps). Note that a transient run resolves such a flop without noise, so the run shows that either outcome is harmless and says nothing of metastable settling time. At ss_cold the changes keep at least 365 ps from the edge.

The run was not made at tt or at the hot corners, with mismatch, or on a drawn interpolator. The edge interpolator and the logic's own clock tree and placement are not in the deck (a `clkbuf_4` and fixed routes stand for the tree), and resets and PHASE writes, which ramp one step a word in the logic, were not run on transistors.

## Limitations

The testbench takes 2.7 to 3.6 CPU minutes a corner, within the 4-minute budget with little to spare on a loaded machine. The two slicers in the load are 242 of the 609 transistors in the deck, and each time point costs about the same for every device, so the load alone is about 40% of the time. The supply sensitivity is read at codes 8 and 40 only. The block draws 3.0 to 5.1 mA over the corners, over the 3 mA planned, mostly in the CML gain stage and the self-biased first inverters.
