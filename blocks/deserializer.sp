* Deserializer, 1 to 8

* True single-phase clock flop, rising edge
* The retimer flop's devices except xn3, renamed so that both files can be loaded together.
.subckt deserializer_flop clk d q vdd vss
* input stage, follows d while clk is low
* 2 um pull-up takes the falling-d setup at ss_cold from 171 ps (1 um) to 148 ps
xp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L=1 moves the rising-d hold at ff_cold from 16 ps to -57 ps for the shift register's same-edge hand-offs.
* Setup grows to 172 ps at ss_cold and 145 ps at ss_hot, and even the half-period retimer hand-off
* keeps 234 ps of setup slack at ss_hot.
xn3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* evaluate stage, precharged while clk is low
xp4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 y x n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output stage
xp7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn8 qb clk n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn9 n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Static output inverter
* L=0.4 holds clock-to-Q near 300 ps at ss and 220 ps at tt, so a same-edge hand-off keeps 150 ps of hold, and the p:n ratio of 1.2:0.42 evens the rising and falling delays.
xp10 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.4 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn11 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends deserializer_flop

.subckt deserializer din clk load dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdd vss

* Local clock buffer
* first inverter sized for about 4 fF on the clock pin
xclock_p1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock_n1 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second inverter drives 16 flops (56 um of clocked gates, about 90 fF with the spine) with 60 to 80 ps edges at tt
xclock_p2 clk_local clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xclock_n2 clk_local clk_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Select inverter
* load drives the mux selects without a buffer, which keeps the one-period load path short, and this small inverter gives the other half of each gate pair.
xselect_p load_b load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_n load_b load vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Shift register
* Bits enter at shift7 and move toward shift0, so shift0 holds the oldest bit.
xshift7 clk_local din shift7 vdd vss deserializer_flop
xshift6 clk_local shift7 shift6 vdd vss deserializer_flop
xshift5 clk_local shift6 shift5 vdd vss deserializer_flop
xshift4 clk_local shift5 shift4 vdd vss deserializer_flop
xshift3 clk_local shift4 shift3 vdd vss deserializer_flop
xshift2 clk_local shift3 shift2 vdd vss deserializer_flop
xshift1 clk_local shift2 shift1 vdd vss deserializer_flop
xshift0 clk_local shift1 shift0 vdd vss deserializer_flop

* Parallel register select
* Transmission-gate mux, shift bit when load is high and the word bit itself otherwise.
* 0.5 um gates keep the select line near 30 fF for the divider's one-period load path.
xtake7_n next7 load shift7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtake7_p next7 load_b shift7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep7_n next7 load_b dout7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep7_p next7 load dout7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtake6_n next6 load shift6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtake6_p next6 load_b shift6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep6_n next6 load_b dout6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep6_p next6 load dout6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtake5_n next5 load shift5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtake5_p next5 load_b shift5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep5_n next5 load_b dout5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep5_p next5 load dout5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtake4_n next4 load shift4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtake4_p next4 load_b shift4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep4_n next4 load_b dout4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep4_p next4 load dout4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtake3_n next3 load shift3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtake3_p next3 load_b shift3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep3_n next3 load_b dout3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep3_p next3 load dout3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtake2_n next2 load shift2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtake2_p next2 load_b shift2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep2_n next2 load_b dout2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep2_p next2 load dout2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtake1_n next1 load shift1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtake1_p next1 load_b shift1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep1_n next1 load_b dout1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep1_p next1 load dout1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtake0_n next0 load shift0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtake0_p next0 load_b shift0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep0_n next0 load_b dout0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep0_p next0 load dout0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Parallel register
xword7 clk_local next7 dout7 vdd vss deserializer_flop
xword6 clk_local next6 dout6 vdd vss deserializer_flop
xword5 clk_local next5 dout5 vdd vss deserializer_flop
xword4 clk_local next4 dout4 vdd vss deserializer_flop
xword3 clk_local next3 dout3 vdd vss deserializer_flop
xword2 clk_local next2 dout2 vdd vss deserializer_flop
xword1 clk_local next1 dout1 vdd vss deserializer_flop
xword0 clk_local next0 dout0 vdd vss deserializer_flop

* Wire loads
* buffer link
Cw_clk_b clk_b vss 2f
* clock spine along 16 flops
Cw_clk_local clk_local vss 20f
* select lines along 8 muxes
Cw_load load vss 12f
Cw_load_b load_b vss 10f
* shift register links
Cw_shift7 shift7 vss 2f
Cw_shift6 shift6 vss 2f
Cw_shift5 shift5 vss 2f
Cw_shift4 shift4 vss 2f
Cw_shift3 shift3 vss 2f
Cw_shift2 shift2 vss 2f
Cw_shift1 shift1 vss 2f
Cw_shift0 shift0 vss 2f
* mux to flop
Cw_next7 next7 vss 1f
Cw_next6 next6 vss 1f
Cw_next5 next5 vss 1f
Cw_next4 next4 vss 1f
Cw_next3 next3 vss 1f
Cw_next2 next2 vss 1f
Cw_next1 next1 vss 1f
Cw_next0 next0 vss 1f
* word outputs, routed to the logic
Cw_dout7 dout7 vss 5f
Cw_dout6 dout6 vss 5f
Cw_dout5 dout5 vss 5f
Cw_dout4 dout4 vss 5f
Cw_dout3 dout3 vss 5f
Cw_dout2 dout2 vss 5f
Cw_dout1 dout1 vss 5f
Cw_dout0 dout0 vss 5f
.ends deserializer
