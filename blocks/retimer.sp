* Retimer flop

* True single-phase clock flop, rising edge
* Its inner nodes hold charge for up to half a period, which is safe because the data clock never stops.
.subckt retimer_flop clk d q vdd vss
* input stage, follows d while clk is low
* 2 um pull-up takes the falling-d setup at ss_cold from 171 ps (1 um) to 148 ps
xp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L=0.7 slows the pull-down of x, which moves the rising-d hold at ff_cold from 16 ps to -28 ps for
* 14 ps more falling-d setup at ss_cold, so d0's outn to outn hand-off keeps 150 ps of hold at ff.
xn3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.7 ad=0.145 as=0.145 pd=1.58 ps=1.58
* evaluate stage, precharged while clk is low
* 1 um discharges y ahead of the 0.5 um output stack, to keep the dip of qb small when a 0 is taken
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
.ends retimer_flop

.subckt retimer din clk dout vdd vss

* Local clock buffer
* small first inverter keeps the clock pin near 2 fF
xclock_p1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclock_n1 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* second inverter drives the 3.5 um of clocked gates in the flop with 60 ps edges
xclock_p2 clk_local clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock_n2 clk_local clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Flop
* The lane chains one or two retimers so that every hand-off has half a data-clock period or a full one,
* and the last one leaves on the falling data edge, half a period ahead of the deserializer.
xflop clk_local din dout vdd vss retimer_flop

* Wire loads
* buffer link
Cw_clk_b clk_b vss 1f
* local clock stub
Cw_clk_local clk_local vss 1f
* route to the next retimer or the deserializer beside it
Cw_dout dout vss 3f
.ends retimer
