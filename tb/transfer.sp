jalon-energy transfer: 10 to 150 mV at 875 Hz, three periods each
.include tb/common.inc
Vdd vdd 0 {vdd}

* amplitude steps at zero crossings of the 875 Hz carrier, every 3 periods
Vamp amp 0 pwl(0 0.01 3.42857m 0.01 3.42858m 0.02 6.85714m 0.02 6.85715m 0.05
+ 10.28571m 0.05 10.28572m 0.1 13.71428m 0.1 13.71429m 0.15)
Bsa sa 0 v = 1.5 + v(amp)*sin(2*pi*875*time)
Bsb sb 0 v = 1.5 + v(amp)*sin(2*pi*875*time)
Bsc sc 0 v = 1.5 + v(amp)*sin(2*pi*875*time)

.control
save v(vout) v(vcm)
tran 1u 17.15m 0 1u
wrdata transfer.dat v(vout) v(vcm)
.endc
.end
