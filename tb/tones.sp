jalon-energy tones: DC gain, then three tones averaged over 16 ms
.include tb/common.inc
Vdd vdd 0 {vdd}

* +100 mV, -100 mV, then 0 mV DC with 10 us edges; tones from 0.55 ms
Vstep step 0 pwl(0 0.1 0.25m 0.1 0.26m -0.1 0.5m -0.1 0.51m 0)
Bsa sa 0 v = 1.5 + v(step) + u(time-0.55m)*0.15*sin(2*pi*375*(time-0.55m))
Bsb sb 0 v = 1.5 + v(step) + u(time-0.55m)*0.10*sin(2*pi*625*(time-0.55m))
Bsc sc 0 v = 1.5 + v(step) + u(time-0.55m)*0.05*sin(2*pi*875*(time-0.55m))

.control
save v(vout) v(vcm) v(vdd) i(Vdd)
tran 1u 16.55m 0 1u
wrdata tones.dat v(vout) v(vcm) v(vdd) i(Vdd)
.endc
.end
