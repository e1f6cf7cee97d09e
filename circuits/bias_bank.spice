* bias bank, 100 nA reference to eleven cascoded 20 nA sinks

.subckt bias_bank vdd vss iref ib_gm_a ib_cmp_a ib_rec_a ib_gm_b ib_cmp_b ib_rec_b ib_gm_c ib_cmp_c ib_rec_c
+ ib_sum ib_iv

* reference pin into the input diode stack, 5 units wide and 2 deep
* The pin is the cascode gate, about 1.2 V, so the source's 100 MOhm shunt adds
* about 20 nA at 3.3 V that every output scales with.
XMci1 iref iref nref vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode unit, Vgs above Vdsat
XMci2 iref iref nref vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMci3 iref iref nref vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMci4 iref iref nref vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMci5 iref iref nref vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi1t nref nref nmid vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 20 nA unit, 1.1 mV sigma
XMi2t nref nref nmid vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi3t nref nref nmid vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi4t nref nref nmid vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi5t nref nref nmid vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi1b nmid nref vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi2b nmid nref vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi3b nmid nref vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi4b nmid nref vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi5b nmid nref vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* outputs, one cascoded unit each
XMc1 ib_gm_a iref x1 vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode unit
XM1t x1 nref m1 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 20 nA unit
XM1b m1 nref vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc2 ib_cmp_a iref x2 vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2t x2 nref m2 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2b m2 nref vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc3 ib_rec_a iref x3 vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3t x3 nref m3 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3b m3 nref vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc4 ib_gm_b iref x4 vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4t x4 nref m4 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4b m4 nref vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc5 ib_cmp_b iref x5 vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5t x5 nref m5 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5b m5 nref vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc6 ib_rec_b iref x6 vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6t x6 nref m6 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6b m6 nref vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc7 ib_gm_c iref x7 vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7t x7 nref m7 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7b m7 nref vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc8 ib_cmp_c iref x8 vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8t x8 nref m8 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8b m8 nref vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc9 ib_rec_c iref x9 vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM9t x9 nref m9 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM9b m9 nref vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc10 ib_sum iref x10 vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10t x10 nref m10 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10b m10 nref vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc11 ib_iv iref x11 vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM11t x11 nref m11 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM11b m11 nref vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire loads
Xw_ncas iref vss cparasitic c=10f
Xw_nref nref vss cparasitic c=10f
Xw_ib_gm_a ib_gm_a vss cparasitic c=10f
Xw_ib_cmp_a ib_cmp_a vss cparasitic c=10f
Xw_ib_rec_a ib_rec_a vss cparasitic c=10f
Xw_ib_gm_b ib_gm_b vss cparasitic c=10f
Xw_ib_cmp_b ib_cmp_b vss cparasitic c=10f
Xw_ib_rec_b ib_rec_b vss cparasitic c=10f
Xw_ib_gm_c ib_gm_c vss cparasitic c=10f
Xw_ib_cmp_c ib_cmp_c vss cparasitic c=10f
Xw_ib_rec_c ib_rec_c vss cparasitic c=10f
Xw_ib_sum ib_sum vss cparasitic c=10f
Xw_ib_iv ib_iv vss cparasitic c=10f
.ends bias_bank
