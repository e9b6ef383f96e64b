Equalizer boost, tap reach and tap delay

* Supply and bias, copy a's supply through an ammeter
vsup vdd 0 {vdd}
vmeasa vdd vdda 0
irefa vdda refa 50u
rrefa vdd refa 1meg
crefa vdd refa 1p
irefb vdd refb 50u
rrefb vdd refb 1meg
crefb vdd refb 1p

* Differential source, 50 ohm a side at the termination's common mode
vinp srcp 0 dc {0.694*vdd} ac 0.5
vinn srcn 0 dc {0.694*vdd} ac 0.5 180
rap srcp inpa 50
ran srcn inna 50
rbp srcp inpb 50
rbn srcn innb 50

* Code inputs, shared by both copies except the tap code
vcal cal 0 0
vcalstep calstep 0 0
vcalneg calneg 0 0
* gain trim at its reset code 32
vgn5 gn5 0 {vdd}
vgn4 gn4 0 0
vgn3 gn3 0 0
vgn2 gn2 0 0
vgn1 gn1 0 0
vgn0 gn0 0 0
vdl3 dl3 0 0
vdl2 dl2 0 0
vdl1 dl1 0 0
vdl0 dl0 0 0
vdg2 dg2 0 0
vdg1 dg1 0 0
vdg0 dg0 0 0
vta4 ta4 0 0
vta3 ta3 0 0
vta2 ta2 0 0
vta1 ta1 0 0
vta0 ta0 0 0
vtb4 tb4 0 0
vtb3 tb3 0 0
vtb2 tb2 0 0
vtb1 tb1 0 0
vtb0 tb0 0 0

* Two copies, so one AC run compares two tap codes
xa inpa inna outpa outna cal calstep calneg ta4 ta3 ta2 ta1 ta0 dl3 dl2 dl1 dl0 dg2 dg1 dg0 gn5 gn4 gn3 gn2 gn1 gn0 refa vdda 0 equalizer
xb inpb innb outpb outnb cal calstep calneg tb4 tb3 tb2 tb1 tb0 dl3 dl2 dl1 dl0 dg2 dg1 dg0 gn5 gn4 gn3 gn2 gn1 gn0 refb vdd 0 equalizer

* Slicer clocks and trims
* The lane clocks d0 and e0 on one phase and d1 and e1 on the other, so at any instant two slicers evaluate and two
* precharge. The evaluating pair is held high here and the other low, all at trim code 0.
vckhi ckhi 0 {vdd}
vcklo cklo 0 0
vtrim trimlo 0 0

* Each copy drives its output bus and the lane's four slicers
cwpa outpa 0 30f
cwna outna 0 30f
xd0a outpa outna ckhi d0pa d0na trimlo trimlo trimlo trimlo trimlo trimlo trimlo vdd 0 slicer
xd1a outpa outna cklo d1pa d1na trimlo trimlo trimlo trimlo trimlo trimlo trimlo vdd 0 slicer
xe0a outpa outna ckhi e0pa e0na trimlo trimlo trimlo trimlo trimlo trimlo trimlo vdd 0 slicer
xe1a outpa outna cklo e1pa e1na trimlo trimlo trimlo trimlo trimlo trimlo trimlo vdd 0 slicer
cwpb outpb 0 30f
cwnb outnb 0 30f
xd0b outpb outnb ckhi d0pb d0nb trimlo trimlo trimlo trimlo trimlo trimlo trimlo vdd 0 slicer
xd1b outpb outnb cklo d1pb d1nb trimlo trimlo trimlo trimlo trimlo trimlo trimlo vdd 0 slicer
xe0b outpb outnb ckhi e0pb e0nb trimlo trimlo trimlo trimlo trimlo trimlo trimlo vdd 0 slicer
xe1b outpb outnb cklo e1pb e1nb trimlo trimlo trimlo trimlo trimlo trimlo trimlo vdd 0 slicer

* Operating point
* Direct Newton and both gmin steppings fail on this bench at every code, and source stepping finds the point, so
* skip straight to it (ss_hot takes 40 CPU s with the same figures, where CI once stopped it at 10 minutes). KLU
* gave the same sweep at tt as the default solver in 20% less time. The evaluating slicers' latches rest at their
* balance point, with both integration nodes discharged as after a decision.
.option noopiter klu gminsteps=0

.control
* Supply current of one copy, iref included, at tap code 0
op
let supply = i(vmeasa)*1000
echo "supply_ma = $&supply"

* The sweep's own vectors go in the constant plot, which outlives every analysis
setplot const
let vhi = @vsup[dc]
let ui = 625e-12
echo "# delay_code tap_delay_ui ba_ratio" > equalizer_sweep.txt

* Tap delay and the least and greatest boost at the ss, tt and ff delay codes of lane/trims.py, and the boost at
* every tap code at the tt delay code only, whose curve gives the largest step between neighbouring codes
* Copy a takes tap code t and copy b takes 31 - t, so the first run of each delay code compares codes 0 and 31 and
* also gives the tap delay, the common-mode conversion and the output offset at both ends. Its sweep has 17 MHz
* steps, which land on 1, 290, 307 and 800 MHz. Each run needs its own operating point, about 3 CPU s at tt.
foreach code 1 5 10
  let value = $code
  let bit3 = floor(value/8)*vhi
  let bit2 = (floor(value/4) - 2*floor(value/8))*vhi
  let bit1 = (floor(value/2) - 2*floor(value/4))*vhi
  let bit0 = (value - 2*floor(value/2))*vhi
  alter vdl3 dc = $&bit3
  alter vdl2 dc = $&bit2
  alter vdl1 dc = $&bit1
  alter vdl0 dc = $&bit0
  if value = 5
    set taps = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
  else
    set taps = ( 0 )
  end
  foreach tap $taps
    let tapvalue = $tap
    let tbit3 = floor(tapvalue/8)*vhi
    let tbit2 = (floor(tapvalue/4) - 2*floor(tapvalue/8))*vhi
    let tbit1 = (floor(tapvalue/2) - 2*floor(tapvalue/4))*vhi
    let tbit0 = (tapvalue - 2*floor(tapvalue/2))*vhi
    let cbit3 = vhi - tbit3
    let cbit2 = vhi - tbit2
    let cbit1 = vhi - tbit1
    let cbit0 = vhi - tbit0
    alter vta4 dc = 0
    alter vta3 dc = $&tbit3
    alter vta2 dc = $&tbit2
    alter vta1 dc = $&tbit1
    alter vta0 dc = $&tbit0
    alter vtb4 dc = $&vhi
    alter vtb3 dc = $&cbit3
    alter vtb2 dc = $&cbit2
    alter vtb1 dc = $&cbit1
    alter vtb0 dc = $&cbit0
    if tapvalue = 0
      ac lin 48 1e6 800e6
      let last = 47
    else
      ac lin 3 1e6 800e6
      let last = 2
    end
    let ha = v(outpa)-v(outna)
    let hb = v(outpb)-v(outnb)
    let boosta = db(mag(ha[last])/mag(ha[0]))
    let boostb = db(mag(hb[last])/mag(hb[0]))
    let upper = 31 - tapvalue
    echo "boost $code $tap $&boosta" >> equalizer_sweep.txt
    echo "boost $code $&upper $&boostb" >> equalizer_sweep.txt

    * Tap delay: group delay of H(31) - H(0) less that of H(0), between 290 and 307 MHz
    if tapvalue = 0
      let htap = hb - ha
      let dphase = (cph(htap)[18]-cph(htap)[17]) - (cph(ha)[18]-cph(ha)[17])
      let delay = -dphase/(2*pi*17e6)/ui
      let ratio = 1 - real(hb[0]/ha[0])
      echo "delay_code $code: tap delay $&delay UI, b/a $&ratio"
      echo "delay $code $&delay $&ratio" >> equalizer_sweep.txt

      * Common mode in, differential out at 800 MHz, at sigp and sign and at both copies' outputs
      alter @vinn[acphase] = 0
      ac lin 1 800e6 800e6
      let common = mag((v(inpa)+v(inna))/2)
      let inner = mag(v(xa.sigp)-v(xa.sign))/common
      let outera = mag(v(outpa)-v(outna))/common
      let outerb = mag(v(outpb)-v(outnb))/common
      echo "common $code $&inner $&outera $&outerb" >> equalizer_sweep.txt
      alter @vinn[acphase] = 180

      * Output offset in mV with cal asserted, copy a at tap code 0 and copy b at 31
      alter vcal dc = $&vhi
      op
      let offseta = (v(outpa)-v(outna))*1000
      let offsetb = (v(outpb)-v(outnb))*1000
      echo "delay_code $code: offset $&offseta mV at tap 0, $&offsetb mV at tap 31"
      echo "offset $code $&offseta $&offsetb" >> equalizer_sweep.txt
      alter vcal dc = 0
    end
  end
end
echo "# end" >> equalizer_sweep.txt

* Bandwidth of copy a, left at tap code 0 by the last run, with the peaking of the main path
ac dec 40 1e7 2e10
let hrel = mag(v(outpa)-v(outna))/mag(v(outpa)[0]-v(outna)[0])
meas ac bandwidth when hrel=0.7071 fall=1
let bandwidth_ghz = bandwidth/1e9
echo "bandwidth_ghz = $&bandwidth_ghz"
.endc
.end
