* hand-written test case: the equaliser's nchain-biased devices as an RC extraction names them
.subckt equalizer inp inn outp outn cal tap4 tap3 tap2 tap1 tap0 delay3 delay2 delay1 delay0 degen2 degen1 degen0 iref vdd vss
X0 xbias_repsp__a_1_2t3 nchain vss__label19xt1 vss__label19xt1 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X1 vss__label19xt2 nchain xbias_repsn vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X2 xchain_xd1_srcp nchain vss__label19xt3 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45
+ ps=10.29 w=10 l=0.5
X3 vss__label19xt4 nchain xchain_xd1_srcn__a_5_6t7 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X4 xchain_xd2_srcp nchain vss__label19xt5 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X5 xchain_xd2_srcn nchain vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=30 l=0.5
X6 xfront_dacsrc4 nchain vss__label19xt6 vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X7 xbias_cmref nchain vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X8 vdd__label18xt1 xchain_c1n vss sky130_fd_pr__res_high_po_1p41 l=1.83
X9 xchain_c1p sigp xchain_xd1_srcp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=5 l=0.15
R0 vss vss__label19xt1 0.1
.ends
