Design review
=============

The lane plan was reviewed before design work by readers who had no part in it. Each
finding below names the failing case, its severity, the fix taken into the plan, and the
test or run that covers it today. "None yet" means the part that would carry the test is
not built, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The operating point is solved with the transmitter on its first bit, so each 100 nF
       coupling capacitor stores half the swing and every bit of one polarity is wrong.
     - Serious
     - The transmitter holds zero differential until it starts, and a lane run whose mean
       differential voltage at the pad is more than 5 mV from zero fails.
     - Lane bench (``lane/bench.py``): ``pad_mean_mv``, averaged over whole PRBS7 periods,
       is printed and the run exits non-zero beyond 5 mV. Transmitter test
       ``tests/test_transmitter.py``.
   * - DR2
     - Delay-cell gain follows mobility and the resistor corner, so eight cells span 0.1 to
       8 times typical and the tap cannot reach its ratio at ff_hot.
     - Serious
     - Replica bias so gm·R follows the kit's poly resistor, degenerated delay cells, few
       cells.
     - Equaliser bench prints the tap ratio at the top code and the largest boost step.
       The linearity check at the lane's amplitude is the characterisation's large-signal
       runs, which the model and lane benches make at every corner in CI, so DR2 needs no
       run of its own. The static run sweeps the pads through ±0.5 V at twelve tap codes
       and prints each path's output at 0.36 V on the pads over its small-signal line: main
       path 0.970 to 0.984, tap path 0.511 (code 2) to 0.834 (code 31) at tt and 0.415
       (ff_cold, code 2) to 0.935 (ff_hot, code 31) over the corners (R10, extracted
       equaliser). The timing run sends PRBS7 at the lane's swing through the front end at
       tap 16 with clocked slicers and prints the crossing delay by run length, 6.1 to
       11.2 ps at tt and 1.2 to 22.1 ps over the corners (R10). The model takes each path's
       whole static curve and these delays (``lane/characterise.py``,
       ``model/large_signal.py``, ``model/transitions.py``), and the lane's
       model_crossing_offset row holds the result to the transistors.
   * - DR3
     - A tap ratio of 0.75 with 8 cells and a 1.6 GHz output pole gives 13.85 dB of boost.
     - Serious
     - Tap ratio at least 0.85 at the greatest code at every corner, chain loss at most
       6.5 dB, output pole at least 1.6 GHz with the slicer load.
     - Equaliser bench (``boost_max_db``, ``ba_ratio_max``, and ``bandwidth_ghz`` at tap code
       0 with the slicer load): on the extracted equaliser b/a 0.889 to 1.005, boost 21.5 dB or
       more and bandwidth 2.29 to 4.01 GHz at the five corners (run R7 of the equaliser's
       page). The chain loss was not measured again on the extracted chain.
   * - DR4
     - 2 nH of package with 200 pF of decoupling rings at 252 MHz with Q 16; ripple reaches
       73 to 96 mVpp.
     - Serious
     - At least 300 pF of plain MOS capacitance and 800 pF behind about 2 ohm.
     - Lane bench prints ``supply_ripple_mvpp`` against the 20 mVpp budget. ``make
       decoupling`` runs the lane at tt with both banks at 0.8 and 1.2 times their size
       (transistor lane on the extracted equaliser, other blocks schematic, 256 bits a run):
       15.8 and 13.1 mVpp with no bit error, against 14.0 mVpp at the nominal size from the
       same bench without the scale (``doc/blocks/decoupling.md``).
   * - DR5
     - Whole-code loop steps with four words of latency dither outside the lock window.
     - Serious
     - Fraction bits in the phase accumulator, proportional step at most 1/4 code a word.
     - ``rtl/loop_filter.sv`` carries 21 fraction bits and a reset proportional step of
       1/8 code a word; ``tests/logic/tb_loop_filter.sv`` checks one step a word at most. The
       logic bench locks from 16 phases at +200 and -200 ppm (worst 1.69 us, dither about
       0.04 UI peak), and the model bench does the same on each corner's characterised lane.
   * - DR6
     - An 80 mVppd eye and 0.55 UI cannot carry the timing margin at 1e-12.
     - Serious
     - Design targets of 120 mVppd and 0.65 UI, margin written as the sum of its terms.
     - Lane bench prints eye height and width. The model bench prints the timing margin at
       the loop's settled point with its dither and the terms of the sum (at tt: width 0.85,
       jitter -0.23, noise -0.09, dither -0.08, half step -0.02 UI).
   * - DR7
     - Peak-distortion analysis and 254 bits of PRBS7 measure different eyes.
     - Serious
     - The comparison uses the model's response on the same bits at the same phase.
     - Lane bench: ``eye_height_error_pct`` compares the model's pulse at the trained tap
       code, superposed on the sent bits at the slicer clock edges of the run, with the
       transistor eye.
   * - DR8
     - With no input the lane trains successfully.
     - Serious
     - Checker syncs only on PRBS7 density, least vote count, NO_SIGNAL, eye search stops
       at the trim range.
     - Logic bench: no input, constant 0 and constant 1 end in NO_SIGNAL, 1010 ends in
       CLOCK_PATTERN. ``tests/logic/tb_prbs7_checker.sv`` refuses all-zero, all-one and
       1010.
   * - DR9
     - Offset calibration misses the delay chain and runs at the wrong tap code.
     - Serious
     - cal switches the equaliser input ahead of both paths; data trims re-centred at the
       chosen tap.
     - The cal switch is in the equaliser schematic. Logic bench: a 20 mV equaliser offset
       that grows with tap code trains to done with no PRBS7 error. Mismatch run, outside CI:
       ``make mismatch`` (``signoff sim benches/mismatch/mismatch.toml mismatch --corner
       tt,ss_cold --samples 10 -j 2``, seeds 1 to 10 at each corner, 2026-12-22), the
       equaliser schematic with its cal switch driving d0 as in the lane. Transistor offsets
       at every tap code and d0's trim step a sample feed the logic's own search on the
       model, and d0's threshold is read again on the transistors at the trims it left.
       The run fails: ss_cold sample 10 is left -12.37 mV after trim by the model's search
       (worst on the transistors +9.87 mV), tt within 5.4 mV, and stands in
       ``signoff/pending`` (slicer_offset_dr9). The edge slicers and the extracted equaliser
       were not run, and the run used the logic before the flow's timing repairs, whose
       offset search differs only in counting each word one word later.
   * - DR10
     - Interpolator codes change as binary words on the clock they make.
     - Serious
     - Unary decode registered on the interpolator's own clock, one step a word, ramps.
       The code also arrives Gray-coded (second review, item SR1).
     - Interpolator bench steps the code through all 64 codes in one transient. The logic's
       Gray outputs come from flops and move one bit a step (``tests/logic/tb_loop_filter.sv``).
       ``make quadrants`` (``benches/quadrants.py --corners ss_cold ff_cold``, schematic,
       2026-12-22): the data interpolator with the lane's slicers, retimers, divider and four
       deserializers on its outputs, and its Gray code from kit flops on the word clock, climbs
       once round all 64 codes and back, one step a word, with PRBS7 through the slicers. Every
       word holds 8 clock edges, the divider's latency moves by at most 2.8 ps and the word
       period by at most 29.7 ps (one step), all 129 words keep their boundary, and no runt is
       seen. Shortest pulses 595.5 ps (ss_cold) and 540.6 ps (ff_cold, the divider's local
       clock). Four steps each way at each boundary (``--schedule boundaries``) passed alike. Not run
       at tt, the hot corners or with mismatch, nor for resets and PHASE writes.
   * - DR11
     - Interpolator steps reach 46 ps at ff_cold.
     - Serious
     - Static band trim of the summing node, chosen per process, CML-to-CMOS stage sized
       for the smallest swing.
     - Interpolator bench (``step_min_ps``, ``step_max_ps``, ``supply_ps_per_mv``).
   * - DR12
     - The deserializer's parallel load fails at ss, and the enable flop's pulse limit is
       not met at 800 MHz.
     - Serious
     - Every stream retimed onto the rising data edge, mux and plain flop, word_clk half a
       word after the load. The same-edge holds missed 150 ps at ff_cold (124.4 ps), so
       every flop's input pull-down is longer, which moves its hold window below zero.
     - ``make handoff`` (ss_hot, ss_cold, tt) and ``make handoff-fast`` (ff_hot, ff_cold):
       a transistor run of the retimers, deserializers and divider with 100 and 300 ps of
       slicer clock-to-Q, judging setup and hold at every flop and failing below 150 ps
       or on any wrong word. Run on the schematic on 2026-12-22 with 64 samples a stream,
       and again at the four crossed corners of ``make crossed``: every case passed, the
       worst being 185.1 ps (ss_cold), 200.1 ps (ss_hot), 251.8 ps (tt), 209.4 ps
       (ff_hot), 189.6 ps (ff_cold), 224.9 ps (crossed, ff_rc_high), and 166.4 ps at
       ss_cold with 400 ps of clock-to-Q. The extracted layout and mismatch are not run.
   * - DR13
     - 354 bits give only 14 whole words.
     - Minor
     - About 420 bits, at least 16 whole words compared.
     - Lane bench: 299 bits, which hold 16 whole words after 16 start-up bits and 24 of
       latency (the word clock falls 15.4 to 15.8 bits after each word boundary at every
       corner); the run fails under 16 words (row ``prbs_bits``).
   * - DR14
     - Open-circuit and matched amplitude conventions differ by two.
     - Minor
     - 800 mVppd into a matched 100 ohm load, checked at the pads.
     - Lane bench checks the launched swing at the transmitter pads (exit non-zero beyond
       10 %); ``tests/test_transmitter.py``.
   * - DR15
     - The CPU budget has no margin.
     - Minor
     - A budget a bench; interpolator code and slicer trim stepped inside one transient.
     - Bench time limits in ``signoff/rx.toml``.
   * - DR16
     - The wrap step 63 to 0 is not checked.
     - Minor
     - All 64 steps around the circle.
     - Interpolator bench.
   * - DR17
     - The unreachable-channel row can pass for the wrong reason.
     - Minor
     - Row prints 1 only for TAP_UNREACHABLE after calibration and acquisition passed.
     - Logic bench (``unreachable_reported``): 1 only when the trace runs offset
       calibration, signal detect and a locked acquisition into the tap step and the case
       then ends in TAP_UNREACHABLE with EYE under EYE_MIN, at 0, +200 and -200 ppm (2, 3
       and 3 against 25 steps).
   * - DR18
     - A noise-free model never toggles evenly, so offset calibration times out.
     - Minor
     - Seeded 5 mV rms noise on each model sample.
     - ``model/samples.py`` adds seeded noise to every sample; offset calibration completes
       in the logic bench and the model bench.
   * - DR19
     - The lock-time figure can hide a loop that never locks.
     - Minor
     - A start that never locks prints the run length.
     - ``model/lock.py`` returns the run length for a start that never locks, tested in
       ``tests/test_model_lock.py``; the loop_filter_sign fault shows it (no run locks).
   * - DR20
     - One time-out for every sequencer step.
     - Minor
     - Separate acquisition and tap limits, polling budget over their sum.
     - ACQUIRE_LIMIT and TAP_LIMIT registers with their own time-outs; the training code
       polls for 2 ACQUIRE_LIMIT + TAP_LIMIT + 8192 words (``tests/test_harness_firmware.py``).
       A healthy training takes about 12,700 words.
   * - DR21
     - The edge interpolator drives a fifth of the data interpolator's load.
     - Minor
     - Dummy load on the edge interpolator; phase table at the lane's load.
     - The lane top carries ``clock_load``, gate capacitance equal to the data clock's
       pins, on the edge clocks. The characterisation measures the phase table at that load
       with the slicer's aperture added, and the lane bench reads the eye at the clock edges
       of the run. The interpolator bench carries the same load.
   * - DR22
     - One iref net for three pins.
     - Minor
     - One bench source a pin.
     - Lane deck: ``iref_eq``, ``iref_pid`` and ``iref_pie`` each have their own source.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SR1
     - A binary interpolator code launched from the word clock can be registered half
       changed (31 to 32), so the clock jumps by half a period.
     - Serious
     - The code arrives Gray-coded, is synchronised on the interpolator's own clock and is
       only then decoded and registered.
     - Interpolator bench steps a Gray code through every code and the wrap. The logic
       launches both codes Gray-coded from flops, and ``tests/logic/tb_loop_filter.sv``
       checks one bit a step, 63 to 0 included, with the edge code 16 ahead.
   * - SR2
     - The order and latency of edge_word against data_word are not defined.
     - Serious
     - edge_word[i] is the sample between data bits i and i+1; all four streams reach the
       deserializers with equal latency.
     - Lane bench fails when an edge bit between two equal data bits differs from them
       (``edge_order_errors``); the hand-off bench checks every bit of the data and edge
       words against the four streams.
   * - SR3
     - Delay and band trims chosen anew at each temperature flatter the hot and cold
       corners.
     - Serious
     - One delay code and one band code a process, chosen at 27 °C and kept at hot and
       cold.
     - Static trim table ``lane/trims.py``, used by the lane, equaliser and interpolator
       benches.

Review of the logic, training and model
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RR1
     - A lane with no input acquires lock, because slicers trimmed to their own offset toggle
       on noise alone and feed the detector random votes.
     - Serious
     - A signal-detect step after offset calibration moves the thresholds to ±SIGNAL_MIN
       and needs samples beyond both, or ends in NO_SIGNAL.
     - Logic bench: no input, constant 0 and constant 1 end in NO_SIGNAL after 255 words.
   * - RR2
     - PRBS7's own imbalance reads up to 5.9 mV at the pad in a window that is not whole
       periods.
     - Serious
     - No change: the pad mean is taken over whole PRBS7 periods.
     - Lane bench ``pad_mean_mv`` over two whole periods; ``tests/test_lane_measure.py``.
   * - RR3
     - The edge order and the phase table are never checked against the detector on
       transistors.
     - Serious
     - The lane bench passes its transistor words through the logic's own phase detector
       and prints the vote balance beside the model's at the same codes.
     - Lane bench: ``vote_balance`` and ``model_vote_balance`` from the Verilated
       ``phase_detector``, and ``edge_order_errors``.
   * - RR4
     - The CPU budgets do not hold once training, the model bench and the new faults are
       added.
     - Serious
     - Budgets from measured rates, each command bench prints its CPU time, CI under 200
       CPU minutes.
     - Every command bench prints ``cpu_seconds`` by stage, and ``.ci/run`` prints the CPU
       minutes of the whole run. On the extracted equaliser the lane bench takes 10.4 to
       12.0 CPU minutes a corner, the model bench 1.7 to 2.9 and the whole of CI 107.5
       CPU minutes (clean-clone CI run of 5c2889c).
   * - RR5
     - Peak-distortion analysis over the whole tail takes in the coupling capacitors, and a
       fixed 12 post-cursors leaves out the skin-effect tail.
     - Serious
     - Every cursor over the pulse window (at least 40 UI after the main cursor), coupling
       high-pass left out, baseline wander bounded apart.
     - ``model/peak_distortion.py`` refuses a window under 40 UI past the main cursor;
       the model bench prints the baseline wander over PRBS7's longest run (0.06 to 0.08
       mV, R9); ``tests/test_peak_distortion.py``.
   * - RR6
     - A model that answers in the same word under-states the loop's dither.
     - Minor
     - The model answers with the lane's own latency.
     - ``model/samples.py`` answers with the latency measured in the interpolator run, two
       words at every corner (R9), so the lock runs carried six words of loop latency in
       all, and seven since the logic registers the deserializer words at its pins
       (``tests/test_model_samples.py``). With the seventh word the worst run's peak dither
       grew to 0.074 UI at ff_cold and the model's timing margin there fell from 0.49 to
       0.39 UI (R9 to R10); 0.49 UI at tt.
   * - RR7
     - The margin sum leaves out the voltage noise at the crossing slope.
     - Minor
     - The margin is read from a bathtub of noise and jitter together, and the sum carries
       the noise term.
     - Model bench: ``timing_margin_ui`` from ``model/statistical_eye.py``, with the terms of
       the sum (noise term 0.09 UI at tt, crossing slope about half the 1 mV/ps assumed) in
       its log.
   * - RR8
     - The edge slicers keep their calibration-time offset while the equaliser's offset
       moves with the tap code.
     - Minor
     - The edge slicers are calibrated again with cal asserted at the chosen code.
     - Sequencer step after the second acquisition; logic bench's 20 mV offset case trains
       to done.
   * - RR9
     - Training never runs with a frequency offset, so a sequencer that holds the loop
       during tap calibration passes every bench.
     - Minor
     - The nominal training case also runs at +200 and -200 ppm.
     - Logic bench: both cases end done with no PRBS7 error.
   * - RR10
     - A committed typical-corner characterisation is a waveform.
     - Minor
     - The logic bench runs on an analytic lane with no transistor data.
     - ``model/analytic.py``: the channel ladder in ABCD form (SDD21 -14.01 dB at 800 MHz),
       the equaliser as a·x(t) - b·x(t - T) with the typical tap table typed in, an even
       phase table.
   * - RR11
     - A lock window on the eye centre, where a bang-bang loop does not settle, makes the
       lock time jump with the gains.
     - Minor
     - Lock is judged against the loop's settled sampling point, and the margin is read
       there with the dither, with the offset printed.
     - ``model/lock.py``; the model bench prints each run's settled point and the worst
       run's offset from the eye centre (-0.057 UI at tt).

Review of the built logic, model and lane
-----------------------------------------

The logic, training code, harness, model and lane benches as first landed were read by
three reviewers, one on each, with runs of their own. Item IR5 is carried by later work
on the delay trim, so it has no test yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - IR1
     - A second training without a reset returns the first one's result, because the
       training code writes START and reads STATUS in the same word.
     - Serious
     - START sets a busy bit in STATUS from the next read on, with done, failed and the
       fail code cleared, and the training code waits up to 16 words for busy before it
       polls for the end (RX_NOT_STARTED if busy never shows).
     - Logic bench: nominal training without a reset after no input, constant 0,
       constant 1, 1010, the unreachable channel and a nominal training, each trained with
       no PRBS7 error (eye 98 to 100). ``tests/logic/tb_training.sv`` checks the first
       STATUS read after every start.
   * - IR2
     - The lock detector passes a loop that slips about 1 UI a window, so tap calibration
       at +1000 ppm runs on a slipping loop and +1100 ppm ends in TAP_UNREACHABLE.
     - Serious
     - A window is balanced only if the whole window is within a quarter of its votes and
       each 16-word quarter within half of its votes.
     - Logic bench: nominal channel at +1000 and -1000 ppm, trained with no PRBS7 error,
       eye 100 and 98 against 98 at 0 ppm. Lock from 16 phases at ±200 ppm, worst 1.68 µs.
   * - IR3
     - The model's pulse takes its DC term at 20 MHz and is cut 20 ns after launch, so its
       peak-distortion eye reads 10 mV tall.
     - Serious
     - The small-signal run adds a point at 1 MHz, under the channel's skin corner, for the
       pulses' DC term, and the pulses run 40 ns, inside the FFT's 50 ns period.
       Peak-distortion analysis refuses a window under 40 UI past the main cursor. The model
       bench prints the PRBS7 baseline wander of the coupling capacitors (0.06 to 0.08 mV).
     - ``tests/test_characterise.py``: a single pole's pulse has the pole's DC area (where the
       20 MHz magnitude gives 17 % less), and a 20 MHz pole's tail 35 ns after launch
       follows its decay; a missing or misplaced low-frequency point fails.
   * - IR4
     - The model's zero crossings come 14 to 19 ps earlier than the transistors', so the
       edge slicers vote early and no row sees it.
     - Serious
     - Each equaliser path passes through its static curve after its linear response, and
       each transition is delayed by the median crossing offset of a front-end run with the
       slicers clocked as in the lane, for the run of equal bits before it. Both reach the
       sample source, the lane's model waveform and the bathtub. The lane bench saves the
       edge clock, and a row of the project's own holds ``model_crossing_offset_ps``.
     - ``make crossings`` separates the causes (doc/failures.md, IR4). Lane bench:
       ``model_crossing_offset`` -2.7 to +6.0 ps over the five corners against ±10 ps, and
       the edge slicers sample within 2.8 ps of the same point against the transistor and
       the model crossings (run R9 of the README). Tests of the crossing groups, the path
       maps and the transition delays in ``tests/``.
   * - IR5
     - The tap delay misses at the crossed passive corners (0.757 and 1.372 UI), because
       the delay code is chosen by transistor process.
     - Serious
     - None yet.
     - None yet (``tap_delay_crossed`` in ``signoff/pending``).
   * - IR6
     - The reset test reads every register and checks none of the reads.
     - Minor
     - Every read is checked for unknown bits, and each register with one counts in
       ``unknown_outputs``.
     - ``tests/test_logic_reset.py`` applies ``tests/cases/registers_eye_min_reset.patch``
       (EYE_MIN without its reset) to a copy and reads a count of 1.
   * - IR7
     - 1010 ends in TAP_UNREACHABLE, the unreachable channel's own signature, and the
       unreachable case passes with a reversed loop.
     - Minor
     - A window where more than three quarters of the bits toggle ends acquisition in
       CLOCK_PATTERN (fail code 6). The unreachable case also runs at ±200 ppm.
     - Logic bench: 1010 ends in CLOCK_PATTERN; the unreachable channel reports
       TAP_UNREACHABLE at 0, +200 and -200 ppm. Under the loop_filter_sign fault the ±200
       ppm cases fail.
   * - IR8
     - A loop that slips every 15 µs can pass the lock row.
     - Minor
     - The lock run goes on 20 µs past the 20 µs limit (40 µs), so a lock time under the
       limit has held 20 µs at least, and a start that never locks prints the run length.
     - ``tests/test_model_lock.py``: slips at 4.5, 19.5 and 34.5 µs read the run length,
       where a 30 µs run read 19.8 µs. Model bench: worst lock 1.62 to 1.93 µs (R9).
   * - IR9
     - The model's loop latency is assumed and its phase table interpolated.
     - Minor
     - The interpolator run measures all 64 codes and the longest delay from a code change
       to a moved output edge. That delay plus one word, in whole words, is the model's
       latency (2 words at tt and ss_cold).
     - ``tests/test_characterise.py`` (known delays, late codes, every code measured); the
       model bench prints the latency.

Review of the drawn equaliser and the routed logic
--------------------------------------------------

The drawn equaliser and the routed logic were reviewed with runs on the extracted netlist and
the routed block. Items ER1 to ER14 are the findings. The rows below are those taken up so far,
and the others stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - ER1
     - vdd and vss were each one 3 µm m4 track (7.5 Ω end to end) with their pins at one
       end, and nchain biases every tail against the replica's ground, so 1 mV between the
       chain and the replica costs about 3.9 % of the chain's gain. On Magic's RC extraction
       the chain tails sat 17.9 mV and the DAC 22.9 mV above the replica's ground at tt, and
       the boost at tap code 31 fell to 7.3 dB.
     - Serious
     - An m5 vss plane over the cell with via stacks from every source biased by nchain, the
       step sinks and the main tails; vss fingers through an m5 vdd strip over the vdd bus;
       pins at both ends. The bias still rides on the ground: the chain tails sit +1.09 mV
       (tt) and +1.96 mV (ff_hot) from the replica's. A bias sent as currents to local
       diodes, or the replica's ground taken at the chain, is not built.
     - ``make wiring`` (RC against capacitance only, tt and ff_hot), which since run W4 also
       compares the two netlists after each one's own gain calibration. Run W2 (commit
       a2cd64e): -1.9 % and -1.52 dB at ff_hot at the reset code. Run W4 (commit 7a0d07e):
       at the reset code -7.0 % and -4.50 dB (tt), -3.4 % and -2.18 dB (ff_hot), from the
       replica's own wiring (nchain 11 mV higher on the RC netlist); after calibration
       +1.2 % and +0.23 dB (tt), +4.2 % and +1.41 dB (ff_hot, one trim code apart). The
       item stays in ``signoff/pending``. Tests ``tests/test_supply_drop.py``.
   * - ER2
     - Single vias carried 4 to 6 times the kit's rating: the output loads (2.78 mA at
       ff_hot) through one via3 and a 0.34 µm m3 riser, each load head through two via1
       and one via2, each chain cell's vdd (0.99 mA) through one via3.
     - Serious
     - Via1 arrays over the load heads, two via2 risers a head, 1.2 µm m4 vdd tracks with
       three via3 a riser, four risers from the output loads and two from each chain cell
       to the bus, via stacks on the tail sources.
     - Current table in the equaliser's page (section Supply wiring): every path within half
       of the kit's 90 °C rating at ff_hot, except the vdd bus at a finger gap when fed from
       one end (0.76), so the lane connects both vdd pins.
   * - ER3
     - The merged extraction wrote each transistor's fingers as one finger of the summed
       width, and the schematic gave no device its finger count, so a chain tail drawn as 8
       fingers of 10 µm was simulated as one 80 µm finger. The supply read 9.65 mA at tt
       against 8.19 mA as drawn, and the boost at tap code 31 26.9 against 21.7 dB.
     - Serious
     - The schematic writes every FET at its finger width with ``m`` and ``mult`` the
       drawn finger count and the junctions of one finger. The merge keeps the finger width
       and writes the same. The delay codes were chosen again (ss from 2 to 1, tt 5 and ff
       10 unchanged).
     - ``make fingers-check``: every merged device's current within 0.0004 % of its
       fingers' sum at tt and ff_hot, and the supply the same in both netlists (part of
       ``make test``). ``tests/test_fingers.py`` and ``tests/test_fingers_check.py``.
       Equaliser bench at the five corners, extracted: boost at tap code 31 17.6 to
       35.3 dB, tap delay 0.972 to 1.016 UI. Lane bench: no error, eye 185.6 (tt), 189.0
       (ss_hot), 203.3 (ss_cold) and 155.7 mV (ff_hot), model within 3.4 %. Once the
       characterisation's operating points were repaired, the lane bench on commit 10a6654
       (run L1, one corner a run) gave no error at ss_hot, ss_cold, ff_hot and ff_cold, eye
       151.3 (ff_hot) to 192.0 mV (ss_cold), model within 2.9 %.
   * - ER4
     - One replica and one lock amplifier set every chain cell's tail line, so their mismatch
       is a gain error common to all eleven cells (about 8.8 % rms a cell), and b/a at tap
       code 31 ran from 0.18 to 5.1 times nominal over 60 dies.
     - Serious
     - A per-die gain calibration, chosen after the plan was read by a reviewer (section
       below): a differential step through the cal path (pins calstep and calneg), read by
       d0's own offset search, and a 6-bit trim of the replica's input step (pins gain5 to
       gain0), searched in the sequencer's first step GAIN_CAL with the fail code
       GAIN_RANGE, in the training code, the register map and the model. The replica, its
       loads, Rx and Ry with their sinks and the lock pair were then drawn at four times
       their area, because run G1 left the codes found 12.7 to 14.2 codes rms apart and one
       die in 50 beyond the trim.
     - ``make mismatch-gain`` (50 dies at tt and ss_cold, extracted): run G1 on commit
       d96a5c6 left die 1 at code 0 with b/a 1.330 (ss_cold); run G2 on commit 9d2fb31
       ends every die within 0.821 to 0.935 with at least 17.72 dB at tap code 31 and a
       positive DC gain, codes 18 to 44 (sigma 6.1). Rows cal_ba_tap31, cal_boost_tap31 and
       cal_dc_gain in signoff/equalizer.toml, 20 samples at ss_cold. Tests
       ``tests/test_equalizer_cal.py`` and ``tests/test_mismatch_gain.py``; logic bench
       cases for each outcome of GAIN_CAL.
   * - ER5
     - The chain cell's two tails sit apart along the bus current and its loads diagonally,
       with no dummies. On the RC netlist with cal asserted the chain's output offset grows
       by about 2.3 mV a cell (24.5 mV at c11, tt), and the output offset moves 27.6 mV (tt)
       and 41.6 mV (ff_hot) from tap code 0 to 31.
     - Serious
     - The chain tails drawn as one 16-finger transistor with its drains interleaved
       ABBABAAB; the chain loads as an array of four with a dummy at each end, both loads
       upright with equal output risers; the output loads in a row of four with dummies.
     - Equaliser bench on signoff/equalizer_rc.toml (offset_move_mv, ``make wiring``, run
       W3 on commit 4b7f6f3): 0.51 mV (tt) and 1.16 mV (ff_hot), against 27.8 and 41.9 mV on
       commit 3dfcbdf and a bound of 2 mV. Tests ``tests/test_equalizer_post.py``.
   * - ER6
     - sigp carried 120.9 fF and sign 103.8 fF, with line3 beside sigp along the row; a
       common-mode input came out -29.6 dB differential at 800 MHz (tt).
     - Serious
     - Bus order vdd, nchain, vss guard, sigp, sign, vss guard, code lines; the code lines end
       in the first chain cell; sign runs on 11.3 µm in the front to match sigp's longer
       take-off.
     - sigp and sign 123.7 fF each (layout/net_capacitance.py). Conversion at sigp and sign
       -56.6 to -60.0 dB, worst at the outputs -38.7 (ss_cold) to -40.7 dB (ff_hot), so
       the -40 dB bound is met at ff_hot only (run M4). Tests
       ``tests/test_net_capacitance.py``.
   * - ER12
     - The peaking capacitor's bottom plate was all on one main source, the tap DAC has no
       centroid or dummies, the output loads are short and alone, nchain ran beside line0.
     - Minor
     - The peaking capacitor drawn as two anti-parallel halves; nchain between the vdd bus
       and a vss guard (4.7 fF to the code lines, against 35.1 fF to line0) and decoupled by
       about 2 pF of MOS capacitance at the chain's left end; the output loads in a row of
       four with a dummy at each end; a 6 x 7 µm m4 plate on mainsn balances the main
       sources (mainsp 79.4, mainsn 85.1 fF of wiring). The DAC's centroid and the longer
       output loads are not drawn yet.
     - Worst conversion from -36.8 to -39.4 dB at tt with the split capacitor (runs M2 and
       M3), then -43.4 (ss_hot) to -48.6 dB (ff_hot) with the plate (run M6, commit
       568f3d4, extracted), against under -40 dB.
   * - ER13
     - The control inputs drive small gates with no antenna diodes.
     - Minor
     - A kit diode (sky130_fd_pr__diode_pw2nd_05v5, 0.66 x 0.66 µm) drawn at each of the
       input's and the front's 15 control pins, in the schematic with its area in m²
       (0.4356e-12) and perimeter in m. The extraction writes µm² and µm, and
       layout/fingers.py rescales them, so the merged netlist simulates them as drawn.
     - LVS and DRC pass (``signoff run signoff/equalizer.toml --only drc,lvs,pex``).
       Tests ``tests/test_fingers.py`` (the diodes' units, a garbled diode and one already
       in metres fail).

Review of the gain-calibration plan
-----------------------------------

Item ER4 (the chain's gain set per die by one replica) changes the equaliser's architecture,
so the plan for it was read first by a reviewer who had no part in it. The plan chose a
per-die calibration of b/a over a larger lock (16 times the area leaves about 1.2 % a cell
common and 1.6 % a cell random, ±34 % in b/a over 50 dies against a ±12 % window) and over
nulling the lock's offsets (the replica loads and the Rx to Ry ratio still leave about 6 % a
cell). The calibration reads b/a through data slicer d0's own offset search, with a
differential DC step switched onto both paths through the cal path (pins calstep and
calneg), and trims the replica's input step current with a 6-bit code (pins gain5 to
gain0). A successive approximation on the gain code compares m31 = t31p - t31n at tap code
31 with m0 = t0p - t0n at tap code 0 against a target ratio, in a new first training step
GAIN_CAL with the fail code GAIN_RANGE. The reviewer ran the schematic at the five corners
with a linear trim of the step current, a voltage in series with the replica's gate for the
common error (-16 mV gives b/a 0.19 and +18 mV gives 4.2 at the middle code, the extremes of
ER4's 60 dies), and transients of the lock after a code change, with d0's search modelled
on the saved waveforms. The findings below are fixes to the plan. None of it is built yet,
and ``chain_gain_mismatch`` stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - GR1
     - The plan starts d0's search on the word a gain code changes, while the lock needs
       about 150 ns a code to settle. At ss_cold, tap 31, an 80 mV step, a move of 16 codes
       leaves 65 mV of error after 200 ns and 11 mV after 1 µs, so the first reading is
       wrong by up to 45 trim steps (9 steps after a move of 8 codes, about 2 gain codes or
       17 % in b/a).
     - Serious
     - Wait after every gain-code change before the search: 300 words after the 16-code
       move, 150 after the 8-code move and 100 after smaller ones (about 750 words in all).
       GAIN_CAL's time-out of 4,096 words. The logic bench's model gets a first-order lock
       of about 200 ns a code.
     - None yet. One transistor transient of the whole search at ss_cold is planned.
   * - GR2
     - "Keep the bit when r is over target" stops at the highest code still below target,
       so the result lies anywhere from 0.795 to 0.867 in b/a before any reading error, not
       ±4.5 % about 0.867. The slicer's trim step shrinks from 3.1 mV near code 0 toward its
       range's ends (about V = 3.1 c / (1 + |c|/160) mV), so r reads 0.76 to 1.31 times its
       value when the offsets at the two tap codes differ. Worst case 0.867 × 0.916 ×
       0.952 × 0.975 = 0.737, about 13.1 to 14.0 dB at ff_hot.
     - Serious
     - One more trial pair at the next code, keeping whichever is nearer the target. Trim
       codes converted to millivolts through the slicer's threshold curve before the ratio.
       The budget rewritten with these terms, and the 50-die run quantised through that
       curve with the slicer's offset and the lock's settling.
     - None yet.
   * - GR3
     - At ss_cold the trim's ±63 codes reach about ±93 to 105 mV, not ±139 mV. With a·Vs
       near 64 mV a tap-0 reading saturates for 14 to 24 % of dies (b/a then settles 3 %
       high). At tap 31 an offset over about 92 mV saturates both polarities at one end, m31
       reads 0 and the search drives the code toward 0.
     - Minor
     - A search that ends at ±63 is an invalid reading, with its own cause under GAIN_RANGE
       or a retry, and the ss_cold range is carried in the budget.
     - None yet.
   * - GR4
     - A step current linear in the code gives steps of 0.63 % at code 0 and 1.06 % at
       code 63, and code 32 sits at a cell gain of 0.979, where b/a at tap 31 is 0.731 to
       0.818 over the corners, under the target in manual mode at both ff corners. The
       least unit is 0.19 µA at tt, under what a minimum unit at L = 2 µm carries (1.11 µA).
     - Minor
     - Unity at the reset code (re-centred array), units of about 0.42/12 µm (2.3 % mismatch
       a unit, 0.18 LSB of DNL at the largest step, monotonic), and every bench without
       mismatch states its gain code, found by the same search on operating points.
     - None yet.
   * - GR5
     - Code 0 is never measured, so a die whose answer lies between codes 0 and 1 fails.
       m31 is negative when b is over a, and the plan's compare and register field are
       unsigned.
     - Minor
     - The end conditions read the measured end codes, m31 is signed in the compare and in
       GAIN_STEPS, which keeps the m31 of the last kept trial.
     - None yet.
   * - GR6
     - The worst setup path of the routed logic (0.237 ns at the slow corner) is the
       register address to the registered read data. A fifth address bit adds a read-mux
       level of 0.16 to 0.25 ns at ss_100C_1v60 before the derate.
     - Minor
     - Register the address before decoding, or fit the new fields without deepening the
       read mux, and take the flow bench again.
     - None yet.
   * - GR7
     - GAIN_CAL's time-out, the training code's polling budget, the renumbered steps and the
       gain code on FAILED, soft reset and restart are not defined. Returning the code to its
       reset value on a live lane moves b/a at tap 31 by about 20 % and needs GR1's settling.
     - Minor
     - The trained gain code is kept until the next GAIN_CAL; the budget adds GAIN_CAL's
       time-out; the step numbers and the benches that match on them change together.
     - None yet.
   * - GR8
     - A 20-sample row needs about 16 operating points a sample at about 3 CPU s each, about
       1 CPU minute a sample, so 100 CPU minutes at five corners against the 200-minute
       budget of the whole CI run.
     - Minor
     - The row runs at tt and ss_cold, about 40 CPU minutes, and is timed before it joins CI.
     - None yet.

The reviewer found sound: the trim's range recovers both extreme dies (codes 54 to 55 and 7
to 8), with the lock's error within 1.4 mV at code 63 on the low-gain die; b/a rises
monotonically with the code at 8 to 9 % a code near the answer; an 80 mV step keeps the tap
path within 2 % of its small-signal b/a; the replica's own step runs 79 to 92 mV over the
corners; m31 is 6 to 9 steps, so one step of reading is about 2.5 % in b/a; the boost at tap
code 0 does not depend on the gain code. Not checked: the step source and its transmission
gates, the extracted netlist with the supply drop against the trim's range, the boost by an AC
run (the figures above use a formula with the chain's loss), the crossed corners, drift with
temperature after training, and the lane model's interpolation between characterised gain
codes. All figures are from the schematic.

Sizing runs on the schematic (one thread, scratch decks, the five corners) then tested the plan's two circuits. A trim of
binary units at L = 2 µm on their own gate line (a copy of the output step current into a diode at an eighth of its
density, 1/128 of it a unit, switched at the sources) gave a cell gain of 0.800 to 0.810 at code 0 and 0.971 to 0.984 at
code 32 over the corners, in steps of 0.42 to 0.78 % a code up to code 48. At code 63 the lock's steering pair runs out at
every corner (cell gain 1.10 at ff_hot to 1.19 at ff_cold, lock error -4.7 to -11 mV). So the reachable range is narrower
than the plan's 0.78 to 1.30, which itself leaves no margin over ±3 sigma of the common error. b/a at tap 31 rose with
the code at every sampled code. The step source (a matched pfet and nfet pair mirrored from the core, through two 10.8
kohm poly resistors either side of cmsense, with small sign-select gates ahead of the cal switches, so nothing is added on
sigp and sign) gave 70.6 (ss_cold) to 113.9 mV (ff_hot) at sigp and sign and 55 to 83 mV at the output at tap 0. With
calstep low it leaves the boost unchanged within 0.0001 dB. These runs fold into GR2 to GR4 and are not yet built.
