jalon-energy asymmetry: 150 mV at 875 Hz on every input
.include tb/common.inc
Vdd vdd 0 {vdd}

Bsa sa 0 v = 1.5 + 0.15*sin(2*pi*875*time)
Bsb sb 0 v = 1.5 + 0.15*sin(2*pi*875*time)
Bsc sc 0 v = 1.5 + 0.15*sin(2*pi*875*time)

.control
save v(vout) v(vcm) v(xdut.s_a) v(xdut.xch_a.xrec.f) v(xdut.q_a) v(vdd)
tran 1u 6m 0 1u
wrdata asymmetry.dat v(vout) v(vcm) v(xdut.s_a) v(xdut.xch_a.xrec.f) v(xdut.q_a) v(vdd)
.endc
.end
