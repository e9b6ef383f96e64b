* pair written for the finger tests, in the form of Magic's extraction with one line a finger
.subckt pair outp outn inp inn tail vss
X0 outn inp tail vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=5 l=0.15
X1 tail inp outn vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.75 ps=4 w=5 l=0.15
X2 outp inn tail vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=5 l=0.15
X3 outn inp tail vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=5 l=0.5
X4 line node line vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.4 as=2.447k ps=1k w=2.2 l=0.5
X5 line node line vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.4 as=0 ps=0 w=2.2 l=0.5
X7 tail inp outn vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.3 ps=2.2 w=3 l=0.15
X6 outp tail vss sky130_fd_pr__res_high_po_1p41 l=1.83
X8 vss inp sky130_fd_pr__diode_pw2nd_05v5 perim=2.64 area=0.4356
Cw0 outp outn 1.5e-15
Cw1 outp vss 2.25f
.ends pair
