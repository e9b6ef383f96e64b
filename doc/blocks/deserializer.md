# Retimer, deserializer and clock divider

These three cells take the four slicer streams from the data and edge slicers onto one clock edge and turn them into 8-bit words for the logic. Every stream passes through one or two retimers and reaches its deserializer on the rising edge of the data interpolator's outp, and all four deserializers shift and load on that same edge. The divider counts that edge by eight, gives the deserializers a one-period load strobe, and gives the logic word_clk (100 MHz) half a word after the load. All three are built on transistors from true single-phase clock (TSPC) flops, transmission gates and inverters, and each block buffers its own clock pins so that the interpolator sees one small gate per pin. The flops are dynamic while their clock is low, which is safe because the data clock never stops.

## Ports

| Cell | Pin | Direction | Function |
|---|---|---|---|
| retimer | din | in | slicer output or previous retimer (CMOS) |
| retimer | clk | in | outp or outn, as listed below |
| retimer | dout | out | retimed stream, changes after the rising edge of clk |
| deserializer | din | in | retimed stream |
| deserializer | clk | in | outp |
| deserializer | load | in | strobe from the divider, high for one clk period |
| deserializer | dout7..dout0 | out | parallel word, dout0 is the oldest bit |
| clock_divider | clk | in | outp |
| clock_divider | rst | in | asynchronous reset, active high |
| clock_divider | word_clk | out | 100 MHz, 50% duty |
| clock_divider | load | out | strobe to the four deserializers |
| all | vdd, vss | supply | 1.8 V nominal |

The clock and control pins present these loads to the lane.

| Pin | Load at tt (charge of a 0 to vdd step, over vdd) |
|---|---|
| retimer clk | 1.9 fF (1 µm / 0.5 µm inverter) |
| deserializer clk | 3.8 fF (2 µm / 1 µm inverter) |
| clock_divider clk | 1.9 fF (1 µm / 0.5 µm inverter) |
| clock_divider rst | 1.9 fF (1 µm / 0.5 µm inverter) |
| deserializer load | 23 fF (transmission-gate selects, select inverter and 12 fF of route) |

The load pin is not buffered inside the deserializer because the load path has one period from the divider's clock to the mux output. The divider drives all four load pins from one 6 µm / 3 µm inverter.

## Retimer chaining

The retimer is a single TSPC flop with a static output inverter, behind its own two-inverter clock buffer. The lane chains one or two of them per stream so that each sample of a data-clock period reaches the deserializers on the same rising edge of outp, and the last retimer of every stream is clocked by outn. Each hand-off therefore has at least half a period, and the last one leaves half a period ahead of the deserializer's edge, which covers the deserializer clock buffer's lag without a hold delay. The slicer output changes 100 to 400 ps after its own sampling edge.

| Stream | Slicer clock | First retimer | Second retimer | Sample to deserializer edge |
|---|---|---|---|---|
| d0 (even) | outp rising | outn | outn | 2 periods |
| e0 | outp rising + 0.25 period | outp | outn | 1.75 periods |
| d1 (odd) | outn rising | outp | outn | 1.5 periods |
| e1 | outn rising + 0.25 period | outn | none | 1.25 periods |

The time each hand-off gets, in data-clock periods, is listed below. The second d0 hand-off runs from outn to outn, so it is a same-edge path whose hold margin rests on the flop's clock-to-Q.

| Stream | Slicer to first retimer | First to second retimer | Last retimer to shift register |
|---|---|---|---|
| d0 | 0.5 | 1 | 0.5 |
| e0 | 0.75 | 0.5 | 0.5 |
| d1 | 0.5 | 0.5 | 0.5 |
| e1 | 0.75 | none | 0.5 |

## Flop circuit

Every flop in the three cells is the same TSPC flop, a rising-edge flop of nine transistors followed by a static output inverter. The input stage follows D while clk is low. The evaluate stage is precharged while clk is low and discharges on the rising edge when the flop takes a 0. The output stage drives qb only while clk is high. Every output that leaves a cell or feeds a mux comes from an output inverter, so it is static.

The output inverter has L = 0.4 µm. This sets clock-to-Q, from the flop's own clock pin, near 300 ps at ss and 220 ps at tt, so that the same-edge hand-offs (d0's second retimer, the shift register, the shift register to the word and the divider ring) keep 150 ps of hold at ss and tt while the half-period hand-offs keep 150 ps of setup. The input stage pull-up is 2 µm because the falling-D setup time sets the half-period margin (1 µm gave 171 ps of setup at ss_cold, 2 µm gives 148 ps).

The ring flops of the divider reset asynchronously. While rst is high, reset_n pulls qb high through a PMOS and opens the qb pull-down, so every stage reads 0. The load flop has no reset. It takes the decode of state 0000, which is low, on the first clock edge in reset. Its input stage is a clocked NAND of stage2 and stage1_n, and its qb drives the 6 µm / 3 µm load driver directly. The dip of qb at the rising clock edge reaches 85% of vdd at worst, and load stays within 10 mV of vss while it is low at every corner.

## Word mapping

Sample k of every stream enters its deserializer on the same outp edge, so the four words read at one word_clk edge hold the samples of the same eight periods. In time order, one period holds d0, e0, d1 and e1, taken at 0, 0.25, 0.5 and 0.75 of the period. The logic builds its 16-bit words with bit 0 as the oldest bit.

| Word bit | Source |
|---|---|
| data_word[2i] | d0 dout_i |
| data_word[2i+1] | d1 dout_i |
| edge_word[2i] | e0 dout_i |
| edge_word[2i+1] | e1 dout_i |

edge_word[j] is therefore the sample between data_word[j] and data_word[j+1], and edge_word[15] lies between data_word[15] and data_word[0] of the next word.

## Timing

The divider is a Johnson ring of four TSPC flops with an asynchronous reset, with stage3 as word_clk. A load flop with the decode of state 0011 in its input stage raises load for the one period of state 0001. The deserializers' parallel register captures the shift register on the rising edge that ends that period, and word_clk falls on that same edge. word_clk rises four periods later, in the middle of the eight periods for which the parallel register holds the word.

Counting rising edges of outp, with the capture edge as E:

| Edge | Event |
|---|---|
| E - 1 | load rises (after the divider's clock-to-Q) |
| E | parallel register takes the shift register, load and word_clk fall |
| E + 4 | word_clk rises, the logic samples the words |
| E + 8 | next capture |

The words read at the word_clk edge E + 4 hold, in all four streams, the samples of the periods that start at edges E - 10 to E - 3. The hand-off bench checks this latency on every word.

The parallel register is a transmission-gate mux in front of a plain flop (the mux feeds the flop's own output back when load is low). The kit's enable flop is not used because its 0.64 ns minimum clock pulse is longer than the 0.625 ns that 800 MHz gives.

The deserializer and the retimers have no reset. They are filled with valid data within ten periods of the first slicer samples. The divider starts from state 0000 when rst is released.

## Hand-off bench

You run the hand-off bench with `make handoff`, which writes the corner headers and then calls `python3 benches/handoff.py --header-dir build/headers --out build/handoff`. By default it runs ss_hot, ss_cold and tt with a slicer clock-to-Q of 100 and 300 ps and 64 samples a stream. The bench reads each corner's model header from `--header-dir`, as written by `python3 characterization/headers.py --out DIR`. It fails if a header is missing.

The deck (benches/handoff.sp) contains the seven retimers chained as in the lane, the four deserializers and the divider, on transistors. The data clocks are complementary 800 MHz CMOS clocks through 50 Ω with 60 ps edges and about 150 fF on each side. The data streams are one PRBS7 split into d0 (even bits) and d1 (odd bits), and the edge streams another PRBS7 split into e0 and e1. Each stream leaves a 50 Ω source with 60 ps edges at the set clock-to-Q after its own sampling edge.

The bench assembles the 16-bit data and edge words from the four deserializers with the mapping above and compares every bit of every word with the serial bits at the designed latency. A swapped stream, a stream one period late or a one-bit slip all show as wrong words. It prints the worst setup and hold slack of each hand-off and `handoff_margin_ps`, the worst of all of them, and exits non-zero below 150 ps or on any wrong word. Each transient also prints a short hash of the three block files, so that you can tell which netlists a figure came from.

A slack is the measured time between the D pin's last (or next) crossing of vdd/2 and the 50% crossing of the flop's own clock pin, less the flop's setup (or hold) time. The setup and hold times are found at the same corner by bisection of the data edge, to 2 ps, on each flop subcircuit of the three blocks and on the kit's dfxtp_1, which stands for the logic's flop at word_clk. Each flop is clocked through a clkbuf_4 with the load of a deserializer's clock spine. The divider's load flop is read after a copy of its load driver, because its dynamic qb dips on every rising clock edge. Setup is the latest data edge at which clock-to-Q grows by no more than 10%, and hold is the earliest edge after which Q stays within 10% of the supply of its old value.

## Results

The figures below are for the schematic netlists of the three blocks. Each corner was run with

```
python3 benches/handoff.py --header-dir build/headers --corners CORNER --delays-ps DELAYS --bits 48
```

where DELAYS is 400 300 100 at ss_cold and 300 100 at ss_hot and tt. The 400 ps case covers the slicer's measured clock-to-Q (about 300 ps at tt and 350 ps at ss_cold). With 48 samples a stream, each run compares 4 data words and 4 edge words (128 bits). Every word was right at the designed latency in every run, and every case passed. The block files had the hashes retimer.sp 77ef414c0d, deserializer.sp a4c186a206 and clock_divider.sp 8aab8e83a8 (as the bench prints them) in every case except ss_cold at 100 ps, which ran on the next revision (5e0ab3e57a, d7cea19957, 20e0b78715) with the flop windows of the earlier one.

| Hand-off (setup / hold, ps) | ss_cold, 400 ps | ss_cold, 300 ps | ss_cold, 100 ps | ss_hot, 300 ps | ss_hot, 100 ps | tt, 300 ps | tt, 100 ps |
|---|---|---|---|---|---|---|---|
| slicer to retimer, d0 and d1 | 180 / 877 | 280 / 777 | 479 / 577 | 337 / 784 | 536 / 585 | 327 / 813 | 526 / 614 |
| slicer to retimer, e0 and e1 | 492 / 564 | 593 / 464 | 792 / 265 | 649 / 472 | 849 / 272 | 640 / 501 | 839 / 301 |
| retimer to retimer, d0 (outn to outn) | 839 / 217 | 839 / 217 | 840 / 217 | 868 / 229 | 869 / 229 | 963 / 178 | 962 / 178 |
| retimer to retimer, d1 and e0 (outp to outn) | 217 / 840 | 216 / 840 | 216 / 839 | 242 / 852 | 243 / 852 | 339 / 801 | 339 / 801 |
| retimer to shift register | 290 / 761 | 291 / 759 | 291 / 761 | 320 / 767 | 320 / 767 | 402 / 732 | 402 / 732 |
| shift register | 787 / 223 | 788 / 223 | 788 / 223 | 827 / 250 | 827 / 250 | 923 / 182 | 923 / 182 |
| shift register to word (load path) | 522 / 385 | 522 / 385 | 521 / 385 | 589 / 417 | 589 / 417 | 735 / 302 | 735 / 302 |
| word to logic at word_clk | 5129 / 4803 | 5129 / 4803 | 5129 / 4802 | 5114 / 4817 | 5114 / 4817 | 5091 / 4861 | 5091 / 4861 |
| divider ring | 734 / 220 | 734 / 221 | 732 / 220 | 779 / 249 | 779 / 249 | 890 / 174 | 889 / 175 |
| divider load register | 659 / 246 | 659 / 246 | 659 / 246 | 700 / 293 | 700 / 293 | 828 / 203 | 829 / 203 |
| handoff_margin_ps of the case | 179.8 | 215.9 | 216.4 | 229.3 | 228.7 | 174.4 | 174.6 |
| supply current, all twelve blocks (mA) | 1.495 | 1.495 | 1.494 | 1.595 | 1.593 | 1.643 | 1.642 |
| wrong data words / words read | 0/4 | 0/4 | 0/4 | 0/4 | 0/4 | 0/4 | 0/4 |
| wrong edge words / words read | 0/4 | 0/4 | 0/4 | 0/4 | 0/4 | 0/4 | 0/4 |

Each figure is the worst over the streams that have that hand-off. The tightest setup is the slicer to the first retimer of d0 and d1 at ss_cold with 400 ps, and the tightest holds are the same-edge hand-offs (d0's second retimer, the shift register and the divider ring) at tt. The word to logic row assumes the logic captures with a dfxtp_1 at word_clk as it leaves the divider, so the skew of the logic's clock tree must be subtracted from it.

The divider and the four deserializers were also run behind the data interpolator itself, with the lane's slicers and retimers, while its code climbed once round all 64 codes and back at ss_cold and ff_cold (`make quadrants`, design-review item DR10, schematic, 2026-12-22). The divider counted 8 clock edges in every word and all 129 words kept their place in the pattern at both corners. The interpolator's page has the figures.

The flop windows found at each corner (setup / hold, ps) were:

| Corner | retimer_flop | deserializer_flop | clock_divider_flop | clock_divider_load_flop | dfxtp_1 |
|---|---|---|---|---|---|
| ss_cold | 149 / 39 | 149 / 39 | 149 / 37 | 171 / 51 | 66 / -17 |
| ss_hot | 97 / 27 | 97 / 27 | 97 / 26 | 118 / 42 | 71 / -33 |
| tt | 83 / 22 | 83 / 22 | 83 / 22 | 98 / 34 | 55 / -19 |

The fast corners (ff_hot, ff_cold) and the default 64-sample runs of `make handoff` have not been run. The same-edge holds shrink with clock-to-Q, and at tt they are already 174 to 182 ps, so the fast corners may fall below 150 ps and must be run before these blocks are frozen. Each transient takes about 4 minutes and each corner's window sweep about 2.5 minutes, so a full `make handoff` takes about 35 minutes.


## Schematic

| Cell | Contents | Transistors |
|---|---|---|
| retimer | two-inverter clock buffer and one TSPC flop (11 transistors) | 15 |
| deserializer | two-inverter clock buffer, select inverter, eight shift flops, eight transmission-gate muxes, eight word flops | 214 |
| clock_divider | two-inverter clock buffer, reset inverter, four TSPC flops with reset and an inverter in a Johnson ring, a load flop with the decode in its input stage, load and word_clk drivers | 77 |

Each block file also holds estimated wire capacitances (Cw_ capacitors) for the local clock, select and output nets.

## Fast corners and run time

The fast corners were run on the same netlists with a copy of the hand-off bench, 48 samples a stream and one slicer clock-to-Q each. Every word was right at the designed latency. The same-edge holds fall below 150 ps at ff_cold, where the 150 ps rule does not apply, and stay above 120 ps.

| Hand-off (setup / hold, ps) | ff_hot, 100 ps | ff_cold, 300 ps |
|---|---|---|
| slicer to retimer | 550 / 324 | 324 / 524 |
| retimer to retimer | 401 / 154 | 399 / 134 |
| retimer to shift register | 459 / 714 | 453 / 699 |
| shift register | 1000 / 163 | 991 / 131 |
| shift register to word | 855 / 256 | 852 / 219 |
| divider ring | 975 / 154 | 969 / 127 |
| divider load register | 922 / 184 | 925 / 144 |
| handoff_margin_ps of the case | 153.7 | 126.9 |
| supply current, all twelve blocks (mA) | 1.850 | 1.695 |
| wrong data and edge words / words read | 0/8 | 0/8 |

| Corner | Flop windows, setup / hold (ps) | Clock-to-Q (ps) |
|---|---|---|
| ff_hot | 48 / 11 | 178 |
| ff_cold | 70 / 16 | 153 to 171 |

The three blocks hold 15, 214 and 77 transistors, against 28, 490 and 192 with kit standard cells. The hand-off deck (seven retimers, four deserializers and the divider) falls from 2,348 to 1,038 transistors, and the lane, with its twelve dummy retimers, from about 4,700 to about 3,230. At tt with 64 samples a stream, the hand-off transient took 6.0 minutes against 17.4 minutes for the standard-cell blocks, on a shared machine with a load of about ten runs, so the ratio is more reliable than the times.
