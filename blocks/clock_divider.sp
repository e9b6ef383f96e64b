* Clock divider, divide by 8

* Ring flop with asynchronous reset to q = 0
* The true single-phase flop of the retimer, with qb forced high and its pull-down opened while reset_n is low.
.subckt clock_divider_flop clk d reset_n q vdd vss
* input stage, 2 um pull-up as in the retimer flop
xp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L=1 moves the rising-d hold at ff_cold from 16 ps to -57 ps for the ring's same-edge hand-offs,
* whose whole period of setup takes the 50 ps it adds at ss_hot.
xn3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* evaluate stage
xp4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 y x n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output stage and reset
xp7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn8 qb clk n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn9 n3 y n4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn10 n4 reset_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp11 qb reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Static output inverter
* L=0.4 as in the retimer flop, so ring hand-offs keep 150 ps of hold at ss and tt.
xp12 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.4 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn13 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clock_divider_flop

* Load register with the state decode in its input stage
* x is low only when both inputs are high, and qb is the inverse of the captured decode.
.subckt clock_divider_load_flop clk a b qb vdd vss
* input stage, NAND of a and b, with the ring flops' 2 um pull-up
xp1a n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1b n1 b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L=0.5 in the stack moves the rising-d hold at ff_cold from 26 ps to 0 ps, so the ring's stage2 and stage1_n
* keep 150 ps of hold into this flop.
xn3a x a n0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3b n0 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* evaluate stage
xp4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 y x n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output stage
* The 0.75 um pull-down limits the dip of qb while y settles after a clock edge (1.5 um let late data disturb qb at ss_cold), and the large driver gate holds qb.
xp7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn8 qb clk n3 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xn9 n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.ends clock_divider_load_flop

.subckt clock_divider clk rst word_clk load vdd vss

* Local clock buffer
xclock_p1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclock_n1 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* drives five flops, 18 um of clocked gates
xclock_p2 clk_local clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclock_n2 clk_local clk_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reset to active low
xreset_p reset_n rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_n reset_n rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Johnson ring
* The states run 0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001 in stage0 to stage3, and stage3 is word_clk.
xfeedback_p stage3_n stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeedback_n stage3_n stage3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstage0 clk_local stage3_n reset_n stage0 vdd vss clock_divider_flop
xstage1 clk_local stage0 reset_n stage1 vdd vss clock_divider_flop
xstage2 clk_local stage1 reset_n stage2 vdd vss clock_divider_flop
xstage3 clk_local stage2 reset_n stage3 vdd vss clock_divider_flop

* Load decode, registered
* State 0011 is the only one with stage1 low and stage2 high, so load is high for the one period in state 0001.
* The deserializers capture on the edge that ends it, four periods before word_clk rises, so word_clk falls on that same edge.
* load_q_b is dynamic while clk is low, and the large driver gate holds it.
xstage1_p stage1_n stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstage1_n stage1_n stage1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload_register clk_local stage2 stage1_n load_q_b vdd vss clock_divider_load_flop

* Output drivers
* drives the 32 mux selects of the four deserializers, about 150 fF with the route
xload_p load load_q_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n load load_q_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* drives the 30 fF route to the logic's clock tree
xword_clk_p word_clk stage3_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xword_clk_n word_clk stage3_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads
* buffer link
Cw_clk_b clk_b vss 1f
* local clock stub to five flops
Cw_clk_local clk_local vss 5f
* reset line to four flops
Cw_reset_n reset_n vss 4f
* ring links
Cw_stage0 stage0 vss 1f
Cw_stage1 stage1 vss 2f
Cw_stage2 stage2 vss 2f
Cw_stage3 stage3 vss 1f
Cw_stage3_n stage3_n vss 2f
Cw_stage1_n stage1_n vss 1f
Cw_load_q_b load_q_b vss 1f
.ends clock_divider
