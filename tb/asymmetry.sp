jalon-energy asymmetry: 150 mV at 875 Hz on channel a alone
* One channel at a time, because an 875 Hz tone falls in one band of the filter bank and three
* channels in phase would average their mismatch.
* b and c sit 2 mV above the common mode, as a quiet band's own offset would hold them. Exactly at
* the common mode their comparators have no preferred side, and every chop edge kicks them
* across, which triples the time points of the run.
* Every input starts 20 mV higher and drops to its signal at 50 to 60 us, because the operating
* point converges only with every comparator's q high (design notes, Operating point of the lean
* channel). The first period settles; periods 1 to 4 are measured.
.include tb/common.inc
Vdd vdd 0 {vdd}

Vlift lift 0 pwl(0 0.02 50u 0.02 60u 0)
Bsa sa 0 v = 1.5 + v(lift) + 0.15*sin(2*pi*875*time)
Bsb sb 0 v = 1.502 + v(lift)
Bsc sc 0 v = 1.502 + v(lift)

.control
save v(vout) v(vcm) v(xdut.s_a) v(xdut.xch_a.xrec_f) v(xdut.q_a) v(vdd)
tran 1u 5.75m 0 1u
wrdata asymmetry.dat v(vout) v(vcm) v(xdut.s_a) v(xdut.xch_a.xrec_f) v(xdut.q_a) v(vdd)
rusage all
.endc
.end
