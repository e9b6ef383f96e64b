* Host channel model

* One side of the board route, 25 ps of line per section.
* The skin branches put corners a factor 4 apart with weights a factor 2 apart, so the series R
* rises as sqrt(f) from about 40 MHz up. The dielectric branches put corners a factor 4 apart
* with conductances a factor 4 apart, so the shunt G rises in proportion to f. rskin and gdiel
* were fitted for -14.0 dB SDD21 at 800 MHz with the pads.
.subckt channel_section in out
.param rdc=0.25 lsec=1.25n csec=0.5p rskin=0.336 gdiel=22.4u fcorner=10meg
.param lskin={rskin/(6.283185*fcorner)}
.param cdiel={gdiel/(6.283185*fcorner)}

* series conductor loss
Rdc in s0 {rdc}
Lsec s0 s1 {lsec}
Rs1 s1 s2 {rskin}
Ls1 s1 s2 {lskin}
Rs2 s2 s3 {rskin*2}
Ls2 s2 s3 {lskin/2}
Rs3 s3 s4 {rskin*4}
Ls3 s3 s4 {lskin/4}
Rs4 s4 s5 {rskin*8}
Ls4 s4 s5 {lskin/8}
Rs5 s5 s6 {rskin*16}
Ls5 s5 s6 {lskin/16}
Rs6 s6 out {rskin*32}
Ls6 s6 out {lskin/32}

* shunt capacitance and dielectric loss
Csec out 0 {csec}
Rd1 out d1 {1/gdiel}
Cd1 d1 0 {cdiel}
Rd2 out d2 {1/(gdiel*4)}
Cd2 d2 0 {cdiel}
Rd3 out d3 {1/(gdiel*16)}
Cd3 d3 0 {cdiel}
Rd4 out d4 {1/(gdiel*64)}
Cd4 d4 0 {cdiel}
Rd5 out d5 {1/(gdiel*256)}
Cd5 d5 0 {cdiel}
Rd6 out d6 {1/(gdiel*1024)}
Cd6 d6 0 {cdiel}
.ends channel_section

* Lossy part of one side, 16 sections (0.4 ns)
.subckt channel_ladder in out
X1 in n1 channel_section
X2 n1 n2 channel_section
X3 n2 n3 channel_section
X4 n3 n4 channel_section
X5 n4 n5 channel_section
X6 n5 n6 channel_section
X7 n6 n7 channel_section
X8 n7 n8 channel_section
X9 n8 n9 channel_section
X10 n9 n10 channel_section
X11 n10 n11 channel_section
X12 n11 n12 channel_section
X13 n12 n13 channel_section
X14 n13 n14 channel_section
X15 n14 n15 channel_section
X16 n15 out channel_section
.ends channel_ladder

.subckt channel txp txn rxp rxn

* transmit pads and ESD
Cpad_txp txp 0 200f
Cpad_txn txn 0 200f

* loss ladders
Xladder_p txp lp channel_ladder
Xladder_n txn ln channel_ladder

* Keep the bulk delay in lossless lines. rel=10 relaxes the breakpoints that a line
* sets when the slope at its input changes.
Tbulk_p lp 0 dp 0 z0=50 td=0.6n rel=10
Tbulk_n ln 0 dn 0 z0=50 td=0.6n rel=10

* AC coupling on the module side
Cac_p dp rxp 100n
Cac_n dn rxn 100n

* receive pads and ESD
Cpad_rxp rxp 0 200f
Cpad_rxn rxn 0 200f
.ends channel
