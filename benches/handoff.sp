handoff: retiming, deserializer and divider hand-offs at 800 MHz

* Corner, stimulus and cells
* The script writes these three files beside the deck in its run folder.
.include corner.spice
.include stimulus.spice
.include cells.spice

* Supply
Vsupply vdd 0 {vdd}

* Data clock pair
* Complementary CMOS clocks with 60 ps edges through 50 ohm, as from the interpolator's output driver.
Vclock_p clock_p_source 0 pulse(0 {vdd} {first_edge-30p} 60p 60p {period/2-60p} {period})
Vclock_n clock_n_source 0 pulse({vdd} 0 {first_edge-30p} 60p 60p {period/2-60p} {period})
Rclock_p clock_p_source outp 50
Rclock_n clock_n_source outn 50
* slicers, dummy load and route beyond these blocks, about 150 fF a side with the pins
Cw_outp outp 0 135f
Cw_outn outn 0 140f

* Reset
Vreset reset_source 0 pwl(0 {vdd} {reset_end} {vdd} {reset_end+60p} 0)
Rreset reset_source rst 50

* Slicer outputs
* Each stream leaves its source through 50 ohm with 60 ps edges and a route to the retimer.
Rslicer_d0 d0_source d0 50
Rslicer_d1 d1_source d1 50
Rslicer_e0 e0_source e0 50
Rslicer_e1 e1_source e1 50
Cw_d0 d0 0 5f
Cw_d1 d1 0 5f
Cw_e0 e0 0 5f
Cw_e1 e1 0 5f

* Retimers
* Each stream takes one or two half-period hand-offs and leaves on the falling data edge, so every
* sample of one data-clock period reaches the deserializers on the same rising edge of outp.
Xretime_d0a d0 outn middle_d0 vdd 0 retimer
Xretime_d0b middle_d0 outn retimed_d0 vdd 0 retimer
Xretime_d1a d1 outp middle_d1 vdd 0 retimer
Xretime_d1b middle_d1 outn retimed_d1 vdd 0 retimer
Xretime_e0a e0 outp middle_e0 vdd 0 retimer
Xretime_e0b middle_e0 outn retimed_e0 vdd 0 retimer
Xretime_e1a e1 outn retimed_e1 vdd 0 retimer

* Deserializers
Xdeserialize_d0 retimed_d0 outp load word_d0_7 word_d0_6 word_d0_5 word_d0_4 word_d0_3 word_d0_2 word_d0_1 word_d0_0 vdd 0 deserializer
Xdeserialize_d1 retimed_d1 outp load word_d1_7 word_d1_6 word_d1_5 word_d1_4 word_d1_3 word_d1_2 word_d1_1 word_d1_0 vdd 0 deserializer
Xdeserialize_e0 retimed_e0 outp load word_e0_7 word_e0_6 word_e0_5 word_e0_4 word_e0_3 word_e0_2 word_e0_1 word_e0_0 vdd 0 deserializer
Xdeserialize_e1 retimed_e1 outp load word_e1_7 word_e1_6 word_e1_5 word_e1_4 word_e1_3 word_e1_2 word_e1_1 word_e1_0 vdd 0 deserializer

* Divider
Xdivider outp rst word_clk load vdd 0 clock_divider
* route of load along the four deserializers
Cw_load load 0 20f
* route to the logic's clock tree
Cw_word_clk word_clk 0 30f

* Saved nets
.save v(outp) v(outn) v(rst) v(load) v(word_clk) i(Vsupply)
.save v(d0) v(d1) v(e0) v(e1) v(retimed_d0) v(retimed_d1) v(retimed_e0) v(retimed_e1)
.save v(middle_d0) v(middle_d1) v(middle_e0)
.save v(xretime_d0a.clk_local) v(xretime_d0b.clk_local) v(xretime_d1a.clk_local) v(xretime_d1b.clk_local)
.save v(xretime_e0a.clk_local) v(xretime_e0b.clk_local) v(xretime_e1a.clk_local)
.save v(xdivider.clk_local) v(xdivider.stage0) v(xdivider.stage1) v(xdivider.stage2) v(xdivider.stage3) v(xdivider.stage3_n) v(xdivider.stage1_n)
.save v(xdeserialize_d0.clk_local)
.save v(xdeserialize_d0.shift0) v(xdeserialize_d0.shift1) v(xdeserialize_d0.shift2) v(xdeserialize_d0.shift3) v(xdeserialize_d0.shift4) v(xdeserialize_d0.shift5) v(xdeserialize_d0.shift6) v(xdeserialize_d0.shift7)
.save v(xdeserialize_d0.next0) v(xdeserialize_d0.next1) v(xdeserialize_d0.next2) v(xdeserialize_d0.next3) v(xdeserialize_d0.next4) v(xdeserialize_d0.next5) v(xdeserialize_d0.next6) v(xdeserialize_d0.next7)
.save v(word_d0_0) v(word_d0_1) v(word_d0_2) v(word_d0_3) v(word_d0_4) v(word_d0_5) v(word_d0_6) v(word_d0_7)
.save v(xdeserialize_d1.clk_local)
.save v(xdeserialize_d1.shift0) v(xdeserialize_d1.shift1) v(xdeserialize_d1.shift2) v(xdeserialize_d1.shift3) v(xdeserialize_d1.shift4) v(xdeserialize_d1.shift5) v(xdeserialize_d1.shift6) v(xdeserialize_d1.shift7)
.save v(xdeserialize_d1.next0) v(xdeserialize_d1.next1) v(xdeserialize_d1.next2) v(xdeserialize_d1.next3) v(xdeserialize_d1.next4) v(xdeserialize_d1.next5) v(xdeserialize_d1.next6) v(xdeserialize_d1.next7)
.save v(word_d1_0) v(word_d1_1) v(word_d1_2) v(word_d1_3) v(word_d1_4) v(word_d1_5) v(word_d1_6) v(word_d1_7)
.save v(xdeserialize_e0.clk_local)
.save v(xdeserialize_e0.shift0) v(xdeserialize_e0.shift1) v(xdeserialize_e0.shift2) v(xdeserialize_e0.shift3) v(xdeserialize_e0.shift4) v(xdeserialize_e0.shift5) v(xdeserialize_e0.shift6) v(xdeserialize_e0.shift7)
.save v(xdeserialize_e0.next0) v(xdeserialize_e0.next1) v(xdeserialize_e0.next2) v(xdeserialize_e0.next3) v(xdeserialize_e0.next4) v(xdeserialize_e0.next5) v(xdeserialize_e0.next6) v(xdeserialize_e0.next7)
.save v(word_e0_0) v(word_e0_1) v(word_e0_2) v(word_e0_3) v(word_e0_4) v(word_e0_5) v(word_e0_6) v(word_e0_7)
.save v(xdeserialize_e1.clk_local)
.save v(xdeserialize_e1.shift0) v(xdeserialize_e1.shift1) v(xdeserialize_e1.shift2) v(xdeserialize_e1.shift3) v(xdeserialize_e1.shift4) v(xdeserialize_e1.shift5) v(xdeserialize_e1.shift6) v(xdeserialize_e1.shift7)
.save v(xdeserialize_e1.next0) v(xdeserialize_e1.next1) v(xdeserialize_e1.next2) v(xdeserialize_e1.next3) v(xdeserialize_e1.next4) v(xdeserialize_e1.next5) v(xdeserialize_e1.next6) v(xdeserialize_e1.next7)
.save v(word_e1_0) v(word_e1_1) v(word_e1_2) v(word_e1_3) v(word_e1_4) v(word_e1_5) v(word_e1_6) v(word_e1_7)

.tran 5p {stop_time} 0 20p

.control
run
write handoff.raw
.endc
.end
