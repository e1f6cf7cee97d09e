jalon-energy asymmetry: 150 mV at 875 Hz on channel a alone
* One channel at a time, because an 875 Hz tone falls in one band of the filter bank and three
* channels in phase would average their mismatch. b and c sit exactly at the common mode.
* The first period settles; periods 1 to 4 are measured.
.include tb/common.inc
Vdd vdd 0 {vdd}

Bsa sa 0 v = 1.5 + 0.15*sin(2*pi*875*time)
Vsb sb 0 1.5
Vsc sc 0 1.5

.control
save v(vout) v(vcm) v(xdut.s_a) v(xdut.xch_a.xrec.f) v(xdut.q_a) v(vdd)
tran 1u 5.75m 0 1u
wrdata asymmetry.dat v(vout) v(vcm) v(xdut.s_a) v(xdut.xch_a.xrec.f) v(xdut.q_a) v(vdd)
rusage all
.endc
.end
