# Equalizer

The equalizer is a one-tap feed-forward equalizer in CML, after the structure of "A 100-Gb/s, 1-tap Feed-forward based Analog Equalizer for Optical Communication Applications" (Section II). Its output is a·x(t) - b·x(t - T) with T = 1 UI (625 ps). A degenerated main pair gives a·x(t). A chain of eleven degenerated delay cells gives x(t - T), and a lightly degenerated tap pair, whose tail current comes from a 5-bit binary DAC, gives b·x(t - T). Both pairs share one pair of 462 ohm poly loads, and the tap pair's drains reach them crossed, so the tap subtracts. The outputs drive the four slicers directly.

Every gain in the tap path is held by a gain lock inside the block. A half-scale replica of a delay cell receives a DC step of about 85 mV, and an amplifier moves the tail bias line (nchain) until the replica's output step equals the input step, which is set by two equal poly resistors. All delay cells, the replica and the tap DAC are biased from nchain with the same width per unit of current, so every cell keeps a gain of 1 and the tap pair's gm follows 1/R of the kit poly at each corner. The main pair's gain is mostly the ratio of its load to its degeneration resistor, so its tails are biased from a (vdd - Vgs)/R reference instead, which keeps the output common mode and the main pair's swing range steadier over the corners. A constant-gm core fed from iref biases the lock amplifier and the step currents, and iref starts the core.

## Ports

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | differential input from the termination, common mode about 0.69·vdd |
| outp, outn | out | CML output to the slicers' inp and inn |
| cal | in | 1 connects both paths to the pads' common mode, for offset calibration |
| calstep | in | with cal at 1, 1 adds the calibration step to both paths |
| calneg | in | 0 gives a positive step, 1 reverses it |
| tap4..tap0 | in | tap weight, binary, 0 is the least boost |
| delay3..delay0 | in | delay trim, binary, higher codes give more delay |
| degen2..degen0 | in | main-pair degeneration, 000 is the nominal setting |
| gain5..gain0 | in | chain gain trim, binary, reset code 32, a higher code raises b/a |
| iref | in | 50 µA bias current into the pin |
| vdd, vss | supply | 1.8 V nominal |

All code inputs are static CMOS levels.

## Codes

The tap code sets the tap DAC from 0 to 31 units. Unused units flow through a dump pair into both loads, so the output common mode moves by less than 6 mV over the tap range. At tap code 31 the DC ratio b/a is 0.89 to 1.00 over the corners, and the boost at 800 MHz rises from under 1.3 dB at code 0 to more than 21 dB.

Each delay cell carries a binary bank of nfet varactors whose lines are driven by the delay code. The delay code is a static trim chosen once for each process at 27 °C on the extracted equaliser, the code whose tap delay is nearest 1.0 UI, and it is used unchanged at the hot and cold corners of that process.

| Process | Delay code | Tap delay at 27 °C, extracted |
|---|---|---|
| tt (1.8 V) | 5 | 0.992 UI |
| ss (1.71 V, poly and capacitors high) | 2 | 1.010 UI |
| ff (1.89 V, poly and capacitors low) | 10 | 0.984 UI |

One delay step is about 0.04 UI at tt. The figures come from the equaliser bench's deck with its delay-code list widened, run on the extracted netlist at each process at 27 °C (`signoff sim` of that deck at tt, and at ss_hot and ff_hot with `--at temp=27`, 2026-12-21).

The degeneration code switches poly resistors across the main pair's degeneration resistor, each step raising the main gain. At tt the main DC gain a rises from 0.75 at degen 000 to 1.09 at degen 111. A higher degen code lowers b/a and the boost at every tap code, and it narrows the input range over which the main pair stays linear. It also weakens the peaking that offsets the output pole, so at degen 111 the response at tap code 0 falls by 0.3 dB at 800 MHz. The figures below are at degen 000.

When cal is 1, transmission gates disconnect the internal input from inp and inn and tie it to the midpoint of two 22 kohm resistors across the pads. The main pair and the delay chain then see the same common mode, so offset calibration includes the offsets of the chain and of the tap pair. With cal at 1 the differential gain from the pads falls below 1e-5 up to 800 MHz.

## Measured figures

The equalizer bench (benches/equalizer.sp) drives two copies of the block from a differential source through 50 ohm a side at 0.694·vdd. Each copy is loaded as in the lane: its output bus carries 30 fF a side, and four slicer instances hang on it at trim code 0. The lane clocks d0 and e0 on one phase and d1 and e1 on the other, so the bench holds two slicer clocks high (evaluating) and two low (precharging), as at any instant in the lane. In the operating point the evaluating slicers have both integration nodes discharged, as after a decision, and their latches rest at the balance point.

One copy takes tap code t and the other 31 - t, so one AC run compares two tap codes. For each delay code that lane/trims.py holds for a process (2, 5 and 10), the first run compares tap codes 0 and 31 on a sweep with 17 MHz steps and gives the tap delay, the group delay of H(tap 31) - H(tap 0) less that of H(tap 0), taken between 290 and 307 MHz. At the tt delay code (5) 15 more runs give the boost at all 32 tap codes, whose largest step between neighbouring codes the bench prints. Boost is |H(800 MHz)|/|H(1 MHz)|. The post script (benches/equalizer_post.py) takes the boost at codes 0 and 31 and the tap delay at the delay code of the corner's process. If lane/trims.py changes a delay code, the deck's list must change with it, or the post script fails on the missing code. The deck also prints the supply current of one copy at tap code 0 (iref included, through a 0 V source in its supply) and the -3 dB bandwidth of that copy at tap code 0, with the main path's peaking, from a sweep to 20 GHz.

You run it with `signoff sim signoff/equalizer.toml equalizer --corner CORNER`, on the extracted netlist, or with `--schematic` on blocks/equalizer.sp. The bench must list `slicer` beside `equalizer` among its cells. Each AC run needs its own operating point, where direct Newton fails and gmin stepping takes about 170 iterations, about 3 CPU s at tt, and the bench takes about 1 CPU minute a corner. To run the deck on its own, put the corner's model header, the equaliser's netlist and blocks/slicer.sp ahead of it, because the deck carries none of them.

The figures below are from `signoff sim signoff/equalizer.toml equalizer --corner C -j 1` on the extracted equaliser and the same with `--schematic`, at each corner (run R7, 2026-12-21). The schematic carries no wiring, so it is no longer what the rows judge. Its tap delay is 0.19 to 0.28 UI shorter and its bandwidth about twice the extracted one, which shows how much of the chain's and the outputs' load is wiring. On the schematic alone the tap delay would miss 0.85 UI at every corner and the boost at tap code 0 would pass 2 dB at the ss corners.

| Corner | Delay code | Tap delay (UI) | Boost, tap 0 (dB) | Boost, tap 31 (dB) | b/a, tap 31 | Largest boost step (dB) | Bandwidth, tap 0 (GHz) | Supply (mA) |
|---|---|---|---|---|---|---|---|---|
| tt, extracted | 5 | 0.992 | 0.69 | 26.9 | 0.934 | 1.33 | 2.92 | 9.65 |
| tt, schematic | 5 | 0.760 | 1.38 | 27.9 | 0.934 | 1.35 | 5.65 | 9.65 |
| ss_hot, extracted | 2 | 1.034 | 0.79 | 46.9 | 1.005 | 7.76 | 2.29 | 8.64 |
| ss_hot, schematic | 2 | 0.752 | 2.06 | 49.3 | 1.005 | 8.57 | 4.37 | 8.64 |
| ss_cold, extracted | 2 | 1.004 | 1.01 | 26.8 | 0.931 | 1.24 | 2.66 | 6.72 |
| ss_cold, schematic | 2 | 0.737 | 2.02 | 28.0 | 0.931 | 1.25 | 5.06 | 6.72 |
| ff_hot, extracted | 10 | 0.992 | 0.25 | 21.5 | 0.889 | 1.53 | 2.95 | 15.17 |
| ff_hot, schematic | 10 | 0.797 | 0.81 | 22.5 | 0.889 | 1.42 | 5.96 | 15.17 |
| ff_cold, extracted | 10 | 0.998 | 0.54 | 22.5 | 0.896 | 1.02 | 4.01 | 8.41 |
| ff_cold, schematic | 10 | 0.805 | 0.87 | 23.3 | 0.896 | 0.95 | 7.96 | 8.41 |

b/a and the supply current are DC figures, so the extraction, which adds capacitance only, leaves them as they were. The largest boost step is taken over the curve at delay code 5 at every corner.

Other figures from earlier schematic runs with 70 fF on each output and the fixed chain loads that the layout has since replaced:

| Figure | tt | Corners |
|---|---|---|
| Output common mode, tap code 0 | 1.35 V | 1.26 V (ss_hot) to 1.49 V (ff_cold) |
| Main DC gain a, degen 000 | 0.75 | 0.70 to 0.85 |
| Chain loss at 800 MHz at 1.15 UI | 5.6 dB | 5.3 dB (ss_cold), 5.4 dB (ss_hot) |

The chain loss was not measured again on the extracted chain. The boost at tap code 31, 21.4 dB or more at every corner on the extracted netlist, is the figure that the loss limit of the design review (DR3) was set to protect.

The block starts by itself. With the supply ramped from 0 V in 200 ns, the core, the lock and the outputs settle to the operating point within 3 µs at all five corners.

## Layout

![Equaliser layout](../plots/equalizer_layout.png)

The cell is 556.9 µm by 107.7 µm (59,999 µm² by signoff's count), drawn by `make layout`, which runs layout/equalizer.py. Four blocks sit side by side in one row, each drawn by its own module in layout/ and each matching a block subcircuit of blocks/equalizer.sp. Every device is a cell drawn by Magic's own sky130 generator with its own guard ring. The modules place those cells and wire them with m3 verticals and m4 horizontals at positions written into each module. Along the bottom of every block runs the same bus of m4 tracks (vss and vdd 3 µm wide, nchain, the four code lines, sigp and sign, and the chain's output pair), so the blocks join by abutment. The picture above is drawn by the same target through KLayout.

| Block | Contents | Size (µm) |
|---|---|---|
| eq_bias | constant-gm core and start-up, the replica cell of the gain lock with its step sinks, the lock amplifier and its MOS capacitor, the steering pair and the tail line that drives nchain, and in five rows above them the gain trim's unit line, its units and switches and the gain code inverters | 101.3 x 107.7 |
| eq_input | the four input transmission gates, the common-mode resistors, the calibration step source with its resistors and sign select, and the seven code inverters of cal, calstep, calneg and the delay code | 142.8 x 35.2 |
| eq_chain | eleven delay cells of 20.0 µm in a row | 220.0 x 55.3 |
| eq_front | main pair, its tails, degeneration and the 7.5 x 10 µm peaking capacitor, tap pair, tap DAC, dump pair, output loads and the tap inverters | 92.9 x 68.5 |

The main pair, the main tails, the tap pair and the dump pair are each split into halves placed A B B A, so each side's centroid is the pair's centre. The output loads stand side by side with mirrored pins, and the summing nodes outp and outn run as two parallel tracks from the main pair to the tap pair. The replica's two sides in the bias block are mirror images about one axis. Every delay cell is the same cell. The chain node from one cell to the next runs on the cell's own pair of tracks, 15 µm apart so the two polarities do not couple, and abutment gives each stage the same wire.

Capacitance extracted by Magic (`signoff extract layout/extract.toml equalizer`, coupling to every other net added in):

| Net | Total (fF) | Note |
|---|---|---|
| chain nodes c1p to c10p | 19.8 to 20.2 | 0.7 fF of it between the p and n nodes of one stage |
| chain nodes c1n to c10n | 20.8 to 21.1 | |
| c11p, c11n | 43.0, 44.6 | down to the bus and across to the tap pair's gates |
| outp, outn | 35.6, 35.5 | 4.8 fF between the two |
| sigp, sign | 101.6, 83.4 | along the whole row to the main pair, sigp beside line3 |
| mainsp, mainsn | 63.1, 65.8 | |
| nchain | 533 | tail bias line to the chain, the replica and the DAC |

The chain's own wiring is about 5 fF a node. The rest of the 20 fF is what Magic extracts inside the generated devices on the node (the pair's drain stripes, the next gate and the varactor gates). The schematic once carried a 3 fF wire estimate and a 15 fF fixed load on c1 to c10. The fixed loads are gone, because the drawn chain carries that much by itself, and the delay codes were chosen again on the extracted netlist.

Magic writes every finger of a transistor as its own device, 672 of them against the schematic's 220. The lane's run time follows the count of devices, so `make layout` merges the fingers that share model, length, gate, body and the pair of source and drain nets into one device with their widths, areas and perimeters added (layout/fingers.py), and both configurations simulate that netlist (`extracted` in signoff/equalizer.toml and signoff/rx.toml). Every capacitor of the extraction is kept.

signoff/equalizer.toml judges the drawn cell: DRC in the kit's KLayout deck and Magic's full rules, LVS by netgen, and boost_max on the extracted netlist at the five corners. The bench's four slicers are the equaliser's load and are not drawn, so that configuration takes them from blocks/slicer.sp as an include. Its planted layout fault, layout_cal_switch_gates, draws the common-mode switch on sigp with its gates on calb and cal the wrong way round, which LVS reports.

## Crossed corners

The crossed-corner figures below are from the schematic before layout, with its wire estimates and fixed chain loads and the delay codes of that time (4, 7 and 12). They were not run again on the extracted equaliser.

The locked corners pair slow transistors with the low supply and high poly and capacitors, and fast transistors with the opposite. The specification's ranges also allow the crossings below, which benches/crossed/crossed.toml holds outside CI. The figures are from the schematic, `signoff sim benches/crossed/crossed.toml equalizer --corner ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high`, with the delay code of the corner's process from lane/trims.py.

| Corner | Transistors, supply, temperature, poly and capacitors | Delay code | Tap delay (UI) | Boost, tap 0 (dB) | Boost, tap 31 (dB) | b/a, tap 31 | Largest boost step (dB) |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | ss, 1.89 V, -40 °C, high | 4 | 1.015 | 1.34 | 35.9 | 0.974 | 3.03 |
| ff_hot_lv | ff, 1.71 V, 105 °C, low | 12 | 1.006 | 0.33 | 19.8 | 0.862 | 1.42 |
| ss_rc_low | ss, 1.8 V, 27 °C, low | 4 | 0.757 | 0.46 | 26.4 | 0.926 | 1.46 |
| ff_rc_high | ff, 1.8 V, 27 °C, high | 12 | 1.372 | 1.17 | 23.4 | 0.920 | 1.05 |

The tap delay misses the 0.85 to 1.15 UI row at ss_rc_low and ff_rc_high. The chain's delay follows its poly loads, while lane/trims.py keys the delay code to the transistor process alone, which assumes the poly and capacitor corner that the locked corners pair with it. The block itself reaches 1.0 UI at both crossings: a 16-code sweep of the same bench gives 0.996 UI at code 11 for ss_rc_low and 0.995 UI at code 4 for ff_rc_high (schematic, the crossed run's deck with the delay code swept, tap codes 0 and 31). A trim chosen on each part at test would therefore hold the row, and a trim chosen from the transistor corner would not. The supply crossings move the delay by under 0.01 UI. At ss_cold_hv the higher supply raises b/a at tap code 31 toward the ss_hot figure, so the last tap step grows to 3.0 dB.

## Linearity

The pulse figures below are from the schematic before layout. A single 625 ps bit of ±400 mV (800 mVppd, 80 ps edges) on a long run of zeros was applied at tap codes 0 and 31, with delay code 7, and compared with 5 times the response to a ±80 mV bit. The main cursor is the peak of the pulse response and the first post-cursor is taken 625 ps later.

| Corner | Main cursor, tap 0 (V) | Compression, tap 0 | Main cursor, tap 31 (V) | Post-cursor, tap 31 (V) | Post-cursor, tap 31, small signal (V) |
|---|---|---|---|---|---|
| tt | 0.640 | 6.4% | 0.591 | -0.357 | -0.448 |
| ss_cold | 0.655 | 11.5% | 0.619 | -0.268 | -0.433 |
| ss_hot | 0.625 | 8.2% | 0.591 | -0.298 | -0.401 |
| ff_hot | 0.588 | 2.9% | 0.523 | -0.378 | -0.409 |
| ff_cold | 0.708 | 6.4% | 0.640 | -0.324 | -0.499 |

At the full swing the main pair steers about 65% of its tail current at its peaks, so the main cursor is compressed by 3% to 12% over the corners. The tap path compresses more (8% to 38% on the post-cursor), because the lightly degenerated tap pair also steers most of its tail at code 31. The post-cursor at the ss and ff corners is taken with delay code 7, so it does not fall on their own delay, and it serves only for the comparison with the small-signal run.

On PRBS7 through the channel the pads reach about ±0.36 V on the longest runs, and the delay chain and the tap pair compress there. Each delay cell's linear range, its tail current times its 656 ohm degeneration, is about 0.2 V, near the chain's 0.19 V peak, so the chain output at the long-run level is 0.83 of its small-signal value at ss_cold, and the tap pair takes the tap path to 0.75 (tap code 13, `make crossings`). After a long run the tap then subtracts less than its small-signal weight, and the output crosses zero later. The main path stays within 3 % of linear.

The lane model takes this from the model and lane benches' characterisation. It sweeps the pads slowly through ±0.5 V at tap codes 0, 2, 5, 8, 10, 12, 14, 16, 18, 20, 25 and 31 with the corner's delay code, takes the static curve of the main path (tap code 0) and of each code's tap path (the output less that at code 0), and passes each path's small-signal response through its curve. The table gives each curve's output at 0.36 V on the pads over its small-signal line, from the model bench of run R9 (README) on the extracted equaliser.

| Corner | Main path | Tap 2 | Tap 8 | Tap 12 | Tap 16 | Tap 20 | Tap 31 |
|---|---|---|---|---|---|---|---|
| tt | 0.977 | 0.511 | 0.677 | 0.742 | 0.778 | 0.803 | 0.834 |
| ss_hot | 0.973 | 0.521 | 0.678 | 0.737 | 0.775 | 0.799 | 0.828 |
| ss_cold | 0.970 | 0.430 | 0.565 | 0.621 | 0.656 | 0.686 | 0.721 |
| ff_hot | 0.984 | 0.646 | 0.832 | 0.879 | 0.901 | 0.918 | 0.935 |
| ff_cold | 0.974 | 0.415 | 0.502 | 0.565 | 0.605 | 0.638 | 0.681 |

The tap path loses most at low codes and at the cold corners, where the tap pair runs on a few units of current with a small overdrive. The input switches and the main pair also delay large swings a few picoseconds, which no static curve holds, so the characterisation runs the front end on one PRBS7 period at tap code 16 with its slicers clocked as in the lane, and the model delays each transition by the median crossing offset measured there for the run of equal bits before it (1.2 to 22.1 ps over the corners and run lengths, R9).

## Offset and DC gain under mismatch

`make mismatch` (slicer page, "Mismatch with the equaliser") measures the schematic equaliser with mismatch, ten fixed-seed samples each at tt and ss_cold, through an operating point with cal asserted and a ±10 mV DC sweep of the pads with cal released at every tap code. The figures below are from the schematic, run 2026-12-22.

| Corner | Offset with cal, tap 0 | Tap 16 | Tap 31 | DC gain, tap 0 | DC gain, tap 31 | b/a, tap 31 |
|---|---|---|---|---|---|---|
| tt | -38.8 to +9.6 mV | -32.6 to +27.1 mV | -40.1 to +32.6 mV | 0.718 to 0.768 | -1.22 to +0.35 | 0.54 to 2.63 |
| ss_cold | -32.5 to +9.1 mV | -28.6 to +17.9 mV | -35.4 to +20.8 mV | 0.746 to 0.800 | -1.29 to +0.36 | 0.54 to 2.65 |

The offset with cal and the data-mode offset at zero input agree within 85 µV at every code, so the cal switch adds no offset of its own. The output common mode moves by at most 6.2 mV over the tap codes.

The gain lock does not hold the delay chain's DC gain under mismatch. The lock sets one tail line for every chain cell from one replica, so the replica's own mismatch gives every cell the same gain error, and the ten unity cells raise it to the tenth power. In one tt sample each cell had a DC gain near 1.07 against 1.003 without mismatch, and the chain's output carried 1.06 times the input against 0.56. The tap path's DC gain then exceeds the main path's from the middle codes up, so the equaliser's DC gain changes sign and b/a at tap code 31 reaches 2.65. In other samples the error goes the other way and b/a at tap code 31 falls to 0.54, which would leave far less than the 14 dB boost at that code. Only the DC gain was measured, so the boost with mismatch is not known. The offset search does not depend on the sign, but the equaliser's low-frequency response and the trained tap code do, and no lane run with mismatch has been made. The gain calibration below trims this per die.

## Gain calibration

The gain lock cannot hold the chain's gain against its own mismatch (previous section), so the chain's gain is trimmed on each die. The equaliser supplies a known differential step through the cal path and a 6-bit trim of the lock, and the logic reads the step at the output with data slicer d0's own offset search.

**Step source.** With cal and calstep at 1, a pfet copy of the core's pgate line drives a current into one xhigh_po resistor (l = 1.2 µm, about 8.6 kohm) above cmsense (node stepp), and an nfet copy of the same current draws it out of an equal resistor below cmsense (node stepn). The two copies match, so no current is left in cmsense and the pads' common mode holds. Four pfets in eq_select pass stepp and stepn to the cal switches straight (calneg at 0) or crossed (calneg at 1). The step nodes carry no current into the cal switches, so nothing new loads sigp and sign, and with calstep at 0 the cal path sits at the pads' common mode as before. The step is 77.9 mV differential at sigp and sign at tt and 58.0 mV at ss_cold (schematic, scratch operating points with the merged finger-form netlist). At tap code 0 it gives about 60 mV at the output at tt, so the reading stays inside the slicer trim's reach with the equaliser's and the slicer's offsets added.

**Trim.** The lock sets the replica's gain to the ratio of its output step current to its input step current (Rx = Ry). The input step is now a fixed sink of three quarters of the output step plus binary units that the gain code switches off. A quarter copy of the output step feeds a pfet mirror into a diode of 32 unit fingers (1 µm by 2 µm), and bit k has 2^k such fingers with a source switch scaled alike. A unit is on while its bit is 0, so a higher code takes current out of the input step and raises the chain's gain and b/a.

| Gain code | Input step / output step | Step of the input current a code |
|---|---|---|
| 0 | 1.26 | 0.65 % |
| 32 (reset) | 1.00 | 0.82 % |
| 63 | 0.75 | 1.10 % |

b/a at tap code 31 goes about as the ninth power of the input step (a 2.5 % larger step lowered b/a from 0.871 to 0.690 at tt), so one code moves b/a by 6 to 10 % and the search's nearest code is within half of that. The units carry about 5 % more than the diode's fingers at tt, because their drains sit at the step's 1.4 V, and the diode has one finger more than a quarter step needs to offset that.

**Lock changes.** The steering tail (xmbt) is twice its former size and the steering pair is drawn 1:2, so the pair balances near the third of its tail that the nominal die needs at code 32. The lock's error there is under 0.4 mV at every corner. A larger tail was tried and rejected (doc/failures.md).

**Calibration bench.** `signoff sim signoff/equalizer.toml equalizer_cal --corner C` runs benches/equalizer_cal.py. It loads the equaliser with the lane's four slicers and 30 fF a side, at the static delay code of the corner's process. It reads the output with the + and - step at tap code 0 once and at tap code 31 for each trial gain code. Each output voltage is read as the slicer trim code whose threshold V(c) = 3.1 c / (1 + |c|/160) mV lies nearest, clamped to ±63. The reading m = V(c+) - V(c-) gives b/a = 1 - m31/m0. The search keeps each bit from gain5 down while b/a stays at or under 0.867, then reads the neighbour of the answer not read yet (code 0 itself if no bit was kept) and keeps whichever code lies nearer 0.867. At the code found it reports:

| Figure | Meaning |
|---|---|
| gain_code | code the search keeps |
| ba_read | b/a as the search read it at that code |
| ba_tap31 | b/a at tap code 31 from AC at 1 MHz, 1 - H(31)/H(0) |
| boost_tap31_db | \|H(800 MHz)\| / \|H(1 MHz)\| at tap code 31 |
| dc_gain_min | the lesser of the DC gains at tap codes 0 and 31 |
| saturated_readings | readings that ended at trim code ±63 |

Code 31 switches every DAC bit to the tap pair, so no other tap code gives the tap more current, and the DC gain a - b is least at code 31. The bench therefore reads the DC gain at codes 0 and 31 only. The step runs hold all four slicers in precharge, so no latch is left bistable at the operating point. ngspice's transient fallback for the operating point is allowed there, and every reading's lock error must stay within 20 mV, which a latched lock exceeds. Every run of a sample uses the same netlist text, so each draws the same mismatch, and the final run reads the chosen code's step again, which must repeat within 1 µV. The rows cal_ba_tap31 (0.70 to 0.98), cal_boost_tap31 (at least 14 dB) and cal_dc_gain (above 0) hold it over 20 samples at tt and ss_cold, for CPU time. A sample takes about 1 to 2.5 CPU minutes on the extracted netlist (0.75 on the schematic).

The figures below are from the extracted netlist through `signoff sim signoff/equalizer.toml equalizer_cal`, run on two netlists. Run C1 is this branch as committed, whose extraction writes each transistor as one device of its summed width. Run C2 is the same design with the finger-form schematic and extraction of design-review item ER3 (branch h-fingers) merged in a scratch copy, which is what the design is sized for. The summed-width extraction breaks the ratios between the trim's 1 µm units, its three-finger fixed sink and the four-finger output sink, so run C1 finds the nominal die near gain code 23 instead of 32.

Without mismatch, one sample a corner:

| Corner | Code found, C1 | b/a at tap 31, C1 | Boost at tap 31, C1 (dB) | Code found, C2 | b/a at tap 31, C2 | Boost at tap 31, C2 (dB) |
|---|---|---|---|---|---|---|
| tt | 23 | 0.872 | 20.9 | 32 | 0.888 | 22.1 |
| ss_hot | 22 | 0.908 | 24.0 | 30 | 0.870 | 20.8 |
| ss_cold | 16 | 0.880 | 21.9 | 32 | 0.872 | 21.3 |
| ff_hot | 27 | 0.876 | 20.5 | 32 | 0.859 | 19.4 |
| ff_cold | 24 | 0.888 | 21.9 | 34 | 0.905 | 23.4 |

With mismatch, 20 samples (signoff's fixed seeds) at each corner:

| Run | Corner | Codes found | b/a at tap 31 | Boost at tap 31 (dB) | Least DC gain | Samples outside the rows | CPU |
|---|---|---|---|---|---|---|---|
| C1 | tt | 0 to 52 | 0.824 to 0.931 | 18.0 to 26.5 | 0.052 | none | 35.8 min |
| C1 | ss_cold | 0 to 56 | 0.825 to 1.810 | 7.8 to 28.3 | -0.622 | 3, each at code 0 | 8.0 min |
| C2 | tt | 8 to 63 | 0.714 to 0.925 | 13.3 to 25.6 | 0.061 | 1 (seed 14, code 63, 13.3 dB) | 42.4 min |
| C2 | ss_cold | 4 to 63 | 0.291 to 0.916 | 4.3 to 25.1 | 0.065 | 1 (seed 14, code 63, b/a 0.291) | 9.3 min |

Every sample whose answer lies inside the trim's range ends within 0.82 to 0.93 in b/a, with a boost of 18 dB or more. The misses are dies whose answer lies beyond an end of the range, so the range, not the search, is what fails. The spread of the codes found is about 14 codes rms, so the 64 codes cover about ±2.3 standard deviations about the reset code. A sample takes 70 to 210 CPU s at tt and 20 to 40 CPU s at ss_cold, where the operating points converge without the transient fallback.

On the schematic of this branch at tt without mismatch, the search keeps code 32 (b/a 0.899 by AC, 24.0 dB, 44 CPU s).

## Limits

The supply current is 9.7 mA at tt, above the 8 mA budget, and most of it is in the eleven delay cells. Eleven cells are needed to hold the chain loss at 1.15 UI under 6.5 dB.

b/a at tap code 31 reaches 1.00 at ss_hot, where the DC gain nearly cancels at the greatest code, so the boost there is very large and the last tap step is 7.6 dB on the extracted netlist. The lower codes are unaffected.

The gain lock holds each delay cell to within about 1% of the replica's gain, and the ten unity cells multiply that error, so b/a still spreads by about 12% over the corners.

The gain trim's range does not reach every die (one of 20 at each corner in run C2), and on the nominal die the lock runs out of steering current above about gain code 56 at ss_cold and ff_cold, where its error reaches -5 mV at code 63. Both stand in signoff/pending. No lane run with the calibration has been made.
