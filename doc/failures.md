# Design failures

Each entry gives what failed, its cause and the fix. Entries are grouped by block.

## Device tables

- **fT came out 1.6 times too high** (87 GHz peak for the nfet at L = 0.15 µm). The model's reported gate capacitance leaves out the overlap terms. The sweep now adds them, and the total matches an AC gate-current measurement within 2 %.
- **`m=` on a kit poly resistor does nothing.** The resistor model uses it only for mismatch, so four parallel units simulated as one. Parallel resistors are separate instances.
- **An `echo $&vec[0]` error was missed.** ngspice printed the error in mid-line, and the check looked only at line starts. The log check now matches `error:` anywhere, and values are copied to plain variables before they are printed.

## Termination and decoupling

- **The damped decoupling bank was 797 pF at ss_hot**, under the 800 pF target. The bank was raised from m=1020 to m=1030 (805 pF at ss_hot).

## Channel and transmitter

- **`pi` is undefined in ngspice `.param` expressions.** The error named another parameter and hid the cause. The constant is written out.
- **A PULSE with zero width held the aggressor at 20 mA for most of each period.** ngspice replaces a zero width with its default. The pulse has a 1 ps top.
- **A free least-squares fit of the skin branches gave uneven weights and 13 % error.** The branches now use fixed geometric corners and weights, with one scale each for skin and dielectric loss.

## Equaliser

- **`mult=` on kit FET subcircuits feeds only the mismatch model**, so the tap DAC carried 1/16 of its current. Widths are written out.
- **Delay-chain gain drifted ±3.5 % a cell** with a constant-gm core in moderate inversion, so b/a ran 0.76 to 1.65 over corners. A replica-cell gain lock now sets the chain and tap tails, which leaves about 1 % a cell.
- **The gain-lock amplifier had no headroom.** A standard pfet mirror load put its input pair in triode near 1.5 V. It uses a low-threshold pfet mirror and a steering pair.
- **Resistor-loaded and two-stage lock amplifiers left 5 to 10 % error or saturated.** The low-threshold mirror amplifier with a balanced steering pair holds the error under 1 mV.
- **Step sinks carried 3.4 times their current.** L = 2 µm sinks mirrored from an L = 0.25 µm diode see a different threshold. They were resized.
- **Model bins.** An L = 30 µm MOS capacitor is outside the bins (now L = 15 µm), and pfet_01v8_lvt needs L ≥ 0.35 µm.
- **Eight delay cells lost 6.8 dB at 1.15 UI**, worse because the last cell drives the tap pair's gates. The chain has 11 cells and no fixed load on its last node.
- **Boost at tap code 0 was -0.8 dB** from the output pole. A MIM peaking capacitor across the main degeneration restores a small positive boost.
- **Output common mode fell to 1.18 V at ff_hot.** The loads went from 508 to 462 Ω and the main tails moved to a (vdd - Vgs)/R reference, which also cut main-path compression from 14-17 % to 3-12 %.
- **The cal input switch barely conducted at ss_cold** with a 1.19 V common mode. The switches are low-threshold devices.
- **Bench mechanics.** In ngspice 45, `ac lin 2` returns one point, `ac list` is not supported, `$code-2` is read as a variable name, and vectors vanish after a new analysis. The deck works around each.
- **Including the model header in a signoff deck ran every corner at 27 °C and 1.8 V**, because the header's `.temp` and `.param vdd` stayed. Signoff decks carry no includes.

## Slicer

- **A switched trim network gave a large offset.** Sign switches with floating sources hung junction capacitance on one integration node. The trim is a bank of varactors with symmetric loading.
- **Current-injection trim units were not feasible.** A 2 mV step needs about 1 µA, and the long devices that give it would swamp the node with capacitance. The varactor trim replaced them.
- **The sign bit alone moved the offset by 7 mV.** NAND-driven varactors had a different pull-up on each side. Every varactor driver is an inverter after a NOR decode.
- **The integration nodes did not precharge fully** (1.57 to 1.77 V) with the varactor load. Their precharge PMOS grew from 1 to 2 µm.
- **Clock-to-Q was 336 ps at tt and 427 ps at ss_cold** with a minimum NOR latch. Larger buffers and latch give 290 and 349 ps. The 250 ps target at ss_cold is still missed.
- **The bench saw a false flip at the 31 to 32 trim change.** The MSB decode had not settled before the clock edge. Trims change 0.6 ns before the edge and the upper decode is larger.
- **Control-language values were lost after `reset`.** A new analysis starts a new plot, so values are carried in shell variables.
- **Kit FETs instanced with `M` found no model.** They are subcircuits in the kit and are instanced with `X`.

## Phase interpolator

- **The bench ran for about an hour.** About 1,000 devices, mostly kit flops, simulated at 7 s per ns. The block uses 9- and 13-transistor flops of its own, and the bench a 20 ps maximum step.
- **Steps ran from 4.5 to 61 ps.** Fast input edges and fully switched pairs made the summed current square. The input buffers shape the edges with an RC, the pair width was tuned (W = 5) and the summing-node capacitance raised.
- **The step shape changed with process** (largest at the quadrant ends at ss, mid-quadrant at ff). Pair width 5 µm and a 210 fF band unit cover ff_cold.
- **The converter was dead at ss_cold.** A self-biased first inverter had gain under one at 800 MHz. It was made larger.
- **Converter delay was 430 ps at ss_cold and varied with code**, giving 4.6 ps steps behind a smooth summing node. A CML gain stage now precedes the inverters. Steps at ss_hot and ss_cold still run from 4.8 to 38.5 ps with band code 0 (and 2.0 to 39.2 ps with band code 1), so this failure stands at ss.
- **A 4.5 ns AC-coupling constant left phase unsettled in each code window.** It is 15 kΩ with 40 fF, about 0.6 ns.
- **The register clock was too slow.** A clkbuf_4 driving 200 fF of flop clock gave 500 ps edges, the dynamic flops raced, and a 20 mV supply step moved the phase by 62 to 94 ps. A hand-sized two-stage clock driver replaced it.
- **A dynamic flop output floated** while the clock was low and drove the steering switches. Both register outputs are buffered.
- **Supply sensitivity was 0.47 ps/mV at tt.** Slow edges into the first inverters turned the threshold shift into delay. The first inverter is three times larger (0.34 ps/mV at tt). ss_cold still reads 0.69 ps/mV.

## Retimer, deserializer and divider

- **Retimer-to-shift-register hold was 105 ps at tt.** The deserializer's clkbuf_4 lags the retimer's clkbuf_1 by about 100 ps. The retimer chain now leaves on the falling data edge, half a period ahead of the deserializer's rising edge.
- **The load path had 144 ps of setup at ss_cold.** A local buf_2 on load in each deserializer cost 267 ps. The divider's buf_8 drives all 32 selects.
- **A one-transient window sweep ran for over 10 minutes.** The default maximum step equals the print step (1 ps). The sweep bisects one flop a run with a 20 ps maximum step.
- **`.options interp` with a maximum step wrote a raw file with a gap.** interp is not used.
- **Kit flops made the lane too slow.** Kit cells were 57 % of the lane's 4,700 transistors. Hand-written 9-transistor flops with a static output inverter cut the three blocks from 2,348 to 1,038 transistors in the hand-off deck, and the run time by about three.
- **Minimum-length output inverters left under 150 ps of hold** on the same-edge paths at ss (143 to 198 ps clock-to-Q). The output inverter has L = 0.4 µm and a 1.2 : 0.42 ratio.
- **Falling-data setup was 171 ps at ss_cold** with a 1 µm input pull-up. A 2 µm pull-up gives 148 ps.
- **Late data disturbed the divider's load flop at ss_cold** through a 1.5 µm output pull-down. It is 0.75 µm.
- **The hand-off bench broke when the blocks changed under it** (a net it read had moved). It now checks that every net it reads is saved, names a missing one, and prints a hash of each block file.
- **Two retimer flops a stream gave unequal word slots.** With two flops on every stream, the four streams arrive on one edge but from different periods, so edge_word straddles two words. One flop a cell, chained one or two deep a stream, brings all four samples of a period to the same deserializer edge.

## Lane

- **Lane characterisation took over 10 minutes at tt.** A 5 ps maximum step forced 3,200 steps in 16 ns across thousands of devices. A 20 ps maximum step gives the same pulse response within 0.3 mV and runs five times faster.
- **The lane run took over 85 CPU minutes a corner.** A 12 ns run of the lane deck spent 101 s factoring the matrix and 105 s loading the devices out of 296 s. KLU took the same run to 86 s (9 s factoring), with the equaliser output within 0.3 mV of the sparse solver's. The whole 272 ns run now takes about 30 minutes at tt.
- **KLU's operating-point search failed.** From zero, its first Newton iteration overflowed a poly resistor's body expression (`out of range for ^`). Started at gmin stepping instead, ss_cold converged only after a singular-matrix warning, and at ff_cold gmin and source stepping both failed and ngspice fell back to a transient operating point. That left the 100 nF coupling capacitors uncharged: the pads sat at 0.55 V instead of 1.30 V, the equaliser's input pair was nearly off, and the eye read 27 mV although no bit was wrong. The sparse solver finds the operating point at every corner (by source stepping at ff_cold). The lane bench now solves it so, writes it out, and starts KLU's transient from it with a nodeset on every node, from which KLU converges at once. A transient operating point now voids any run.
- **ss_cold's lane run was voided by a warning.** Dynamic gmin stepping failed, true gmin stepping met a singular matrix on one step and then completed, and the transient ran to its end. The log check voided any singular-matrix line. It now passes one that stands inside true gmin stepping that completes, and still voids any other.
- **A short lane run read 26 of 64 word bits wrong.** Its 72 bits left no word past the start-up, so the first word it compared began one bit before the PRBS7 did and could not be aligned. The slicers, retimers and deserializers were right: a trace of every stream (an 80-bit run at tt) showed both data samples of a period reaching the deserializers on one edge, d0's bit first, and each edge sample between the two data bits around it. The lane bench compares only words sent after bit 132.
- **The pad's mean voltage read 11 to 16 mV and failed DR1's 5 mV.** It was averaged over about 300 bits, whose share of ones and zeros is not the PRBS7's. The mean is now taken over whole PRBS7 periods (254 bits), where the pattern adds only its own one bit in 127, about 3 mV.
