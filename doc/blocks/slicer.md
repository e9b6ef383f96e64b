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

## Testbench

`benches/slicer.sp` searches the trim inside the run and prints the offset left after trim. It drives the inputs through 300 Ω per side from a 1.4 V common mode, and the clock through 50 Ω with 50 ps edges.

1. Six clock periods with a ±60 mV input give the clock-to-Q figure.
2. With zero input the trim pins count through +0 to +63 and then -0 to -63, one code a clock period. Exactly one of the two halves contains a flip of the decision, and the flip gives the two codes on either side of zero offset.
3. A second analysis holds each of those two codes while the input ramps over ±6 mV in 48 periods (0.25 mV a period), then holds code 0 while the input ramps over a window around the expected untrimmed offset.
4. The threshold of each segment is the input midway between the last low and the first high decision. The code whose threshold is nearer zero is kept.

| Figure | Meaning |
|---|---|
| offset_mv | Threshold at the kept code, in mV |
| offset_untrimmed_mv | Threshold at code 0, in mV, resolution about 1.5% of the window |
| trim_step_mv | Mean step between code 0 and the kept code, in mV |
| trim_code | Kept signed code |
| clk_to_q_ps | Worst clock-to-Q of the four output edges, in ps |

The measures `flip_up` and `flip_down` look for the flip in each half of the scan, and one of them always finds nothing, so the bench lists both in its `may_fail`. If neither half flips, the offset is outside the trim range and the bench prints no offset, which fails the row.

The ramps approach the threshold from below after a run of low decisions, so the figure includes the latch memory in that direction (about 1 mV at typical).

## Mismatch

At tt over the 20-sample mismatch run, the untrimmed offset spans -33 to +30 mV (15.9 mV rms). After the trim search the offset spans -1.5 to +1.0 mV, and the mean step spans 2.51 to 2.81 mV. The other corners have not yet been run with mismatch.

## Limits

The clock-to-Q target of 250 ps at ss_cold is not met (349 ps). The varactor overlap on the integration nodes and the two gate delays of the SR latch are the main terms.
