* Phase interpolator code sweep

.param tclk=1.25n
.param tw={5*tclk}
.param tstart=5n
.param tedge=100p

* Supply, with a series step for the sensitivity runs
vsup vdd_bench 0 {vdd}
vstep vdd vdd_bench dc 0

* Quadrature clocks, 0.4 Vpp a side around 1.3 V, 80 ps 20-80% edges, 50 ohm a side
vcip cip 0 pulse(1.1 1.5 0 133p 133p {tclk/2-133p} {tclk})
vcin cin 0 pulse(1.5 1.1 0 133p 133p {tclk/2-133p} {tclk})
vcqp cqp 0 pulse(1.1 1.5 {tclk/4} 133p 133p {tclk/2-133p} {tclk})
vcqn cqn 0 pulse(1.5 1.1 {tclk/4} 133p 133p {tclk/2-133p} {tclk})
rcip cip cki_p 50
rcin cin cki_n 50
rcqp cqp ckq_p 50
rcqn cqn ckq_n 50

* Gray code, one code a window: bit i rises after 2^i windows and repeats every 2^(i+2)
vg0 g0 0 pulse(0 {vdd} {tstart+1*tw} {tedge} {tedge} {2*tw-tedge} {4*tw})
vg1 g1 0 pulse(0 {vdd} {tstart+2*tw} {tedge} {tedge} {4*tw-tedge} {8*tw})
vg2 g2 0 pulse(0 {vdd} {tstart+4*tw} {tedge} {tedge} {8*tw-tedge} {16*tw})
vg3 g3 0 pulse(0 {vdd} {tstart+8*tw} {tedge} {tedge} {16*tw-tedge} {32*tw})
vg4 g4 0 pulse(0 {vdd} {tstart+16*tw} {tedge} {tedge} {32*tw-tedge} {64*tw})
* bit 5 falls again at code 64, which is code 0
vg5 g5 0 pulse(0 {vdd} {tstart+32*tw} {tedge} {tedge} {32*tw-tedge} {128*tw})
rg0 g0 code0 100
rg1 g1 code1 100
rg2 g2 code2 100
rg3 g3 code3 100
rg4 g4 code4 100
rg5 g5 code5 100

* Band code for the process, told apart by the corner supply (ss 1.71 V, tt 1.8 V, ff 1.89 V)
.param bandcode={vdd < 1.75 ? 0 : vdd > 1.85 ? 3 : 2}
vb1 band1 0 {vdd*floor(bandcode/2)}
vb0 band0 0 {vdd*(bandcode-2*floor(bandcode/2))}

* Bias, 50 uA with 1 Mohm and 1 pF of output impedance
iref vdd_bench iref 50u
rref vdd_bench iref 1meg
cref vdd_bench iref 1p

* Lane load on each output
cloadp outp 0 150f
cloadn outn 0 150f

xdut cki_p cki_n ckq_p ckq_n code5 code4 code3 code2 code1 code0 band1 band0 outp outn iref vdd 0 phase_interpolator

.control
set wr_singlescale
set wr_vecnames
option klu

* Sweep all 64 codes and back to 0
tran 5p 411.25n 0 20p
wrdata interpolator_sweep.txt v(cki_p,cki_n) v(outp) v(outn)
meas tran block_current avg i(vstep) from=10n to=410n
let current_ma = abs(block_current) * 1000
echo "current_ma = $&current_ma"

* Rerun codes 0 to 8 at 20 mV above and below
alter vstep dc=0.02
tran 5p 61.25n 0 20p
wrdata interpolator_vdd_up.txt v(cki_p,cki_n) v(outp)
alter vstep dc=-0.02
tran 5p 61.25n 0 20p
wrdata interpolator_vdd_down.txt v(cki_p,cki_n) v(outp)
.endc
.end
