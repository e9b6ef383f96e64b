Slicer offset after trim

* Supply
Vdd vdd 0 {vdd}

* Timing and stimulus parameters
* te0 is the first rising clock edge at 50%, tper the 800 MHz period.
.param te0=0.625n tper=1.25n vcm=1.4
.param scan=1 pattern=0.06
.param lo1=0 hi1=0 lo2=0 hi2=0 lo3=0 hi3=0
.param fa0=0 fa1=0 fa2=0 fa3=0 fa4=0 fa5=0 fa6=0
.param fb0=0 fb1=0 fb2=0 fb3=0 fb4=0 fb5=0 fb6=0

* Clock from the interpolator, CMOS with 50 ps edges
Vck ck 0 PULSE(0 {vdd} 0.6n 50p 50p 575p 1.25n)
Rck ck clk 50

* Equaliser output, 300 ohm per side
Vp srcp 0 PWL(0 {vcm+(-pattern)/2}
+ {te0+1*tper-0.35n} {vcm+(-pattern)/2}
+ {te0+1*tper-0.3n} {vcm+(pattern)/2}
+ {te0+2*tper-0.35n} {vcm+(pattern)/2}
+ {te0+2*tper-0.3n} {vcm+(-pattern)/2}
+ {te0+3*tper-0.35n} {vcm+(-pattern)/2}
+ {te0+3*tper-0.3n} {vcm+(pattern)/2}
+ {te0+4*tper-0.35n} {vcm+(pattern)/2}
+ {te0+4*tper-0.3n} {vcm+(-pattern)/2}
+ {te0+5*tper-0.35n} {vcm+(-pattern)/2}
+ {te0+5*tper-0.3n} {vcm+(pattern)/2}
+ {te0+6*tper-0.35n} {vcm+(pattern)/2}
+ {te0+6*tper-0.3n} {vcm}
+ {te0+7*tper-0.35n} {vcm+(0)/2}
+ {te0+7*tper-0.3n} {vcm+(lo1)/2}
+ {te0+7*tper} {vcm+(lo1)/2}
+ {te0+54*tper} {vcm+(hi1)/2}
+ {te0+55*tper-0.35n} {vcm+(hi1)/2}
+ {te0+55*tper-0.3n} {vcm+(lo2)/2}
+ {te0+55*tper} {vcm+(lo2)/2}
+ {te0+102*tper} {vcm+(hi2)/2}
+ {te0+103*tper-0.35n} {vcm+(hi2)/2}
+ {te0+103*tper-0.3n} {vcm+(lo3)/2}
+ {te0+103*tper} {vcm+(lo3)/2}
+ {te0+150*tper} {vcm+(hi3)/2})
Vn srcn 0 PWL(0 {vcm-(-pattern)/2}
+ {te0+1*tper-0.35n} {vcm-(-pattern)/2}
+ {te0+1*tper-0.3n} {vcm-(pattern)/2}
+ {te0+2*tper-0.35n} {vcm-(pattern)/2}
+ {te0+2*tper-0.3n} {vcm-(-pattern)/2}
+ {te0+3*tper-0.35n} {vcm-(-pattern)/2}
+ {te0+3*tper-0.3n} {vcm-(pattern)/2}
+ {te0+4*tper-0.35n} {vcm-(pattern)/2}
+ {te0+4*tper-0.3n} {vcm-(-pattern)/2}
+ {te0+5*tper-0.35n} {vcm-(-pattern)/2}
+ {te0+5*tper-0.3n} {vcm-(pattern)/2}
+ {te0+6*tper-0.35n} {vcm-(pattern)/2}
+ {te0+6*tper-0.3n} {vcm}
+ {te0+7*tper-0.35n} {vcm-(0)/2}
+ {te0+7*tper-0.3n} {vcm-(lo1)/2}
+ {te0+7*tper} {vcm-(lo1)/2}
+ {te0+54*tper} {vcm-(hi1)/2}
+ {te0+55*tper-0.35n} {vcm-(hi1)/2}
+ {te0+55*tper-0.3n} {vcm-(lo2)/2}
+ {te0+55*tper} {vcm-(lo2)/2}
+ {te0+102*tper} {vcm-(hi2)/2}
+ {te0+103*tper-0.35n} {vcm-(hi2)/2}
+ {te0+103*tper-0.3n} {vcm-(lo3)/2}
+ {te0+103*tper} {vcm-(lo3)/2}
+ {te0+150*tper} {vcm-(hi3)/2})
Rp srcp inp 300
Rn srcn inn 300

* Trim pins
* In the scan each pin is a counter bit in series with a fixed level. The scan runs codes +0 to +63, then -0 to -63,
* one code a clock period from edge 6, and the levels hold the codes of the three ramp segments afterwards.
Vscan0 trim0_src fix0 PULSE(0 {scan*vdd} {te0+6*tper-0.6n+1*tper} 50p 50p {1*tper-50p} {2*tper})
Vscan1 trim1_src fix1 PULSE(0 {scan*vdd} {te0+6*tper-0.6n+2*tper} 50p 50p {2*tper-50p} {4*tper})
Vscan2 trim2_src fix2 PULSE(0 {scan*vdd} {te0+6*tper-0.6n+4*tper} 50p 50p {4*tper-50p} {8*tper})
Vscan3 trim3_src fix3 PULSE(0 {scan*vdd} {te0+6*tper-0.6n+8*tper} 50p 50p {8*tper-50p} {16*tper})
Vscan4 trim4_src fix4 PULSE(0 {scan*vdd} {te0+6*tper-0.6n+16*tper} 50p 50p {16*tper-50p} {32*tper})
Vscan5 trim5_src fix5 PULSE(0 {scan*vdd} {te0+6*tper-0.6n+32*tper} 50p 50p {32*tper-50p} {64*tper})
Vscan6 trim6_src fix6 PULSE(0 {scan*vdd} {te0+70*tper-0.6n} 50p 50p 1u 2u)
Vfix0 fix0 0 PWL(0 {fa0*vdd} {te0+55*tper-0.3n} {fa0*vdd} {te0+55*tper-0.25n} {fb0*vdd} {te0+103*tper-0.3n} {fb0*vdd} {te0+103*tper-0.25n} 0)
Vfix1 fix1 0 PWL(0 {fa1*vdd} {te0+55*tper-0.3n} {fa1*vdd} {te0+55*tper-0.25n} {fb1*vdd} {te0+103*tper-0.3n} {fb1*vdd} {te0+103*tper-0.25n} 0)
Vfix2 fix2 0 PWL(0 {fa2*vdd} {te0+55*tper-0.3n} {fa2*vdd} {te0+55*tper-0.25n} {fb2*vdd} {te0+103*tper-0.3n} {fb2*vdd} {te0+103*tper-0.25n} 0)
Vfix3 fix3 0 PWL(0 {fa3*vdd} {te0+55*tper-0.3n} {fa3*vdd} {te0+55*tper-0.25n} {fb3*vdd} {te0+103*tper-0.3n} {fb3*vdd} {te0+103*tper-0.25n} 0)
Vfix4 fix4 0 PWL(0 {fa4*vdd} {te0+55*tper-0.3n} {fa4*vdd} {te0+55*tper-0.25n} {fb4*vdd} {te0+103*tper-0.3n} {fb4*vdd} {te0+103*tper-0.25n} 0)
Vfix5 fix5 0 PWL(0 {fa5*vdd} {te0+55*tper-0.3n} {fa5*vdd} {te0+55*tper-0.25n} {fb5*vdd} {te0+103*tper-0.3n} {fb5*vdd} {te0+103*tper-0.25n} 0)
Vfix6 fix6 0 PWL(0 {fa6*vdd} {te0+55*tper-0.3n} {fa6*vdd} {te0+55*tper-0.25n} {fb6*vdd} {te0+103*tper-0.3n} {fb6*vdd} {te0+103*tper-0.25n} 0)
Rtrim0 trim0_src trim0 100
Rtrim1 trim1_src trim1 100
Rtrim2 trim2_src trim2 100
Rtrim3 trim3_src trim3 100
Rtrim4 trim4_src trim4 100
Rtrim5 trim5_src trim5 100
Rtrim6 trim6_src trim6 100

* Slicer and its load (retimer flop input and route)
Xdut inp inn clk outp outn trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 slicer
Cload_p outp 0 5f
Cload_n outn 0 5f

.control
set wr_singlescale
let tper = 1.25e-9
let te0 = 0.625e-9

* Scan the trim code at zero input
tran 50p 168.5n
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
meas tran flip_up when v(outp)=0.9 cross=1 from=8.725n to=87.975n
meas tran flip_down when v(outp)=0.9 cross=1 from=88.725n to=167.975n

* Pick the two codes around the flip
let found = 0
if flip_up > 0
  let found = 1
  let slot = floor((flip_up - te0 - 6*tper)/tper)
  let code_below = slot - 1
  let code_above = slot
  let sign = 0
end
if found = 0
  if flip_down > 0
    let found = 1
    let slot = floor((flip_down - te0 - 70*tper)/tper)
    let code_below = slot
    let code_above = slot - 1
    let sign = 1
  end
end
if found = 0
  echo "no flip in the trim scan: the offset is outside the trim range"
  quit
end
echo "trim scan: flip at magnitude $&slot with sign $&sign"

* Set the ramp segments and their codes
* Segment 1 and 2 hold the codes on either side of the flip, segment 3 holds code 0.
let mag_a = code_below
let mag_b = code_above
if sign = 1
  let mag_a = code_above
  let mag_b = code_below
end
let bits_a = mag_a
let bits_b = mag_b
alterparam scan = 0
alterparam pattern = 0
alterparam lo1 = -0.006
alterparam hi1 = 0.006
alterparam lo2 = -0.006
alterparam hi2 = 0.006
if sign = 0
  let lo_zero = -(slot - 0.5)*5e-3 - 3e-3
  let hi_zero = -(slot - 0.5)*1.5e-3 + 3e-3
else
  let lo_zero = (slot - 0.5)*1.5e-3 - 3e-3
  let hi_zero = (slot - 0.5)*5e-3 + 3e-3
end
alterparam lo3 = $&lo_zero
alterparam hi3 = $&hi_zero
let bit = bits_a - 2*floor(bits_a/2)
alterparam fa0 = $&bit
let bits_a = floor(bits_a/2)
let bit = bits_b - 2*floor(bits_b/2)
alterparam fb0 = $&bit
let bits_b = floor(bits_b/2)
let bit = bits_a - 2*floor(bits_a/2)
alterparam fa1 = $&bit
let bits_a = floor(bits_a/2)
let bit = bits_b - 2*floor(bits_b/2)
alterparam fb1 = $&bit
let bits_b = floor(bits_b/2)
let bit = bits_a - 2*floor(bits_a/2)
alterparam fa2 = $&bit
let bits_a = floor(bits_a/2)
let bit = bits_b - 2*floor(bits_b/2)
alterparam fb2 = $&bit
let bits_b = floor(bits_b/2)
let bit = bits_a - 2*floor(bits_a/2)
alterparam fa3 = $&bit
let bits_a = floor(bits_a/2)
let bit = bits_b - 2*floor(bits_b/2)
alterparam fb3 = $&bit
let bits_b = floor(bits_b/2)
let bit = bits_a - 2*floor(bits_a/2)
alterparam fa4 = $&bit
let bits_a = floor(bits_a/2)
let bit = bits_b - 2*floor(bits_b/2)
alterparam fb4 = $&bit
let bits_b = floor(bits_b/2)
let bit = bits_a - 2*floor(bits_a/2)
alterparam fa5 = $&bit
let bits_a = floor(bits_a/2)
let bit = bits_b - 2*floor(bits_b/2)
alterparam fb5 = $&bit
let bits_b = floor(bits_b/2)
alterparam fa6 = $&sign
alterparam fb6 = $&sign

* Carry the scan results past the next analysis, which starts a new plot
set sign = $&sign
set mag_a = $&mag_a
set mag_b = $&mag_b
set lo_zero = $&lo_zero
set hi_zero = $&hi_zero
set clk_to_q = $&clk_to_q
reset

* Ramp the input at each code
tran 50p 190.3n
let flip1 = -1
let flip2 = -1
let flip3 = -1
meas tran flip1 when v(outp)=0.9 rise=1 from=9.975n to=69.225n
meas tran flip2 when v(outp)=0.9 rise=1 from=69.975n to=129.225n
meas tran flip3 when v(outp)=0.9 rise=1 from=129.975n to=189.225n
if flip1 < 0 or flip2 < 0 or flip3 < 0
  echo "a ramp segment never flipped"
  quit
end

let tper = 1.25e-9
let te0 = 0.625e-9
let sign = $sign
let mag_a = $mag_a
let mag_b = $mag_b
let lo_zero = $lo_zero
let hi_zero = $hi_zero
let clk_to_q = $clk_to_q

* Threshold is the input midway between the last low and first high sample
let slot1 = floor((flip1 - te0 - 7*tper)/tper)
let slot2 = floor((flip2 - te0 - 55*tper)/tper)
let slot3 = floor((flip3 - te0 - 103*tper)/tper)
let vth1 = -0.006 + (slot1 - 0.5)*0.012/47
let vth2 = -0.006 + (slot2 - 0.5)*0.012/47
let vth3 = lo_zero + (slot3 - 0.5)*(hi_zero - lo_zero)/47

* Keep the code whose threshold is nearer zero
let offset_mv = 1000*vth1
let trim_code = mag_a
let vth_used = vth1
if abs(vth2) < abs(vth1)
  let offset_mv = 1000*vth2
  let trim_code = mag_b
  let vth_used = vth2
end
if sign = 1
  let trim_code = -trim_code
end
let offset_untrimmed_mv = 1000*vth3
if trim_code = 0
  let trim_step_mv = 1000*abs(vth2 - vth1)
else
  let trim_step_mv = 1000*abs(vth_used - vth3)/abs(trim_code)
end
let clk_to_q_ps = 1e12*clk_to_q
echo "trim_code = $&trim_code"
echo "offset_mv = $&offset_mv"
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "clk_to_q_ps = $&clk_to_q_ps"
.endc
.end
