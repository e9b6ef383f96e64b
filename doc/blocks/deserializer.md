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

Every flop in the three cells is a TSPC flop, a rising-edge flop of nine transistors followed by a static output inverter. The input stage follows D while clk is low. The evaluate stage is precharged while clk is low and discharges on the rising edge when the flop takes a 0. The output stage drives qb only while clk is high. Every output that leaves a cell or feeds a mux comes from an output inverter, so it is static.

The output inverter has L = 0.4 µm. This sets clock-to-Q, from the flop's own clock pin, near 300 ps at ss and 220 ps at tt, so that the same-edge hand-offs (d0's second retimer, the shift register, the shift register to the word and the divider ring) keep 150 ps of hold at ss and tt while the half-period hand-offs keep 150 ps of setup. The input stage pull-up is 2 µm because the falling-D setup time sets the half-period margin (1 µm gave 171 ps of setup at ss_cold, 2 µm gives 148 ps).

The input pull-down (xn3) is long, so that x falls slowly when D rises just after the clock edge and the flop keeps its old value. This moves the rising-D hold, which was the larger of the two, below zero in the retimer, shift register and ring flops at every corner run, and to 19 ps or less in the load flop. The cost is a longer rising-D setup and a little more D-pin load, which the half-period hand-offs must absorb. The lengths are chosen per flop by the setup each one can spend. The retimer's din pin, which the slicer drives, rose from 3.0 to 4.6 fF at tt (charge of a 0 to vdd step, over vdd).

| Flop | xn3 length | Rising-D hold at ff_cold | Setup at ss_cold |
|---|---|---|---|
| retimer_flop | 0.7 µm | -28 ps (16 ps at 0.15 µm) | 163 ps (149 ps) |
| deserializer_flop | 1 µm | -57 ps | 172 ps |
| clock_divider_flop | 1 µm | -57 ps | 170 ps |
| clock_divider_load_flop | 0.5 µm, both devices of the NAND stack | 0 ps (26 ps) | 186 ps (171 ps) |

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

You run the hand-off bench with `make handoff`, which writes the corner headers and then calls `python3 benches/handoff.py --corners ss_hot ss_cold tt --header-dir build/headers --out build/handoff`. It runs each corner with a slicer clock-to-Q of 100 and 300 ps and 64 samples a stream. `make handoff-fast` runs ff_hot and ff_cold into build/handoff_fast, where the same-edge holds are tightest, and `make handoff HANDOFF_CORNERS="..."` runs any corners you list. Neither is part of CI. The bench reads each corner's model header from `--header-dir`, as written by `python3 characterization/headers.py --out DIR`. It fails if a header is missing.

The deck (benches/handoff.sp) contains the seven retimers chained as in the lane, the four deserializers and the divider, on transistors. The data clocks are complementary 800 MHz CMOS clocks through 50 Ω with 60 ps edges and about 150 fF on each side. The data streams are one PRBS7 split into d0 (even bits) and d1 (odd bits), and the edge streams another PRBS7 split into e0 and e1. Each stream leaves a 50 Ω source with 60 ps edges at the set clock-to-Q after its own sampling edge.

The bench assembles the 16-bit data and edge words from the four deserializers with the mapping above and compares every bit of every word with the serial bits at the designed latency. A swapped stream, a stream one period late or a one-bit slip all show as wrong words. It prints the worst setup and hold slack of each hand-off and `handoff_margin_ps`, the worst of all of them, and exits non-zero below 150 ps or on any wrong word. Each transient also prints a short hash of the three block files, so that you can tell which netlists a figure came from.

Every flop is judged on both sides of every capturing edge after reset. Setup slack comes from the last D crossing before the edge, and hold slack from the first D crossing after it. A hand-off with no D crossing on one side of all its clock edges fails rather than passing without a figure. A slack is the measured time between the D pin's last (or next) crossing of vdd/2 and the 50% crossing of the flop's own clock pin, less the flop's setup (or hold) time. The setup and hold times are found at the same corner by bisection of the data edge, to 2 ps, on each flop subcircuit of the three blocks and on the kit's dfxtp_1, which stands for the logic's flop at word_clk. Each flop is clocked through a clkbuf_4 with the load of a deserializer's clock spine. The divider's load flop is read after a copy of its load driver, because its dynamic qb dips on every rising clock edge. Setup is the latest data edge at which clock-to-Q grows by no more than 10%, and hold is the earliest edge after which Q stays within 10% of the supply of its old value. Each flop's window takes the larger setup and the larger hold of rising and falling D, and is set against every D edge whatever its direction.

## Results

The figures below come from the schematic netlists of the three blocks, after the input pull-downs were lengthened. They were run on 2026-12-22 with

```
make handoff
make handoff-fast
python3 benches/handoff.py --corners ss_cold --delays-ps 400 --reuse --header-dir build/headers --out build/handoff
python3 benches/handoff.py --corners ff_rc_high ss_cold_hv ff_hot_lv ss_rc_low --header-dir build/crossed/headers --out build/crossed/handoff
```

each corner as its own process, at the default 64 samples a stream, so that each case compares 6 data words and 6 edge words (192 bits). The 400 ps case covers the slicer's measured clock-to-Q (about 300 ps at tt and 350 ps at ss_cold) and reuses the flop windows of the ss_cold run. The crossed corners' headers come from `python3 characterization/headers.py --limits benches/crossed/crossed.toml --out build/crossed/headers`, as in `make crossed`. The bench printed the hashes retimer.sp 853431574c, deserializer.sp 21f9d46e80 and clock_divider.sp d789b14357 in every case. The deserializer.sp committed with these figures (40ae8445a1) differs only in one comment. Every word was right at the designed latency, and every case passed.

| Hand-off (setup / hold, ps) | ss_cold, 100 ps | ss_cold, 300 ps | ss_cold, 400 ps | ss_hot, 100 ps | ss_hot, 300 ps | tt, 100 ps | tt, 300 ps | ff_hot, 100 ps | ff_hot, 300 ps | ff_cold, 100 ps | ff_cold, 300 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slicer to retimer, d0 and d1 | 466 / 617 | 267 / 817 | 166 / 917 | 520 / 669 | 320 / 868 | 516 / 673 | 317 / 873 | 518 / 680 | 319 / 880 | 515 / 681 | 316 / 881 |
| slicer to retimer, e0 and e1 | 778 / 305 | 579 / 504 | 479 / 604 | 832 / 356 | 633 / 556 | 828 / 361 | 629 / 561 | 831 / 368 | 631 / 568 | 828 / 368 | 628 / 568 |
| retimer to retimer, d0 (outn to outn) | 808 / 275 | 807 / 275 | 808 / 275 | 827 / 329 | 826 / 330 | 937 / 252 | 938 / 252 | 979 / 209 | 980 / 210 | 1003 / 190 | 1003 / 190 |
| retimer to retimer, d1 and e0 (outp to outn) | 186 / 897 | 185 / 897 | 186 / 898 | 201 / 952 | 200 / 952 | 312 / 875 | 312 / 875 | 353 / 833 | 353 / 833 | 380 / 815 | 380 / 815 |
| retimer to shift register | 240 / 858 | 240 / 856 | 240 / 857 | 235 / 924 | 234 / 924 | 360 / 853 | 360 / 853 | 358 / 783 | 358 / 782 | 422 / 789 | 422 / 788 |
| shift register | 736 / 319 | 737 / 320 | 736 / 320 | 737 / 406 | 738 / 406 | 883 / 305 | 884 / 305 | 897 / 231 | 897 / 230 | 933 / 219 | 932 / 220 |
| shift register to word (load path) | 418 / 496 | 420 / 495 | 419 / 495 | 496 / 594 | 496 / 594 | 676 / 434 | 676 / 434 | 750 / 334 | 750 / 334 | 802 / 316 | 802 / 317 |
| word to logic at word_clk | 5153 / 4779 | 5153 / 4780 | 5153 / 4780 | 5141 / 4791 | 5140 / 4791 | 5111 / 4842 | 5111 / 4842 | 5093 / 4874 | 5093 / 4874 | 5084 / 4873 | 5084 / 4874 |
| divider ring | 678 / 319 | 679 / 320 | 679 / 319 | 705 / 410 | 706 / 410 | 838 / 301 | 838 / 301 | 869 / 227 | 869 / 227 | 926 / 215 | 926 / 217 |
| divider load register | 578 / 325 | 578 / 326 | 578 / 325 | 621 / 401 | 621 / 401 | 766 / 284 | 765 / 284 | 876 / 272 | 876 / 272 | 884 / 199 | 884 / 201 |
| handoff_margin_ps of the case | 185.8 | 185.1 | 166.4 | 200.6 | 200.1 | 251.8 | 251.9 | 209.4 | 209.5 | 189.7 | 189.6 |
| supply current, all twelve blocks (mA) | 1.540 | 1.540 | 1.541 | 1.642 | 1.643 | 1.690 | 1.691 | 1.900 | 1.900 | 1.747 | 1.745 |
| wrong data words / words read | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 |
| wrong edge words / words read | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 |

Each figure is the worst over the streams that have that hand-off. The tightest case is the slicer to the first retimer of d0 and d1 at ss_cold with 400 ps of clock-to-Q (166 ps of setup). At the default clock-to-Q the tightest are the half-period retimer hand-offs at ss_cold (185 ps of setup) and d0's same-edge retimer hand-off at ff_cold (190 ps of hold). The word to logic row assumes the logic captures with a dfxtp_1 at word_clk as it leaves the divider, so the skew of the logic's clock tree must be subtracted from it.

The crossed corners (fast or slow transistors with the other end of supply, temperature or passives) give the table below. The divider ring, which had 149.4 ps of hold at ff_rc_high before the change, keeps 245 ps.

| Hand-off (setup / hold, ps) | ff_rc_high, 100 ps | ff_rc_high, 300 ps | ss_cold_hv, 100 ps | ss_cold_hv, 300 ps | ff_hot_lv, 100 ps | ff_hot_lv, 300 ps | ss_rc_low, 100 ps | ss_rc_low, 300 ps |
|---|---|---|---|---|---|---|---|---|
| slicer to retimer, d0 and d1 | 524 / 688 | 324 / 888 | 493 / 645 | 294 / 845 | 527 / 686 | 328 / 886 | 505 / 651 | 305 / 851 |
| slicer to retimer, e0 and e1 | 837 / 375 | 637 / 575 | 806 / 333 | 606 / 532 | 840 / 373 | 640 / 573 | 817 / 339 | 618 / 538 |
| retimer to retimer, d0 (outn to outn) | 981 / 227 | 981 / 227 | 898 / 225 | 898 / 225 | 957 / 254 | 958 / 255 | 865 / 274 | 866 / 274 |
| retimer to retimer, d1 and e0 (outp to outn) | 358 / 853 | 358 / 853 | 273 / 848 | 272 / 847 | 331 / 878 | 332 / 877 | 240 / 896 | 240 / 896 |
| retimer to shift register | 389 / 812 | 389 / 812 | 321 / 818 | 320 / 818 | 337 / 823 | 337 / 823 | 291 / 875 | 291 / 875 |
| shift register | 880 / 250 | 884 / 251 | 860 / 277 | 860 / 277 | 848 / 273 | 851 / 273 | 814 / 345 | 815 / 345 |
| shift register to word (load path) | 747 / 360 | 747 / 360 | 623 / 415 | 623 / 414 | 678 / 395 | 679 / 395 | 566 / 504 | 566 / 504 |
| word to logic at word_clk | 5096 / 4860 | 5096 / 4860 | 5122 / 4830 | 5122 / 4830 | 5110 / 4854 | 5110 / 4854 | 5137 / 4812 | 5137 / 4813 |
| divider ring | 878 / 245 | 879 / 245 | 811 / 273 | 812 / 273 | 816 / 267 | 817 / 266 | 768 / 345 | 768 / 345 |
| divider load register | 841 / 244 | 841 / 244 | 742 / 284 | 742 / 281 | 804 / 298 | 804 / 298 | 674 / 335 | 674 / 334 |
| handoff_margin_ps of the case | 227.4 | 227.3 | 224.9 | 225.3 | 254.4 | 254.7 | 239.9 | 240.2 |
| supply current, all twelve blocks (mA) | 1.706 | 1.705 | 1.727 | 1.731 | 1.681 | 1.682 | 1.681 | 1.685 |
| wrong data words / words read | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 |
| wrong edge words / words read | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 | 0/6 |

The divider and the four deserializers were also run behind the data interpolator itself, with the lane's slicers and retimers, while its code climbed once round all 64 codes and back at ss_cold and ff_cold (`make quadrants`, design-review item DR10, schematic, 2026-12-22). The divider counted 8 clock edges in every word and all 129 words kept their place in the pattern at both corners. The interpolator's page has the figures.

The flop windows found at each corner (setup / hold, ps) were:

| Corner | retimer_flop | deserializer_flop | clock_divider_flop | clock_divider_load_flop | dfxtp_1 |
|---|---|---|---|---|---|
| ss_cold | 163 / -1 | 172 / -32 | 170 / -34 | 186 / 19 | 66 / -17 |
| ss_hot | 113 / -57 | 145 / -104 | 147 / -104 | 135 / -7 | 71 / -33 |
| tt | 94 / -37 | 101 / -77 | 101 / -79 | 112 / -3 | 55 / -19 |
| ff_hot | 79 / -32 | 125 / -39 | 127 / -39 | 71 / -26 | 38 / -19 |
| ff_cold | 78 / -28 | 84 / -57 | 84 / -57 | 91 / 0 | 39 / -14 |
| ff_rc_high | 75 / -41 | 97 / -62 | 97 / -62 | 90 / -10 | 42 / -17 |
| ss_cold_hv | 121 / -14 | 126 / -43 | 126 / -43 | 138 / 9 | 49 / -19 |
| ff_hot_lv | 78 / -46 | 130 / -53 | 132 / -53 | 85 / -21 | 45 / -19 |
| ss_rc_low | 119 / -30 | 126 / -74 | 126 / -74 | 141 / 6 | 59 / -28 |

Before the change the same bench gave 124.4 ps at ff_cold (divider ring hold) and 153.7 ps at ff_hot, on retimer.sp 5e0ab3e57a, deserializer.sp d7cea19957 and clock_divider.sp 20e0b78715. The change costs about 30 ps of setup on the half-period hand-offs at ss (216 to 185 ps at ss_cold), 14 ps on the slicer hand-off at 400 ps of clock-to-Q (180 to 166 ps) and about 3 % of supply current. In the 100 ps cases at ss_cold, ss_hot, ff_hot and ff_cold, load stays within 6 mV of vss while it is low.

With these blocks the lane at tt (`signoff sim signoff/rx.toml lane --corner tt -j 1 --out build/sim/lane_tt`, after `make layout`) compared 256 bits with no error, no edge-order error and an eye of 183 mV by 0.88 UI. These blocks are still schematics, and mismatch, the lane at the other corners and the slicer bench, whose load is the retimer, have not been run again with them.

## Schematic

| Cell | Contents | Transistors |
|---|---|---|
| retimer | two-inverter clock buffer and one TSPC flop (11 transistors) | 15 |
| deserializer | two-inverter clock buffer, select inverter, eight shift flops, eight transmission-gate muxes, eight word flops | 214 |
| clock_divider | two-inverter clock buffer, reset inverter, four TSPC flops with reset and an inverter in a Johnson ring, a load flop with the decode in its input stage, load and word_clk drivers | 77 |

Each block file also holds estimated wire capacitances (Cw_ capacitors) for the local clock, select and output nets.

## Run time

The three blocks hold 15, 214 and 77 transistors, against 28, 490 and 192 with kit standard cells. The hand-off deck (seven retimers, four deserializers and the divider) falls from 2,348 to 1,038 transistors, and the lane, with its twelve dummy retimers, from about 4,700 to about 3,230. At tt with 64 samples a stream, the hand-off transient took 6.0 minutes against 17.4 minutes for the standard-cell blocks, on a shared machine with a load of about ten runs, so the ratio is more reliable than the times.

In the runs of 2026-12-22, with two runs at a time on an otherwise quiet machine, each transient took 1.1 to 1.3 minutes and each corner's window sweep about 3 minutes, so a corner of `make handoff` takes about 6 minutes.
