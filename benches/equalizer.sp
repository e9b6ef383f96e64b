Equalizer boost, tap reach and tap delay

* Supply and bias
vsup vdd 0 {vdd}
irefa vdd refa 50u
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
xa inpa inna outpa outna cal ta4 ta3 ta2 ta1 ta0 dl3 dl2 dl1 dl0 dg2 dg1 dg0 refa vdd 0 equalizer
xb inpb innb outpb outnb cal tb4 tb3 tb2 tb1 tb0 dl3 dl2 dl1 dl0 dg2 dg1 dg0 refb vdd 0 equalizer

* Four slicer inputs (10 fF each) and 30 fF of wire a side
cloadpa outpa 0 70f
cloadna outna 0 70f
cloadpb outpb 0 70f
cloadnb outnb 0 70f

.control
let vhi = @vsup[dc]
let ui = 625e-12
echo "# delay_code tap_delay_ui ba_ratio" > equalizer_sweep.txt

* Tap delay at every delay code, tap code 0 on xa and 31 on xb
alter vtb4 dc = $&vhi
alter vtb3 dc = $&vhi
alter vtb2 dc = $&vhi
alter vtb1 dc = $&vhi
alter vtb0 dc = $&vhi
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = $code
  let bit3 = floor(value/8)*vhi
  let bit2 = (floor(value/4) - 2*floor(value/8))*vhi
  let bit1 = (floor(value/2) - 2*floor(value/4))*vhi
  let bit0 = (value - 2*floor(value/2))*vhi
  alter vdl3 dc = $&bit3
  alter vdl2 dc = $&bit2
  alter vdl1 dc = $&bit1
  alter vdl0 dc = $&bit0
  ac lin 16 10e6 310e6
  let hmain = v(outpa)-v(outna)
  let htap = (v(outpb)-v(outnb)) - hmain
  let dphase = (cph(htap)[15]-cph(htap)[14]) - (cph(hmain)[15]-cph(hmain)[14])
  let delay = -dphase/(2*pi*20e6)/ui
  let ratio = 1 - real((v(outpb)[0]-v(outnb)[0])/hmain[0])
  echo "delay_code $code: tap delay $&delay UI, b/a $&ratio"
  echo "delay $code $&delay $&ratio" >> equalizer_sweep.txt
end

* Boost at every tap code for the ss, tt and ff delay codes of the post script
alter vtb4 dc = $&vhi
alter vta4 dc = 0
foreach code 4 7 12
  let value = $code
  let bit3 = floor(value/8)*vhi
  let bit2 = (floor(value/4) - 2*floor(value/8))*vhi
  let bit1 = (floor(value/2) - 2*floor(value/4))*vhi
  let bit0 = (value - 2*floor(value/2))*vhi
  alter vdl3 dc = $&bit3
  alter vdl2 dc = $&bit2
  alter vdl1 dc = $&bit1
  alter vdl0 dc = $&bit0
  foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let tapvalue = $tap
    let tbit3 = floor(tapvalue/8)*vhi
    let tbit2 = (floor(tapvalue/4) - 2*floor(tapvalue/8))*vhi
    let tbit1 = (floor(tapvalue/2) - 2*floor(tapvalue/4))*vhi
    let tbit0 = (tapvalue - 2*floor(tapvalue/2))*vhi
    alter vta3 dc = $&tbit3
    alter vta2 dc = $&tbit2
    alter vta1 dc = $&tbit1
    alter vta0 dc = $&tbit0
    alter vtb3 dc = $&tbit3
    alter vtb2 dc = $&tbit2
    alter vtb1 dc = $&tbit1
    alter vtb0 dc = $&tbit0
    ac lin 3 1e6 800e6
    let ha = v(outpa)-v(outna)
    let hb = v(outpb)-v(outnb)
    let boosta = db(mag(ha[2])/mag(ha[0]))
    let boostb = db(mag(hb[2])/mag(hb[0]))
    let upper = $tap + 16
    echo "boost $code $tap $&boosta" >> equalizer_sweep.txt
    echo "boost $code $&upper $&boostb" >> equalizer_sweep.txt
  end
end
echo "# end" >> equalizer_sweep.txt
.endc
.end
