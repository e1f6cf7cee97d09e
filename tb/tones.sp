jalon-energy tones: each channel's DC gain, a quiet interval, then three tones averaged over 16 ms
* Each channel gets its own +100 mV and -100 mV step (0.35 ms each, 10 us edges) while the
* others sit at the common mode, so a dead, halved or inverted channel shows in its own gain.
* The step gain is read over one whole chop period, where the chopped standing error cancels.
* Then every input sits exactly at the common mode for 0.4 ms, the worst case for the
* comparators' current, and the quiet power is taken over its last chop period.
* The tones start at 2.5 ms: 150, 100 and 50 mV at 375, 625 and 875 Hz on a, b and c.
* They are switched on by a PWL gate rather than u(), because its corner gives ngspice a
* breakpoint there. With u() alone a time step straddled the start while all three comparators
* sat at balance, and the run stopped at 2.4999 ms.
.include tb/common.inc
Vdd vdd 0 {vdd}

Vsta sta 0 pwl(0 0 10u 0.1 350u 0.1 360u -0.1 700u -0.1 710u 0)
Vstb stb 0 pwl(0 0 700u 0 710u 0.1 1050u 0.1 1060u -0.1 1400u -0.1 1410u 0)
Vstc stc 0 pwl(0 0 1400u 0 1410u 0.1 1750u 0.1 1760u -0.1 2100u -0.1 2110u 0)
Vgate gate 0 pwl(0 0 2.5m 0 2.5001m 1)
Bsa sa 0 v = 1.5 + v(sta) + v(gate)*0.15*sin(2*pi*375*(time-2.5m))
Bsb sb 0 v = 1.5 + v(stb) + v(gate)*0.10*sin(2*pi*625*(time-2.5m))
Bsc sc 0 v = 1.5 + v(stc) + v(gate)*0.05*sin(2*pi*875*(time-2.5m))

.control
save v(vout) v(vcm) v(vdd) i(Vdd)
tran 1u 18.5m 0 1u
wrdata tones.dat v(vout) v(vcm) v(vdd) i(Vdd)
rusage all
.endc
.end
