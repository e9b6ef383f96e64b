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
       The linearity pulse at every corner is none yet.
   * - DR3
     - A tap ratio of 0.75 with 8 cells and a 1.6 GHz output pole gives 13.85 dB of boost.
     - Serious
     - Tap ratio at least 0.85 at the greatest code at every corner, chain loss at most
       6.5 dB, output pole at least 1.6 GHz with the slicer load.
     - Equaliser bench (``boost_max_db``, ``ba_ratio_max``).
   * - DR4
     - 2 nH of package with 200 pF of decoupling rings at 252 MHz with Q 16; ripple reaches
       73 to 96 mVpp.
     - Serious
     - At least 300 pF of plain MOS capacitance and 800 pF behind about 2 ohm.
     - Lane bench prints ``supply_ripple_mvpp`` against the 20 mVpp budget. The ±20 %
       capacitor sweep is none yet.
   * - DR5
     - Whole-code loop steps with four words of latency dither outside the lock window.
     - Serious
     - Fraction bits in the phase accumulator, proportional step at most 1/4 code a word.
     - None yet (logic and model not built).
   * - DR6
     - An 80 mVppd eye and 0.55 UI cannot carry the timing margin at 1e-12.
     - Serious
     - Design targets of 120 mVppd and 0.65 UI, margin written as the sum of its terms.
     - Lane bench prints eye height and width; the margin sum is none yet (model).
   * - DR7
     - Peak-distortion analysis and 254 bits of PRBS7 measure different eyes.
     - Serious
     - The comparison uses the model's response on the same bits at the same phase.
     - Lane bench: ``eye_height_error_pct`` compares the superposed pulse response on the
       sent bits at the slicer clock edges of the run with the transistor eye.
   * - DR8
     - With no input the lane trains successfully.
     - Serious
     - Checker syncs only on PRBS7 density, least vote count, NO_SIGNAL, eye search stops
       at the trim range.
     - None yet (logic not built).
   * - DR9
     - Offset calibration misses the delay chain and runs at the wrong tap code.
     - Serious
     - cal switches the equaliser input ahead of both paths; data trims re-centred at the
       chosen tap.
     - The cal switch is in the equaliser schematic. The mismatch run and logic case are
       none yet.
   * - DR10
     - Interpolator codes change as binary words on the clock they make.
     - Serious
     - Unary decode registered on the interpolator's own clock, one step a word, ramps.
       The code also arrives Gray-coded (second review, item SR1).
     - Interpolator bench steps the code through all 64 codes in one transient. The
       quadrant-boundary run with divider and deserializer attached is none yet.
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
       word after the load.
     - ``make handoff``: a transistor run of the retimers, deserializers and divider at
       ss_hot, ss_cold and tt with 100 and 300 ps of slicer clock-to-Q, failing below
       150 ps or on any wrong word. Its last runs (48 samples a stream) left 174 ps at tt,
       at least 216 ps at ss and 180 ps at ss_cold with 400 ps of clock-to-Q. The fast
       corners are not run.
   * - DR13
     - 354 bits give only 14 whole words.
     - Minor
     - About 420 bits, at least 16 whole words compared.
     - Lane bench: 432 bits, ``bits_compared`` printed (row ``prbs_bits``).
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
     - None yet (logic not built).
   * - DR18
     - A noise-free model never toggles evenly, so offset calibration times out.
     - Minor
     - Seeded 5 mV rms noise on each model sample.
     - None yet (model not built).
   * - DR19
     - The lock-time figure can hide a loop that never locks.
     - Minor
     - A start that never locks prints the run length.
     - None yet (model not built).
   * - DR20
     - One time-out for every sequencer step.
     - Minor
     - Separate acquisition and tap limits, polling budget over their sum.
     - None yet (logic not built).
   * - DR21
     - The edge interpolator drives a fifth of the data interpolator's load.
     - Minor
     - Dummy load on the edge interpolator; phase table at the lane's load.
     - The lane top carries ``clock_load``, gate capacitance equal to the data clock's
       pins, on the edge clocks; the lane bench measures the phase table with that load and
       reads the eye at the clock edges of the run.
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
     - Interpolator bench steps a Gray code through every code and the wrap. The logic's
       Gray output is none yet.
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
