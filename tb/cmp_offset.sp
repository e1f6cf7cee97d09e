jalon-energy comparator offset: +-15 mV triangle on in_a, rising then falling
.include tb/common.inc
Vdd vdd 0 {vdd}

Vsa sa 0 pwl(0 1.485 1m 1.515 2m 1.485)
Vsb sb 0 1.5
Vsc sc 0 1.5

.control
save v(in_a) v(vcm) v(xdut.q_a) v(vdd)
tran 0.5u 2m 0 0.5u
wrdata cmp_offset.dat v(in_a) v(vcm) v(xdut.q_a) v(vdd)
.endc
.end
