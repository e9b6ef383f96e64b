Slicer offset after trim

* Supply
Vdd vdd 0 {vdd}

* Timing and stimulus parameters
* te0 is the first rising clock edge at 50%, tper the 800 MHz period. Each ramp segment lasts nramp periods from
* edge s1 or s2, and the control section repeats these numbers.
.param te0=0.625n tper=1.25n vcm=1.4
.param nramp=16 s1=2 s2={s1+nramp}
.param scan=1 pattern=0.06
.param lo1=0 hi1=0 lo2=0 hi2=0
.param fa0=0 fa1=0 fa2=0 fa3=0 fa4=0 fa5=0 fa6=0
.param fb0=0 fb1=0 fb2=0 fb3=0 fb4=0 fb5=0 fb6=0

* Clock from the interpolator, CMOS with 50 ps edges
Vck ck 0 PULSE(0 {vdd} 0.6n 50p 50p 575p 1.25n)
Rck ck clk 50

* Opposite clock phase for the retimer, as dclkb reaches d0's retimer in the lane
Vckb ckb 0 PULSE({vdd} 0 0.6n 50p 50p 575p 1.25n)
Rckb ckb clkb 50

* Equaliser output, 300 ohm per side
* The clock-to-Q pattern runs on edges 0 to 5 of the scan, and the ramp segments in the later analyses.
Vpattern_p srcp rampp PWL(0 {(-pattern)/2}
+ {te0+1*tper-0.35n} {(-pattern)/2}
+ {te0+1*tper-0.3n} {(pattern)/2}
+ {te0+2*tper-0.35n} {(pattern)/2}
+ {te0+2*tper-0.3n} {(-pattern)/2}
+ {te0+3*tper-0.35n} {(-pattern)/2}
+ {te0+3*tper-0.3n} {(pattern)/2}
+ {te0+4*tper-0.35n} {(pattern)/2}
+ {te0+4*tper-0.3n} {(-pattern)/2}
+ {te0+5*tper-0.35n} {(-pattern)/2}
+ {te0+5*tper-0.3n} {(pattern)/2}
+ {te0+6*tper-0.35n} {(pattern)/2}
+ {te0+6*tper-0.3n} 0)
Vramp_p rampp 0 PWL(0 {vcm}
+ {te0+s1*tper-0.35n} {vcm}
+ {te0+s1*tper-0.3n} {vcm+(lo1)/2}
+ {te0+s1*tper} {vcm+(lo1)/2}
+ {te0+(s1+nramp-1)*tper} {vcm+(hi1)/2}
+ {te0+s2*tper-0.35n} {vcm+(hi1)/2}
+ {te0+s2*tper-0.3n} {vcm+(lo2)/2}
+ {te0+s2*tper} {vcm+(lo2)/2}
+ {te0+(s2+nramp-1)*tper} {vcm+(hi2)/2})
Vpattern_n srcn rampn PWL(0 {-(-pattern)/2}
+ {te0+1*tper-0.35n} {-(-pattern)/2}
+ {te0+1*tper-0.3n} {-(pattern)/2}
+ {te0+2*tper-0.35n} {-(pattern)/2}
+ {te0+2*tper-0.3n} {-(-pattern)/2}
+ {te0+3*tper-0.35n} {-(-pattern)/2}
+ {te0+3*tper-0.3n} {-(pattern)/2}
+ {te0+4*tper-0.35n} {-(pattern)/2}
+ {te0+4*tper-0.3n} {-(-pattern)/2}
+ {te0+5*tper-0.35n} {-(-pattern)/2}
+ {te0+5*tper-0.3n} {-(pattern)/2}
+ {te0+6*tper-0.35n} {-(pattern)/2}
+ {te0+6*tper-0.3n} 0)
Vramp_n rampn 0 PWL(0 {vcm}
+ {te0+s1*tper-0.35n} {vcm}
+ {te0+s1*tper-0.3n} {vcm-(lo1)/2}
+ {te0+s1*tper} {vcm-(lo1)/2}
+ {te0+(s1+nramp-1)*tper} {vcm-(hi1)/2}
+ {te0+s2*tper-0.35n} {vcm-(hi1)/2}
+ {te0+s2*tper-0.3n} {vcm-(lo2)/2}
+ {te0+s2*tper} {vcm-(lo2)/2}
+ {te0+(s2+nramp-1)*tper} {vcm-(hi2)/2})
Rp srcp inp 300
Rn srcn inn 300

* Trim pins
* In the scan, bits 1 to 4 count in series with the fixed levels and bits 0 and 5 stay low. The scan runs the even
* codes +0 to +30, then -0 to -30, one code a clock period from edge 6. The span is about five times the rms
* mismatch offset at tt. The fixed levels hold the codes of the two ramp segments afterwards. With scan at 0 the
* counter pulses start after the run, so they add no breakpoints to the ramps.
Vscan1 trim1_src fix1 PULSE(0 {scan*vdd} {te0+6*tper-0.6n+1*tper+(1-scan)*1u} 50p 50p {1*tper-50p} {2*tper})
Vscan2 trim2_src fix2 PULSE(0 {scan*vdd} {te0+6*tper-0.6n+2*tper+(1-scan)*1u} 50p 50p {2*tper-50p} {4*tper})
Vscan3 trim3_src fix3 PULSE(0 {scan*vdd} {te0+6*tper-0.6n+4*tper+(1-scan)*1u} 50p 50p {4*tper-50p} {8*tper})
Vscan4 trim4_src fix4 PULSE(0 {scan*vdd} {te0+6*tper-0.6n+8*tper+(1-scan)*1u} 50p 50p {8*tper-50p} {16*tper})
Vscan6 trim6_src fix6 PULSE(0 {scan*vdd} {te0+22*tper-0.6n+(1-scan)*1u} 50p 50p 1u 2u)
Vfix0 fix0 0 PWL(0 {fa0*vdd} {te0+s2*tper-0.3n} {fa0*vdd} {te0+s2*tper-0.25n} {fb0*vdd})
Vfix1 fix1 0 PWL(0 {fa1*vdd} {te0+s2*tper-0.3n} {fa1*vdd} {te0+s2*tper-0.25n} {fb1*vdd})
Vfix2 fix2 0 PWL(0 {fa2*vdd} {te0+s2*tper-0.3n} {fa2*vdd} {te0+s2*tper-0.25n} {fb2*vdd})
Vfix3 fix3 0 PWL(0 {fa3*vdd} {te0+s2*tper-0.3n} {fa3*vdd} {te0+s2*tper-0.25n} {fb3*vdd})
Vfix4 fix4 0 PWL(0 {fa4*vdd} {te0+s2*tper-0.3n} {fa4*vdd} {te0+s2*tper-0.25n} {fb4*vdd})
Vfix5 fix5 0 PWL(0 {fa5*vdd} {te0+s2*tper-0.3n} {fa5*vdd} {te0+s2*tper-0.25n} {fb5*vdd})
Vfix6 fix6 0 PWL(0 {fa6*vdd} {te0+s2*tper-0.3n} {fa6*vdd} {te0+s2*tper-0.25n} {fb6*vdd})
Rtrim0 fix0 trim0 100
Rtrim1 trim1_src trim1 100
Rtrim2 trim2_src trim2 100
Rtrim3 trim3_src trim3 100
Rtrim4 trim4_src trim4 100
Rtrim5 fix5 trim5 100
Rtrim6 trim6_src trim6 100

* Slicer and its load as in the lane
* outp feeds a retimer on the opposite clock phase, and outn has only the slicer's own wire.
Xdut inp inn clk outp outn trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 slicer
Xretime outp clkb retimed vdd 0 retimer

* KLU gave the same offset, trim step and clock-to-Q as the default solver on samples at tt, ff_cold and ss_hot,
* in 16 % less time.
.option klu

.control
set wr_singlescale
let tper = 1.25e-9
let te0 = 0.625e-9
let nramp = 16
let s1 = 2
let s2 = s1 + nramp

* Scan the trim code at zero input
tran 50p 48.5n 0 100p
meas tran cq_p_rise trig v(clk) val=0.9 td=4.2n rise=1 targ v(outp) val=0.9 td=4.2n rise=1
meas tran cq_p_fall trig v(clk) val=0.9 td=5.4n rise=1 targ v(outp) val=0.9 td=5.4n fall=1
meas tran cq_n_rise trig v(clk) val=0.9 td=5.4n rise=1 targ v(outn) val=0.9 td=5.4n rise=1
meas tran cq_n_fall trig v(clk) val=0.9 td=4.2n rise=1 targ v(outn) val=0.9 td=4.2n fall=1
let clk_to_q = cq_p_rise
if cq_p_fall > clk_to_q
  let clk_to_q = cq_p_fall
end
if cq_n_rise > clk_to_q
  let clk_to_q = cq_n_rise
end
if cq_n_fall > clk_to_q
  let clk_to_q = cq_n_fall
end
let flip_up = -1
let flip_down = -1
meas tran flip_up when v(outp)=0.9 cross=1 from=8.725n to=27.975n
meas tran flip_down when v(outp)=0.9 cross=1 from=28.725n to=47.975n
meas tran level_end_up find v(outp) at=27.975n
meas tran level_start_down find v(outp) at=28.725n

* Take the odd code between the two even codes around the flip
* A flip between +0 and -0 shows in neither half, only as a low end of the first half and a high start of the
* second, and code 0 then lies between.
let found = 0
if flip_up > 0
  let found = 1
  let slot = floor((flip_up - te0 - 6*tper)/tper)
  let middle = 2*slot - 1
end
if found = 0
  if flip_down > 0
    let found = 1
    let slot = floor((flip_down - te0 - 22*tper)/tper)
    let middle = 1 - 2*slot
  end
end
if found = 0
  if level_end_up < 0.9 and level_start_down > 0.9
    let found = 1
    let middle = 0
  end
end
if found = 0
  echo "no flip in the trim scan: the offset is outside the scanned codes -30 to +30"
  quit
end
echo "trim scan: flip near code $&middle"

* Set the odd code for the first ramp segment and code 0 for the second
let sign = 0
if middle < 0
  let sign = 1
end
let bits = abs(middle)
let bit = bits - 2*floor(bits/2)
alterparam fa0 = $&bit
let bits = floor(bits/2)
let bit = bits - 2*floor(bits/2)
alterparam fa1 = $&bit
let bits = floor(bits/2)
let bit = bits - 2*floor(bits/2)
alterparam fa2 = $&bit
let bits = floor(bits/2)
let bit = bits - 2*floor(bits/2)
alterparam fa3 = $&bit
let bits = floor(bits/2)
let bit = bits - 2*floor(bits/2)
alterparam fa4 = $&bit
let bits = floor(bits/2)
let bit = bits - 2*floor(bits/2)
alterparam fa5 = $&bit
let bits = floor(bits/2)
alterparam fa6 = $&sign
alterparam scan = 0
alterparam pattern = 0
alterparam lo1 = -0.006
alterparam hi1 = 0.006

* The window at code 0 takes a step between 1.5 and 5 mV
let size = abs(middle)
if middle > 0
  let lo_zero = -(size + 1)*5e-3 - 3e-3
  let hi_zero = -(size - 1)*1.5e-3 + 3e-3
else
  let lo_zero = -8e-3
  let hi_zero = 8e-3
  if middle < 0
    let lo_zero = (size - 1)*1.5e-3 - 3e-3
    let hi_zero = (size + 1)*5e-3 + 3e-3
  end
end
alterparam lo2 = $&lo_zero
alterparam hi2 = $&hi_zero

* Carry the results past the next analysis, which starts a new plot
let from1 = te0 + s1*tper + 0.6e-9
let to1 = te0 + s2*tper - 0.15e-9
let from2 = te0 + s2*tper + 0.6e-9
let to2 = te0 + (s2 + nramp)*tper - 0.15e-9
let stop1 = te0 + s2*tper
let stop2 = te0 + (s2 + nramp)*tper
set from1 = $&from1
set to1 = $&to1
set from2 = $&from2
set to2 = $&to2
set stop1 = $&stop1
set stop2 = $&stop2
set nramp = $&nramp
set s1 = $&s1
set s2 = $&s2
set middle = $&middle
set lo_zero = $&lo_zero
set hi_zero = $&hi_zero
set clk_to_q = $&clk_to_q
reset

* Ramp the input at the odd code and at code 0
tran 50p $stop2 0 100p
let flip_middle = -1
let flip_zero = -1
meas tran flip_middle when v(outp)=0.9 rise=1 from=$from1 to=$to1
meas tran flip_zero when v(outp)=0.9 rise=1 from=$from2 to=$to2
if flip_middle < 0 or flip_zero < 0
  echo "a ramp segment never flipped"
  quit
end

* Threshold is the input midway between the last low and first high sample
let tper = 1.25e-9
let te0 = 0.625e-9
let nramp = $nramp
let s1 = $s1
let s2 = $s2
let middle = $middle
let lo_zero = $lo_zero
let hi_zero = $hi_zero
let vth_middle = -0.006 + (floor((flip_middle - te0 - s1*tper)/tper) - 0.5)*0.012/(nramp - 1)
let vth_zero = lo_zero + (floor((flip_zero - te0 - s2*tper)/tper) - 0.5)*(hi_zero - lo_zero)/(nramp - 1)

* Set the neighbour on the other side of zero
let neighbour = middle + 1
if vth_middle > 0
  let neighbour = middle - 1
end
let sign = 0
if neighbour < 0
  let sign = 1
end
let bits = abs(neighbour)
let bit = bits - 2*floor(bits/2)
alterparam fa0 = $&bit
let bits = floor(bits/2)
let bit = bits - 2*floor(bits/2)
alterparam fa1 = $&bit
let bits = floor(bits/2)
let bit = bits - 2*floor(bits/2)
alterparam fa2 = $&bit
let bits = floor(bits/2)
let bit = bits - 2*floor(bits/2)
alterparam fa3 = $&bit
let bits = floor(bits/2)
let bit = bits - 2*floor(bits/2)
alterparam fa4 = $&bit
let bits = floor(bits/2)
let bit = bits - 2*floor(bits/2)
alterparam fa5 = $&bit
let bits = floor(bits/2)
alterparam fa6 = $&sign
set neighbour = $&neighbour
set vth_middle = $&vth_middle
set vth_zero = $&vth_zero
reset

* Ramp the input at the neighbour
tran 50p $stop1 0 100p
let flip_neighbour = -1
meas tran flip_neighbour when v(outp)=0.9 rise=1 from=$from1 to=$to1
if flip_neighbour < 0
  echo "the ramp at the neighbouring code never flipped"
  quit
end
let tper = 1.25e-9
let te0 = 0.625e-9
let nramp = $nramp
let s1 = $s1
let middle = $middle
let neighbour = $neighbour
let vth_middle = $vth_middle
let vth_zero = $vth_zero
let clk_to_q = $clk_to_q
let vth_neighbour = -0.006 + (floor((flip_neighbour - te0 - s1*tper)/tper) - 0.5)*0.012/(nramp - 1)

* Keep the code whose threshold is nearer zero
let trim_code = middle
let vth_used = vth_middle
if abs(vth_neighbour) < abs(vth_middle)
  let trim_code = neighbour
  let vth_used = vth_neighbour
end
let offset_mv = 1000*vth_used
let offset_untrimmed_mv = 1000*vth_zero

* Mean step from code 0, or the step between the two codes when code 0 is kept
if trim_code = 0
  let trim_step_mv = 1000*abs(vth_middle - vth_neighbour)
else
  let trim_step_mv = 1000*abs(vth_used - vth_zero)/abs(trim_code)
end
let clk_to_q_ps = 1e12*clk_to_q
echo "trim_code = $&trim_code"
echo "offset_mv = $&offset_mv"
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "clk_to_q_ps = $&clk_to_q_ps"
.endc
.end
