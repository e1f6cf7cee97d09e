* unit under test with its bench surroundings
.include circuits/energy_unit.spice
Xdut vdd 0 in_a in_b in_c vcm iref vout energy_unit

* 100 nA reference with its 100 MOhm || 0.5 pF source impedance
Iref vdd iref 100n
Rref vdd iref 100meg
Cref vdd iref 0.5p

* filter bank common mode through its 50 kOhm output
Vcm cm 0 1.5
Rcm cm vcm 50k

* filter bank outputs
Ra sa in_a 50k
Rb sb in_b 50k
Rc sc in_c 50k

* detector load
Xload vout 0 cap_cmim w=25.8u l=25.8u

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17 rshunt=1e13
