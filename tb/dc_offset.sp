jalon-energy systematic offset: +20 mV, -20 mV and 0 mV DC on every input
.include tb/common.inc
Vdd vdd 0 {vdd}

Vstep step 0 pwl(0 0.02 0.33m 0.02 0.34m -0.02 0.66m -0.02 0.67m 0)
Bsa sa 0 v = 1.5 + v(step)
Bsb sb 0 v = 1.5 + v(step)
Bsc sc 0 v = 1.5 + v(step)

.control
save v(vout) v(vcm)
tran 1u 1m 0 1u
wrdata dc_offset.dat v(vout) v(vcm)
rusage all
.endc
.end
