* equalizer, a small extraction with known loads
.subckt equalizer sigp sign outp outn c11p c11n nchain vdd vss
X0 outn sigp xfront_mainsp vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
C0 sigp vss 4e-14
C1 sigp line3 2.0e-14
C2 sign vss 40f
C3 sigp sign 1e-15
C4 sign vss 9.0e-15
C5 outp vss 30f
C6 outn vss 3.3e-14
C7 c11p vss 20f
C8 c11n vss 20f
C9 xfront_mainsp vss 60f
C10 xfront_mainsn vss 6e-14
C11 nchain vss 0.5p
C12 nchain nchain 1p
.ends equalizer
