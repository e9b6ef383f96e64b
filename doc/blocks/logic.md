# Lane logic

The lane logic (`rtl/`, top module `rx_logic`) recovers the clock from the slicer words, calibrates the equaliser's tap-path gain, the slicer offsets and the equaliser tap, and checks PRBS7. It runs on word_clk (100 MHz, connected to `clk`) with an asynchronous active-low reset `rst_n`. Every output leaves a flop, so the lane sees no combinational glitch, and every flop is reset, so no output is unknown after reset with unknown inputs. You reach it through a synchronous register port and can either let the sequencer train the lane after a single start write or drive every code yourself in manual mode.

| Module | Function |
|---|---|
| `rx_logic` | top: register port, output flops for cal, calstep, calneg, tap, gain and trims, the gain code, the modules below |
| `registers` | register map, write strobe and registered read data |
| `phase_detector` | early and late votes of a word, summed into two 5-bit counts |
| `prbs7_checker` | sync, even and odd error flags a word, saturating word counts |
| `loop_filter` | second-order loop, Gray-coded data and edge codes, lock detector |
| `calibration` | gain search, offset search, signal detect, eye search over the tap codes |
| `sequencer` | training steps, their time-outs and the fail code |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | word_clk |
| rst_n | in | 1 | asynchronous reset, active low |
| reg_address | in | 4 | register address |
| reg_write_data | in | 16 | write data |
| reg_write | in | 1 | writes at the rising edge where it is 1 |
| reg_read_data | out | 16 | the register addressed at the previous rising edge |
| data_word | in | 16 | data samples, bit 0 earliest, even bits from d0 and odd bits from d1 |
| edge_word | in | 16 | edge samples, bit i between data bits i and i+1, even bits from e0 |
| cal | out | 1 | equaliser input switched to the common mode |
| calstep | out | 1 | with cal, a DC differential step onto the equaliser's input |
| calneg | out | 1 | step reversed |
| tap | out | 5 | equaliser tap code |
| delay | out | 4 | static delay-chain trim, from EQUALIZER |
| degen | out | 3 | static degeneration code, from EQUALIZER |
| gain | out | 6 | gain code of the equaliser's delay chain, reset 32; a higher code raises b/a |
| trim_d0, trim_d1, trim_e0, trim_e1 | out | 7 | slicer trims, sign and magnitude (bit 6 set for negative) |
| data_code_gray | out | 6 | data interpolator code, Gray coded |
| edge_code_gray | out | 6 | edge interpolator code (data code + 16), Gray coded |
| band | out | 2 | static interpolator band trim, from PHASE |

## Registers

Every register is 16 bits. A read returns the register addressed at the previous rising edge, so a read takes one word clock. EQUALIZER, OFFSET and PHASE read the live codes on the outputs, whichever mode drives them.

| Address | Name | Fields | Reset value |
|---|---|---|---|
| 0x0 | ID | constant | 0x7258 |
| 0x1 | CONTROL | [0] start, [1] soft reset (both self-clearing, read as 0), [2] manual, [3] loop enable, [4] cal, [5] calstep, [6] calneg, [7] GAIN_KEEP, [13:8] gain code, [14] GAIN_LOAD (write only, reads 0) | 0x2000 (gain code 32) |
| 0x2 | STATUS | [3:0] step, [4] done, [5] failed, [8:6] fail code, [9] locked, [10] busy, [11] GAIN_INVALID | 0x0000 |
| 0x3 | EQUALIZER | [4:0] tap, [8:5] delay, [11:9] degen | 0x00F0 (tap 16, delay 7, degen 0) |
| 0x4 to 0x7 | OFFSET_D0, OFFSET_D1, OFFSET_E0, OFFSET_E1 | [6:0] trim | 0x0000 |
| 0x8 | PHASE | [5:0] data code, [7:6] band | 0x0080 (code 0, band 2) |
| 0x9 | LOOP | [3:0] proportional gain, [7:4] integral gain | 0x0052 |
| 0xA | ACQUIRE_LIMIT | words | 4000 (0x0FA0) |
| 0xB | TAP_LIMIT | words | 20000 (0x4E20) |
| 0xC | EYE_MIN, SIGNAL_MIN | [7:0] least eye, [15:8] signal-detect threshold, trim steps | 0x0F19 (25 and 15 steps) |
| 0xD | PRBS_ERRORS | errored words, saturating at 0xFFFF | 0x0000 |
| 0xE | PRBS_WORDS | checked words, saturating at 0xFFFF | 0x0000 |
| 0xF | EYE | [7:0] tallest eye in trim steps, [12:8] its tap code | 0x1000 (0 at tap 16) |

The delay, degen and band fields drive the lane in every mode. They are static trims, so the training code writes them before it starts the sequencer. A PHASE write also moves the data code to its [5:0] field, one step a word the short way round, so write back the code that PHASE reads when you only mean to set the band. Soft reset returns the sequencer to its idle step, clears STATUS, the calibration results, the loop's frequency and the PRBS counts, and ramps the data code back to 0. It leaves every other register as written.

A start write sets busy (STATUS[10]) from the next read on, and the read shows step 1 (step 2 with GAIN_KEEP) with done, failed, the fail code and GAIN_INVALID cleared, so no read after a start returns the last training's result. Busy stays set until the training ends in DONE or FAILED. A start in manual mode, or in the same write as a soft reset, starts nothing and sets no busy.

The PRBS counts run from reset. A write of any value to PRBS_ERRORS or PRBS_WORDS clears both, and so does the PRBS check at the end of training, after which they keep counting. A word counts as errored if any bit differs from the checker's PRBS7 or if the checker is out of sync.

In manual mode the tap, trims, cal, calstep and calneg come from EQUALIZER, the OFFSET registers and CONTROL[6:4], the sequencer stays idle, and the loop runs only while CONTROL[3] is set. The trained codes are not copied into these registers, so write them there before you set manual if you want to keep them.

The gain code is one register, which drives the gain pins in every mode except while GAIN_CAL searches. CONTROL[13:8] reads the code on the pins. A CONTROL write with both GAIN_LOAD and manual set loads [13:8] into it, and a write without GAIN_LOAD leaves it as it is, so writes of the other CONTROL bits need not carry the code. GAIN_CAL replaces it only when it ends without a fail. A failed training, a soft reset and a new start keep it, and only rst_n returns it to 32, because a jump of the code on a live lane moves b/a at tap code 31 by about 20 % and the chain's lock then needs time to settle (design review GR7). A start with GAIN_KEEP set skips GAIN_CAL and trains at the code as it stands, for example one you loaded in manual mode.

The new fields sit in spare bits of CONTROL and STATUS, so the 4-bit address and its 16-way read multiplexer are unchanged (design review GR6). The read data bits 8 to 13 that take the gain code had 8 variable sources before, against 14 for bits 0 to 6, so the worst path from reg_address to the read data does not grow.

## Clock recovery

The phase detector votes on each transition between data bits i and i+1. The clock is late when edge bit i equals data bit i+1 and early when it equals data bit i. Edge bit 15 pairs with the next word's bit 0, so its vote is counted with the next word. The detector registers its two counts, and the loop filter compares them. More early than late votes move the code up (later sampling), and more late votes move it down. A tie moves nothing but the frequency term.

The loop filter is a second-order bang-bang loop. Its phase accumulator holds the 6-bit code above 21 fraction bits. Each word it adds the frequency register and, unless held, a proportional step in the direction of the vote. The frequency register is clamped to ±0.75 code a word, so the code never moves more than one step a word. It covers ±1460 ppm, well beyond the ±1000 ppm (0.51 code a word) required. Both codes are Gray coded from the next accumulator value and registered, so a step changes one bit of each, 63 to 0 included. The deserializer words are registered at the block's pins, and the phase detector registers its counts and the vote's direction, so a word presented at one rising edge moves the code two edges later, three word clocks of logic latency. The lane adds two words more.

| LOOP field | Value | Step |
|---|---|---|
| [3:0] proportional, p | 0 | proportional path off |
| | 1 to 15 | 2^-(p+1) code a word (p = 1 is 1/4 code, p = 2 is 1/8 code) |
| [7:4] integral, i | 0 | frequency held at its value |
| | 1 to 15 | 2^-(i+6) code a word, added to the frequency each word (i = 5 is 2^-11) |

The reset gains are p = 2 and i = 5. On a word-level model with about 6 words of total latency, 0.02 UI rms jitter and ±0.05 UI of pattern jitter, these gains held a peak dither of 0.05 UI and locked from 16 phases at ±200 ppm within 180 words (1.8 µs). The proportional step of 1/8 code a word (about 244 ppm) is what lets the loop pull in a 200 ppm offset before the integral path has learnt it. With p = 1 the dither grew to 0.08 UI.

While the loop is held (cal asserted, or a word with errors while the eye search has moved the data thresholds) the proportional and integral paths stop and the frequency term keeps turning the phase, so a 200 ppm offset is tracked through every step. A PHASE write, a soft reset or a ramp suspends the loop until the code reaches its target.

The lock detector sums the votes over windows of 64 words and over each 16-word quarter of a window. A window is balanced when it has at least 64 votes, its imbalance |early - late| is within a quarter of its votes, and each quarter's imbalance is within half of that quarter's votes. Each window and each quarter is judged on the word after its last, from the stored totals. STATUS[9] (locked) is set after two balanced windows in a row and cleared by any window that is not balanced. The quarter rule is what tells a held loop from a slipping one. A loop that slips about 1 UI a window, as it does at 1000 ppm before the integral path has learnt the offset, spends longer on one side of the crossing than on the other and can still balance the window to within a quarter, but nearly all of a quarter's votes then fall one way. A held loop dithers many times a quarter and keeps each quarter near balance.

The detector also flags a window with fewer than 64 votes as quiet, and a window in which more than 3/4 of the bits toggle (more than 768 votes) as dense. PRBS7 and random data toggle about half the bits, and only a clock pattern such as 1010 comes near every bit.

## PRBS7 checker

The checker compares data_word with x^7 + x^6 + 1 in the bit order of the bench transmitter. Out of sync it checks each word against the bits received before it, and it declares sync after 8 clean words whose last 7 bits are not all zero and whose 128 transitions number 56 to 72 (PRBS7 gives 64 or 65). In sync a local generator runs freely, so each wrong bit counts once. The even bits (d0) and odd bits (d1) are flagged apart, which lets the eye search move the two data slicers together. Sync is dropped after 32 words in a row with errors on both sides, because the eye search drives one side into errors on purpose. All-zero, all-one and 1010 input never sync.

## Training

You start training by writing 1 to CONTROL[0]. The sequencer then runs the steps below, each with its own time-out, and stops in DONE (STATUS[4]) or FAILED (STATUS[5]) with a fail code. STATUS[3:0] shows the step. A new start restarts from the first step, with or without a reset in between, and you can tell the new run by the busy bit.

| Step | STATUS[3:0] | What it does | Words | Time-out, fail code |
|---|---|---|---|---|
| Gain calibration (GAIN_CAL) | 1 | cal and calstep asserted, the gain code found from d0's readings of the step | 3,000 to 3,500 | 4096, STEP_TIMEOUT; GAIN_RANGE |
| Offset calibration | 2 | cal asserted, all four trims found by successive approximation | 154 | 1024, STEP_TIMEOUT |
| Signal detect | 3 | all four thresholds at +SIGNAL_MIN, then -SIGNAL_MIN | 76 | 512, STEP_TIMEOUT |
| Acquisition | 4 | loop runs at tap 16 until locked | 128 and more, about 3000 at ±1000 ppm | ACQUIRE_LIMIT, LOCK_TIMEOUT |
| Tap calibration | 5 | eye height at all 32 tap codes, tallest kept, data trims re-centred | about 9000 | TAP_LIMIT, STEP_TIMEOUT |
| Second acquisition | 6 | loop runs at the chosen tap until locked | 128 and more | ACQUIRE_LIMIT, LOCK_TIMEOUT |
| Edge offset calibration | 7 | cal asserted, edge trims found again at the chosen tap | 154 | 1024, STEP_TIMEOUT |
| PRBS check | 8 | 128 words to settle, counts cleared, 1024 words checked | 1152 | 2048, STEP_TIMEOUT |
| Done | 9 | loop keeps tracking, counts keep running | | |
| Failed | 10 | loop stopped | | |

A training on a healthy word-level lane (88-step eye, 5 mV rms noise, ±200 ppm) took about 14,000 words, 9,000 of them in tap calibration and 3,100 in gain calibration. The training code should poll within a budget longer than the sum of the limits, 2 × ACQUIRE_LIMIT + TAP_LIMIT + 4608 + 4096 words.

GAIN_CAL is described in its own section below. Every later step runs as before it was added, at the gain code that GAIN_CAL leaves.

Offset calibration runs 7 trials for each slicer. A trial sets the trim, waits 6 words for the lane's latency and counts the slicer's ones in 16 words (128 samples). The counts are registered once more before they are added up, so the first word counted left the slicers about three words after the trim changed. More than 64 ones mean the threshold is below the slicer's input, so the trial's bit is kept. The search ends between the last code found low and the next one up.

Signal detect moves the thresholds of all four slicers to +SIGNAL_MIN above their calibrated centres for 32 words and then to -SIGNAL_MIN below them for 32 more, after 6 words of settling each. It needs at least 16 samples above the upper threshold and 16 below the lower one out of 1024 each, or training ends in NO_SIGNAL. The edge slicers take part because before acquisition the data slicers may sample on the crossings of a 1010 pattern, which would read as no signal. Trims are limited to the code range.

Acquisition clears the lock detector and waits for lock. A quiet window ends it in NO_SIGNAL and a dense window in CLOCK_PATTERN. From a frequency of 0 the integral path needs about 1000 words of votes one way to learn 1000 ppm (0.512 code a word at 2^-11 a word), so acquisition there takes about 3000 of the 4000 words of ACQUIRE_LIMIT. Beyond about ±1000 ppm it can run out, and training then ends in LOCK_TIMEOUT.

Tap calibration visits the tap codes in the order 16 to 31 and then 15 down to 0. At each code it waits 32 words with the trims at their centres while the loop re-settles, and then up to 32 words for the checker to sync. A code without sync gets an eye of 0. Otherwise the search moves both data trims up from their centres in points of 12 words, 6 to settle and 6 checked (48 bits a slicer). It steps 4 trim codes a point until a slicer sees errors, then returns to one step above that slicer's last clean point and steps by one. A slicer's edge is its last clean displacement, or the end of the trim range if no error comes first. A slicer that has found its edge returns to its centre while the other goes on. The search then waits for sync and does the same downward. The eye at a code is the smaller of the two slicers' heights, up edge plus down edge in trim steps. On the word after the downward search, the code's eye is compared with the tallest so far. The tallest eye is kept in EYE, the first code wins a tie, and at the end the tap is set to that code and each data trim to the middle of its two edges there. A tallest eye under EYE_MIN ends training in TAP_UNREACHABLE.

The PRBS check fails with PRBS_ERRORS if any of the 1024 words is errored, including a word out of sync.

| Fail code | Name | Cause |
|---|---|---|
| 0 | none | |
| 1 | NO_SIGNAL | no samples beyond ±SIGNAL_MIN, or fewer than 64 votes in a lock window |
| 2 | LOCK_TIMEOUT | no lock within ACQUIRE_LIMIT words |
| 3 | TAP_UNREACHABLE | tallest eye under EYE_MIN |
| 4 | PRBS_ERRORS | an errored word in the PRBS check |
| 5 | STEP_TIMEOUT | tap calibration over TAP_LIMIT words, or a fixed step over its limit |
| 6 | CLOCK_PATTERN | more than 3/4 of the bits toggling in a lock window, as with 1010 |
| 7 | GAIN_RANGE | b/a at tap code 31 under the target at gain code 63 or over it at gain code 0, or a step reading that is not a number (GAIN_INVALID set) |

No input and constant input end in NO_SIGNAL at signal detect. A 1010 pattern passes signal detect and ends in CLOCK_PATTERN at the first acquisition window. A channel that the tap cannot open passes acquisition and ends in TAP_UNREACHABLE, usually with a small eye from the few tap codes at which the checker synced.

## Gain calibration

One replica sets the gain of every cell of the equaliser's delay chain, so its mismatch moves b/a at every tap code together, by about the eleventh power of the cell gain error. GAIN_CAL sets the chain's gain code on each die so that b/a at tap code 31 lies nearest 1 - 34/256 = 0.867 (review item ER4 and the design review's "Review of the gain-calibration plan").

A reading uses d0's own offset search, the 7-trial search of offset calibration (154 words). With cal and calstep asserted the equaliser's input carries a DC step, which calneg reverses, and the search balances d0 against the equaliser's output. Each balanced trim c is converted to a threshold through the slicer trim's curve V = 3.1 c / (1 + |c| / 160) mV, held in the logic as a table of quarter millivolts. The step then reads m = V(tp) - V(tn), the trims with the step positive and negative, in which d0's offset and the equaliser's cancel. m0 is read at tap code 0 and m31 at tap code 31, and b/a = 1 - m31 / m0. m31 is signed, and it is negative when b exceeds a.

| Quantity | Value |
|---|---|
| Target, b/a at tap code 31 | 1 - 34/256 = 0.8672 (under it when 256 m31 > 34 m0) |
| Trim table | round(12.4 n / (1 + n / 160)) quarter millivolts for n = 0 to 63, 561 at 63 |
| Least m0 | 20 mV |
| Wait after a gain-code move | 300 words for 16 codes or more, 150 for 8 or more, 100 for less and for the final move |
| Time-out | 4096 words, STEP_TIMEOUT |
| Duration | about 3,100 to 3,500 words in the logic bench |

m0 is read once, at gain code 32, because the tap path adds nothing at tap code 0. A successive approximation then tries the six bits from the MSB, starting at code 32. A trial under the target keeps its bit, since a higher code raises b/a. After the sixth trial the highest code under the target is the last kept trial and the code above it is the last rejected one, both read, and the one whose reading lies nearer the target is chosen, the lower on a tie. If every trial was over the target, code 0 is read as well and is chosen or compared with code 1 in the same way, or GAIN_CAL ends in GAIN_RANGE when code 0 is still over. If every trial was under, code 63 is under the target and GAIN_CAL ends in GAIN_RANGE. The code then moves to the chosen one, and after 100 words for the lock GAIN_CAL ends and offset calibration begins.

The chain's lock needs time after every move of the gain code, so each trial waits by the size of the move before its search starts. The tap code and the step's sign change inside the search's own 6 settling words. While GAIN_CAL runs the gain pins follow the trial code, calstep is asserted only between the search's first and last reading, and the tap code is 0 or 31. A fail, a time-out or a soft reset returns the pins to the gain code as it was before the search.

A search that ends at trim +63 or -63 is not a number. At tap code 0 it ends GAIN_CAL in GAIN_RANGE with GAIN_INVALID (STATUS[11]) set, and so does an m0 under 20 mV, which a missing or reversed step gives. At tap code 31 an end of the range only bounds m31. A trim at -63 with the step positive, or at +63 with it negative, bounds m31 from above, and the other two ends bound it from below. A bounded reading still orders the trial when its bound lies on one side of the target, as on a die far over the target, whose output at tap code 31 runs beyond the trim range at both signs at code 32. It is never chosen as the nearer code. A reading bounded both ways, as an offset beyond the trim range gives, or one whose bound does not decide, ends in GAIN_RANGE with GAIN_INVALID.

Each reading holds up to one trim step of quantisation in m31 and a fraction of a step of noise, about 2.5 % in b/a at 3.1 mV a step against an m0 of about 130 mV, while b/a moves 6 to 9 % a gain code. Where the two codes either side of the target lie within about three such steps of the same distance from it, either can be chosen (the word-level testbench's lane at 0.94 times nominal chose code 41 at b/a 0.821 against 42 at 0.874, both readings 0.02 high).

## Training code

The training code (`firmware/training.c`) reads ID, writes the static trims and any limits or gains you set, and writes the start. It then reads STATUS each word until busy shows, for at most 16 words, and only then polls for DONE or FAILED within its budget. It returns one of these outcomes with the codes it read back.

| Outcome | Value | Cause |
|---|---|---|
| RX_TRAINED | 0 | DONE |
| RX_FAILED | 1 | FAILED, with the fail code |
| RX_BUDGET_EXHAUSTED | 2 | no DONE or FAILED within the budget |
| RX_NO_LOGIC | 3 | ID does not read 0x7258 |
| RX_NOT_STARTED | 4 | busy not seen within 16 words of the start write |

With `gain_hold` set in its configuration the training code first loads `gain_code` in manual mode, leaves manual mode and starts with GAIN_KEEP, so GAIN_CAL is skipped. Its polling budget is 2 × ACQUIRE_LIMIT + TAP_LIMIT + 8192 words, and 4096 more for GAIN_CAL's time-out unless the code is held. The result carries the gain code read from CONTROL at the end.

## Verification

The testbenches are under `tests/logic/` and run from `tests/test_logic_units.py` with Icarus Verilog (`python3 -m pytest tests/test_logic_units.py`).

| Testbench | Checks |
|---|---|
| `tb_phase_detector` | votes of hand-made words and the registered vote direction beside them, the pairing of edge bit 15 with the next word, 200 random words against a bit-by-bit reference |
| `tb_prbs7_checker` | sync on PRBS7 within 9 words, no errors on 500 clean words, even and odd flags, sync kept with one side wrong, loss after 32 zero words, no sync on all-zero, all-one, 1010 and 0101, saturation of both counts |
| `tb_loop_filter` | proportional and integral steps by known answers (8 codes in 64 words at p = 2, code 4 after 129 words at i = 5), the frequency term while held, one step and one Gray bit a word at the largest gains across 63 to 0 both ways, ramps, the lock detector (lock after two balanced windows, no lock on windows balanced only as a whole or with one unbalanced quarter, quiet and dense windows) |
| `tb_registers` | reset values, writes, manual codes, PHASE ramp, soft reset, the code moving at the second edge after the pins' register takes a word, the gain code loaded only with GAIN_LOAD and manual, calstep and calneg in manual mode, GAIN_KEEP read back, the gain code kept through a soft reset and returned to 32 by rst_n |
| `tb_trim_mv` | the gain search's trim-to-threshold conversion at trims 0, ±1, ±20, 40 and ±63 (0, ±12, ±220, 397 and ±561 quarter millivolts) |
| `tb_training` | training on a word-level lane with slicer and equaliser offsets and 5 mV rms noise: done at +200 ppm with a lane latency of 2 words and at -200 ppm with 4 words, each with the phase within 0.15 UI of the eye centre and a peak dither under 0.1 UI, NO_SIGNAL with no input and with constant ones, CLOCK_PATTERN for 1010, TAP_UNREACHABLE for a channel the tap cannot open, busy with no old result on the first STATUS read after every start, a second training without a reset after no input and after 1010 that ends done, and the gain calibration: a lane whose chain gain is 0.94 and 1.12 times nominal (nearest codes 42 and 14, either within three reading steps of the nearest, the second's first trial beyond the trim range), GAIN_RANGE at 0.80 (under the target at code 63, with a loaded code kept) and at 1.25 times (over it down to code 0, which is read), GAIN_RANGE with GAIN_INVALID for a 40 mV offset that saturates the tap code 0 reading, a second start with GAIN_KEEP, and a soft reset 1500 words into GAIN_CAL that returns the loaded code. The lane's chain follows its code through a 200 ns first-order lag, and the trim follows the slicer's curve |

The reset test (`benches/logic_reset.py`) builds `tests/logic/reset_unknown.sv` with Icarus into `build/logic_reset/`. It asserts reset while every other input is unknown, then makes the inputs known, releases reset, sends 64 PRBS7 words and reads every register. It checks every read for unknown bits and prints `unknown_outputs = N`, the number of outputs unknown at either check plus the number of registers that gave a read with an unknown bit. `tests/test_logic_units.py` applies `tests/cases/calibration_gain_sign.patch`, which swaps the sign of the gain search's decision, to a copy and needs `tb_training` to fail, and checks the trim table against the curve. `tests/test_logic_reset.py` applies `tests/cases/registers_eye_min_reset.patch`, which removes the reset of EYE_MIN, to a copy and needs the count above 0. `verilator --lint-only -Wall` is clean on `rx_logic` and on `phase_detector` alone with no waiver, and Yosys reads the sources with `read_slang` or `read_verilog -sv` and synthesises `rx_logic` with no latch.

## Logic bench

The logic bench (`benches/logic_bench.py`, `make logic`) runs the Verilated logic and the training code around the analytic lane model, with the tt static codes and fixed seeds. It counts every case that does not end as expected in `failures`. The figures below are from `make logic` on commit b145e8e, on the analytic lane model, the logic that went through the flow below.

The model's cal path adds the step at the equaliser's output, a·Vs (1 - b/a) with a·Vs of 65 mV at tap code 0 (55 to 83 mV over the corners in the sizing runs). b/a at each tap code is the tt table times ((1 + e) g(code)) ** 11, where g is the chain cell gain against the gain code, 1 + 0.006 (code - 32), and e the die's common error. The chain follows its code through a first-order lag of 200 ns. The gain cases take the slicer trim's curve with 2 mV a step near code 0, the others the linear 2 mV step. A gain case passes at the code nearest the target, or at its neighbour when their distances from the target differ by three reading steps (one trim step of tap code 31's reading over m0) or less.

| Case | Expected | Result |
|---|---|---|
| nominal, 0, +200 and -200 ppm | done, no PRBS7 error | done, EYE 99, 100 and 99, gain code 31 |
| nominal, +1000 and -1000 ppm | done with EYE within 15 % of the 0 ppm one, or LOCK_TIMEOUT | done, EYE 99 and 99, acquisition 3011 and 3075 words |
| unreachable channel, 0, +200 and -200 ppm | TAP_UNREACHABLE with EYE under EYE_MIN after offset calibration and a held acquisition | TAP_UNREACHABLE, EYE 5, 5 and 4 against 25 |
| no input, constant 0, constant 1 | NO_SIGNAL | NO_SIGNAL |
| 1010 | CLOCK_PATTERN | CLOCK_PATTERN after 67 words of acquisition |
| equaliser offset 20 mV | done, no PRBS7 error | done, EYE 95 |
| chain gain 0.94 times nominal | done at the nearest gain code | gain code 42, b/a 0.873 |
| chain gain 1.12 times nominal, first trial beyond the trim range | done at the nearest gain code | gain code 14, b/a 0.899 |
| chain gain 0.80 and 1.25 times nominal | GAIN_RANGE, GAIN_INVALID clear, gain code kept | GAIN_RANGE after 3073 and 3488 words, code 32 |
| 40 mV equaliser offset, tap code 0 reading at the end of the trim range | GAIN_RANGE with GAIN_INVALID | GAIN_RANGE with GAIN_INVALID after 435 words |
| a second start without a reset, chain gain 0.94 | the second begins at the first's code and ends at the nearest | 42, then 42 |
| GAIN_RANGE (0.80) after a training at 42, no reset | the code stays 42 | 42 |
| soft reset 1500 words into GAIN_CAL (1.12), then a start | the pins return to 32, STATUS idle, then done at the nearest code | code 8 at the soft reset, then 32, then done at 13 |
| held gain code 40 (training code with `gain_hold`) | done without GAIN_CAL, code 40 throughout | done at 40 |
| nominal without a reset after no input, constant 0, constant 1, 1010, the unreachable channel and a nominal training | the first as its own case, then every step run and done with no PRBS7 error | done, EYE 97 to 99 |
| lock from 16 phases at +200 and -200 ppm, manual mode, the nominal training's gain code | lock time under 20 µs, STATUS locked under 20 µs | worst 1.63 µs, STATUS locked from 4.49 µs at worst |

The bench printed `failures = 0`, `unknown_outputs = 0` and `unreachable_reported = 1` (1 only when all three unreachable cases report TAP_UNREACHABLE), in 30.8 CPU s.

The held acquisition of the unreachable cases needs STATUS locked by the end of acquisition and the data code within 8 codes over its last 64 words once the drift of the case's offset (0.512 code a word down per 1000 ppm) is taken out.

With the loop_filter_sign fault (`tests/faults/loop_filter_sign.patch`, the integral path taking the step of the other direction) the bench printed `failures = 45`. It is caught by the nominal 0, +200 and -200 ppm cases (LOCK_TIMEOUT), all three unreachable-channel cases (TAP_UNREACHABLE without a held acquisition), the 20 mV equaliser offset, all six second trainings, and all 32 lock runs (no run locks). The ±1000 ppm cases end in LOCK_TIMEOUT, which they are allowed.

## Physical design

`make flow` takes `rx_logic` through the kit's stock OpenROAD flow scripts on sky130hd at 100 MHz and draws `doc/plots/logic_layout.png`. The same script (`flow/flow.py`) is the `flow` bench of `signoff/rx.toml`, which prints `setup_slack_ns`, `hold_slack_ns` and `route_violations` for the rows flow_setup, flow_hold and flow_drc. It runs the flow in its own folder (`build/flow` from make), then opens the final database in OpenROAD with `flow/report.tcl`, which reads both library corners, the router's SPEF (OpenRCX with the platform's rules) and the constraint file, and prints the worst setup and hold slack of each corner and the nets that fail the antenna check. Routing violations are counted from the detailed router's final report. The flow's own `make lvs` fails as installed and is not called, so the logic has no LVS here.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow (ss_100C_1v60), fast (ff_n40C_1v95) | timed and repaired together |
| Derate | 5 %, early and late, cells and nets | in the constraint file |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repaired with room at both corners |
| ADDER_MAP_FILE | empty | the kit's full-adder cells make ripple adders of about 1 ns a bit at the slow corner, and ABC's adders are faster |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | the constraints are read again once the tree is built, so the host ports count from the tree's mean arrival, then timing is repaired |
| conb_1 padding | one site either side, before every legalisation (`flow/padding.tcl`) | a tie cell that abuts some cells breaks the kit's npc.2 rule |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.50 | |
| FASTROUTE_TCL | `flow/fastroute.tcl`, met1 capacity reduced by 0.8 for the global router, met2 to met5 by 0.2 | with the platform's 0.2 on every layer, the detailed router's first pass left 4,101 violations, mostly met1 shorts where the pins are reached, and routing took 18 CPU minutes; with 0.8 on met1 it left 1,915 and took 9 |
| OR_SEED, NUM_CORES | 1, 2 | the same result on any machine |

### Constraints

`flow/rx_logic.sdc` times every port against word_clk, which the divider drives into `clk` at 100 MHz. A clock uncertainty of 0.1 ns covers the word clock's movement of up to one interpolator step a word.

| Ports | Constraint | Reason |
|---|---|---|
| data_word, edge_word | input delay from the falling edge of word_clk at the pin, -1.0 to +1.0 ns | the deserializers' parallel register loads on the data clock edge at which word_clk falls and holds the word for a whole word. The hand-off bench sees the words change about 0.2 ns before that edge, and 1 ns either side leaves room for the wiring. The words go straight to flops, so the logic samples them in the middle of their eight data periods |
| reg_address, reg_write_data, reg_write, rst_n | input delay 0 to 5.0 ns from the mean clock arrival at the registers | the module's logic drives them from its own flops on word_clk, whose tree arrives with this block's. They settle within half a word and may change right at the edge. The reset's removal and recovery checks are timed the same way |
| every output | output delay 0 to 5.0 ns at the pin | every output leaves a flop. The interpolators take their Gray code through their own synchronisers, and 5 ns of settling on top of the longest code-to-edge delay with the word (14.35 ns) keeps the lane model's two words of analog latency. The equaliser and slicer codes change at most once a word and are judged several words later |

### Timing closure

The logic as first written missed the slow corner by 10.9 ns (Design failures, Logic and training). The deserializer words are now registered at the pins, the phase detector registers the vote's direction beside its counts, the loop filter forms its three candidate phase sums and both clamped frequency steps before the vote selects one, the lock detector judges a window and each quarter on the word after it, the sequencer compares its time-out a word ahead, and the calibration registers its sample counts and compares a tap's eye on the word after the downward search. The pins' register adds one word to the loop, which the logic bench and the model's lock runs include. With it the worst lock run's peak dither grew to 0.074 UI at ff_cold, and the model's timing margin there fell from 0.49 to 0.39 UI (R9 to R10), still above the 0.2 UI stretch row.

### Results

| Figure | Value |
|---|---|
| Figure | Before GAIN_CAL (R10) | With GAIN_CAL |
|---|---|---|
| Standard cells, without fill, tap and decap cells | 7,420 | 9,301 |
| Core | 186,026 µm² (431 µm square), 36 % used | 227,718 µm² |
| Setup slack, slow / fast corner | 0.237 / 3.284 ns | 0.156 / 3.397 ns |
| Hold slack, slow / fast corner | 0.720 / 0.142 ns | 0.669 / 0.125 ns |
| Routing violations, antenna nets | 0, 0 | 0, 0 |
| CPU time of the flow and its report | 15.5 minutes | 25.7 minutes |

The first column comes from the flow bench of R10 (`.ci/run` on a clean clone of commit 739f467, 2026-12-22), the second from `make flow` on commit b145e8e, both on the routed layout with the router's own extraction. Before GAIN_CAL the worst setup path ran from the register port (reg_address, 5 ns in) to the registered read data, and the worst hold path from reg_write_data into the registers at the fast corner. With it the worst setup path runs from the registered data word into the PRBS checker's reference, and the worst hold path from the gain search's scaled m0 into its trial error. The first flow run of the gain search missed the slow corner by 1.596 ns (Design failures, Logic and training), and the picture below is from the second. The flow took 15.5 CPU minutes in R10 and 25.7 with GAIN_CAL, over the 10 planned, because the global and detailed routers each run their own pin-access pass (about 2.5 CPU minutes each) and the detailed router needs five passes to clear its first 1,915 violations.

![Routed logic, met1 to met5 and li1](../plots/logic_layout.png)

`make flow` draws the picture above from the final GDS, with only li1 and the five metal layers shown.
