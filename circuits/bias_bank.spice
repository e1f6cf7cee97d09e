* bias bank, 100 nA reference to eleven cascoded 20 nA sinks

.subckt bias_bank vdd vss iref ib_gm_a ib_cmp_a ib_rec_a ib_gm_b ib_cmp_b ib_rec_b ib_gm_c ib_cmp_c ib_rec_c
+ ib_sum ib_iv

* reference pin into the input diode stack, 5 units wide
* The pin is the cascode gate, about 1.3 V, so the source's 100 MOhm shunt adds
* about 20 nA at 3.3 V that every output scales with.
* The cascode diode is a single unit at five times the outputs' density. Its extra Vgs keeps
* the pin near 1.3 V, and every output unit sits about 60 mV higher in drain voltage than the
* diode, which adds 0.2 % to each output.
* A single 8/10 unit runs deeper in weak inversion than a 2/20 string, so it takes twice that
* string's area to match as well.
XMci iref iref nref vss sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode unit, 1/3 for the pin voltage
XMi1 nref nref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 20 nA unit, area for the match
XMi2 nref nref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMi3 nref nref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMi4 nref nref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMi5 nref nref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* outputs, one cascoded unit each
XMc1 ib_gm_a iref x1 vss sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode unit
XM1 x1 nref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 20 nA unit
XMc2 ib_cmp_a iref x2 vss sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 x2 nref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMc3 ib_rec_a iref x3 vss sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3 x3 nref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMc4 ib_gm_b iref x4 vss sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 x4 nref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMc5 ib_cmp_b iref x5 vss sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5 x5 nref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMc6 ib_rec_b iref x6 vss sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 x6 nref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMc7 ib_gm_c iref x7 vss sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7 x7 nref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMc8 ib_cmp_c iref x8 vss sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 x8 nref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMc9 ib_rec_c iref x9 vss sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 x9 nref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMc10 ib_sum iref x10 vss sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 x10 nref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMc11 ib_iv iref x11 vss sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11 x11 nref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u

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
