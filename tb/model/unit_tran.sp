jalon-energy model: the whole unit at 100 mV and 875 Hz on all inputs in phase
* One settling period and two measured ones. The sine starts at its peak, so the comparators
* are decided at the operating point.
.include @HEADER@
.include @NETLIST@
@UNIT@
Vdd vdd 0 {vdd}

Bsa sa 0 v = 1.5 + 0.1*cos(2*pi*875*time)
Bsb sb 0 v = 1.5 + 0.1*cos(2*pi*875*time)
Bsc sc 0 v = 1.5 + 0.1*cos(2*pi*875*time)

.control
save v(vout) v(vcm)
tran 1u 3.4286m 0 1u
wrdata unit.dat v(vout) v(vcm)
.endc
.end
