jalon-energy comparator delay: 10 mV at 875 Hz on in_a
.include tb/common.inc
Vdd vdd 0 {vdd}

* starts at the positive peak so that the operating point finds the comparator decided
* The crossing is taken on the filter bank's own voltage (sa against cm): the chopper's kick on the
* pins lasts a few ns, and near a crossing it would count as one.
Bsa sa 0 v = 1.5 + 0.01*cos(2*pi*875*time)
Vsb sb 0 1.5
Vsc sc 0 1.5

.control
save v(sa) v(cm) v(xdut.q_a) v(vdd)
tran 0.2u 3.5m 0 0.5u
wrdata delay.dat v(sa) v(cm) v(xdut.q_a) v(vdd)
.endc
.end
