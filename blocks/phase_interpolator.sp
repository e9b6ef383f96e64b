* CML phase interpolator

* Input clock buffer
.subckt pi_inbuf inp inn outp outn nbias vdd vss
* tail 500 uA, ten times the reference
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=50 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair switches fully on the 0.8 Vppd input, about 30 uA/um
xinp outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loads about 800 ohm, 0.4 V swing on each side
xrp vdd outp vss sky130_fd_pr__res_high_po_0p69 l=1.05
xrn vdd outn vss sky130_fd_pr__res_high_po_0p69 l=1.05
* shaping caps, about 200 fF, slow the edges to about 180 ps so the weighted sum crosses smoothly
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pi_inbuf

* Unit current cell, steered to the I or Q tail
.subckt pi_unit tail_i tail_q sel sel_b nbias vss
* 40 uA unit, four times the 10 uA reference finger, L=0.5 for output resistance
xcs cs nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum-length switches, fully on with a 1.8 V gate
xsq tail_q sel cs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi tail_i sel_b cs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pi_unit

* Double unit cell, two units steered together
.subckt pi_unit2 tail_i tail_q sel sel_b nbias vss
* 80 uA, two unit sources side by side
xcs cs nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the unit switch for the same drop at twice the current
xsq tail_q sel cs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsi tail_i sel_b cs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pi_unit2

* CML gain stage ahead of the CMOS converters
.subckt pi_gain inp inn outp outn nbias vdd vss
* tail 400 uA, forty reference fingers
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gain about 3 at mid-code swing
xinp outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Loads about 2 kohm, up to 0.8 V swing on each side. The larger swing keeps the converter's first inverter out of its slow, supply-sensitive region at ss_cold.
xrp vdd outp vss sky130_fd_pr__res_high_po_0p69 l=2.6
xrn vdd outn vss sky130_fd_pr__res_high_po_0p69 l=2.6
.ends pi_gain

* CML to CMOS, one side
.subckt pi_tocmos in out tap vdd vss
* coupling cap, about 40 fF
xcc in a sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* self-bias of the first inverter at its trip point, 0.6 ns with the coupling cap
xrf a y1 vss sky130_fd_pr__res_high_po_0p35 l=13
* Sized for gain at its trip point at ss, 1.71 V and -40 C. A standard pfet has little overdrive there, and its delay
* followed the supply (0.64 ps/mV at ss_cold), so a low-threshold pfet at its 0.35 um least length is used.
* The self-bias sets the duty cycle near the trip point over vdd, so the 12/8 um pair keeps that trip close to vdd/2.
xp1 y1 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 y1 a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* fanout about 2 from the first inverter
xp2 tap y1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 tap y1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output driver, under 80 ps edges into 250 fF
xp3 out tap vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn3 out tap vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cw_a a vss 2f
Cw_tap tap vss 3f
.ends pi_tocmos

* True single-phase clock flop, output inverted
* A dynamic flop is used because the kit flops cost 24 to 28 devices each and the lane simulates two interpolators. The clock never stops, so the nodes are refreshed every 1.25 ns.
.subckt pi_dffn clk d q_b vdd vss
xp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 y x n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp7 q_b y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn8 q_b clk n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn9 n3 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pi_dffn

* Register bit with both outputs for a steering pair
* Both outputs are buffered because the dynamic node floats while the clock is low and would pick up the tail swing through the switch gates.
.subckt pi_dff clk d q q_b vdd vss
xff clk d held vdd vss pi_dffn
xpo q held vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno q held vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pi_dff

.subckt phase_interpolator cki_p cki_n ckq_p ckq_n code5 code4 code3 code2 code1 code0 band1 band0 outp outn iref vdd vss

* Bias, five 10 uA fingers from the 50 uA reference
xbias iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MOS decoupling of the bias line, about 170 fF
xbcap vss iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* bias line to every mirror
Cw_iref iref vss 20f

* Input buffers
xbufi cki_p cki_n bi_p bi_n iref vdd vss pi_inbuf
xbufq ckq_p ckq_n bq_p bq_n iref vdd vss pi_inbuf
Cw_bi_p bi_p vss 8f
Cw_bi_n bi_n vss 8f
Cw_bq_p bq_p vss 8f
Cw_bq_n bq_n vss 8f

* Interpolator pairs, I and Q in both signs
* W=5 balances tanh shaping against the RC edges: narrower pairs give large steps at the quadrant ends at ss, wider ones large mid-quadrant steps at ff
xipa sumn bi_p src_ip vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xipb sump bi_n src_ip vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xina sump bi_p src_in vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinb sumn bi_n src_in vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xqpa sumn bq_p src_qp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xqpb sump bq_n src_qp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xqna sump bq_p src_qn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xqnb sumn bq_n src_qn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Quadrant sign switches, 8 um for under 100 mV drop at the full 640 uA
xsip src_ip pos_i tail_i vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsin src_in neg_i tail_i vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsqp src_qp pos_q tail_q vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsqn src_qn neg_q tail_q vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Keep-alive bleeds, one reference finger under each pair. Both signs of a side get the same bleed, so it cancels
* in the sum, and a pair with no weight keeps its source near its working point. Without them the first unit after
* an empty side was still 1.8 ps from its phase 1.7 ns after the switch.
xbip src_ip iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbin src_in iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbqp src_qp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbqn src_qn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long tail nets across the nine cells
Cw_tail_i tail_i vss 15f
Cw_tail_q tail_q vss 15f

* Unit cells, one single and seven double
* The Q-side count is k + odd, with k the 4-bit binary value of the low Gray bits. Pairing the upper units halves the
* register and decode, and the odd count still moves one unit a code.
xu tail_i tail_q lsb lsb_b iref vss pi_unit
xw0 tail_i tail_q w0 w0_b iref vss pi_unit2
xw1 tail_i tail_q w1 w1_b iref vss pi_unit2
xw2 tail_i tail_q w2 w2_b iref vss pi_unit2
xw3 tail_i tail_q w3 w3_b iref vss pi_unit2
xw4 tail_i tail_q w4 w4_b iref vss pi_unit2
xw5 tail_i tail_q w5 w5_b iref vss pi_unit2
xw6 tail_i tail_q w6 w6_b iref vss pi_unit2
* the odd quadrants add this cell to the Q side
xuo tail_i tail_q odd odd_b iref vss pi_unit

* Summing loads, about 700 ohm for 0.45 V a side at the full 640 uA
xrsp vdd sump vss sky130_fd_pr__res_high_po_0p69 l=0.9
xrsn vdd sumn vss sky130_fd_pr__res_high_po_0p69 l=0.9
Cw_sump sump vss 10f
Cw_sumn sumn vss 10f

* Band trim capacitors
* An inverted channel gives the full gate capacitance when the drive is low, and the channel is cut off when it is high.
xbinv0 band0 vss vss vdd vdd band0_b sky130_fd_sc_hd__inv_1
xbinv1 band1 vss vss vdd vdd band1_b sky130_fd_sc_hd__inv_1
* 25 um2 a unit, about 210 fF when on; band1 switches two units
xcb0p band0_b sump band0_b vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb0n band0_b sumn band0_b vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb1p band1_b sump band1_b vss sky130_fd_pr__nfet_01v8 w=5 l=5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb1n band1_b sumn band1_b vss sky130_fd_pr__nfet_01v8 w=5 l=5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CML to CMOS
xgain sump sumn gain_p gain_n iref vdd vss pi_gain
Cw_gain_p gain_p vss 5f
Cw_gain_n gain_n vss 5f
xcvp gain_n outp tap_p vdd vss pi_tocmos
xcvn gain_p outn tap_n vdd vss pi_tocmos
Cw_outp outp vss 5f
Cw_outn outn vss 5f

* Register clock, rising with outn
* The dynamic flops race through on a slow clock edge, so the 17-flop clock net gets its own two-stage driver.
xpk1 clk_mid tap_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk1 clk_mid tap_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpk2 clk_reg clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk2 clk_reg clk_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matching load on the other side
xpkd clk_dummy tap_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnkd clk_dummy tap_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clock net across 17 flops
Cw_clk_reg clk_reg vss 17f

* Synchronise the Gray code, one inverting flop a bit
* A single stage is enough because the code changes one bit at a time and the register below gives the
* decode a whole period, which is also the time a late flop has to resolve. The outputs are inverted Gray.
xs5 clk_reg code5 a5 vdd vss pi_dffn
xs4 clk_reg code4 a4 vdd vss pi_dffn
xs3 clk_reg code3 a3 vdd vss pi_dffn
xs2 clk_reg code2 a2 vdd vss pi_dffn
xs1 clk_reg code1 a1 vdd vss pi_dffn
xs0 clk_reg code0 a0 vdd vss pi_dffn

* Decode the low Gray bits to binary
* The reflected Gray code runs its low four bits backwards in odd quadrants, so their binary value is already the Q-side count less the odd cell.
* Pairs of inverted bits give a plain XOR, single ones an XNOR.
xg3 a3 vss vss vdd vdd g3 sky130_fd_sc_hd__inv_1
xk2 a3 a2 vss vss vdd vdd k2 sky130_fd_sc_hd__xor2_1
xk1 k2 a1 vss vss vdd vdd k1 sky130_fd_sc_hd__xnor2_1
xk0 k1 a0 vss vss vdd vdd k0 sky130_fd_sc_hd__xnor2_1
xodd a5 a4 vss vss vdd vdd odd_d sky130_fd_sc_hd__xor2_1

* Decode k3 k2 k1 to a 7-wire thermometer for the double cells, w(j) = (k >> 1) > j
xd0 g3 k2 k1 vss vss vdd vdd d0 sky130_fd_sc_hd__or3_1
xd1 g3 k2 vss vss vdd vdd d1 sky130_fd_sc_hd__or2_1
xd2 k2 k1 g3 vss vss vdd vdd d2 sky130_fd_sc_hd__a21o_1
xd4 k2 k1 g3 vss vss vdd vdd d4 sky130_fd_sc_hd__o21a_1
xd5 g3 k2 vss vss vdd vdd d5 sky130_fd_sc_hd__and2_1
xd6 g3 k2 k1 vss vss vdd vdd d6 sky130_fd_sc_hd__and3_1

* Register the weights and signs on clk_reg
xrl clk_reg k0 lsb lsb_b vdd vss pi_dff
xr0 clk_reg d0 w0 w0_b vdd vss pi_dff
xr1 clk_reg d1 w1 w1_b vdd vss pi_dff
xr2 clk_reg d2 w2 w2_b vdd vss pi_dff
xr3 clk_reg g3 w3 w3_b vdd vss pi_dff
xr4 clk_reg d4 w4 w4_b vdd vss pi_dff
xr5 clk_reg d5 w5 w5_b vdd vss pi_dff
xr6 clk_reg d6 w6 w6_b vdd vss pi_dff
xro clk_reg odd_d odd odd_b vdd vss pi_dff
* Gray bit 4 marks the negative I half, bit 5 the negative Q half, so the inverted bits drive the positive side
xri clk_reg a4 pos_i neg_i vdd vss pi_dff
xrq clk_reg a5 pos_q neg_q vdd vss pi_dff

.ends phase_interpolator
