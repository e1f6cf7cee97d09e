jalon-energy start-up: supply ramp in 10 us with in_a at +20 mV, then at -20 mV
* b and c sit 2 mV above the common mode, off the balance that every chop edge would decide.
.include tb/common.inc
Vdd vdd 0 pwl(0 0 10u {vdd})

Vsa sa 0 1.52
Vsb sb 0 1.502
Vsc sc 0 1.502

.control
save v(xdut.q_a) v(vdd) i(Vdd)
tran 0.1u 300u 0 0.5u
wrdata startup_positive.dat v(xdut.q_a) v(vdd) i(Vdd)
alter Vsa dc=1.48
tran 0.1u 300u 0 0.5u
wrdata startup_negative.dat v(xdut.q_a) v(vdd) i(Vdd)
rusage all
.endc
.end
