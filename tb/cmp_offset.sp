jalon-energy comparator offset: +-15 mV triangle, falling then rising, the channel alone
* A +-15 mV sweep is more than 7 sigma at the 2 mV limit, so every sample trips both ways.
* The mean of the rising and the falling trip cancels the comparator's lag on the 30 mV/0.5 ms ramp.
* It starts at +15 mV because the operating point converges with q high and falls back to a
* transient one with q low (design notes, Operating point of the lean channel).
* The trip is read on the filter bank's own voltage (sa against cm), which the pins follow at DC,
* so that the chopper's short kicks on the pins do not enter the figure.
.include tb/channel.inc
Vdd vdd 0 {vdd}

Vsa sa 0 pwl(0 1.515 0.5m 1.485 1m 1.515)

.control
save v(sa) v(cm) v(q) v(vdd)
tran 0.5u 1m 0 0.5u
wrdata cmp_offset.dat v(sa) v(cm) v(q) v(vdd)
rusage all
.endc
.end
