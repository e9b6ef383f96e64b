* Receive termination

.subckt rx_termination inp inn vdd vss

* 50 ohm legs, four 200 ohm units each
* res_high_po_5p73: 72.8 ohm at zero length plus 324.6 ohm/sq from the tt passives table, so l = 2.25 gives 200 ohm with the heads counted
xrp0 inp tap vss sky130_fd_pr__res_high_po_5p73 l=2.25
xrp1 inp tap vss sky130_fd_pr__res_high_po_5p73 l=2.25
xrp2 inp tap vss sky130_fd_pr__res_high_po_5p73 l=2.25
xrp3 inp tap vss sky130_fd_pr__res_high_po_5p73 l=2.25
xrn0 inn tap vss sky130_fd_pr__res_high_po_5p73 l=2.25
xrn1 inn tap vss sky130_fd_pr__res_high_po_5p73 l=2.25
xrn2 inn tap vss sky130_fd_pr__res_high_po_5p73 l=2.25
xrn3 inn tap vss sky130_fd_pr__res_high_po_5p73 l=2.25

* Centre tap divider
* 18 kohm in all for 0.1 mA, split 0.31 over 0.69 to put the tap at 0.69*vdd
* res_high_po_0p69: 525.7 ohm at zero length plus 471 ohm/um from the tt passives table
xrtop vdd tap vss sky130_fd_pr__res_high_po_0p69 l=10.73
xrbottom tap vss vss sky130_fd_pr__res_high_po_0p69 l=25.25

* Centre tap decoupling
* 2 x 2.47 pF MIM at 2.02 fF/um2 puts the divider pole (3.85 kohm) near 8 MHz and holds the tap under 40 ohm at 800 MHz
xctap0 tap vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xctap1 tap vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* Wire loads
* pad to termination, short wide strap
Cw_inp inp vss 5f
Cw_inn inn vss 5f
* centre tap strap across the resistor array
Cw_tap tap vss 3f

.ends rx_termination
