* One-tap feed-forward equalizer

* Code line inverter
.subckt eq_inverter in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends eq_inverter

* Input transmission gate, on when en is high
.subckt eq_switch a b en enb vdd vss
* low-threshold devices, because at ss_cold a standard pair barely conducts at the 1.19 V input common mode
xmp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=4 mult=4 ad=0.58 as=0.87 pd=4.29 ps=6.435
xmn a en b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=2 mult=2 ad=0.495 as=0.93 pd=3.33 ps=6.62
.ends eq_switch

* Delay trim bank on one chain node
.subckt eq_trim node line3 line2 line1 line0 vss
* nfet varactors, inverted when their line is low and depleted when it is high
* 1.1 um x 0.5 um unit moves the node by about 3 fF, 16 codes span 0.72 to 1.33 UI at tt
xc0 line0 node line0 vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.5 m=1 mult=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xc1 line1 node line1 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.5 m=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xc2 line2 node line2 vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.5 m=1 mult=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
xc3 line3 node line3 vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.5 m=2 mult=2 ad=0.638 as=1.276 pd=4.69 ps=9.38
.ends eq_trim

* Delay cell, unity gain
.subckt eq_delay_cell inp inn outp outn nbias line3 line2 line1 line0 vdd vss
* 700 ohm load gives about 60 ps a cell at delay code 7
xrp vdd outp vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrn vdd outn vss sky130_fd_pr__res_high_po_1p41 l=1.83
* dummy loads at both ends of the drawn load array, both heads on vdd
xrd1 vdd vdd vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrd2 vdd vdd vss sky130_fd_pr__res_high_po_1p41 l=1.83
* same width per unit of tail current as the replica, so the lock holds their gm equal
xm1 outn inp srcp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 mult=4 ad=0.825 as=1.1875 pd=5.33 ps=7.975
xm2 outp inn srcn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 mult=4 ad=0.825 as=1.1875 pd=5.33 ps=7.975
* 656 ohm degeneration, unity gain with 1/gm near 290 ohm and the body effect
xrs srcp srcn vss sky130_fd_pr__res_high_po_1p41 l=1.64
* split tails, 10 units a side, drawn as one device of 16 fingers with the two drains interleaved
xt1 srcp nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=8 mult=8 ad=1.45 as=1.63125 pd=10.29 ps=11.5762
xt2 srcn nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=8 mult=8 ad=1.45 as=1.63125 pd=10.29 ps=11.5762
xtrp outp line3 line2 line1 line0 vss eq_trim
xtrn outn line3 line2 line1 line0 vss eq_trim
.ends eq_delay_cell

* First delay cell, gain 0.5 so the chain stays linear at 800 mVppd
.subckt eq_delay_first inp inn outp outn nbias line3 line2 line1 line0 vdd vss
xrp vdd outp vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrn vdd outn vss sky130_fd_pr__res_high_po_1p41 l=1.83
* dummy loads at both ends of the drawn load array, both heads on vdd
xrd1 vdd vdd vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrd2 vdd vdd vss sky130_fd_pr__res_high_po_1p41 l=1.83
xm1 outn inp srcp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 mult=4 ad=0.825 as=1.1875 pd=5.33 ps=7.975
xm2 outp inn srcn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 mult=4 ad=0.825 as=1.1875 pd=5.33 ps=7.975
* 1.78 kohm degeneration for gain 0.5
xrs srcp srcn vss sky130_fd_pr__res_high_po_0p69 l=2.66
xt1 srcp nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=8 mult=8 ad=1.45 as=1.63125 pd=10.29 ps=11.5762
xt2 srcn nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=8 mult=8 ad=1.45 as=1.63125 pd=10.29 ps=11.5762
xtrp outp line3 line2 line1 line0 vss eq_trim
xtrn outn line3 line2 line1 line0 vss eq_trim
.ends eq_delay_first

* Bias, gain lock and the locked tail line
.subckt eq_bias iref nchain pgate gain5 gain4 gain3 gain2 gain1 gain0 vdd vss

* Constant-gm core, about 28 uA a branch at tt
xmn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* K = 4
xmn2 pgate ngate coresrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.33 as=0.475 pd=2.33 ps=3.475
xrb coresrc vss vss sky130_fd_pr__res_high_po_0p35 l=2.2
* long pfets keep the mirror in saturation at ss_cold
xmp1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4 ad=0.58 as=0.87 pd=4.29 ps=6.435
xmp2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4 ad=0.58 as=0.87 pd=4.29 ps=6.435

* Start-up, iref kicks the core while ngate is low
xmiref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.29 as=0.58 pd=2.29 ps=4.58
xmkick kick iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmstart pgate startx kick vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak pull-up, a few uA, so a running core holds startx low
xmsensep startx vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsensen startx ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Core bias line for the lock amplifier and the step currents
xmp3 nbias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=8 mult=8 ad=0.58 as=0.725 pd=4.29 ps=5.3625
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 m=4 mult=4 ad=0.29 as=0.435 pd=2.29 ps=3.435

* Chain gain lock. A replica cell at twice a cell's current sees a DC step of Ix*Rx and the
* amplifier moves the nchain line until the replica's output step equals Ix*Ry.
* Every pair biased from nchain then holds gm*R, and each delay cell its unity gain.
* The replica input common mode, cmref, copies a chain node.
xrcm1 vdd cmmid vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrcm2 cmmid cmref vss sky130_fd_pr__res_high_po_1p41 l=1.83
xmcm cmref nchain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=5 mult=5 ad=1.392 as=1.392 pd=9.948 ps=9.948
* Rx = Ry, a step near 85 mV. Each is four units, two in parallel twice in series, so their ratio
* holds to half of what one unit gives.
xrx1a cmref rxmid vss sky130_fd_pr__res_high_po_0p35 l=2.65
xrx1b cmref rxmid vss sky130_fd_pr__res_high_po_0p35 l=2.65
xrx2a rxmid stepin vss sky130_fd_pr__res_high_po_0p35 l=2.65
xrx2b rxmid stepin vss sky130_fd_pr__res_high_po_0p35 l=2.65
* long step sinks so their currents match at unequal drain voltages; 4 um by 4 um fingers keep the
* current of the old 2 by 2 at four times the area
* fixed part of the input step, 3/4 of the output step; the trim adds the rest
xmxin stepin nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=3 mult=3 ad=0.7733 as=0.7733 pd=5.053 ps=5.053
* replica loads, half a cell load a side from eight cell-load units (two groups of four in parallel, in
* series), four times the resistor area of the old half-scale replica
xrrp1a vdd repmidp vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrrp1b vdd repmidp vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrrp1c vdd repmidp vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrrp1d vdd repmidp vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrrp2a repmidp repoutp vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrrp2b repmidp repoutp vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrrp2c repmidp repoutp vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrrp2d repmidp repoutp vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrrn1a vdd repmidn vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrrn1b vdd repmidn vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrrn1c vdd repmidn vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrrn1d vdd repmidn vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrrn2a repmidn repoutn vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrrn2b repmidn repoutn vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrrn2c repmidn repoutn vss sky130_fd_pr__res_high_po_1p41 l=1.83
xrrn2d repmidn repoutn vss sky130_fd_pr__res_high_po_1p41 l=1.83
* replica pair at a cell's current density and twice its width, four times the old replica's area
xmr1 repoutn cmref repsp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=0.825 as=1.006 pd=5.33 ps=6.652
xmr2 repoutp stepin repsn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=0.825 as=1.006 pd=5.33 ps=6.652
* degeneration, half a cell's 656 ohm from eight units as the loads are
xrrs1a repsp repsmid vss sky130_fd_pr__res_high_po_1p41 l=1.64
xrrs1b repsp repsmid vss sky130_fd_pr__res_high_po_1p41 l=1.64
xrrs1c repsp repsmid vss sky130_fd_pr__res_high_po_1p41 l=1.64
xrrs1d repsp repsmid vss sky130_fd_pr__res_high_po_1p41 l=1.64
xrrs2a repsmid repsn vss sky130_fd_pr__res_high_po_1p41 l=1.64
xrrs2b repsmid repsn vss sky130_fd_pr__res_high_po_1p41 l=1.64
xrrs2c repsmid repsn vss sky130_fd_pr__res_high_po_1p41 l=1.64
xrrs2d repsmid repsn vss sky130_fd_pr__res_high_po_1p41 l=1.64
* tails at twice a cell's, 20 units a side
xmrt1 repsp nchain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=20 mult=20 ad=1.16 as=1.276 pd=8.29 ps=9.119
xmrt2 repsn nchain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=20 mult=20 ad=1.16 as=1.276 pd=8.29 ps=9.119
xry1a repoutp rymid vss sky130_fd_pr__res_high_po_0p35 l=2.65
xry1b repoutp rymid vss sky130_fd_pr__res_high_po_0p35 l=2.65
xry2a rymid target vss sky130_fd_pr__res_high_po_0p35 l=2.65
xry2b rymid target vss sky130_fd_pr__res_high_po_0p35 l=2.65
xmxout target nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4 ad=0.58 as=0.87 pd=4.29 ps=6.435
* matching sink on the other replica output
xmxdum repoutn nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4 ad=0.58 as=0.87 pd=4.29 ps=6.435
* three more step currents on each replica output, so both sit as far below a chain node as the
* half-scale replica's did (Ix through its 2 R_L loads), where the reset gain code was centred; without them
* the lock gave the chain 0.5 % less gain a cell at the ff corners
xmxcmp repoutp nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=6 mult=6 ad=0.58 as=0.7733 pd=4.29 ps=5.72
xmxcmn repoutn nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=6 mult=6 ad=0.58 as=0.7733 pd=4.29 ps=5.72

* Gain trim of the input step. Each unit the gain code leaves off adds about 1/124 of the output step, so
* the input step runs from 1.26 (code 0) through 1.00 (code 32) to 0.75 (code 63) times the output step,
* and a higher code gives a higher chain gain.
xigain5 gain5 gainb5 vdd vss eq_inverter
xigain4 gain4 gainb4 vdd vss eq_inverter
xigain3 gain3 gainb3 vdd vss eq_inverter
xigain2 gain2 gainb2 vdd vss eq_inverter
xigain1 gain1 gainb1 vdd vss eq_inverter
xigain0 gain0 gainb0 vdd vss eq_inverter
* antenna diodes, 0.66 x 0.66 um, area in m^2
dgain5 vss gain5 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 pj=2.64e-6
dgain4 vss gain4 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 pj=2.64e-6
dgain3 vss gain3 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 pj=2.64e-6
dgain2 vss gain2 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 pj=2.64e-6
dgain1 vss gain1 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 pj=2.64e-6
dgain0 vss gain0 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 pj=2.64e-6
* a quarter of the output step sets the unit line
xmxcopy trimref nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror at four times its old area, as the step sinks
xmtrp trimref trimref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtrm trimgate trimref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 32 units, one more than a quarter of the step needs at an eighth of its density, because a unit at the
* input step's drain voltage carries 5 % more than the diode's at tt; w = 1, as drawn fingers of 0.5 short their
* source and drain straps
xmtrd trimgate trimgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=32 mult=32 ad=0.145 as=0.1541 pd=1.29 ps=1.3706
* binary units, their source switches scaled with them so every unit sees the same drop
xmu5 stepin trimgate trims5 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=32 mult=32 ad=0.145 as=0.1541 pd=1.29 ps=1.3706
xmsw5 trims5 gainb5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=32 mult=32 ad=0.145 as=0.1541 pd=1.29 ps=1.3706
xmu4 stepin trimgate trims4 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=16 mult=16 ad=0.145 as=0.1631 pd=1.29 ps=1.4512
xmsw4 trims4 gainb4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 mult=16 ad=0.145 as=0.1631 pd=1.29 ps=1.4512
xmu3 stepin trimgate trims3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 mult=8 ad=0.145 as=0.1812 pd=1.29 ps=1.6125
xmsw3 trims3 gainb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.145 as=0.1812 pd=1.29 ps=1.6125
xmu2 stepin trimgate trims2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 mult=4 ad=0.145 as=0.2175 pd=1.29 ps=1.935
xmsw2 trims2 gainb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.145 as=0.2175 pd=1.29 ps=1.935
xmu1 stepin trimgate trims1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad=0.145 as=0.29 pd=1.29 ps=2.58
xmsw1 trims1 gainb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.145 as=0.29 pd=1.29 ps=2.58
xmu0 stepin trimgate trims0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw0 trims0 gainb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Lock amplifier
* low-threshold mirror, because a standard pfet leaves the pair no drain headroom with inputs near 1.5 V
* input pair at nine times its old area and the same W/L, so its gm and the loop's poles hold
xma1 lockout target ampsrc vss sky130_fd_pr__nfet_01v8 w=3 l=1.5 m=6 mult=6 ad=0.435 as=0.58 pd=3.29 ps=4.387
xma2 lockref repoutn ampsrc vss sky130_fd_pr__nfet_01v8 w=3 l=1.5 m=6 mult=6 ad=0.435 as=0.58 pd=3.29 ps=4.387
xmal lockout lockref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=1.16 as=1.74 pd=8.29 ps=12.43
xmar lockref lockref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=1.16 as=1.74 pd=8.29 ps=12.43
xmat ampsrc nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 m=2 mult=2 ad=0.29 as=0.58 pd=2.29 ps=4.58
* dominant pole of the lock loop
xccout vss lockout vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 m=4 mult=4 ad=1.45 as=2.175 pd=10.29 ps=15.435

* Steering pair, 1:2 so it balances near the third of its tail that the nominal die needs at gain code 32
xmb1 pchain lockout amp2src vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=0.58 as=0.87 pd=4.29 ps=6.435
xmb2 vdd lockref amp2src vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8 mult=8 ad=0.58 as=0.725 pd=4.29 ps=5.3625
* Twice the old tail, so the lock follows the gain code to about code 56 on the nominal die. Five times
* made a second operating point at tt, the chain at full current with its common mode collapsed and the
* lock latched there, so the tail is kept small enough that the chain cannot reach it.
xmbt amp2src nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 m=16 mult=16 ad=0.29 as=0.3263 pd=2.29 ps=2.5763

* Locked tail line, 8 um at L 0.5 is one unit
xmpd pchain pchain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=2 mult=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xmpc nchain pchain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=2 mult=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
* small standing current so the lock never rests at zero
xmpst nchain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnc nchain nchain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=2 mult=2 ad=1.16 as=2.32 pd=8.29 ps=16.58

.ends eq_bias

* Step sign select, straight when calneg is low
.subckt eq_select stepp stepn selp seln calneg calnegb vdd
* pfets alone, because the step nodes sit near the pads' common mode and carry no current into the cal switches
xmpp stepp calneg selp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn stepn calneg seln vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpxp stepn calnegb selp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpxn stepp calnegb seln vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends eq_select

* Input select and code lines
.subckt eq_input inp inn cal calstep calneg delay3 delay2 delay1 delay0 sigp sign line3 line2 line1 line0 pgate vdd vss

* Code inverters
xical cal calb vdd vss eq_inverter
xicalstep calstep calstepb vdd vss eq_inverter
xicalneg calneg calnegb vdd vss eq_inverter
xidl3 delay3 line3 vdd vss eq_inverter
xidl2 delay2 line2 vdd vss eq_inverter
xidl1 delay1 line1 vdd vss eq_inverter
xidl0 delay0 line0 vdd vss eq_inverter

* Antenna diodes, 0.66 x 0.66 um at each control pin, area in m2 and perimeter in m as the kit's model takes them
xdacal vss cal sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 perim=2.64e-6
xdacalstep vss calstep sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 perim=2.64e-6
xdacalneg vss calneg sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 perim=2.64e-6
xdadl3 vss delay3 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 perim=2.64e-6
xdadl2 vss delay2 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 perim=2.64e-6
xdadl1 vss delay1 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 perim=2.64e-6
xdadl0 vss delay0 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 perim=2.64e-6

* Input select, cal routes the pads' common mode to both paths
xrcmp inp cmsense vss sky130_fd_pr__res_xhigh_po_0p35 l=3
xrcmn inn cmsense vss sky130_fd_pr__res_xhigh_po_0p35 l=3
xswp inp sigp calb cal vdd vss eq_switch
xswn inn sign calb cal vdd vss eq_switch
xswcp selp sigp cal calb vdd vss eq_switch
xswcn seln sign cal calb vdd vss eq_switch

* Calibration step, a current through a resistor either side of cmsense, so stepp - stepn is about 70 mV at tt
xrstp cmsense stepp vss sky130_fd_pr__res_xhigh_po_0p35 l=1.2
xrstn cmsense stepn vss sky130_fd_pr__res_xhigh_po_0p35 l=1.2
* source and sink both copy the core branch at a seventh of its width, so their difference leaves cmsense
xmstp stepsrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=1 m=2 mult=2 ad=0.174 as=0.348 pd=1.49 ps=2.98
xmstps stepp calstepb stepsrc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmstf stepdio pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=1 m=2 mult=2 ad=0.174 as=0.348 pd=1.49 ps=2.98
xmstd stepdio stepdio vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 m=2 mult=2 ad=0.174 as=0.348 pd=1.49 ps=2.98
xmstn stepsnk stepdio vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 m=2 mult=2 ad=0.174 as=0.348 pd=1.49 ps=2.98
xmstns stepn calstep stepsnk vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel stepp stepn selp seln calneg calnegb vdd eq_select

.ends eq_input

* Delay chain
.subckt eq_chain sigp sign c11p c11n nchain line3 line2 line1 line0 vdd vss

* nchain decoupling, about 2 pF in inversion at the tails' bias: a code line step through its 4.7 fF of wiring then
* moves nchain by about 3 mV instead of 13 mV. With the lock's diode (about 1 mS) the node's pole falls to about
* 60 MHz, still far above the lock's dominant pole.
xcdec vss nchain vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=12 mult=12 ad=1.45 as=2.175 pd=10.29 ps=15.435

* Delay chain, eleven cells keep the loss at 1.15 UI under 6.5 dB
xd1 sigp sign c1p c1n nchain line3 line2 line1 line0 vdd vss eq_delay_first
xd2 c1p c1n c2p c2n nchain line3 line2 line1 line0 vdd vss eq_delay_cell
xd3 c2p c2n c3p c3n nchain line3 line2 line1 line0 vdd vss eq_delay_cell
xd4 c3p c3n c4p c4n nchain line3 line2 line1 line0 vdd vss eq_delay_cell
xd5 c4p c4n c5p c5n nchain line3 line2 line1 line0 vdd vss eq_delay_cell
xd6 c5p c5n c6p c6n nchain line3 line2 line1 line0 vdd vss eq_delay_cell
xd7 c6p c6n c7p c7n nchain line3 line2 line1 line0 vdd vss eq_delay_cell
xd8 c7p c7n c8p c8n nchain line3 line2 line1 line0 vdd vss eq_delay_cell
xd9 c8p c8n c9p c9n nchain line3 line2 line1 line0 vdd vss eq_delay_cell
xd10 c9p c9n c10p c10n nchain line3 line2 line1 line0 vdd vss eq_delay_cell
xd11 c10p c10n c11p c11n nchain line3 line2 line1 line0 vdd vss eq_delay_cell

* No fixed loads: the drawn wiring and each cell's own devices load every node alike, about 22 fF a node
* extracted, in place of the 15 fF loads and 3 fF wire estimate that stood for them before layout

.ends eq_chain

* Main path, tap path and outputs
.subckt eq_front sigp sign c11p c11n nchain outp outn tap4 tap3 tap2 tap1 tap0 degen2 degen1 degen0 vdd vss

* Code inverters
xitap4 tap4 tapb4 vdd vss eq_inverter
xitap3 tap3 tapb3 vdd vss eq_inverter
xitap2 tap2 tapb2 vdd vss eq_inverter
xitap1 tap1 tapb1 vdd vss eq_inverter
xitap0 tap0 tapb0 vdd vss eq_inverter

* Antenna diodes, as at the input's control pins
xdatap4 vss tap4 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 perim=2.64e-6
xdatap3 vss tap3 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 perim=2.64e-6
xdatap2 vss tap2 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 perim=2.64e-6
xdatap1 vss tap1 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 perim=2.64e-6
xdatap0 vss tap0 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 perim=2.64e-6
xdadg2 vss degen2 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 perim=2.64e-6
xdadg1 vss degen1 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 perim=2.64e-6
xdadg0 vss degen0 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356e-12 perim=2.64e-6

* Output loads, 462 ohm keeps the output common mode above 1.2 V at ff_hot
xrlp vdd outp vss sky130_fd_pr__res_high_po_1p41 l=0.8
xrln vdd outn vss sky130_fd_pr__res_high_po_1p41 l=0.8
* dummy loads at both ends of the drawn load array, both heads on vdd
xrld1 vdd vdd vss sky130_fd_pr__res_high_po_1p41 l=0.8
xrld2 vdd vdd vss sky130_fd_pr__res_high_po_1p41 l=0.8

* Main tail reference. The main gain is mostly a resistor ratio, so its tails follow
* (vdd - Vgs)/R instead of the lock, which holds the output swing range over the corners.
xrmref vdd nmain vss sky130_fd_pr__res_high_po_0p35 l=16
xmmref nmain nmain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=2 mult=2 ad=1.16 as=2.32 pd=8.29 ps=16.58

* Main pair, 8.5 times the reference a side
xmm1 outn sigp mainsp vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 m=10 mult=10 ad=0.6596 as=0.6596 pd=4.468 ps=4.468
xmm2 outp sign mainsn vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 m=10 mult=10 ad=0.6596 as=0.6596 pd=4.468 ps=4.468
* 726 ohm degeneration, main gain 0.75 at degen 000
xrsm mainsp mainsn vss sky130_fd_pr__res_high_po_1p41 l=1.95
xmt1 mainsp nmain vss vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.5 m=20 mult=20 ad=0.986 as=1.1832 pd=7.09 ps=8.508
xmt2 mainsn nmain vss vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.5 m=20 mult=20 ad=0.986 as=1.1832 pd=7.09 ps=8.508
* peaking zero offsets the output pole, so tap code 0 keeps a small positive boost; 7.5 x 10 um holds it
* above 0.2 dB at ff_hot with the drawn output wiring, where 7.5 x 7.5 gave -0.12 dB
* two anti-parallel halves, so each main source carries one bottom plate
xcsma mainsn mainsp sky130_fd_pr__cap_mim_m3_1 w=7.5 l=5
xcsmb mainsp mainsn sky130_fd_pr__cap_mim_m3_1 w=7.5 l=5

* Degeneration steps, each bit adds conductance across the main sources
xrdg0 mainsp dgn0 vss sky130_fd_pr__res_high_po_0p35 l=4.36
xsdg0 dgn0 degen0 mainsn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdg1 mainsp dgn1 vss sky130_fd_pr__res_high_po_0p35 l=1.7
xsdg1 dgn1 degen1 mainsn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.33 as=0.62 pd=2.33 ps=4.62
xrdg2 mainsp dgn2 vss sky130_fd_pr__res_high_po_1p41 l=4.6
xsdg2 dgn2 degen2 mainsn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.33 as=0.475 pd=2.33 ps=3.475

* Tap pair, outputs crossed so the tap subtracts
* 31 units at code 31, same width per unit as the chain pairs
xmtp outp c11p tapsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 mult=8 ad=0.66 as=0.95 pd=4.33 ps=6.475
xmtn outn c11n tapsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 mult=8 ad=0.66 as=0.95 pd=4.33 ps=6.475
* light degeneration, 141 ohm a side, sets b/a near 0.93 at code 31
xrtp tapsp taptail vss sky130_fd_pr__res_high_po_5p73 l=1.2
xrtn tapsn taptail vss sky130_fd_pr__res_high_po_5p73 l=1.2

* Tap DAC, binary from the locked unit, each bit steered to the tap pair or to the dump pair
* 8 um at L 0.5 a unit as in the chain tails, switches 1 um a unit
xdac0 dacsrc0 nchain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdon0 taptail tap0 dacsrc0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdoff0 dump tapb0 dacsrc0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac1 dacsrc1 nchain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=2 mult=2 ad=1.16 as=2.32 pd=8.29 ps=16.58
xdon1 taptail tap1 dacsrc1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdoff1 dump tapb1 dacsrc1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac2 dacsrc2 nchain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=4 mult=4 ad=1.16 as=1.74 pd=8.29 ps=12.43
xdon2 taptail tap2 dacsrc2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.33 as=0.62 pd=2.33 ps=4.62
xdoff2 dump tapb2 dacsrc2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.33 as=0.62 pd=2.33 ps=4.62
xdac3 dacsrc3 nchain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=8 mult=8 ad=1.16 as=1.45 pd=8.29 ps=10.362
xdon3 taptail tap3 dacsrc3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.33 as=0.475 pd=2.33 ps=3.475
xdoff3 dump tapb3 dacsrc3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.33 as=0.475 pd=2.33 ps=3.475
xdac4 dacsrc4 nchain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=16 mult=16 ad=1.16 as=1.305 pd=8.29 ps=9.3262
xdon4 taptail tap4 dacsrc4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 mult=8 ad=0.33 as=0.4025 pd=2.33 ps=2.9025
xdoff4 dump tapb4 dacsrc4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 mult=8 ad=0.33 as=0.4025 pd=2.33 ps=2.9025

* Dump pair takes the unused DAC current into both loads, so the output common mode holds over the tap code
xrdt vdd dumpgate vss sky130_fd_pr__res_xhigh_po_0p35 l=1.7
xrdb dumpgate vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8
xcdg vss dumpgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* L 0.5 so the dump pair hardly loads the outputs at low tap codes
xmdp outp dumpgate dump vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=4 mult=4 ad=0.87 as=1.74 pd=6.29 ps=12.58
xmdn outn dumpgate dump vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=4 mult=4 ad=0.87 as=1.74 pd=6.29 ps=12.58

.ends eq_front

.subckt equalizer inp inn outp outn cal calstep calneg tap4 tap3 tap2 tap1 tap0 delay3 delay2 delay1 delay0 degen2 degen1 degen0
+ gain5 gain4 gain3 gain2 gain1 gain0 iref vdd vss
* Blocks in floorplan order, left to right along one row
xbias iref nchain pgate gain5 gain4 gain3 gain2 gain1 gain0 vdd vss eq_bias
xinput inp inn cal calstep calneg delay3 delay2 delay1 delay0 sigp sign line3 line2 line1 line0 pgate vdd vss eq_input
xchain sigp sign c11p c11n nchain line3 line2 line1 line0 vdd vss eq_chain
xfront sigp sign c11p c11n nchain outp outn tap4 tap3 tap2 tap1 tap0 degen2 degen1 degen0 vdd vss eq_front
.ends equalizer
