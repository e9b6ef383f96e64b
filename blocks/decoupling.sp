* Supply decoupling

* scale sizes both banks together for the 0.8 and 1.2 runs of make decoupling (DR4), and is 1 in the design
.subckt decoupling vdd vss scale=1

* Plain bank
* nfet gate in inversion, 7.88 fF/um2 at vgs = vdd from the tt passives table, 440 x 100 um2 gives 347 pF
xcplain vss vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={440*scale}

* Damped bank
* gate fed from vdd through the damping resistor, channel and body on vss
* 1030 x 100 um2 gives 811 pF, which keeps 800 pF at ss_hot where the gate capacitance is lowest
xcdamped vss damp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={1030*scale}

* Damping resistor
* res_generic_po at 48.2 ohm/sq, 5/120 squares gives 2.0 ohm
xrdamp vdd damp sky130_fd_pr__res_generic_po w=120 l=5

.ends decoupling
