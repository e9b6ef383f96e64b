# Equalizer

The equalizer is a one-tap feed-forward equalizer in CML, after the structure of "A 100-Gb/s, 1-tap Feed-forward based Analog Equalizer for Optical Communication Applications" (Section II). Its output is a·x(t) - b·x(t - T) with T = 1 UI (625 ps). A degenerated main pair gives a·x(t). A chain of eleven degenerated delay cells gives x(t - T), and a lightly degenerated tap pair, whose tail current comes from a 5-bit binary DAC, gives b·x(t - T). Both pairs share one pair of 462 ohm poly loads, and the tap pair's drains reach them crossed, so the tap subtracts. The outputs drive the four slicers directly.

Every gain in the tap path is held by a gain lock inside the block. A replica of a delay cell at twice a cell's current receives a DC step of about 85 mV, and an amplifier moves the tail bias line (nchain) until the replica's output step equals the input step, which is set by two equal poly resistors. All delay cells, the replica and the tap DAC are biased from nchain with the same width per unit of current, so every cell keeps a gain of 1 and the tap pair's gm follows 1/R of the kit poly at each corner. The main pair's gain is mostly the ratio of its load to its degeneration resistor, so its tails are biased from a (vdd - Vgs)/R reference instead, which keeps the output common mode and the main pair's swing range steadier over the corners. A constant-gm core fed from iref biases the lock amplifier and the step currents, and iref starts the core.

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

The tap code sets the tap DAC from 0 to 31 units. Unused units flow through a dump pair into both loads, so the output common mode moves by less than 6 mV over the tap range. At the reset gain code the DC ratio b/a at tap code 31 is 0.76 to 1.03 over the corners, and the boost at 800 MHz rises from under 0.7 dB at code 0 to 14.5 dB or more at code 31 (extracted, commit 9d2fb31). The gain calibration brings b/a at tap code 31 to about 0.87 on each die.

Each delay cell carries a binary bank of nfet varactors whose lines are driven by the delay code. The delay code is a static trim chosen once for each process at 27 °C on the extracted equaliser, the code whose tap delay is nearest 1.0 UI, and it is used unchanged at the hot and cold corners of that process.

| Process | Delay code | Tap delay at 27 °C, extracted | Neighbouring codes |
|---|---|---|---|
| tt (1.8 V) | 5 | 1.016 UI | 0.976 (4), 1.056 (6) |
| ss (1.71 V, poly and capacitors high) | 1 | 0.983 UI | 0.938 (0), 1.029 (2) |
| ff (1.89 V, poly and capacitors low) | 10 | 1.000 UI | 0.967 (9), 1.034 (11) |

One delay step is about 0.04 UI. The figures come from the delay-code sweep (benches/delay_codes/delay_codes.sp), which is the equaliser bench's circuit with tap codes 0 and 31 compared at all sixteen delay codes. It was run on the extracted netlist with the transistors as drawn, `signoff sim benches/delay_codes/delay_codes.toml delay_codes --corner tt,ss_27,ff_27 -j 2` on commit 01e1555 (25 CPU s a corner). Its configuration also holds the five locked corners, and you can run it outside CI whenever the chain or its wiring changes.

The degeneration code switches poly resistors across the main pair's degeneration resistor, each step raising the main gain. At tt the main DC gain a rises from 0.75 at degen 000 to 1.09 at degen 111. A higher degen code lowers b/a and the boost at every tap code, and it narrows the input range over which the main pair stays linear. It also weakens the peaking that offsets the output pole, so at degen 111 the response at tap code 0 falls by 0.3 dB at 800 MHz. The figures below are at degen 000.

When cal is 1, transmission gates disconnect the internal input from inp and inn and tie it to the midpoint of two 22 kohm resistors across the pads. The main pair and the delay chain then see the same common mode, so offset calibration includes the offsets of the chain and of the tap pair. With cal at 1, the schematic's differential gain from the pads to the output stays below 1e-5 up to 800 MHz (2.2e-6 at 800 MHz). The drawn block does not hold that figure. Its wiring couples each pad to the internal input across the open gates, 3.35 fF from inp to sigp and from inn to sign in the extraction, and the internal input is held only through the step resistors and the common-mode divider. The extracted gain from the pads is therefore 2.9e-4 at 1 MHz, 7.9e-3 at 100 MHz and 1.0e-2 (-40 dB) at 800 MHz. The leak is a zero-mean fraction of the data on the pads. The lane and model benches take the cal path's readings as operating points with no data at the pads (lane/characterise.py), so no run measures what the leak does to a search made while data arrives. These figures come from run I1, a scratch AC run at tt on commit fcab58f and not a project bench, made once on signoff's schematic netlist and once on the extracted netlist (build/extracted/equalizer_merged.spice). Its conditions: the pads fed from a 100 ohm differential source through 100 nF coupling capacitors, with 200 fF on each pad and rx_termination across them; cal 1, calstep and calneg 0, tap code 0, gain code 32, delay code 5 and degen code 0, each code pin driven from a rail through 1 kohm; 50 µA into iref; and the output loaded with the lane's 30 fF bus and its four slicers.

## Measured figures

The equalizer bench (benches/equalizer.sp) drives two copies of the block from a differential source through 50 ohm a side at 0.694·vdd. Each copy is loaded as in the lane: its output bus carries 30 fF a side, and four slicer instances hang on it at trim code 0. The lane clocks d0 and e0 on one phase and d1 and e1 on the other, so the bench holds two slicer clocks high (evaluating) and two low (precharging), as at any instant in the lane. In the operating point the evaluating slicers have both integration nodes discharged, as after a decision, and their latches rest at the balance point.

One copy takes tap code t and the other 31 - t, so one AC run compares two tap codes. For each delay code that lane/trims.py holds for a process (2, 5 and 10), the first run compares tap codes 0 and 31 on a sweep with 17 MHz steps and gives the tap delay, the group delay of H(tap 31) - H(tap 0) less that of H(tap 0), taken between 290 and 307 MHz. At the tt delay code (5) 15 more runs give the boost at all 32 tap codes, whose largest step between neighbouring codes the bench prints. Boost is |H(800 MHz)|/|H(1 MHz)|. The post script (benches/equalizer_post.py) takes the boost at codes 0 and 31 and the tap delay at the delay code of the corner's process. If lane/trims.py changes a delay code, the deck's list must change with it, or the post script fails on the missing code. The deck also prints the supply current of one copy at tap code 0 (iref included, through a 0 V source in its supply) and the -3 dB bandwidth of that copy at tap code 0, with the main path's peaking, from a sweep to 20 GHz.

You run it with `signoff sim signoff/equalizer.toml equalizer --corner CORNER`, on the extracted netlist, or with `--schematic` on blocks/equalizer.sp. The bench must list `slicer` beside `equalizer` among its cells. Each AC run needs its own operating point, where direct Newton fails and gmin stepping takes about 170 iterations, about 3 CPU s at tt, and the bench takes about 1 CPU minute a corner. To run the deck on its own, put the corner's model header, the equaliser's netlist and blocks/slicer.sp ahead of it, because the deck carries none of them.

The figures below are from `signoff sim signoff/equalizer.toml equalizer --corner tt,ss_hot,ss_cold,ff_hot,ff_cold` on the extracted equaliser (run E1, `-j 3`) and the same with `--schematic` (run E1S, `-j 1`, 250 CPU s for the five corners), both on commit 7a0d07e, which carries the lock sized by area and the drawn matching. Every transistor is simulated as drawn (finger width and count), and the gain trim is at its reset code 32, so these are the figures before the gain calibration. The schematic carries no wiring, so it is not what the rows judge. Its tap delay is 0.22 to 0.31 UI shorter and its bandwidth about twice the extracted one, which shows how much of the chain's and the outputs' load is wiring. On the schematic alone the tap delay would miss 0.85 UI at every corner.

| Corner | Delay code | Tap delay (UI) | Boost, tap 0 (dB) | Boost, tap 31 (dB) | b/a, tap 31 | Largest boost step (dB) | Bandwidth, tap 0 (GHz) | Common-mode conversion (dB) | Supply (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt, extracted | 5 | 1.065 | 0.41 | 21.27 | 0.883 | 1.13 | 2.50 | -46.6 | 9.17 |
| tt, schematic | 5 | 0.800 | 1.26 | 22.75 | 0.883 | 1.21 | 5.99 | -65.5 | 9.17 |
| ss_hot, extracted | 1 | 1.063 | 0.26 | 35.73 | 1.023 | 8.67 | 1.91 | -43.4 | 8.64 |
| ss_hot, schematic | 1 | 0.754 | 1.89 | 37.86 | 1.023 | 11.23 | 4.53 | -62.4 | 8.64 |
| ss_cold, extracted | 1 | 1.027 | 0.59 | 25.63 | 0.925 | 1.20 | 2.23 | -44.2 | 6.72 |
| ss_cold, schematic | 1 | 0.732 | 1.87 | 27.48 | 0.928 | 1.50 | 5.28 | -63.3 | 6.72 |
| ff_hot, extracted | 10 | 1.044 | 0.04 | 17.68 | 0.838 | 1.29 | 2.55 | -48.6 | 14.79 |
| ff_hot, schematic | 10 | 0.822 | 0.73 | 19.09 | 0.838 | 1.24 | 6.31 | -68.3 | 14.79 |
| ff_cold, extracted | 10 | 1.040 | 0.36 | 14.49 | 0.759 | 1.02 | 3.31 | -47.5 | 8.70 |
| ff_cold, schematic | 10 | 0.817 | 0.75 | 15.51 | 0.759 | 0.97 | 7.98 | -69.2 | 8.70 |

At the reset code ff_cold holds the boost row (14 dB) by 0.49 dB and ss_hot sits past b/a 1, where the DC gain changes sign at the greatest code. Both are what the gain calibration takes out on each die (section Gain calibration).

b/a and the supply current are DC figures, so the extraction, which adds capacitance only, leaves them as they were. The largest boost step is taken over the curve at delay code 5 at every corner.

Before the transistors were written as drawn, both netlists simulated each transistor as one finger of its summed width (design-review item ER3). A kit FET drawn as one wide finger carries more current than the same width in fingers, so the supply read 9.65 mA at tt and 15.17 mA at ff_hot, b/a at tap code 31 read 0.934 at tt, and the boost at tap code 31 read 26.9 dB at tt and 21.5 dB at ff_hot. With the devices as drawn (commit b38c967, before the lock was sized by area) the supply read 8.19 mA at tt and the boost at tap code 31 17.6 (ff_cold) to 35.3 dB (ss_hot).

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

The cell is 630.8 µm by 130.5 µm (82,328 µm² by signoff's count), drawn by `make layout`, which runs layout/equalizer.py. Four blocks sit side by side in one row, each drawn by its own module in layout/ and each matching a block subcircuit of blocks/equalizer.sp. Every device is a cell drawn by Magic's own sky130 generator with its own guard ring. The modules place those cells and wire them with m3 verticals and m4 horizontals. The input, chain and front modules write their columns into the module, and the bias module takes for each pin the free column nearest its strap, the narrowest devices first and the right-hand device of a mirrored pair at its partner's mirror image. Along the bottom of every block runs the same bus of m4 tracks (vss and vdd 3 µm wide, nchain, the four code lines, sigp and sign, and the chain's output pair), so the blocks join by abutment. The picture above is drawn by the same target through KLayout.

| Block | Contents | Size (µm) |
|---|---|---|
| eq_bias | constant-gm core and start-up, the replica cell of the gain lock with its step sinks, a row of its Rx, Ry and degeneration units and a row of its load units, the lock amplifier and its MOS capacitor, the steering pair and the tail line that drives nchain, and in five rows above them the gain trim's unit line, its units and switches, the gain code inverters and the gain pins' antenna diodes | 161.1 x 130.5 |
| eq_input | the four input transmission gates, the common-mode resistors, the calibration step source with its resistors and sign select, and the seven code inverters of cal, calstep, calneg and the delay code, and the antenna diodes of those seven pins | 142.8 x 37.5 |
| eq_chain | the nchain decoupling cell (about 2 pF of MOS capacitance, 12 µm) and eleven delay cells of 20.0 µm in a row | 232.0 x 55.3 |
| eq_front | main pair, its tails, degeneration and the peaking capacitor (two 7.5 x 5 µm halves), tap pair, tap DAC, dump pair, output loads with a dummy at each end, mainsn's balance plate, the tap and degeneration inverters and the antenna diodes of their eight pins | 94.9 x 76.5 |

The main pair, the main tails, the tap pair and the dump pair are each split into halves placed A B B A, so each side's centroid is the pair's centre. The output loads stand side by side with mirrored pins, and the summing nodes outp and outn run as two parallel tracks from the main pair to the tap pair. The replica's two sides in the bias block are mirror images about one axis. Its resistor units stand in two rows about the same axis, interleaved so that the centroid of each group (Rx, Ry, each degeneration half and each side's loads) lies on the axis. Every delay cell is the same cell. The chain node from one cell to the next runs on the cell's own pair of tracks, 15 µm apart so the two polarities do not couple, and abutment gives each stage the same wire.

Capacitance extracted by Magic (`signoff extract layout/extract.toml equalizer`, coupling to every other net added in). The rows for c11, sigp and sign, mainsp and mainsn and nchain are from the extracted layout of commit 3dfcbdf, which `make layout` prints through layout/net_capacitance.py; the others are from the first drawn cell.

| Net | Total (fF) | Note |
|---|---|---|
| chain nodes c1p to c10p | 19.8 to 20.2 | 0.7 fF of it between the p and n nodes of one stage |
| chain nodes c1n to c10n | 20.8 to 21.1 | |
| c11p, c11n | 52.7, 52.4 | down to the bus and across to the tap pair's gates |
| outp, outn | 35.6, 35.5 | 4.8 fF between the two |
| sigp, sign | 123.7, 123.7 | along the whole row to the main pair, between the vss guards |
| mainsp, mainsn | 79.3, 79.0 | |
| nchain | 614 | tail bias line to the chain, the replica and the DAC, 4.7 fF of it to the code lines |

The chain's own wiring is about 5 fF a node. The rest of the 20 fF is what Magic extracts inside the generated devices on the node (the pair's drain stripes, the next gate and the varactor gates). The schematic once carried a 3 fF wire estimate and a 15 fF fixed load on c1 to c10. The fixed loads are gone, because the drawn chain carries that much by itself, and the delay codes were chosen again on the extracted netlist.

Magic writes every finger of a transistor as its own device, 672 of them against the schematic's 220. The lane's run time follows the count of devices, so `make layout` merges the fingers that share model, width, length, gate, body and the pair of source and drain nets into one device (layout/fingers.py), and both configurations simulate that netlist (`extracted` in signoff/equalizer.toml and signoff/rx.toml). The merged device keeps the finger width, its `m` and `mult` are the finger count, and its junction areas and perimeters are the fingers' average, so `m` times them is the drawn total. The kit's mismatch model reads `mult`, and the simulator and netgen read `m`. Every capacitor of the extraction is kept.

blocks/equalizer.sp writes each transistor the same way: its finger width, `m=N mult=N` with N the drawn finger count, and the junction areas and perimeters of one finger as Magic extracts them. The schematic and the extraction therefore have the same devices, and their supply currents agree to the microamp. Where a device's source and drain are one net (the varactors and the MOS capacitors), the schematic takes the drawn stripes, because Magic then gives the whole net's junction to one finger.

`make fingers-check` (benches/fingers_check.py, part of `make test`) compares the merged netlist with Magic's own. It pairs every finger with its merged device, compares the gate width and the junction area and perimeter on every net, and solves both netlists' operating points at tt and ff_hot in two code states (tap code 31 with degen 111, and cal asserted at tap code 0), so every switch conducts in one of them. Each merged device's current must be within 0.1 % of its fingers' sum, and the supply current too. On commit 01e1555 the worst device differed by 0.0004 % (ff_hot), the totals agreed exactly, and the supply read 8.206 and 8.188 mA at tt and 13.247 and 13.218 mA at ff_hot in the two states, the same in both netlists. The check takes about 18 CPU s. The merge that summed the widths fails it, with one device 52 % off and the supply at 9.67 against 8.21 mA at tt.

signoff/equalizer.toml judges the drawn cell: DRC in the kit's KLayout deck and Magic's full rules, LVS by netgen, and boost_max on the extracted netlist at the five corners. The bench's four slicers are the equaliser's load and are not drawn, so that configuration takes them from blocks/slicer.sp as an include. Its planted layout fault, layout_cal_switch_gates, draws the common-mode switch on sigp with its gates on calb and cal the wrong way round, which LVS reports.

### Supply wiring

The chain tails, the replica's tails and the tap DAC all take their bias as the gate voltage nchain, which the lock sets against the replica's own ground. A tail whose source sits 1 mV above the replica's loses current, and 1 mV between the whole chain and the replica costs about 3.9 % of the chain's gain, so b/a and the boost at tap code 31 follow the ground difference directly. The supply is drawn to keep that difference small and every via within its rating.

vss is an m5 plane over the whole cell above the bus tracks (from 13.6 µm up), and the vss bus below it is tied to an m5 strip along the cell's bottom edge by a row of via4 over its whole length. m5 fingers 4 µm wide, one every 40 µm and one at each end, join the strip to the plane. Between the fingers an m5 strip 8.2 µm wide lies over the vdd bus and is tied to it by its own via4 row, so the vdd bus carries current on m4 alone only across the 7.2 µm gaps at the fingers. The source of every transistor biased from nchain (chain tails, replica tails, mcm, mnc, the DAC's two largest bits), of the step sinks and of the main tails is lifted straight to the vss plane by stacks of via2 and via3 on its source stripes, an m4 bar and via4 (layout/supply.py). The vdd side of the chain loads and of the output loads has via1 arrays over each resistor head, via2 risers (one a chain load head, two an output load head) up or down to a 1.2 µm m4 track with three via3 a riser, and two risers a chain cell (four for the output loads) down to the bus with five via3 each on the bus. Both rails have pins at both ends of the cell.

The highest-current paths at ff_hot are listed below against the kit's DC ratings, which the technology LEF of the sky130_fd_sc_hd library gives as average current at a junction temperature of 90 °C (via1 0.29 mA, via2 and via3 0.48 mA, via4 2.49 mA a cut; m3 and m4 6.8 mA/µm, m5 10.17 mA/µm). ff_hot runs at 105 °C, so a path is taken as sized with margin when it carries at most half of the 90 °C rating. The currents are those of the review's operating point at ff_hot (output loads 2.78 mA, 1.39 mA a load, 0.99 mA a chain cell) and, for a single tail and the DAC, the share that its unit count gives (0.0495 mA a unit). The supply total is that of the wiring run below at ff_hot.

| Path | Current (mA) | Vias or width | Rating (mA) | Ratio |
|---|---|---|---|---|
| Output loads, top vdd track to the bus, m3 risers | 2.78 | 4 x 0.34 µm | 9.2 | 0.30 |
| Output loads, via3 on the top vdd track | 2.78 | 12 via3 | 5.8 | 0.48 |
| Output loads, via3 on the vdd bus | 2.78 | 20 via3 | 9.6 | 0.29 |
| Output loads, top vdd track (m4) | 2.78 | 1.2 µm | 8.2 | 0.34 |
| One output load head, via1 | 1.39 | 18 via1 | 5.2 | 0.27 |
| One output load head, via2 | 1.39 | 10 via2 | 4.8 | 0.29 |
| One output load head, via3 on the track | 1.39 | 6 via3 | 2.9 | 0.48 |
| One chain cell's vdd, via3 on its track | 0.99 | 6 via3 | 2.9 | 0.34 |
| One chain cell's vdd, via3 on the bus | 0.99 | 10 via3 | 4.8 | 0.21 |
| One chain load head, via1 and via2 | 0.50 | 16 via1, 5 via2 | 4.6, 2.4 | 0.11, 0.21 |
| One chain load head, via3 on the track | 0.50 | 3 via3 | 1.44 | 0.35 |
| One chain tail's source (both halves), via2 and via3 | 0.99 | 5 stacks | 2.40 | 0.41 |
| Tap DAC bit 4 at tap code 31, via2 and via3 | 0.79 | 4 drops and 3 stacks | 3.4 | 0.24 |
| vss bus to the m5 strip | 15.5 | 302 via4 | 752 | 0.02 |
| vdd bus at a finger gap, pin at one end | 15.5 | 3 µm m4 | 20.4 | 0.76 |
| vdd bus at a finger gap, pins at both ends, half the current | 7.7 | 3 µm m4 | 20.4 | 0.38 |

Every path is within half of its rating except the vdd bus at the fingers when the cell is fed from one end only. The lane must connect the vdd pins at both ends.

The capacitance-only extraction that the rows judge carries no wire resistance, so `make wiring` checks it outside CI. It runs the equaliser bench and a supply bench (benches/supply_drop.py) on Magic's RC extraction (signoff/equalizer_rc.toml) and the equaliser bench on Magic's capacitance-only extraction with the fingers as drawn (signoff/equalizer_c.toml), at tt and ff_hot, and benches/wiring_report.py compares them against a bound of 5 % in b/a and 1 dB in the boost at tap code 31. The supply bench solves the operating point at tap code 31 and reads the source node of every transistor gated by nchain, weighted by width, against the replica tails' own. Magic's RC extraction places each port at one of its labels, so the run feeds vdd and vss from the left end alone, a worse case than pins at both ends.

The figures below are from run W2, `make wiring` on the extracted layout of commit a2cd64e (6.8 minutes of wall time, 12.6 CPU minutes).

| Corner | b/a, tap 31, RC | b/a, tap 31, C | Boost, tap 31, RC (dB) | Boost, tap 31, C (dB) | Tap delay, RC (UI) | Tap delay, C (UI) | Chain ground from the replica's (mV) | Tap DAC ground (mV) | Worst tail above the pin (mV) | Worst vdd drop (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.894 | 0.882 | 21.66 | 21.38 | 1.172 | 1.056 | +1.08 mean, +1.34 worst | +1.24 | 4.35 | 45.5 |
| ff_hot | 0.821 | 0.837 | 16.25 | 17.77 | 1.161 | 1.037 | +1.88 mean, +2.31 worst | +2.08 | 7.61 | 73.1 |

The bound is met at tt (+1.3 % and +0.28 dB) and missed at ff_hot (-1.9 % and -1.52 dB). Before the straps the supply bench read the chain tails +17.9 mV from the replica's ground on average at tt and the DAC +22.9 mV (the same bench on the layout that the review read), and the review's own RC run gave 7.3 dB at tap code 31. At tt the chain's ground offset alone would lower b/a by about 4 %, so part of the agreement there comes from resistance elsewhere in the replica's and the chain's signal paths that moves b/a the other way. With resistance the tap delay is 0.12 UI longer at both corners and lies outside the 0.85 to 1.15 UI row. These misses stand in `signoff/pending` (equalizer_supply_er1_er2).

`make wiring` now also runs the gain calibration bench on both netlists, because the trained lane always runs at the gain code its own calibration finds, and benches/wiring_report.py compares the two netlists again at the codes each one finds. Run W4 is `make wiring` on commit 7a0d07e, with the lock sized by area and the drawn matching (`-j 4` for the RC netlist and `-j 2` for the other, about 80 CPU minutes, most of it the RC netlist's calibration at 34 CPU minutes a corner).

| Corner | b/a, tap 31, RC | b/a, tap 31, C | Boost, tap 31, RC (dB) | Boost, tap 31, C (dB) | Tap delay, RC (UI) | Tap delay, C (UI) | Chain ground from the replica's (mV) | Tap DAC ground (mV) |
|---|---|---|---|---|---|---|---|---|
| tt, reset code 32 | 0.820 | 0.882 | 16.76 | 21.27 | 1.182 | 1.065 | +1.09 mean, +1.24 worst | +1.00 |
| ff_hot, reset code 32 | 0.809 | 0.838 | 15.50 | 17.68 | 1.175 | 1.044 | +1.96 mean, +2.21 worst | +1.73 |
| tt, calibrated (RC code 33, C code 32) | 0.893 | 0.883 | 21.50 | 21.27 | | | | |
| ff_hot, calibrated (RC code 33, C code 32) | 0.872 | 0.837 | 19.14 | 17.73 | | | | |

At the reset code the RC netlist misses both bounds at both corners (-7.0 % and -4.50 dB at tt, -3.4 % and -2.18 dB at ff_hot). The ground is not what moves it. An operating point of both netlists at tt (the supply bench's deck, tap code 31) puts nchain 11 mV higher on the RC netlist (0.7236 against 0.7124 V), the replica's outputs 58 mV lower and the chain's nodes 56 mV lower, because the replica's source nets carry 18.8 mV (repsp) and 14.5 mV (repsn) of drop along their own wiring against 12.2 mV in each chain cell's. The lock then sets every tail for a replica whose gain the wiring has moved. After each netlist's own calibration tt is within both bounds (+1.2 % and +0.23 dB), and ff_hot is within 5 % in b/a but 1.41 dB over in boost, since the two searches end one code apart (33 against 32) and one code moves b/a by 5 to 10 %. The RC netlist's tap delay stays 0.12 to 0.13 UI longer than the judged one, so a part would need a delay code about three steps lower than lane/trims.py gives. Both stand in `signoff/pending` (equalizer_supply_er1_er2).

The m5 plane also adds capacitance to the m4 tracks under it. On the judged netlist (`signoff sim signoff/equalizer.toml equalizer --corner tt,ff_hot -j 2`, extracted, commit a2cd64e) the tap delay rose from 0.992 to 1.032 UI at tt and from 0.992 to 1.026 UI at ff_hot, the boost at tap code 31 went from 26.9 to 26.6 dB (tt) and from 21.5 to 21.3 dB (ff_hot), the boost at tap code 0 from 0.69 to 0.56 dB (tt) and from 0.25 to 0.15 dB (ff_hot), and the bandwidth at tap code 0 from 2.92 to 2.69 GHz (tt). b/a and the supply current are unchanged. The delay codes were not taken again.

### Drawn matching

sigp and sign run on the bus between two vss guard tracks, so each has a guard on one side and the other signal on the other over its whole length. nchain lies between the vdd bus and the lower guard. The code lines run above the upper guard and end at their risers in the first chain cell, and the chain's output pair takes the upper two tracks from the last chain cell on, where the code lines have ended. Both guards are tied to the chain cells' vss drops. sigp's take-off in the first chain cell climbs one pair higher than sign's, so sign runs on 11.3 µm past its take-off in the front to carry the same load. The peaking capacitor is drawn as two anti-parallel 7.5 x 5 µm halves stacked in the front's corner, so each main source carries one bottom plate.

Each chain cell's two tails are one transistor of 16 fingers of 10 µm, whose drain stripes go to srcp and srcn in the order ABBABAAB. Both halves then share one centroid along the bus, and each half has one end finger, so a source drop that is symmetric about the transistor's middle reaches both alike. The source strap carries five via stacks to the vss plane on the middle source stripes and a vss riser to the bus just outside each end stripe. The loads are one array of four resistors from the kit's generator (dummy, p load, n load, dummy), and both dummies have both heads on vdd. Both loads stand the same way up, with vdd on the upper head and the output on the lower one, and the array is raised until the output heads' straps lie on the cell's middle, so both outputs climb risers of equal length to their tracks. A load drawn as the mirror image of the other reads about twice the resistance from its head to its track in Magic's resistance extraction, and the load current turns that difference into offset at the next cell's gates.

In the front the output loads stand in a row of four at one pitch with a dummy load at each end, both heads of each dummy on vdd. mainsp's wiring carries more capacitance to vss and nmain than mainsn's, so mainsn has a 6 x 7 µm m4 plate under the vss plane, joined on m4 to its capacitor lead. The plate was sized on the extracted netlist for the least conversion at tap codes 0 and 31 together, because more capacitance on mainsn lowers the conversion at tap code 0 and raises it at tap code 31. nchain is decoupled by about 2 pF of MOS capacitance (12 fingers of 10 x 2 µm, gates on nchain) in a cell of its own at the chain's left end, and the bus runs through that cell.

Each control pin of the input block (cal, calstep, calneg, delay3 to delay0) and of the front (tap4 to tap0, degen2 to degen0) has an antenna diode, a sky130_fd_pr__diode_pw2nd_05v5 of 0.66 x 0.66 µm drawn above its port, with the cathode on the pin and the substrate as anode. The extraction writes the diode's area in µm² and its perimeter in µm, as it writes a transistor's width, while the kit's model takes m² and m, so layout/fingers.py rescales every diode when it merges the fingers. `make layout` also writes Magic's netlist with its fingers as drawn and only its diodes rescaled (build/extracted/equalizer_asdrawn.spice), which signoff/equalizer_c.toml and `make fingers-check` simulate, and `make wiring` treats its RC extraction (layout/extract_rc.toml) the same way for signoff/equalizer_rc.toml. A netlist that skips this step carries junctions of square metres on the control pins.

The bench prints the common-mode conversion at 800 MHz (cm_to_diff_db), the worst of the differential voltage at sigp and sign and at both copies' outputs over the common-mode voltage at the pins, with a common-mode source in place of the differential one. It also prints the output offset with cal asserted at tap codes 0 and 31 and its move (offset_move_mv). Without mismatch that move comes only from wire resistance, so it reads 0 on the capacitance-only netlist and is taken from signoff/equalizer_rc.toml.

The runs below are on the extracted layout. Runs M4 and M4R are those of the guards and the split capacitor, B0 is the equaliser bench on the commit before this drawing, and M6 and W3 are on the drawing described above.

| Run | Commit | Netlist | Command | CPU time |
|---|---|---|---|---|
| M4 | 3dfcbdf | extracted, capacitance only | `signoff sim signoff/equalizer.toml equalizer --corner C -j 2`, five corners | 164 s |
| M4R | 3dfcbdf | extracted, with resistance | the same with signoff/equalizer_rc.toml at tt and ff_hot | 752 s |
| B0 | 10a6654 | extracted, capacitance only | the same as M4 at tt | 120 s |
| M6 | 568f3d4 | extracted, capacitance only | the same as M4, one corner a run | 504 s in all |
| W3 | 4b7f6f3 (layout of 568f3d4) | extracted, with resistance, and capacitance only with the fingers as drawn | `make wiring` at tt and ff_hot | 2615 s |
| W3S | 698228e (layout of 568f3d4) | extracted, with resistance | `signoff sim signoff/equalizer_rc.toml supply --corner tt -j 1` | 32 s |
| B0R | 10a6654 | extracted, with resistance | `signoff sim signoff/equalizer_rc.toml equalizer --corner tt -j 1`, stopped after its tap code 0 and 31 runs | about 900 s |

| Figure | Before | After (M6, W3) | Bound |
|---|---|---|---|
| Offset move from tap code 0 to 31, RC, tt | 27.8 mV (M4R) | 0.51 mV | under 2 mV |
| Offset move from tap code 0 to 31, RC, ff_hot | 41.9 mV (M4R) | 1.16 mV | under 2 mV |
| Common-mode conversion, worst, tt | -38.98 dB (B0) | -46.57 dB | under -40 dB |
| Common-mode conversion, worst, ss_cold | -38.7 dB (M4) | -44.49 dB | under -40 dB |
| Common-mode conversion, worst, ff_cold | -38.9 dB (M4) | -47.52 dB | under -40 dB |
| mainsp, mainsn (fF, wiring) | 79.39, 79.09 | 79.39, 85.08 | |
| sigp, sign (fF, wiring) | 123.59, 123.66 | 127.00, 126.85 | within 2 % |
| nchain (fF, wiring) | 634.7 | 659.3, and about 2 pF of MOS capacitance | |
| Tap delay, tt (UI) | 1.058 (B0) | 1.065 | 0.85 to 1.15 |

The wiring figures are from layout/net_capacitance.py on the same netlists. At the five corners (M6):

| Corner | Boost, tap 31 (dB) | b/a, tap 31 | Tap delay (UI) | Supply (mA) | Common-mode conversion, worst (dB) | At sigp and sign (dB) |
|---|---|---|---|---|---|---|
| tt | 21.70 | 0.888 | 1.065 | 8.29 | -46.57 | -56.33 |
| ss_hot | 35.39 | 1.024 | 1.063 | 7.79 | -43.45 | -55.14 |
| ss_cold | 20.81 | 0.872 | 1.027 | 5.96 | -44.49 | -55.79 |
| ff_hot | 19.00 | 0.859 | 1.046 | 13.49 | -48.61 | -56.84 |
| ff_cold | 14.98 | 0.771 | 1.041 | 7.90 | -47.52 | -58.09 |

The tap delay stays within 0.85 to 1.15 UI at the delay codes of lane/trims.py, and the worst conversion is now at the outputs at every corner, 3.4 dB or more under the bound. With resistance (W3) the offset with cal asserted is -4.68 mV at tap code 0 and -5.19 mV at tap code 31 (tt), and -5.44 and -6.60 mV (ff_hot). It comes from the front's own wiring, since it hardly moves with the tap code. The same run gives b/a at tap code 31 of 0.949 (tt) and 0.958 (ff_hot) against 0.888 and 0.859 with capacitance only, a boost of 28.1 and 29.0 dB against 21.7 and 19.0 dB, and a tap delay of 1.182 UI at both corners. Before this drawing the RC netlist gave b/a 0.818 at tt (B0R, with an offset of -4.68 mV at tap code 0 and +21.02 mV at tap code 31). The chain's own offset then held the tap pair off balance, which is the likely reason why the resistance's effect on b/a shows only now. The chain tails sit +1.10 mV on average (+1.27 mV worst) from the replica's ground at tt and the tap DAC +1.03 mV (W3S), as in W2, so the difference is not in the ground, and its cause is still open (signoff/pending, equalizer_supply_er1_er2). make wiring's supply bench failed in W3, because its deck had lost the calibration and gain pins, and it was run again on its own as W3S after the fix. The tap DAC's bits are still drawn in a row in separate rings with no centroid or dummies, the output loads are still 0.57 squares long, and c11p and c11n still carry about twice another chain node's load (signoff/pending, equalizer_matching_er5_er6).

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

The lane model takes this from the model and lane benches' characterisation. It sweeps the pads slowly through ±0.5 V at tap codes 0, 2, 5, 8, 10, 12, 14, 16, 18, 20, 25 and 31 with the corner's delay code, takes the static curve of the main path (tap code 0) and of each code's tap path (the output less that at code 0), and passes each path's small-signal response through its curve. The table gives each curve's output at 0.36 V on the pads over its small-signal line, from the model bench of run R9 (README) on the extracted equaliser, before its transistors were written as drawn.

| Corner | Main path | Tap 2 | Tap 8 | Tap 12 | Tap 16 | Tap 20 | Tap 31 |
|---|---|---|---|---|---|---|---|
| tt | 0.977 | 0.511 | 0.677 | 0.742 | 0.778 | 0.803 | 0.834 |
| ss_hot | 0.973 | 0.521 | 0.678 | 0.737 | 0.775 | 0.799 | 0.828 |
| ss_cold | 0.970 | 0.430 | 0.565 | 0.621 | 0.656 | 0.686 | 0.721 |
| ff_hot | 0.984 | 0.646 | 0.832 | 0.879 | 0.901 | 0.918 | 0.935 |
| ff_cold | 0.974 | 0.415 | 0.502 | 0.565 | 0.605 | 0.638 | 0.681 |

The tap path loses most at low codes and at the cold corners, where the tap pair runs on a few units of current with a small overdrive. The input switches and the main pair also delay large swings a few picoseconds, which no static curve holds, so the characterisation runs the front end on one PRBS7 period at tap code 16 with its slicers clocked as in the lane, and the model delays each transition by the median crossing offset measured there for the run of equal bits before it (1.2 to 22.1 ps over the corners and run lengths, R9).

## Offset and DC gain under mismatch

`make mismatch` (slicer page, "Mismatch with the equaliser") measures the schematic equaliser with mismatch, ten fixed-seed samples each at tt and ss_cold, through an operating point with cal asserted and a ±10 mV DC sweep of the pads with cal released at every tap code. The figures below are from the schematic, run 2026-12-22, before the transistors were written as drawn. The kit's mismatch goes with the square root of the gate area times `mult`, which the finger count leaves unchanged, so the spread should be much the same, but the run was not made again.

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

**Lock sized by area.** In run G1 below the codes found spread 12.7 (tt) and 14.2 (ss_cold) codes rms, so the 64 codes reached only about ±2.3 standard deviations and one die in 50 fell off the end of the trim. A seventh bit would not help, because the lock cannot follow codes much above 56. The spread is the lock's own mismatch, which design-review item ER4 splits into the replica pair against its 85 mV step, the replica loads, the Rx to Ry ratio with its sinks, and the lock amplifier. Each of these is now drawn at four times its area or more, which halves its share, since the kit's mismatch falls with the square root of the gate or resistor area. The step stays at 85 mV, because a larger step would compress the replica's own gain.

| Part | Before | Now | Area |
|---|---|---|---|
| Replica pair (xmr1, xmr2) | 2 fingers of 5 µm at L 0.15, half a cell's current | 8 fingers, twice a cell's current | 4 × |
| Replica tails (xmrt1, xmrt2) | 5 fingers of 8 µm at L 0.5 | 20 fingers | 4 × |
| Replica loads | 2 cell-load units in series a side | 8 a side, two groups of 4 in parallel in series | 4 × |
| Replica degeneration | 2 units of 656 ohm in series | 8 units, as the loads | 4 × |
| Rx, Ry | 1 unit each | 4 units each, 2 in parallel twice in series | 4 × |
| Step sinks (xmxin, xmxout, xmxdum) and the trim's unit line (xmxcopy, xmtrp, xmtrm) | fingers 2 µm by 2 µm | fingers 4 µm by 4 µm, same count and current | 4 × |
| Lock pair (xma1, xma2) | 2 fingers of 3 µm at L 0.5 | 6 fingers at L 1.5, same W/L | 9 × |
| Replica output sinks (xmxcmp, xmxcmn) | none | 6 fingers of 4 µm at L 2 each | new |

The replica pair must keep a cell's length and current density, so that the lock holds the chain's gm·R, and its area therefore grows with its current. The step circuit and the lock pair grow at the same current. The trim's units, the steering pair and the tail line are unchanged. The trim sets a ratio of two step currents, which is unchanged, and a replica at the cell's density needs the same nchain voltage. The replica's loads are a quarter of the old ones, so the step current alone would leave its outputs about 32 mV nearer vdd than the half-scale replica's, which gave the chain about 0.5 % less gain a cell at the ff corners at the reset code. xmxcmp and xmxcmn sink three more step currents from each output, so both outputs sit where they did (doc/failures.md). Before the layout, scratch operating points on the schematic at gain code 32 over 40 seeds gave a chain gain spread of 4.6 % a cell at tt and 4.8 % at ss_cold (rms of the log of the chain's DC gain over eleven), against 12.2 and 13.1 % with the old lock, before the output sinks were added.

The lock adds 0.98 mA at tt, most of it the replica's extra 1.5 cells of current, so the equaliser draws 9.17 mA against its 8 mA budget. The energy per bit is far under its 60 pJ/b limit. The six gain pins also carry an antenna diode each (sky130_fd_pr__diode_pw2nd_05v5, 0.66 µm by 0.66 µm, written with its area in m²) beside their inverters.

The equaliser bench at the reset code on the extracted layout of commit 9d2fb31 (`signoff sim signoff/equalizer.toml equalizer --corner C -j 1`, one corner a run, 1.1 to 5.5 CPU minutes a corner):

| Corner | Boost, tap 31 (dB) | b/a, tap 31 | Tap delay (UI) | Supply (mA) |
|---|---|---|---|---|
| tt | 21.33 | 0.883 | 1.058 | 9.17 |
| ss_hot | 35.03 | 1.025 | 1.055 | 8.64 |
| ss_cold | 25.69 | 0.925 | 1.019 | 6.72 |
| ff_hot | 17.73 | 0.838 | 1.039 | 14.79 |
| ff_cold | 14.53 | 0.759 | 1.034 | 8.70 |

On the nominal die the lock's error (target less repoutn) was read at every gain code from 0 to 63 by operating points on the extracted layout of commit 9d2fb31 (scratch runs through `signoff sim`, one corner a run, 1 to 11 CPU minutes a corner). The error grows as the code asks the chain for more gain than the steering pair gives. The dies of run G2 need codes 18 to 44, where it stays within 0.83 mV.

| Corner | Error at code 0 (mV) | Code 32 | Code 44 | Code 56 | Code 63 | First code past ±1 mV |
|---|---|---|---|---|---|---|
| tt | +0.76 | +0.02 | -0.52 | -1.65 | -3.47 | 51 |
| ss_cold | +0.34 | -0.37 | -0.83 | -2.33 | -6.30 | 47 |
| ff_cold | +0.71 | +0.09 | -0.30 | -1.70 | -6.30 | 53 |
SWEEPHOT

The old lock on the schematic gave much the same curve (tt -1.83 mV at code 56 and -3.49 mV at code 63, ff_hot +1.57 mV at code 0 and -7.16 mV at code 63), so the top codes' reach is the steering pair's, not the new sizing's. The lock keeps one operating point. At tt and ff_cold, at gain codes 32 and 63, an operating point from ngspice's own start, one from a nodeset with the chain at full current (nchain 0.3 V under vdd, pchain at 0 V, lockout at vdd) and the end of a 30 µs transient after a supply ramp from 0 V in 1 µs all give the same nchain within 0.004 mV and the same lock error (scratch runs on the extracted layout, 169 CPU s for both corners).


**Calibration bench.** `signoff sim signoff/equalizer.toml equalizer_cal --corner C` runs benches/equalizer_cal.py. It loads the equaliser with the lane's four slicers and 30 fF a side, at the static delay code of the corner's process. It reads the output with the + and - step at tap code 0 once and at tap code 31 for each trial gain code. Each output voltage is read as the slicer trim code whose threshold V(c) = 3.1 c / (1 + |c|/160) mV lies nearest, clamped to ±63. The reading m = V(c+) - V(c-) gives b/a = 1 - m31/m0. The search keeps each bit from gain5 down while b/a stays at or under 0.867, then reads the neighbour of the answer not read yet (code 0 itself if no bit was kept) and keeps whichever code lies nearer 0.867. At the code found it reports:

| Figure | Meaning |
|---|---|
| gain_code | code the search keeps |
| ba_read | b/a as the search read it at that code |
| ba_tap31 | b/a at tap code 31 from AC at 1 MHz, 1 - H(31)/H(0) |
| boost_tap31_db | \|H(800 MHz)\| / \|H(1 MHz)\| at tap code 31 |
| dc_gain_min | the lesser of the DC gains at tap codes 0 and 31 |
| saturated_readings | readings that ended at trim code ±63 |

Code 31 switches every DAC bit to the tap pair, so no other tap code gives the tap more current, and the DC gain a - b is least at code 31. The bench therefore reads the DC gain at codes 0 and 31 only. The step runs hold all four slicers in precharge, so no latch is left bistable at the operating point. ngspice's transient fallback for the operating point is allowed there, and every reading's lock error must stay within 20 mV, which a latched lock exceeds. Every run of a sample uses the same netlist text, so each draws the same mismatch, and the final run reads the chosen code's step again, which must repeat within 1 µV. The rows cal_ba_tap31 (0.70 to 0.98), cal_boost_tap31 (at least 14 dB) and cal_dc_gain (above 0) hold it over 20 samples at ss_cold, a corner only for CI's CPU time. ss_cold is the corner where b/a after calibration spread widest in runs G1 and G2, and a sample takes 31 CPU s there against 100 at tt (run G2). `make mismatch-gain` takes 50 dies at tt and ss_cold. A sample takes about 1 to 2.5 CPU minutes on the extracted netlist (0.75 on the schematic).

The figures below are from the extracted netlist through `signoff sim signoff/equalizer.toml equalizer_cal`, run on two netlists before the supply straps and the drawn symmetry were added. Run C1 used the older extraction that wrote each transistor as one device of its summed width. Run C2 used the finger-form schematic and extraction of design-review item ER3, which is what the design is sized for. The summed-width extraction breaks the ratios between the trim's 1 µm units, its three-finger fixed sink and the four-finger output sink, so run C1 finds the nominal die near gain code 23 instead of 32.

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

On the schematic at tt without mismatch, the search keeps code 32 (b/a 0.899 by AC, 24.0 dB, 44 CPU s).

### Fifty dies on the drawn equaliser

`make mismatch-gain` runs the calibration bench over 50 mismatch dies at tt and ss_cold (seed k draws the same die at both corners) on the extracted equaliser with its fingers, supply straps and drawn symmetry (run G1, commit d96a5c6, 102 CPU minutes), and benches/mismatch_gain.py reads the figures.

| Corner | b/a at tap 31 after calibration | Dies inside 0.70 to 0.98 | Worst die | Least boost at tap 31 | Dies with DC gain at or below zero |
|---|---|---|---|---|---|
| tt | 0.829 to 1.076 (mean 0.878, sigma 0.036) | 49 of 50 | die 1, 1.076 | 17.92 dB (die 46) | 1 (die 1, -0.058) |
| ss_cold | 0.826 to 1.330 (mean 0.886, sigma 0.069) | 49 of 50 | die 1, 1.330 | 13.98 dB (die 1) | 1 (die 1, -0.255) |

Die 1 ends at gain code 0, the end of the trim, and every other die ends inside the aim with at least 17.9 dB at tt. The codes found span 0 to 56 (sigma 12.7) at tt and 0 to 59 (sigma 14.2) at ss_cold, so the trim's range, not the search, sets the yield. Before the calibration, b/a at tap code 31 ran from 0.18 to 5.1 times nominal over the design review's 60 dies.

Run G2 is the same target on commit 9d2fb31, with the lock sized by area as described above (28 minutes of wall time at four processes, 110 CPU minutes).

| Corner | b/a at tap 31 after calibration | Dies inside 0.70 to 0.98 | Worst die | Least boost at tap 31 | Dies with DC gain at or below zero | Codes found |
|---|---|---|---|---|---|---|
| tt | 0.838 to 0.925 (mean 0.883, sigma 0.022) | 50 of 50 | die 40, 0.925 | 18.36 dB (die 9) | none (least 0.055) | 19 to 44, sigma 6.0 |
| ss_cold | 0.821 to 0.935 (mean 0.883, sigma 0.023) | 50 of 50 | die 21, 0.935 | 17.72 dB (die 9) | none (least 0.051) | 18 to 44, sigma 6.1 |

Every die ends inside the aim at both corners. The codes found spread about half as much as in G1, so the 64 codes now cover about ±5 standard deviations about the reset code, and the highest code found (44) lies well under code 52, where the nominal die's lock error first passes 1 mV (above). Die 1, which ended at code 0 in G1, ends at code 28 with b/a 0.885 at tt. The dies of CI's 20 samples are the first 20 here, and all of them meet cal_ba_tap31, cal_boost_tap31 and cal_dc_gain at both corners.

### The merged equaliser

Runs N1 and M20 take the calibration bench on the judged netlist of commit 7a0d07e, which adds the drawn matching (section Drawn matching) to the lock of run G2. Without mismatch (run N1, `signoff sim signoff/equalizer.toml equalizer_cal --samples 0`, 11 CPU minutes for the five corners) every corner ends inside the aim, ss_hot included:

| Corner | Code found | b/a at tap 31 | Boost at tap 31 (dB) | Least DC gain |
|---|---|---|---|---|
| tt | 32 | 0.883 | 21.27 | 0.090 |
| ss_hot | 30 | 0.870 | 20.26 | 0.095 |
| ss_cold | 31 | 0.853 | 19.58 | 0.115 |
| ff_hot | 32 | 0.837 | 17.74 | 0.120 |
| ff_cold | 34 | 0.891 | 21.88 | 0.089 |

With mismatch, run M20 took signoff's 20 fixed seeds at tt, ss_hot and ss_cold (`-j 2`, 65 CPU minutes). It was stopped before ff_hot and ff_cold to free the machine for CI.

| Corner | b/a at tap 31 | Least boost at tap 31 | Least DC gain | CPU |
|---|---|---|---|---|
| tt | 0.841 to 0.912 | 18.51 dB | 0.069 | 29.9 min |
| ss_hot | 0.841 to 0.933 | 18.38 dB | 0.050 | 23.3 min |
| ss_cold | 0.849 to 0.921 | 19.29 dB | 0.063 | 11.5 min |

## Limits

The supply current is 9.17 mA at tt, above the 8 mA budget. Most of it is in the eleven delay cells, and 0.98 mA is the gain lock's sizing by area. Eleven cells are needed to hold the chain loss at 1.15 UI under 6.5 dB.

b/a at tap code 31 reaches 1.023 at ss_hot at the reset gain code, where the DC gain changes sign at the greatest code, so the boost there reads 35.7 dB and the last tap step 8.7 dB on the extracted netlist (run E1 below). The gain calibration brings b/a back to about 0.87 on every die, so the trained lane never sits there.

The gain lock holds each delay cell to within about 1% of the replica's gain, and the ten unity cells multiply that error, so b/a still spreads by about 12% over the corners.

On the nominal die the lock's error passes 1 mV above gain code 47 to 53 and reaches -6.3 mV at code 63 at ss_cold and ff_cold, because the steering pair runs out of current. The dies of run G2 need codes 18 to 44, so this stands in signoff/pending (cal_lock_top_codes) as a reach the trim does not use. The lane bench trains on the model with the gain calibration first and runs the transistors at the code found (gain code 33 at ff_cold in run L1), but no lane run with mismatch has been made.
