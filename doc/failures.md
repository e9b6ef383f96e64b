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
- **Direct Newton failed at every operating point of the loaded equaliser bench.** With four slicers on the outputs, gmin stepping took about 170 iterations a point and the bench ran 7.3 minutes a corner. The bench solves with `.option noopiter klu`, which gives the same sweep at tt in 2.5 minutes.
- **The delay trim missed the tap-delay row at the crossed passive corners** (0.757 UI with slow transistors and low resistors and capacitors, 1.372 UI with fast transistors and high ones). The code is chosen per transistor process, but the chain's delay follows its poly loads. Codes 11 and 4 give 0.996 and 0.995 UI there, so a trim chosen per part at test would meet the row. The static trim table is still keyed on the transistor process alone, and this case stands open.

- **The delay chain's DC gain is not held under mismatch.** In the mismatch run of DR9 (`make mismatch`, schematic) the equaliser's DC gain at tap code 31 read -1.29 to +0.36 over the 20 samples against +0.05 without mismatch, so b/a there ran from 0.54 to 2.65. One replica cell sets the tail line of all eleven chain cells, so its mismatch gives every cell the same gain error (about 7 % a cell in one tt sample), and the ten unity cells multiply it. The fix is the per-die gain calibration (the equaliser page, "Gain calibration"). The offset search and the re-centred trims met 12 mV in every sample, and the effect on the lane's equalisation with mismatch has not been run.

- **The gain trim's units carried 15 % more than its diode's fingers at tt**, so code 32 gave b/a 0.76 in place of about 0.87. The units' drains sit at the input step's 1.4 V and the diode's at its own gate voltage, and a 2 µm unit still shows that difference. The diode was given more fingers than a quarter of the step needs (32 of 1 µm, against 31).
- **An even steering pair on a four-fold tail left 2 mV of lock error at gain code 32**, which raised b/a at that code from about 0.89 to 1.03 at tt. The nominal die needs a sixth of that tail, so the pair sat far from balance. The pair is drawn 1:2 on a two-fold tail, which leaves under 0.4 mV at code 32.
- **A five-fold steering tail let the lock latch.** At tt the operating point came out with the chain at full current, its common mode collapsed and the replica's step reversed (lock error -53 mV, b/a -0.26 at tap code 31). A tail that large can drive the chain past the point where the loop's sign turns. The tail is two-fold, so the nominal die's lock runs out above about code 56 (ss_cold and ff_cold), and the calibration bench fails any reading whose lock error passes 20 mV.
- **A 1:5 steering pair on a four-fold tail broke the operating point's gmin stepping** (source stepping at 1.5 CPU s an operating point against 0.09 s before, and the transient fallback in the loaded benches). Neighbouring sizes converged, and 1:2 on a two-fold tail converges by gmin stepping at the five corners.
- **The calibration bench's runs drew different mismatch when the slicers were left out of some of them**, which gave a 7 % larger step at tt (seed 1). Every run of a sample now takes the same netlist text, and the final run reads the chosen code's step again to within 1 µV.
- **With mismatch, the calibration bench's operating points fell back to ngspice's transient** under KLU and with two slicers evaluating. The step runs hold every slicer in precharge and solve without KLU, the fallback is accepted there, and every reading's lock error is checked instead.
- **The gain trim's range does not reach every die.** In the calibration bench's 20-sample runs (extracted netlist) one ss_cold die needed more than code 63 (b/a 0.29 there, with the finger-form extraction of branch h-fingers merged) and, on this branch's summed-width extraction, three ss_cold dies needed less than code 0 (b/a 1.35 to 1.81). The trim spans 0.75 to 1.26 times the output step, about ±2.5 standard deviations of the dies' spread. A seventh bit would not help, because the lock cannot follow codes much above 56. The lock was resized instead (next item).
- **The lock's common error spread the codes found by about 13 codes rms** (run G1), so the 6-bit trim covered only about ±2.3 standard deviations. The replica, its loads, degeneration, Rx and Ry and the step sinks were drawn at four times their area and the lock pair at nine times (the equaliser page, "Gain calibration"). In scratch operating points on the schematic at gain code 32 over 40 seeds, the chain's gain spread fell from 12.2 to 4.6 % a cell (rms of the log of its DC gain over eleven) at tt and from 13.1 to 4.8 % at ss_cold.
- **The larger replica moved the reset code's gain at the corners.** With loads a quarter of the old ones the step current Ix dropped the replica's outputs by a quarter as much, so they sat about 32 mV nearer vdd than before. The lock then gave the chain 0.5 to 0.7 % less gain a cell at the ff corners and 0.4 % more at ss_cold, and the boost at tap code 31 at the reset code fell to 13.37 dB at ff_cold (extracted). Three more step currents now sink from each replica output, so they sit where the half-scale replica's did, and ff_cold gives 14.53 dB.
- **On this branch alone, the equaliser bench's boost_max fell to 3.4 dB at gain code 32.** The extraction writes each transistor as one device of its summed width, so the trim's 1 µm units, the three-finger fixed sink and the four-finger output sink no longer keep their ratios, and b/a at tap code 31 reads 1.27 to 2.63. The finger-form extraction of ER3 (branch h-fingers) keeps the finger width, and with it merged the row holds at every corner.
- **The equaliser bench ran out of time at ss_hot in CI.** Every one of its 26 operating points tried dynamic and then true gmin stepping, failed both and was found by source stepping, and under a loaded machine ss_hot passed the bench's 10 minutes. The deck now sets `gminsteps=0`, which goes straight to source stepping: ss_hot takes 40 CPU s with the same figures (b/a 1.0235, boost 35.47 dB at tap code 31).

## Equaliser layout

- **The first drawn chain gave a tap delay of 1.51 UI at tt** (0.997 UI on the schematic). Each chain node ran from the pair's drains down to the bus, along it beside its complement and up to the next gate, about 40 fF extracted against the 3 fF estimate, 6.8 fF of it to the complement. The cell was drawn again with its own node tracks at the pair's height, 15 µm apart, and the nodes fell to about 22 fF with 0.7 fF between p and n.
- **The redrawn chain still gave 1.22 UI at delay code 7.** The schematic's 15 fF fixed loads on c1 to c10 stood for wiring that the layout now draws. They were taken out of the schematic and the layout, which left about 20 fF a node, and the delay codes were chosen again on the extracted netlist (5, 2 and 10 for tt, ss and ff).
- **The boost at tap code 0 fell to -0.12 dB at ff_hot** once the outputs carried their drawn 36 fF. The peaking capacitor grew from 7.5 x 7.5 µm to 7.5 x 10 µm, which holds it at 0.25 dB or more (ff_hot).
- **Magic's extraction has about three times the schematic's transistors**, one for each finger. `make layout` merges parallel fingers into one device with their widths, areas and perimeters added, and both configurations simulate that netlist.
- **The equaliser was simulated with every transistor as one finger of its summed width (ER3).** The merge added the fingers' widths, and the schematic wrote each device at its total width with no finger count, so the 8 x 10 µm chain tails ran as one 80 µm finger. A kit FET drawn as one wide finger carries more current than the same width in fingers, so the supply read 9.65 mA at tt against 8.19 mA as drawn, and the boost at tap code 31 read 26.9 against 21.7 dB. The merge now keeps the finger width with `m` and `mult` set to the finger count and the areas per finger, the schematic writes each device the same way, `make fingers-check` compares the merged netlist with Magic's own at tt and ff_hot, and the delay codes were chosen again (ss from 2 to 1).
- **`signoff extract` on a configuration with an `extracted` key fails while that file does not exist yet.** The raw extraction runs from layout/extract.toml, which has no such key.
- **The static-curve run of the characterisation needed source stepping on the extracted equaliser**, and the lane bench stops on the singular-matrix warning that source stepping printed. That run now starts from the equaliser's nodes at zero input, as the small-signal run does, and converges directly.
- **Via cuts from the device generator wrappers came out 0.145 or 0.155 µm wide.** Via centres spread along a strap fell between grid points, and each edge was rounded on its own. Via centres are snapped to the 5 nm grid first.
- **A resistor head narrower than a via's enclosure failed m1 and m2 enclosure**, and the tap resistors' 5.73 µm heads were not found as heads at all. Narrow heads get one via with its own pads, and heads are told from the body by the device's own width.
- **Finger widths whose quarter is off the 5 nm grid (4.25 and 8.5 µm) broke via enclosure on the source and drain straps**, which sit at a quarter of the finger. The front block uses 3.4 µm main-pair fingers and 6.8 µm tail fingers.
- **The equaliser's own sign-off left boost_max "met on the schematic".** Its bench listed the slicer as a cell, and a cell without layout keeps a row of kind analog on the schematic. Only the equaliser is drawn, so signoff/equalizer.toml takes the slicers, the bench's load, from blocks/slicer.sp as an include.
- **The supply wiring broke the chain's gain lock (review item ER1).** vdd and vss were each one 3 µm m4 track with their pins at one end, and every tail biased from nchain lost current to the ground rise between it and the replica. On Magic's RC extraction the chain tails sat 17.9 mV above the replica's ground at tt. An m5 vss plane with via stacks from the biased sources brought them to +1.5 mV, and an m5 vdd strip over the vdd bus, with vss fingers through it, to +1.1 mV (tt) and +1.9 mV (ff_hot). The boost at tap code 31 is then within 0.3 dB of the capacitance-only figure at tt and 1.5 dB low at ff_hot, which is still open.
- **Single vias on the supply paths carried 4 to 6 times the kit's rating (ER2).** The load heads, the vdd tracks and the risers to the bus were drawn with via arrays and wider metal, and every path is within half of the kit's 90 °C rating at ff_hot except the vdd bus at a finger gap when the cell is fed from one end.
- **The first via stacks broke the via2 cut rules.** A stack on a source stripe 0.07 µm from an existing riser's via2 merged the two cuts into one 0.27 µm cut, and another left 0.2 µm spacing. A stack now joins only a riser on its own column, and keeps 0.3 µm from every other m3.
- **With the vss plane alone, b/a was 10 % high with resistance.** On the RC netlist, before the vdd via arrays, b/a at tap code 31 read 0.974 against 0.882 with capacitance only (tt). The via arrays on the load paths brought it to 0.875 and the vdd strip to 0.894, so the vdd wiring moves b/a as much as the ground does, and a wiring run has to carry both rails.
- **The m5 plane lengthened the tap delay by 0.04 UI** on the judged netlist (1.032 UI at tt, 1.026 UI at ff_hot), because it adds capacitance to every m4 track under it. The delay codes were not taken again.
- **The equaliser bench lost its sweep vectors after the new operating-point run.** A `let` after `op` lands in the op's plot, which the next analysis replaces. The deck returns to the constant plot before its own vectors.
- **The capacitance-only netlist reads no layout offset.** With no wire resistance both copies of the drawn equaliser sit at exactly 0 mV with cal asserted at tap codes 0 and 31, so the bench's offset move is taken from the RC configuration, where it is 27.6 mV (tt) and 41.6 mV (ff_hot). The chain's output offset there grows by about 2.3 mV a cell, and the tap pair passes it to the output in proportion to the tap code.
- **The bus left sigp 17 fF heavier than sign (ER6).** line3 ran beside sigp over the whole chain, where the code lines were not needed past the first cell's risers, and nothing ran beside sign. sigp and sign now run between two vss guards and the code lines end in the first chain cell, which left sigp 2.7 fF heavier from its longer take-off in the first chain cell, and sign runs on 11.3 µm in the front to match it.
- **Moving the chain's output pair down onto the code line tracks unbalanced c11p and c11n** (1.58 % apart against 0.08 %), because c11n's track then lay at the edge of the m5 vdd strip and c11p's under it. The pair went back to the two top bus tracks.
- **The worst common-mode conversion stayed at the outputs** after sigp and sign matched (-36.8 dB at tt). Splitting the peaking capacitor into anti-parallel halves brought it to -39.4 dB, and what is left comes from the main sources' unequal wiring to vss and nmain and the degeneration steps' switches on mainsn.
- **Multi-finger devices of 0.5 µm fingers shorted their source to their drain.** The wrapper puts both straps at the finger's middle when the finger is under 0.8 µm wide, which only works for one finger. The gain trim's units, diode and switches are 1 µm fingers.
- **Drawing the chain loads as mirror images left 2.4 mV of offset a cell on the RC netlist (ER5).** With the loads side by side, the p load's output on its upper head and the n load's on its lower head, Magic's resistance extraction gave the upper head 20.6 Ω to its track and the lower one 10.8 Ω, and the load current through that difference reached the next cell's gates. Both loads now stand the same way up, vdd on the upper head and the output on the lower one, with the array raised until both outputs climb risers of equal length. The offset fell to about 0.02 mV a cell.
- **Interleaving the chain tails ABBAABBA left 0.115 mV between their sources.** The source drop of the single 16-finger tail is symmetric about its middle, and ABBAABBA gives one half both end fingers. ABBABAAB gives each half one end and the same share of a symmetric drop, and the two sources then agree within 0.001 mV.
- **The new tail's nchain riser shorted nchain to sign in the first chain cell**, and its vss riser stood 0.24 µm from sign's riser there. Both risers sit in the parent cell, where the cell's own short check does not look, and LVS and DRC found them. The nchain risers moved to drain stripes 5 and 11 and the vss risers 0.1 µm outside the end stripes.
- **The extraction writes a diode's area in µm² and its perimeter in µm**, as it writes a transistor's width, but the kit's diode model takes m² and m, so each antenna diode would have simulated as a junction of square metres. The finger merge rescales diodes and fails on a value outside the drawn range.
- **The wiring runs first simulated the antenna diodes in µm² as m².** signoff/equalizer_rc.toml and signoff/equalizer_c.toml simulated Magic's netlists without the merge step, and on the RC netlist each diode on a pin held high leaks into the vss mesh beside it. The operating point with cal asserted there fell back to gmin and source stepping and ran for minutes against 17 s. Both configurations now take Magic's netlist with only its diodes rescaled (`layout/fingers.py --diodes-only`), and so does `make fingers-check`.
- **make wiring's supply bench could not run.** Its deck still instantiated the equaliser without the calibration and gain pins that the gain calibration added, so ngspice stopped on too few subcircuit nodes and the wiring report had no ground figures. The deck now drives every pin, the gain trim at its reset code, and a test checks its node count against the schematic.
- **A 2 x 2 µm MIM on mainsn overbalanced the main sources.** The smallest MIM adds about 9.5 fF and its riser another 3.7 fF, against the 6 to 7 fF that cancels the conversion at tap code 0, and the conversion at tap code 31 then rose to -40.2 dB. It also broke the MIM spacing rules to the riser. An m4 plate on mainsn under the vss plane replaced it, sized on the extracted netlist.
- **The balance plate's first riser down to mainsn's track shorted mainsn to mainsp** at a main source riser. The front's short check runs only when the block is drawn on its own, which the change skipped, and LVS found it. The plate now joins mainsn's capacitor lead on m4.
- **A load array of four from the device generator moved the tap switch columns** 2.1 µm right, and their drain risers then met the DAC's risers at several bits. The output loads and their dummies are separate devices at one pitch, placed so that the right dummy stands where the n load stood and the switch columns stay where they were.
- **Drop columns chosen by the bias module shorted narrow devices.** Its first pass put a via2 anywhere on a pin's strap, but a finger under 0.8 µm wide has its source and drain straps at one height, so the via's m2 pad bridged them, and LVS found startx and gainb0 to gainb5 on vss. The columns of such pins are now kept 0.19 µm inside their own strap.
- **The planted tap-polarity fault no longer applied.** Its patch still held the tap pair as one 32 µm finger and the front's old summing-node columns, so on the equaliser with its fingers as drawn the schematic hunk failed, which signoff counts as a fault not caught. The patch was written again on the current files, and on a copy it leaves LVS clean and takes the boost at tap code 31 to -9.6 dB at tt.

## Slicer

- **A switched trim network gave a large offset.** Sign switches with floating sources hung junction capacitance on one integration node. The trim is a bank of varactors with symmetric loading.
- **Current-injection trim units were not feasible.** A 2 mV step needs about 1 µA, and the long devices that give it would swamp the node with capacitance. The varactor trim replaced them.
- **The sign bit alone moved the offset by 7 mV.** NAND-driven varactors had a different pull-up on each side. Every varactor driver is an inverter after a NOR decode.
- **The integration nodes did not precharge fully** (1.57 to 1.77 V) with the varactor load. Their precharge PMOS grew from 1 to 2 µm.
- **Clock-to-Q was 336 ps at tt and 427 ps at ss_cold** with a minimum NOR latch. Larger buffers and latch give 290 and 349 ps. The 250 ps target at ss_cold is still missed.
- **The bench saw a false flip at the 31 to 32 trim change.** The MSB decode had not settled before the clock edge. Trims change 0.6 ns before the edge and the upper decode is larger.
- **Control-language values were lost after `reset`.** A new analysis starts a new plot, so values are carried in shell variables.
- **Kit FETs instanced with `M` found no model.** They are subcircuits in the kit and are instanced with `X`.
- **The slicer bench could not see a flip between +0 and -0.** A slicer without mismatch found no flip and printed no offset. The search now ramps the neighbouring code on the other side of zero as well.

- **The trim is not linear in its code.** In the mismatch run of DR9 one tt sample's threshold at trim -17 lay 3.3 mV below the line through trim 0 and ±48, and at -13 it lay 2.8 mV below. The run therefore reads the residual offset on the transistors at the trained trim as well as from the step.
- **The data slicer missed 12 mV after trim in the mismatch run (DR9).** In `make mismatch`, ss_cold sample 10 was left -12.37 mV from centre by the logic's search on the model, with an offset of -40.9 mV at the trained tap code and the trim re-centred at -16 where about -23 steps were needed. The eye search moves each data trim out from its cal centre until errors or the end of the trim range. With a tall eye of small steps (1.58 to 1.80 mV a step at ss_cold, against about 2.1 mV at tt) and a large offset, the search toward the far end stops at code 63 first, and the middle of the two edges falls short toward zero. The same cut left up to 11 mV at ss_cold and 5.4 mV at tt. On the transistors, at the same trims, the worst sample was left 9.87 mV from centre, because the trim's nonlinearity happens to help there. The design was not changed, and the miss stands. A search that takes the middle from the edge it did find and the eye height, or a wider trim range, would remove the cut, and either is a change to the logic or the slicer that is reviewed before it is built.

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
- **The ss step failure (4.8 and 38.5 ps) came mostly from the bench.** With two synchroniser flops a new code could reach the switches about three periods after it changed, so the five-period window sometimes read the edge still moving, a short step then a long one (4.8 + 38.5 is about twice 21.7 ps). The old circuit in the new loaded bench at six periods a code gave 16.0 to 23.9 ps at ss_cold. One synchroniser flop a bit and a code change timed just after an output edge give every code the same latency.
- **The first unit after an empty side was 1.8 ps off its phase** 1.7 ns after the switch. A 10 µA bleed under each of the four pairs keeps every pair conducting.
- **The converter's first inverter gave most of the 0.64 ps/mV at ss_cold.** A larger gain-stage swing gave 0.55 ps/mV and a low-threshold nfet 0.54. A low-threshold pfet gives 0.20 to 0.32 ps/mV and is kept.
- **The duty cycle drifted to 56.6 % at tt** with a 16 µm low-threshold pfet, because the self-bias holds the duty near the trip point over the supply. A replica bias gave 46 % but 0.88 ps/mV. A 12/8 µm pair gives 48.5 to 52.9 %.
- **A 40 ps time step gave step errors up to 2.7 ps.** The bench uses 15 ps, within 0.65 ps of a 10 ps run.
- **The quadrant run's first word matched no place in the pattern.** In a first run at ss_cold (codes 14 to 18 and back), the word at the second word clock edge failed while every later word matched at 16-bit spacing. Its bits were sampled in the first 15 ns, before the divider's reset ended and while the interpolator's output was starting, and the exact cause was not traced. The run compares words from the third edge on, whose bits come after the reset and before the first code step.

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
- **Same-edge holds were 124 to 142 ps at ff_cold** (the divider ring 124 ps, the shift register 130 ps, d0's outn-to-outn retimer hand-off 134 ps, the load register 142 ps), 153.7 ps at ff_hot and 149.4 ps on the ring with fast transistors and high passives. The bench pairs each flop's largest hold, 16 ps for rising D at ff_cold, with its fastest clock-to-Q, 153 ps for falling Q. A longer output inverter was tried first, in single-flop runs. L = 0.5 µm on both devices gave 23 ps more clock-to-Q at ff_cold for 57 ps at ss_cold, and L = 0.6 µm on the nfet alone 24 ps for 55 ps at ss_hot, which would have taken the retimer's half-period setup near 150 ps. The input pull-down xn3 was lengthened instead, which slows x only when D rises and moves the rising-D hold below zero (L = 0.7 µm in the retimer, 1 µm in the deserializer and the ring, 0.5 µm in the load flop's stack). The same-edge holds are now at least 190 ps at ff_cold, and the cost is setup on the half-period hand-offs (216 to 185 ps at ss_cold) and about 3 % more supply current.

## Logic and training

- **1010 ended in NO_SIGNAL with signal detect on the data slicers alone.** Before acquisition the data slicers can sit on the crossings of a 1010 pattern and see nothing beyond the thresholds. Signal detect uses all four slicers. 1010 then ended in TAP_UNREACHABLE with EYE 0, the unreachable channel's own result, and now ends in CLOCK_PATTERN at the first acquisition window.
- **Icarus 13 miscounts `$countones(a ^ b)`.** The testbenches XOR into a variable first.
- **Yosys's `read_verilog -sv` rejects `return` and `inside`.** The logic avoids both.
- **numpy's maths library ran the model about five times slower on several threads.** The benches and tests hold it to one thread (`OPENBLAS_NUM_THREADS=1`).
- **A lock flag from the vote balance alone can show a drifting loop as locked.** Under the loop_filter_sign fault, acquisitions at 200 ppm set the flag while the code moved about 14 codes in 64 words. The logic bench's unreachable case therefore also needs the data code held within 8 codes over the last 64 acquisition words, less the drift of the case's offset.
- **The lock flag passed a loop that slipped about 1 UI a window.** At +1000 ppm the window's votes balanced within a quarter while the integral path was still learning the offset, tap calibration ran on the slipping loop and kept a tap with a smaller eye than at 0 ppm, and +1100 ppm ended in TAP_UNREACHABLE on a healthy channel. Lock now also needs each 16-word quarter of the window within half of its votes.
- **A second start without a reset returned the first training's result.** The training code wrote START and polled STATUS at once, and the first read still held the last DONE or FAILED. A start write now sets STATUS's busy bit and clears done and failed from the next read on, and the training code waits for busy before it polls.
- **The reset test read every register and checked none of the reads.** A register without its reset went unseen. Every read is now checked, and a register with an unknown read counts in unknown_outputs.
- **The logic missed 100 MHz at the flow's slow corner by 10.9 ns.** The first flow run (ss_100C_1v60, 5 % derate) found the signal-detect count, computed from the deserializer words at the pins, arriving 20.6 ns after a word that the falling edge launches, and register-to-register paths of up to 16.7 ns in the eye search's end-of-tap decision. The kit's full-adder cells, which the flow maps adders to, cost about 1 ns a bit at that corner. The words are now registered at the pins, the adders are left to ABC, the phase detector registers the vote's direction beside its counts, the loop filter forms its three candidate sums before the vote selects one, the lock detector judges a window on the word after it, the sequencer compares its time-out a word ahead, and the calibration registers its sample counts and compares a tap's eye on the word after its downward search. The logic then met both corners (`make flow`).
- **The gain search missed 100 MHz at the flow's slow corner by 1.596 ns.** Its decision formed the trial's error (a 21-bit subtraction), took its magnitude, compared it with the kept and rejected trials', chose the next code and sized the wait from that code's move, all in one word (12.8 ns from the clock edge). The error, its magnitude and the wait are now registered a word apart, three words more a trial, and the flow met both corners with 0.156 ns of setup slack (`make flow`).
- **The cal step was on at the middle tap code for a word at each end of GAIN_CAL.** The sequencer asserted calstep for the whole step, while the calibration set the tap to 0 one word after the step began and back to 16 on the word it ended. A model lane built from the gain sweep, which holds the step at tap codes 0 and 31 only, stopped on tap code 16. calstep now follows the search's own flag, which changes on the same word as its tap code.
- **Treating every trim at the end of its range as a failed reading would fail the dies that need the calibration most.** On a die far over the target the output at tap code 31 and gain code 32 runs beyond the trim range at both signs (b/a about 2.5 times nominal at ss_cold, from the review's reach of about ±93 mV and a step of about 64 mV), which ER4's spread of 0.18 to 5.1 times nominal reaches. A trim at -63 with the step positive or +63 with it negative now bounds m31 from above and the opposite ends from below, and a bound that lies on one side of the target orders the trial (logic bench, die 1.12 times nominal, first trial bounded, nearest code 14 found).

## Lane

- **Lane characterisation took over 10 minutes at tt.** A 5 ps maximum step forced 3,200 steps in 16 ns across thousands of devices. A 20 ps maximum step gives the same pulse response within 0.3 mV and runs five times faster.
- **The lane run took over 85 CPU minutes a corner.** A 12 ns run of the lane deck spent 101 s factoring the matrix and 105 s loading the devices out of 296 s. KLU took the same run to 86 s (9 s factoring), with the equaliser output within 0.3 mV of the sparse solver's. The whole 272 ns run now takes about 30 minutes at tt.
- **KLU's operating-point search failed.** From zero, its first Newton iteration overflowed a poly resistor's body expression (`out of range for ^`). Started at gmin stepping instead, ss_cold converged only after a singular-matrix warning, and at ff_cold gmin and source stepping both failed and ngspice fell back to a transient operating point. That left the 100 nF coupling capacitors uncharged: the pads sat at 0.55 V instead of 1.30 V, the equaliser's input pair was nearly off, and the eye read 27 mV although no bit was wrong. The sparse solver finds the operating point at every corner (by source stepping at ff_cold). The lane bench now solves it so, writes it out, and starts KLU's transient from it with a nodeset on every node, from which KLU converges at once. A transient operating point now voids any run.
- **ss_cold's lane run was voided by a warning.** Dynamic gmin stepping failed, true gmin stepping met a singular matrix on one step and then completed, and the transient ran to its end. The log check voided any singular-matrix line. It now passes one that stands inside true gmin stepping that completes, and still voids any other.
- **A short lane run read 26 of 64 word bits wrong.** Its 72 bits left no word past the start-up, so the first word it compared began one bit before the PRBS7 did and could not be aligned. The slicers, retimers and deserializers were right: a trace of every stream (an 80-bit run at tt) showed both data samples of a period reaching the deserializers on one edge, d0's bit first, and each edge sample between the two data bits around it. The lane bench compares only words sent after bit 132.
- **The pad's mean voltage read 11 to 16 mV and failed DR1's 5 mV.** It was averaged over about 300 bits, whose share of ones and zeros is not the PRBS7's. The mean is now taken over whole PRBS7 periods (254 bits), where the pattern adds only its own one bit in 127, about 3 mV.
- **Loosened tolerances made false bit errors at ff_cold.** With reltol=2e-3 and trtol=10 the lane read 19 of 256 bits wrong with an open eye (169 mV), and a short ff_cold deck at the default tolerances read the same words right. The lane keeps ngspice's default tolerances.
- **Half the lane's time points came from source breakpoints.** ngspice cuts the step to a tenth after every PWL and PULSE corner. The transmitter and bench clocks are B sources of time with the same corners, behind the same 50 ohm, which took a 30 ns deck from 285 to 177 CPU s.
- **The KLU start from nodesets costs about 4 s an iteration.** ngspice clears a matrix row for every nodeset on every load. Fewer nodesets raised the iteration count more than they saved, so every node keeps its nodeset.
- **A `uic` start left the package inductors at zero current,** a 10 mV supply dip at the start, and was rejected. `bypass=1` saved 48 % of a short deck but moved the supply current by 1 to 3 %, and was rejected.
- **The lane run still took about 20 CPU minutes at tt** (307 bits), against a 10-minute share of the lane bench's 15. Device loading is 76 % of an iteration, factoring 12 % and solving 3 %, and every rejected time point comes from the truncation-error check, none from Newton failures. A second pass over the solver settings gained 17 to 20 %: device bypass (a fifth of the tt transient, the same data words, the eye within 1.1 mV and the energy within 1.3 %), 24 start-up bits in place of 32 (the word clock falls 15.4 to 15.8 bits after each word boundary at every corner, so the first compared word keeps 8 bits of room), and no nodesets on the channel's 450 linear nodes (the KLU start from 62 s to 46 s at tt). The operating point and transient then take 953 s at tt and 1197 s at ff_cold. Two settings that would have halved it read false bit errors at ff_cold: with `chgtol=1e-13`, or `reltol=2e-3` with `trtol=10`, the step reached its 50 ps cap straight across a slicer clock edge, longer than the 33.5 ps aperture there, and the StrongARMs resolved on integration error against 70 to 105 mV at their inputs (30 and 44 of 256 bits wrong with an open eye and no sign error). A 75 or 100 ps cap moved edges by up to 29 ps, and looser abstol and vntol saved 2.5 %. The lane bench stays over its 15 minutes, and the row stands open in `signoff/pending`.
- **A third pass on the lane run's solver still left it over 15 CPU minutes.** Short runs (25 ns at tt) traced the cost to device loading at every point, not to one block: without the static trim decoders of the four slicers the run took as long, and a deserializer whose word register was clocked once a word saved nothing either. With no data sent the run took more time points, not fewer, since the slicers then regenerate from balance. reltol=2e-3 alone took the short run from 5,956 to 4,176 iterations, and under a 30 ps step cap, shorter than the slicer's 33.5 ps aperture at ff_cold, to 4,786, with 19 rejected time points in place of 287. The whole lane bench then took 945 to 1,152 CPU s a corner (15.8 to 19.2 minutes, against 1,313 to 1,680 s), with no bit wrong at any corner, the eye 1.9 to 3.7 mV lower (tt 181.8 against 185.3 mV), the width within 0.01 UI, the energy within 1.7 % and the ripple 1 to 2 mV lower. A 50 ps cap with reltol=2e-3 gave 183.6 mV at tt in 12 % fewer iterations, not worth a step that can cross a slicer clock edge, and was not kept. The lane bench stays over 15 minutes, and `lane_cpu` stays in `signoff/pending`.
- **The lane bench came within its 15 CPU minutes once the equaliser was drawn.** On the extracted equaliser, its fingers merged and its fixed chain loads gone, the whole lane bench took 621 to 720 CPU s a corner in the clean-clone CI run of 5c2889c (tt 644 s, the transient 432 to 526 s in the two tt runs on the way), against 988 to 1,231 s for the schematic lane in the CI run before. Which part of the change cut the time was not traced; the deck's solver settings are the same. `lane_cpu` left `signoff/pending`.
- **The equaliser bench took 2.9 CPU minutes a corner against 2.** Every AC run needs its own operating point, and the bench took the whole tap curve at all three delay codes (48 runs), where only the curve's largest step needs every code. It now takes codes 0 and 31 and the tap delay at each delay code and the whole curve at the tt code, 18 runs in 0.8 to 1.2 CPU minutes, with the same figures at tt.
- **Device bypass stalled the slicer clock of the phase-table run.** With `bypass=1` (and reltol 5e-4, chgtol 1e-13) the interpolator's output stopped between 1.8 and 28 ns at ss_cold, so the measurement found no edge for code 0. The phase-table run keeps the default settings. The lane and the interpolator bench use bypass, and there a stall would show as bit errors or a failed step measurement, not as a figure.

- **A breakpoint stopped the mismatch run's transient.** With the pads' ramps and d0's trims as PWL sources, one tt sample stopped on a time step too small at a source corner between the slicer clock edges, and moving the corner moved the stop with it. The ramps and trims are B sources of time, which set no breakpoint.
- **The trapezoidal rule rang at the equaliser's output in one mismatch sample.** With no step at the input, the output of a tt sample swung about 400 mV for 2 to 3 ns every few clocks, and the main pair's sources with it. Gear integration on the same deck gave the clean ramp, so the mismatch run's transients use `method=gear`.

## Characterisation for the model

- **Fixed edge choices read the wrong interpolator edge** once the synchroniser went from two flops to one, so a new code reached the output a period sooner. The phase-table run now works out each code's latency from the run, fails if the next code arrives too soon, and warns where a code was read before it settled, so a faulty interpolator still yields a table.
- **The phase-table run read half the table a period late at ss_cold** once it measured all 64 codes. Three codes reached the output a period late, so the shortest code reach left them unsettled, and the run fell back to the longer reach. Every even code was then read on the next code's first edge, which gave steps of 7.3 to 29.6 ps and a code-to-edge delay of 4.06 ns. The longer reach's own check measures each code from those edges, so it passed. A longer reach is now dropped when some code reaches the output sooner at the shortest reach that fits, and ss_cold reads 15.1 to 25.1 ps and 3.83 ns.
- **The slicer aperture is not sharp at ss_cold.** Near the sampling instant the decisions are not monotonic over about 5 ps, so a fine aperture pass that raised on this was dropped. The flip is placed by counting decisions.
- **One stray slicer decision at the end of a fine ramp stopped the model bench** at ff_cold under the interpolator_quadrant fault, whose clock rise differed from the clean run's by 0.2 ps. The ramp check rejected any ramp whose first or last decision was off, though the flip is placed by counting. It now rejects a ramp only where more than a tenth of the decisions (at least three) disagree with the counted flip, which still catches an inverted output.
- **One pass read the trim step 3 % low** at ss_cold (1.667 against 1.722 mV). A second pass narrows both thresholds to 0.7 mV.
- **Operating points of the front end cost 2.6 s each with the sparse solver**, and a DC sweep of the tap code took 85 s. KLU with nodesets on the 73 equaliser and pad nodes solves each tap code's point, and nodesets on nodes held only by sources are left out because they draw a "needed element" warning.
- **Two pulse sources half a period apart stopped a transient** with "timestep too small". They share one delay with inverted levels.
- **One slicer on the package model doubled its run's time points.** The slicer run takes the bench supply directly.
- **Every front-end operating point at ff_cold fell back to gmin stepping under KLU** (65 of them a run), so the small-signal stage took 274 CPU s there against 64 s at tt. Direct Newton fails there from the start point's nodesets and from nothing, with 400 iterations, with abstol at 1e-10 A, with vntol at 1e-5 V and with a 1 Gohm shunt on every node, so the cause is not a floating node or a tolerance. Each search now starts with gmin stepping (`noopiter`), which takes about 2 s a point at ff_cold against 4.5 s before and about 0.7 s more than direct Newton at the other corners. The offset with cal asserted is taken at every fourth tap code and interpolated, which halves the count of operating points. The stage now takes 98 CPU s at ff_cold and 111 s at ss_cold.
- **The lane read its eye one aperture early.** On trained codes the slicer clock crosses mid-supply about 54 ps (tt) to 74 ps (ss_hot) before the slicer decides, because the phase table the training uses includes the aperture. Read at the crossing, the eye fell to 139 to 148 mV and the model agreement to 37 % at ss_cold. The lane reads the eye, and the model's, at the clock edge plus the aperture measured at the corner, which gives 143 to 189 mV.
- **The model's eye missed the transistors' by 25 % at ss_cold and 31 % at ff_cold.** The difference was about 19 mV rms at every offset from the clock edge. A least-squares fit of cursors to the lane's own samples found the main cursor right and the first two post-cursors 12 to 14 mV above the model's, so the tap subtracted less in the lane than in the small-signal pulses. The front end alone on the same PRBS7 at a quarter, half and the whole of the lane's swing (ss_cold, tap 10) gave a first post-cursor of 7.2, 10.4 and 18.6 mV against 5.8 mV small-signal. The equaliser's tap path compresses at the lane's swing: the pads reach about ±0.36 V on the longest runs, the eleventh delay cell's slope at the peak falls to 0.34 of 0.48, and the tap pair, running at a few units of current, is near full switching. On PRBS7 the tap path gives 0.59 (code 2) to 0.84 (code 31) of its small-signal weight at ss_cold and the main path 0.98. The characterisation then swept the pads slowly through ±0.5 V at six tap codes, took each path's static curve, and scaled each code's tap path and the main path by their describing-function gains on the PRBS7 signal that the small-signal pulses give (since replaced, see IR4 below). That predicted 0.64 at tap 4, 0.75 at tap 10 and 0.81 at tap 20 at ss_cold against 0.64, 0.73 and 0.80 fitted on the front end's own PRBS7 run. Training on the corrected model picks higher tap codes (14 at ss_cold and 16 at ff_cold, where it picked 10), the transistor lane's eye there grew from 173 and 143 mV to 213 and 180 mV, and the model's eye now agrees with the transistors' within 0.2 to 4.9 % at the five corners (lane bench, 2026-12-21). The equaliser itself is unchanged, and its compression stands as the linearity figure of DR2.
- **The model's zero crossings led the transistors' by up to 115 ps after long runs (IR4).** Against the small-signal pulse at the trained tap code, the transistor output in the clean-clone CI run R8 crossed zero 4 to 5 ps late after a single bit and 29 to 115 ps late after five or more equal bits (most at ss_cold, least at ff_hot), so the edge slicers voted early (+0.13 to +0.58) where the model balanced. The describing-function gains scaled each path's pulse and kept its linear crossing times. `make crossings` runs the front end alone at ss_cold on 150 bits of PRBS7 at tap code 13, at the transmitter's full swing and at a quarter of it, and at tap code 0, and it separates the causes:
  - The offset follows the swing. After five or more equal bits it is 108 ps at full swing and 11 ps at a quarter.
  - The main path alone (tap code 0) crosses within 3.4 ps of its small-signal response at full swing, so the tap path moves the crossings.
  - Stage by stage, the full-swing waveform over four times the quarter-swing one, at the top half of each node's range, is 1.000 at the pads, 0.997 at the chain input, 0.833 at the chain output and 0.747 for the tap path at the output. The delay cells compress the long-run level, because each cell's linear range (its tail current times its 656 ohm degeneration, about 0.2 V) is near the chain's 0.19 V peak, and the tap pair at 13 units compresses it further. After a long run the tap then subtracts less than its small-signal weight, the output starts its transition from a higher level, and it crosses later.
  - Two smaller terms are dynamic, so no static curve holds them. The input switches and the main pair delay large swings: at tap code 0 the chain input passes 0.2 V 5.5 ps later, and the output 0.1 V 8.3 ps later, at full swing than four times the quarter-swing run after runs of four or more. The lane's clocked slicers also delay the output by about 4 ps against the precharged slicers of the small-signal run.

  Three attempts were made on `model_crossing_offset` (±10 ps), each with the lane bench at ss_cold. With each path's static curve applied after its linear response (`signoff sim` on 9df3ebc), the worst group median was +24.3 ps. Adding the single-bit delay of a front-end run with its slicers clocked as in the lane (8d21fbb) gave +19.2 ps. The model now also delays each transition by the median offset measured in that run for the length of the run before it (1, 2, 3, 4, 5 or more bits, tt 6.1 to 11.2 ps, ss_cold 3.6 to 22.1 ps, ff_hot 3.1 to 5.1 ps), and the lane bench on 96e3323 gave -2.7 ps (tt), -2.6 ps (ss_hot), +1.9 ps (ss_cold), +6.0 ps (ff_hot) and +2.3 ps (ff_cold), the same as in the clean-clone CI run R9 of d87a7c3. The transition delays are measured figures at tap code 16, not a model of the switches and the main pair. The equaliser is unchanged: a smaller first-cell gain or longer degeneration in the chain would give the delay cells room, at a cost in boost and a new layout, and that trade-off has not been studied.
- **The model's pulse was 10 mV tall in peak distortion (IR3).** It took its DC term from the magnitude at the first AC point, 20 MHz, where the channel's skin branches (corner 10 MHz) have already added loss, and it was cut 20 ns after launch while the skin tail went on. The small-signal run now adds a point at 1 MHz for the DC term, and the pulses run 40 ns inside the FFT's 50 ns period. Peak-distortion analysis refuses a window that ends under 40 UI after the main cursor.
- **The model bench stopped at ff_cold once the equaliser's transistors were simulated as drawn.** The static-curve run refused the tap path's curve at tap codes 5 and 8 as turning back, by 1.27 and 1.28 mV against the 1 mV allowance, at -0.40 and -0.39 V on the pads, beyond their 0.36 V peak. The tap path is flat there. Its rising ramp alone ripples by 3 to 4 mV peak to peak between -0.45 and -0.30 V while the falling ramp stays within 1 mV, so the turn-back is the ramp's ripple and not a fold of the circuit. Not fixed yet. The lane bench stops the same way at ff_cold, so no lane or model row has a figure there on this netlist (`signoff sim signoff/rx.toml model` and `lane` on commit bc241e4). It stands in `signoff/pending` under equalizer_fingers_er3 and the rows it leaves without a figure.

- **The model bench stopped at ff_cold on a curve beyond the pads' reach.** The static-curve run refused the tap path's curve at tap codes 5 and 8 as turning back by 1.0 to 1.3 mV at -0.39 to -0.44 V on the pads, where the pads never go on PRBS7 (their peak is 0.36 V). Halving the run's largest step left it unchanged, so it is the difference of two compressed curves and not the integration. The turn-back is now refused only between -0.36 and +0.36 V, and beyond that the map is held flat outward from zero (`model/large_signal.py`, tests in `tests/test_model_large_signal.py`). The model bench then trains at ff_cold (eye 159.1 mV).
- **The characterisation's operating points failed on the merged equaliser.** With the gain trim and step source drawn, gmin stepping overflowed a resistor's model (the dump-gate divider) at some tap codes at tt and met a singular matrix at cmsense in the gain sweep at ss_hot and ff_hot, and the pulse's transient stopped on its first step at ss_cold and the static-curve run at ff_cold, each blamed on a tap bit's B source (floor of vcode's level). The small-signal and gain-sweep decks now drive every tap and gain bit from a source of its own with alters, find their operating points by source stepping (the transfer agreed with the gmin-stepping result within 1e-5 at tt), and run the pulse first from the start point. The static-curve run drives each tap bit with its own PWL source. A singular matrix that source stepping steps past and reports completed is accepted as one inside gmin stepping already was. The model bench then trains at all five corners.
- **The front-end timing run stopped at ff_cold on the equaliser with the lock sized by area.** Newton missed from the nodesets, and dynamic gmin stepping drove a kit poly resistor's body past the range of its exponent, which ngspice reports as an error before it goes on to true gmin and source stepping. The timing deck now sets `gminsteps=0`, so a miss goes straight to source stepping, which finds the point in one pass (52 CPU s for the run). The other corners find it by Newton and are unchanged.
- **The slicer characterisation stopped at ff_hot in CI run R11** with 'output inverted'. On the fine ramp at trim code -48 the decisions read 000000000000010010011111: the slicer alternates within four ramp steps (about 5 mV) of its threshold, a memory of its last decision, and the check counted those four as strays against a limit of two. The check now leaves out decisions within four steps of the counted flip, which still fails an inverted output or strays far from the flip, and a test holds the R11 pattern. The slicer's memory near threshold at ff_hot is a circuit finding for the slicer's own page, not mended here.
