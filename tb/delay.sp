jalon-energy comparator delay: 10 mV at 875 Hz, the channel alone
* The input starts at its positive peak, so the operating point finds the comparator decided.
* The chop edges couple into the pins as in the unit. Their kicks last a few ns and cross zero near
* a crossing of the signal, so the crossing is taken on the filter bank's own voltage (sa against
* cm), which the pins follow.
.include tb/channel.inc
Vdd vdd 0 {vdd}

Bsa sa 0 v = 1.5 + 0.01*cos(2*pi*875*time)

.control
save v(sa) v(cm) v(q) v(vdd)
tran 0.2u 3.5m 0 0.5u
wrdata delay.dat v(sa) v(cm) v(q) v(vdd)
rusage all
.endc
.end
