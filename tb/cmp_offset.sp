jalon-energy comparator offset: +-15 mV triangle, rising then falling, the channel alone
* A +-15 mV sweep is more than 7 sigma at the 2 mV limit, so every sample trips both ways.
* The mean of the rising and the falling trip cancels the comparator's lag on the 30 mV/0.5 ms ramp.
* The trip is read on the filter bank's own voltage (sa against cm), which the pins follow at DC,
* so that the chopper's short kicks on the pins do not enter the figure.
.include tb/channel.inc
Vdd vdd 0 {vdd}

Vsa sa 0 pwl(0 1.485 0.5m 1.515 1m 1.485)

.control
save v(sa) v(cm) v(q) v(vdd)
tran 0.5u 1m 0 0.5u
wrdata cmp_offset.dat v(sa) v(cm) v(q) v(vdd)
rusage all
.endc
.end
