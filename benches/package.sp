* Package and supply aggressor

.subckt package vdd_in vss_in vdd_die vss_die
Rvdd vdd_in vdd_mid 0.1
Lvdd vdd_mid vdd_die 1n
Rvss vss_in vss_mid 0.1
Lvss vss_mid vss_die 1n
.ends package

* Triangular 20 mA pulse, 0.5 ns wide at the base, every 10 ns, drawn from vdd into vss.
* It is zero at t = 0, so the operating point does not see it. Keep the 1 ps top, because
* ngspice replaces a zero pulse width by its default and the current then stays high.
.subckt aggressor vdd vss start=2n
Iaggressor vdd vss pulse(0 20m {start} 0.25n 0.25n 1p 10n)
.ends aggressor
