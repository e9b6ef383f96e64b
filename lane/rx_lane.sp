* Receive lane top

.subckt rx_lane pad_p pad_n cki_p cki_n ckq_p ckq_n rst iref_eq iref_pid iref_pie
+ cal calstep calneg tap4 tap3 tap2 tap1 tap0 delay3 delay2 delay1 delay0 degen2 degen1 degen0
+ gain5 gain4 gain3 gain2 gain1 gain0
+ d0trim6 d0trim5 d0trim4 d0trim3 d0trim2 d0trim1 d0trim0
+ d1trim6 d1trim5 d1trim4 d1trim3 d1trim2 d1trim1 d1trim0
+ e0trim6 e0trim5 e0trim4 e0trim3 e0trim2 e0trim1 e0trim0
+ e1trim6 e1trim5 e1trim4 e1trim3 e1trim2 e1trim1 e1trim0
+ dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ecode5 ecode4 ecode3 ecode2 ecode1 ecode0
+ band1 band0 word_clk
+ d0w7 d0w6 d0w5 d0w4 d0w3 d0w2 d0w1 d0w0
+ d1w7 d1w6 d1w5 d1w4 d1w3 d1w2 d1w1 d1w0
+ e0w7 e0w6 e0w5 e0w4 e0w3 e0w2 e0w1 e0w0
+ e1w7 e1w6 e1w5 e1w4 e1w3 e1w2 e1w1 e1w0
+ vdd vss

* input
xterm pad_p pad_n vdd vss rx_termination
xeq pad_p pad_n eqp eqn cal calstep calneg tap4 tap3 tap2 tap1 tap0 delay3 delay2 delay1 delay0
+ degen2 degen1 degen0 gain5 gain4 gain3 gain2 gain1 gain0 iref_eq vdd vss equalizer

* equaliser output bus to the four slicers, about 150 um each side
Cw_eqp eqp vss 30f
Cw_eqn eqn vss 30f

* clocks
xpid cki_p cki_n ckq_p ckq_n dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 band1 band0
+ dclk dclkb iref_pid vdd vss phase_interpolator
xpie cki_p cki_n ckq_p ckq_n ecode5 ecode4 ecode3 ecode2 ecode1 ecode0 band1 band0
+ eclk eclkb iref_pie vdd vss phase_interpolator

* data clock spine to slicers, retimers, deserializers and divider
Cw_dclk dclk vss 40f
Cw_dclkb dclkb vss 20f
Cw_eclk eclk vss 20f
Cw_eclkb eclkb vss 20f

* slicers
xd0 eqp eqn dclk d0 d0b d0trim6 d0trim5 d0trim4 d0trim3 d0trim2 d0trim1 d0trim0 vdd vss slicer
xd1 eqp eqn dclkb d1 d1b d1trim6 d1trim5 d1trim4 d1trim3 d1trim2 d1trim1 d1trim0 vdd vss slicer
xe0 eqp eqn eclk e0 e0b e0trim6 e0trim5 e0trim4 e0trim3 e0trim2 e0trim1 e0trim0 vdd vss slicer
xe1 eqp eqn eclkb e1 e1b e1trim6 e1trim5 e1trim4 e1trim3 e1trim2 e1trim1 e1trim0 vdd vss slicer

* retiming onto the rising data edge
* Every stream reaches the deserializers two data-clock periods after the
* even sample, and every hand-off keeps half a period less clock-to-Q.
xrd0a d0 dclkb d0f vdd vss retimer
xrd0b d0f dclkb d0r vdd vss retimer
xrd1a d1 dclk d1f vdd vss retimer
xrd1b d1f dclkb d1r vdd vss retimer
xre0a e0 dclk e0f vdd vss retimer
xre0b e0f dclkb e0r vdd vss retimer
xre1 e1 dclkb e1r vdd vss retimer

* edge clock dummy load, equal to the data clock's pins
xdummy eclk eclkb vdd vss clock_load

* deserializers and word clock
xdiv dclk rst word_clk load vdd vss clock_divider
xsd0 d0r dclk load d0w7 d0w6 d0w5 d0w4 d0w3 d0w2 d0w1 d0w0 vdd vss deserializer
xsd1 d1r dclk load d1w7 d1w6 d1w5 d1w4 d1w3 d1w2 d1w1 d1w0 vdd vss deserializer
xse0 e0r dclk load e0w7 e0w6 e0w5 e0w4 e0w3 e0w2 e0w1 e0w0 vdd vss deserializer
xse1 e1r dclk load e1w7 e1w6 e1w5 e1w4 e1w3 e1w2 e1w1 e1w0 vdd vss deserializer

* supply
xdecap vdd vss decoupling scale={decap_scale}
.ends rx_lane
