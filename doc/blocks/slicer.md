# Slicer

The slicer is a StrongARM latch followed by a NOR SR latch. It samples the equaliser output on the rising edge of `clk` and holds its decision on `outp`/`outn` until the next rising edge. Four instances sit in the lane (d0, d1, e0, e1), all driven directly by the equaliser's CML output.

While `clk` is low, PMOS devices precharge the integration nodes (`intp`, `intn`) and the latch outputs (`latp`, `latn`) to `vdd`. When `clk` rises the tail turns on, the input pair discharges the integration nodes at a rate set by the input, and the cross-coupled pairs regenerate the difference to full swing. Each latch output drives one inverter, and the inverters set or reset the NOR latch. The decision is therefore held through the precharge phase, and the StrongARM sees the same load whatever the stored state. `outp` is high when `inp` was above `inn` by more than the trimmed threshold.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | Equaliser output, common mode 1.2 to 1.6 V |
| clk | in | CMOS sampling clock from the phase interpolator, decides on the rising edge |
| outp, outn | out | Complementary CMOS decision, held until the next rising edge |
| trim6 | in | Trim sign (static CMOS level) |
| trim5 .. trim0 | in | Trim magnitude, binary (static CMOS levels) |
| vdd, vss | supply | 1.8 V nominal |

## Offset trim

The trim adds capacitance to one integration node, so that node discharges later and the threshold moves. Six binary-weighted NMOS varactors hang on each integration node, unit k being 0.42 µm × 2^k wide at minimum length. The varactor gate is on the node, and an inverter drives its source and drain. A low drive inverts the channel and loads the node, a high drive leaves only overlap capacitance. The decode enables the units named by trim5..trim0 on `intp` when trim6 is low and on `intn` when trim6 is high.

Read the code as a signed number, +m for trim6 low and -m for trim6 high, where m is trim5..trim0. The threshold rises with the signed code, so you cancel a positive untrimmed offset with a negative code. Codes +0 and -0 give the same threshold.

Capacitance was chosen over current injection because the integration nodes are so sensitive (about 30 mV per fF at typical) that a 2 mV current step needs about 1 µA, which only megohm resistors or very long devices give, and their own capacitance on the node then outweighs the current. A minimum varactor switches about 0.5 fF, which is near the wanted step once the overlap of all units is on the node.

| Figure, tt, no mismatch | Value |
|---|---|
| Step near code 0 | 3.1 mV |
| Mean step up to code 8 | 2.7 mV |
| Threshold at code +63 and -63 | +140 mV and -139 mV |

The step shrinks toward the ends of the range because each enabled unit adds to the node capacitance. Use the step that the slicer bench prints at the corner in use rather than a fixed figure.

## Timing and current

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Clock-to-Q, rising output, 20 mV overdrive | 290 ps (300 ps with the wire loads, 60 mV input) | 349 ps | not yet run on the final netlist |
| Clock-to-Q, falling output, 20 mV overdrive | 216 ps | 245 ps | not yet run on the final netlist |
| Supply current at 800 MHz, code 0 | 0.14 mA | 0.13 mA | |

Clock-to-Q runs from `clk` at 50% to the later of `outp` and `outn` at 50%, with 5 fF on each output. The rising output comes one NOR delay after the falling one.

The slicer bench loads `outp` with the retimer instead, and reads the worst of the four output edges after a ±60 mV input. Over its 20 mismatch samples (schematic, `signoff sim signoff/rx.toml slicer --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 20`) it gives:

| Corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Clock-to-Q, worst edge | 266 to 272 ps | 352 to 375 ps | 318 to 330 ps | 240 to 249 ps | 196 to 203 ps |

## Testbench

`benches/slicer.sp` searches the trim inside one transient and prints the offset left after trim. It drives the inputs through 300 Ω per side from a 1.4 V common mode, and the clock through 50 Ω with 50 ps edges. As in the lane, `outp` drives a retimer (blocks/retimer.sp) clocked on the opposite phase, and `outn` carries only the slicer's own wire. The bench lists `retimer` beside `slicer` among its cells.

1. Six clock periods with a ±60 mV input give the clock-to-Q figure.
2. With zero input the trim pins count through the even codes +0 to +30 and then -0 to -30, one code a clock period. The decision flips between two even codes, and the odd code between them is within one step of zero offset. A flip between +0 and -0 shows in neither half, only as a low end of the first half and a high start of the second, and code 0 is then taken.
3. A second analysis holds the odd code while the input ramps over ±6 mV in 16 periods (0.8 mV a period), then holds code 0 while the input ramps over a window around the expected untrimmed offset.
4. A third analysis holds the neighbouring code on the other side of zero (one code up if the odd code's threshold is below zero, one down if above) for the same ±6 mV ramp.
5. The threshold of each segment is the input midway between the last low and the first high decision. Of the two codes around zero, the one whose threshold is nearer zero is kept.

| Figure | Meaning |
|---|---|
| offset_mv | Threshold at the kept code, in mV, resolution 0.8 mV |
| offset_untrimmed_mv | Threshold at code 0, in mV, resolution 1/15 of its window |
| trim_step_mv | Mean step between code 0 and the kept code, or the step between the two codes when code 0 is kept, in mV |
| trim_code | Kept signed code |
| clk_to_q_ps | Worst clock-to-Q of the four output edges, in ps |

The measures `flip_up` and `flip_down` look for the flip in each half of the scan, and at least one of them finds nothing, so the bench lists both in its `may_fail`. If neither half flips and the halves do not meet at code 0, the offset is outside the scanned codes and the bench prints no offset, which fails the row. The scan stops at ±30 codes, about five times the rms mismatch offset at tt in trim steps, although the trim reaches ±63.

The ramps approach the threshold from below after a run of low decisions, so the figure includes the latch memory in that direction (about 1 mV at typical). The bench caps the time step at 100 ps, and a 50 ps cap moved the kept threshold of one tt sample by one ramp step (0.8 mV).

A sample takes about 0.2 CPU minutes (12.2 s on average over the 100 samples of the five-corner run, 13.5 s at tt), against 0.50 minutes for the earlier bench that scanned every code from -63 to +63 and ramped each code over 48 periods. The deck now solves with KLU, which gave the same offset, trim step and clock-to-Q on one sample at tt and two each at ff_cold and ss_hot, in about 16 % less time (8.8 against 7.4 CPU s for the tt deck run alone, 2026-12-21).

## Mismatch

The figures below are from the 20-sample mismatch run at each corner (schematic, `signoff sim signoff/rx.toml slicer --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 20`). Every sample meets the 12 mV limit, and the largest kept code (14) is well inside the scanned ±30.

| Corner | Untrimmed offset | rms | Offset after trim | Kept codes | Mean step |
|---|---|---|---|---|---|
| tt | -32.4 to +30.7 mV | 15.9 mV | -1.6 to +1.6 mV | -11 to +12 | 2.4 to 3.2 mV |
| ss_hot | -32.4 to +28.5 mV | 15.9 mV | -0.8 to +0.8 mV | -13 to +14 | 2.2 to 2.9 mV |
| ss_cold | -33.2 to +28.5 mV | 15.5 mV | -1.6 to +1.6 mV | -13 to +14 | 1.8 to 2.6 mV |
| ff_hot | -34.1 to +30.7 mV | 16.5 mV | -1.6 to +1.6 mV | -10 to +12 | 2.4 to 4.0 mV |
| ff_cold | -31.0 to +28.1 mV | 14.7 mV | -1.6 to +2.4 mV | -9 to +10 | 2.4 to 3.3 mV |

The offset after trim falls on multiples of the 0.8 mV ramp step. The two mean steps above 3.3 mV (ff_hot) come from samples that kept code 0 or 1, where a single step is read at the ramps' resolution.

## Mismatch with the equaliser

`make mismatch` runs one data slicer behind the equaliser on transistors and trims it with the logic's own offset search, for design-review item DR9. It runs `signoff sim benches/mismatch/mismatch.toml mismatch --corner tt,ss_cold --samples 10 -j 2` and then `benches/mismatch_report.py`, which prints every sample and the worst and exits non-zero if a sample misses 12 mV or gave no figures. The seeds are signoff's fixed seeds 1 to 10 at each corner. The equaliser is its schematic (blocks/equalizer.sp) with the real cal switch, behind the termination, package and decoupling of the lane's front end. Its output bus carries 30 fF a side and the four slicers, clocked as in the lane, and d0 drives its retimer on the opposite clock.

Each sample (benches/mismatch.py) runs three ngspice passes on one netlist. The mismatch drawn for a seed follows the order of the instances, so the passes differ only in their sources, and each pass repeats the equaliser's offset with cal at tap code 0, which must agree within 0.1 µV.

1. With cal asserted an operating point at every tap code gives the equaliser's output offset, and with cal released a DC sweep of ±10 mV on the pads gives its data-mode offset and DC gain. A transient then ramps the pads at tap code 0 in three segments of 40 clocks, at trims 0, +48 and -48. The threshold is read at the slicer's pins as the pin voltage at which d0 turns from 0 to 1, placed by the count of zeros on the ramp, from a line fitted to the pins against the pads just ahead of each clock edge.
2. A second transient ramps the same three trims over windows of two coarse steps either side of the first thresholds (about 0.55 mV a clock at the pins). The trim step is the difference between the thresholds at +48 and -48 over 96.
3. The measured offsets at all 32 tap codes, d0's threshold at trim 0 (taken by all four slicers) and the trim step go into the logic bench's analytic lane, and the Verilated logic and training code train on it at 0 ppm. A third transient reads d0's threshold at the trim that the cal search left and at the trim that training re-centred, on the transistors.

The offset is the equaliser's output offset less d0's threshold at trim 0, in volts at the slicer's pins, so a positive offset wants a positive trim. Two residual offsets are judged against 12 mV:

| Figure | Meaning |
|---|---|
| residual_mv | offset at the trained tap code less the trained trim times the trim step (model search on measured offsets) |
| residual_transistor_mv | the equaliser's data-mode output offset at the trained tap code less d0's threshold measured at the trained trim |
| residual_cal_mv, residual_cal_transistor_mv | the same at tap code 16 with cal, after the cal search |

The figures below come from the schematic (transistor offsets, thresholds and trim step) and from the model (the search and the trained codes), run 2026-12-22.

| Corner | Samples | Offset at tap 16, cal | Offset at the trained code | Trim step | Trained tap | Trained trim | Left, model | Left, transistors | Left at tap 16, transistors |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | -40.9 to +31.4 mV | -43.3 to +27.6 mV | 1.85 to 2.20 mV | 10 to 12 | -19 to +12 | -2.5 to +5.4 mV | -1.4 to +4.2 mV | -3.3 to +3.2 mV |
| ss_cold | 10 | -39.3 to +22.9 mV | -40.9 to +20.5 mV | 1.58 to 1.80 mV | 10 to 12 | -16 to +6 | -12.4 to +11.0 mV | -8.6 to +9.9 mV | -3.1 to +4.9 mV |

The run fails. ss_cold sample 10 is left -12.37 mV from centre by the model's search, beyond the 12 mV limit, and the worst on the transistors is +9.87 mV (ss_cold sample 2). At tt every sample is within 5.4 mV. The cause is in the eye search, not in the offsets (doc/failures.md, Slicer). The trim-0 threshold read again in the third pass moved by -0.89 to +0.71 mV from the second, which is the reading's repeatability. A sample took 214 to 257 CPU s, 77.5 CPU minutes for the 20, about 40 minutes of wall time on two cores, which is over the hour the run was meant to stay under.

Near the large codes of the step measurement the decisions scatter over a few millivolts, because the other three slicers kick the pins back while d0 decides. The count of zeros takes the middle of that band. The step taken from ±48 is not the step at the trims the search uses. At -17 one tt sample's threshold lay 3.3 mV below the line through trim 0 and ±48, so the residual on the transistors and the model's residual differ by up to 3.8 mV (ss_cold sample 10).

The run does not exercise the edge slicers, the lane's signal at the corner or the equaliser's extracted netlist. The model lane is the logic bench's analytic lane at tt for both corners, with the sample's offsets, so the trained tap code is that lane's and not the corner's. Offsets are DC quantities and the extraction adds capacitance only.

## Crossed corners

The locked corners pair slow transistors with the low supply and fast ones with the high supply, and poly and capacitors with the transistors. The specification's ranges also allow the crossings below, which benches/crossed/crossed.toml holds outside CI. The figures are from the schematic, `signoff sim benches/crossed/crossed.toml slicer --corner ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high --samples 4`, four mismatch samples a corner.

| Corner | Transistors, supply, temperature, poly and capacitors | Offset after trim | Kept codes | Clock-to-Q, worst edge |
|---|---|---|---|---|
| ss_cold_hv | ss, 1.89 V, -40 °C, high | -0.8 to +0.8 mV | -11 to +8 | 272 to 275 ps |
| ff_hot_lv | ff, 1.71 V, 105 °C, low | -0.8 to +0.8 mV | -12 to +8 | 269 to 271 ps |
| ss_rc_low | ss, 1.8 V, 27 °C, low | -0.8 to +0.8 mV | -12 to +9 | 308 to 323 ps |
| ff_rc_high | ff, 1.8 V, 27 °C, high | -0.8 to +1.6 mV | -11 to +8 | 238 to 249 ps |

Every sample meets the 12 mV limit at every crossing.

## Limits

The clock-to-Q target of 250 ps at ss_cold is not met (349 ps with 5 fF, 330 ps with the retimer), and with the retimer the slowest corner is ss_hot (375 ps). The varactor overlap on the integration nodes and the two gate delays of the SR latch are the main terms.
