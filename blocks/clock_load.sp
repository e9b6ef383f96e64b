* Edge clock dummy load
.subckt clock_load clk clkb vdd vss

* Gate capacitance equal to the data clock's pins beyond its slicer
* clk stands for seven clock-buffer inputs (two retimers, four deserializers, the divider),
* clkb for five (five retimers). An nfet and a pfet each, like the inverters they copy.
* 7 x 2.5 fF, half in each device at about 8 fF/um2 of gate
xnclk vss clk vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=1.05 ad=0.3 as=0.3 pd=2.7 ps=2.7
xpclk vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=1.05 ad=0.3 as=0.3 pd=2.7 ps=2.7
* 5 x 2.5 fF
xnclkb vss clkb vss vss sky130_fd_pr__nfet_01v8 w=0.89 l=0.89 ad=0.26 as=0.26 pd=2.36 ps=2.36
xpclkb vdd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.89 l=0.89 ad=0.26 as=0.26 pd=2.36 ps=2.36

* Wire loads
* the data clock's spine runs past the deserializers, 20 fF more than the edge clock's
Cw_clk clk vss 20f
.ends clock_load
