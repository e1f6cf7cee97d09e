jalon-energy transfer: 10 to 150 mV at 875 Hz, two periods each
* The amplitude steps at zero crossings of the 875 Hz carrier every 2 periods: one period settles
* the output filter and the comparators, the next is measured.
.include tb/common.inc
Vdd vdd 0 {vdd}

Vamp amp 0 pwl(0 0.01 2.28571m 0.01 2.28572m 0.02 4.57143m 0.02 4.57144m 0.05 6.85714m 0.05 6.85715m 0.1 9.14286m 0.1 9.14287m 0.15)
Bsa sa 0 v = 1.5 + v(amp)*sin(2*pi*875*time)
Bsb sb 0 v = 1.5 + v(amp)*sin(2*pi*875*time)
Bsc sc 0 v = 1.5 + v(amp)*sin(2*pi*875*time)

.control
save v(vout) v(vcm)
tran 1u 11.434m 0 1u
wrdata transfer.dat v(vout) v(vcm)
rusage all
.endc
.end
