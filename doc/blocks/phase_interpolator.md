# Phase interpolator

The phase interpolator makes the lane's sampling clocks. It takes the 800 MHz quadrature clocks from the bench, mixes them in a current-mode (CML) interpolator with 16 unit cells per quadrant, and delivers a complementary rail-to-rail CMOS clock pair. A 6-bit Gray code selects one of 64 phases per 1.25 ns period, so the mean step is 19.5 ps. The lane uses two of these cells: one for the data slicers and one, 16 codes later, for the edge slicers.

## Ports

| Port | Direction | Description |
|---|---|---|
| cki_p, cki_n | input | I clock, 800 MHz, 0.4 Vpp a side around 1.3 V |
| ckq_p, ckq_n | input | Q clock, a quarter period after I |
| code5 .. code0 | input | Gray-coded phase, static CMOS levels |
| band1, band0 | input | Static band trim of the summing node, per process |
| outp, outn | output | Complementary CMOS clocks, rail to rail |
| iref | input | 50 uA bias current into the pin |
| vdd, vss | supply | 1.8 V ±5% |

outp rises a fixed delay after the I clock's rising crossing at code 0, and each code step moves it later by one 64th of the period. outn is the complement of outp and drives the odd-bit slicer. Each output is sized for 250 fF; the lane loads it with about 150 fF.

## Phase code

The code is a reflected Gray code, so every step of one code changes exactly one bit, including the step from 63 back to 0. You must move the code one step at a time. The code is synchronised by two flops on the interpolator's own clock, decoded to 16 unary weights and two quadrant signs, and registered on the rising edge of outn, which is away from the rising outp edge that samples the even bits. A new code therefore reaches the current switches three clock periods after it is applied.

| Codes | Phase moves from | to | Gray bit 5 | Gray bit 4 |
|---|---|---|---|---|
| 0 to 15 | +I | +Q | 0 | 0 |
| 16 to 31 | +Q | -I | 0 | 1 |
| 32 to 47 | -I | -Q | 1 | 1 |
| 48 to 63 | -Q | +I | 1 | 0 |

Gray bit 4 selects the negative I pair and Gray bit 5 the negative Q pair. The low four Gray bits, decoded as a plain binary number, count the unit cells on the Q side, because the reflected code runs them backwards in the odd quadrants. One extra cell joins the Q side in the odd quadrants.

## Band trim

The band code switches MOS capacitance onto both summing nodes (band0 one unit, band1 two units, about 210 fF a unit when switched on). A larger code slows the summing node, which straightens the phase steps when the devices are fast. The code is chosen per process at 27 °C and kept unchanged at hot and cold.

| Process | band1 | band0 | Summing-node capacitance added |
|---|---|---|---|
| ss | 0 | 0 | none |
| tt | 1 | 0 | about 420 fF a side |
| ff | 1 | 1 | about 630 fF a side |

The interpolator testbench takes the band code from the corner's supply, which is 1.71 V for ss, 1.8 V for tt and 1.89 V for ff in the lane's corner table.

## Schematic

```
 cki --[CML buffer, RC-shaped]--+--> +I pair --+              +-- sump --[CML gain]--+--[AC-coupled inverter x3]--> outn
                                +--> -I pair --+-- 700 ohm ---+                      |
 ckq --[CML buffer, RC-shaped]--+--> +Q pair --+   loads,     +-- sumn --------------+--[AC-coupled inverter x3]--> outp
                                +--> -Q pair --+   band caps                                         |
                                     |                                                               +-> register clock
                          sign switches (Gray bits 4, 5)
                                     |
                     tail_i / tail_q <- 16 unit cells of 40 uA, each steered to I or Q

 code[5:0] --> 2 flops --> Gray to thermometer --> register on outn --> unit-cell and sign switches
```

The input buffers slow the bench clock edges to about 180 ps with MIM capacitors, so that the weighted sum of I and Q crosses zero at a phase close to linear in the weight. The pairs are sized so that their tanh shaping cancels most of the bow left by the RC edges. A CML gain stage follows the summing nodes and drives two AC-coupled CMOS chains, each with a self-biased first inverter, so the output duty cycle stays near 50% without a DC level shift.

The flops are true single-phase clock flops written in the block, because the kit's static flops cost 24 to 28 devices each and the lane simulates two interpolators. They are refreshed every clock period and need a sharp clock, which a two-stage driver from the outp chain provides. The combinational decode uses kit standard cells.

## Figures

Run the testbench the way CI does, from the project root, with a configuration that lists the cell and the bench (post script `python3 benches/interpolator_post.py`):

```
signoff sim CONFIG interpolator --corner tt
```

The testbench steps the Gray code through all 64 codes and back to 0 in one transient, 5 clock periods a code, and takes the last rising outp edge of each window. It then reruns codes 0 to 8 at 20 mV above and below the supply. The post script prints the figures below and writes the phase table (outp rising edge after the I clock's rising crossing, per code) to interpolator_phase_table.csv in the run folder.

| Figure | Limit | tt | ff_cold |
|---|---|---|---|
| monotonic | 1 | 1 | 1 |
| step_min_ps | at least 8 | 15.5 | 12.0 |
| step_max_ps | at most 32 | 24.3 | 29.1 |
| supply_ps_per_mv | at most 0.5 | 0.34 | 0.24 |
| current_ma | | 3.73 | 4.18 |
| outp_rise_ps, 20 to 80%, 150 fF | | 58.3 | 58.4 |
| outp_fall_ps, 20 to 80%, 150 fF | | 48.5 | 51.3 |
| outp_duty_pct | | 48.9 | 47.1 |

Every figure above is from the schematic with estimated wire loads.

## Corners

The other corners were checked with static codes over quadrant 0 (codes 0 to 16, the code registers replaced by fixed levels), which is a quick check and not the testbench. Supply sensitivity there is taken at code 8 with the supply 20 mV above and below nominal.

| Corner | Band code | Steps | Summing swing at code 8 | Supply sensitivity |
|---|---|---|---|---|
| ss_hot | 0 | 17.0 to 21.8 ps | 1.0 Vppd | 0.34 ps/mV |
| ss_cold | 0 | 15.0 to 25.3 ps | 1.0 Vppd | |
| ff_hot | 3 | 15.8 to 23.5 ps | 0.45 Vppd | |

Note that ff_cold is the corner closest to the step limit, because fast devices square up the pair currents even with the largest band code.

## Limitations

The testbench costs about 9 minutes of CPU time a corner, over the two-minute budget, because the transistor-level logic needs about 30,000 time points for 65 code windows. The supply sensitivity is measured at codes 0 to 8 only, which include the mid-quadrant code with the smallest summing-node swing. The block draws 3.7 mA at tt, over the 3 mA planned, mostly in the CML gain stage and the self-biased first inverters.
