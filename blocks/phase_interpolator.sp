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

* CML gain stage ahead of the CMOS converters
.subckt pi_gain inp inn outp outn nbias vdd vss
* tail 400 uA, forty reference fingers
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gain about 3 at mid-code swing
xinp outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loads about 1.5 kohm, 0.6 V swing on each side
xrp vdd outp vss sky130_fd_pr__res_high_po_0p69 l=2
xrn vdd outn vss sky130_fd_pr__res_high_po_0p69 l=2
.ends pi_gain

* CML to CMOS, one side
.subckt pi_tocmos in out tap vdd vss
* coupling cap, about 40 fF
xcc in a sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* self-bias of the first inverter at its trip point, 0.6 ns with the coupling cap
xrf a y1 vss sky130_fd_pr__res_high_po_0p35 l=13
* Sized for gain at its trip point at ss, 1.71 V and -40 C. A slow edge here turns the vdd/2 shift of the next threshold into supply sensitivity.
xp1 y1 a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 y1 a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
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
* long tail nets across the 16 cells
Cw_tail_i tail_i vss 15f
Cw_tail_q tail_q vss 15f

* Unit cells
xu0 tail_i tail_q t0 t0_b iref vss pi_unit
xu1 tail_i tail_q t1 t1_b iref vss pi_unit
xu2 tail_i tail_q t2 t2_b iref vss pi_unit
xu3 tail_i tail_q t3 t3_b iref vss pi_unit
xu4 tail_i tail_q t4 t4_b iref vss pi_unit
xu5 tail_i tail_q t5 t5_b iref vss pi_unit
xu6 tail_i tail_q t6 t6_b iref vss pi_unit
xu7 tail_i tail_q t7 t7_b iref vss pi_unit
xu8 tail_i tail_q t8 t8_b iref vss pi_unit
xu9 tail_i tail_q t9 t9_b iref vss pi_unit
xu10 tail_i tail_q t10 t10_b iref vss pi_unit
xu11 tail_i tail_q t11 t11_b iref vss pi_unit
xu12 tail_i tail_q t12 t12_b iref vss pi_unit
xu13 tail_i tail_q t13 t13_b iref vss pi_unit
xu14 tail_i tail_q t14 t14_b iref vss pi_unit
* the odd quadrants add this cell to the Q side
xu15 tail_i tail_q odd odd_b iref vss pi_unit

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
* The dynamic flops race through on a slow clock edge, so the 30-flop clock net gets its own two-stage driver.
xpk1 clk_mid tap_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk1 clk_mid tap_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpk2 clk_reg clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnk2 clk_reg clk_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matching load on the other side
xpkd clk_dummy tap_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnkd clk_dummy tap_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clock net across 30 flops
Cw_clk_reg clk_reg vss 30f

* Synchronise the Gray code, two inverting flops a bit
xs1_5 clk_reg code5 s1_5 vdd vss pi_dffn
xs1_4 clk_reg code4 s1_4 vdd vss pi_dffn
xs1_3 clk_reg code3 s1_3 vdd vss pi_dffn
xs1_2 clk_reg code2 s1_2 vdd vss pi_dffn
xs1_1 clk_reg code1 s1_1 vdd vss pi_dffn
xs1_0 clk_reg code0 s1_0 vdd vss pi_dffn
xs2_5 clk_reg s1_5 g5 vdd vss pi_dffn
xs2_4 clk_reg s1_4 g4 vdd vss pi_dffn
xs2_3 clk_reg s1_3 g3 vdd vss pi_dffn
xs2_2 clk_reg s1_2 g2 vdd vss pi_dffn
xs2_1 clk_reg s1_1 g1 vdd vss pi_dffn
xs2_0 clk_reg s1_0 g0 vdd vss pi_dffn

* Decode the low Gray bits to binary
* The reflected Gray code runs its low four bits backwards in odd quadrants, so their binary value is already the Q-side count less the odd cell.
xk2 g3 g2 vss vss vdd vdd k2 sky130_fd_sc_hd__xor2_1
xk1 k2 g1 vss vss vdd vdd k1 sky130_fd_sc_hd__xor2_1
xk0 k1 g0 vss vss vdd vdd k0 sky130_fd_sc_hd__xor2_1
xodd g5 g4 vss vss vdd vdd odd_d sky130_fd_sc_hd__xor2_1

* Decode to a 15-wire thermometer, t(4h+l) = hi(h) | hi(h-1) & lo(l)
xlo0 k1 k0 vss vss vdd vdd lo0 sky130_fd_sc_hd__or2_1
xlo2 k1 k0 vss vss vdd vdd lo2 sky130_fd_sc_hd__and2_1
xhi0 g3 k2 vss vss vdd vdd hi0 sky130_fd_sc_hd__or2_1
xhi2 g3 k2 vss vss vdd vdd hi2 sky130_fd_sc_hd__and2_1
xd0 hi0 lo0 vss vss vdd vdd d0 sky130_fd_sc_hd__or2_1
xd1 hi0 k1 vss vss vdd vdd d1 sky130_fd_sc_hd__or2_1
xd2 hi0 lo2 vss vss vdd vdd d2 sky130_fd_sc_hd__or2_1
xd4 hi0 lo0 g3 vss vss vdd vdd d4 sky130_fd_sc_hd__a21o_1
xd5 hi0 k1 g3 vss vss vdd vdd d5 sky130_fd_sc_hd__a21o_1
xd6 hi0 lo2 g3 vss vss vdd vdd d6 sky130_fd_sc_hd__a21o_1
xd8 g3 lo0 hi2 vss vss vdd vdd d8 sky130_fd_sc_hd__a21o_1
xd9 g3 k1 hi2 vss vss vdd vdd d9 sky130_fd_sc_hd__a21o_1
xd10 g3 lo2 hi2 vss vss vdd vdd d10 sky130_fd_sc_hd__a21o_1
xd12 hi2 lo0 vss vss vdd vdd d12 sky130_fd_sc_hd__and2_1
xd13 hi2 k1 vss vss vdd vdd d13 sky130_fd_sc_hd__and2_1
xd14 hi2 lo2 vss vss vdd vdd d14 sky130_fd_sc_hd__and2_1

* Register the weights and signs on clk_reg
xr0 clk_reg d0 t0 t0_b vdd vss pi_dff
xr1 clk_reg d1 t1 t1_b vdd vss pi_dff
xr2 clk_reg d2 t2 t2_b vdd vss pi_dff
xr3 clk_reg hi0 t3 t3_b vdd vss pi_dff
xr4 clk_reg d4 t4 t4_b vdd vss pi_dff
xr5 clk_reg d5 t5 t5_b vdd vss pi_dff
xr6 clk_reg d6 t6 t6_b vdd vss pi_dff
xr7 clk_reg g3 t7 t7_b vdd vss pi_dff
xr8 clk_reg d8 t8 t8_b vdd vss pi_dff
xr9 clk_reg d9 t9 t9_b vdd vss pi_dff
xr10 clk_reg d10 t10 t10_b vdd vss pi_dff
xr11 clk_reg hi2 t11 t11_b vdd vss pi_dff
xr12 clk_reg d12 t12 t12_b vdd vss pi_dff
xr13 clk_reg d13 t13 t13_b vdd vss pi_dff
xr14 clk_reg d14 t14 t14_b vdd vss pi_dff
xr15 clk_reg odd_d odd odd_b vdd vss pi_dff
* Gray bit 4 marks the negative I half, bit 5 the negative Q half
xri clk_reg g4 neg_i pos_i vdd vss pi_dff
xrq clk_reg g5 neg_q pos_q vdd vss pi_dff

.ends phase_interpolator
