* 2:1 cascode summing mirrors with pedestal cancellation

.subckt sum_mirror vdd vss s_a s_b s_c isum ib

* bias diode, 5 nA a unit
XMbias1 ib ib vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 4 units take the 20 nA
XMbias2 ib ib vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbias3 ib ib vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbias4 ib ib vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbcas_src1 vbc ib vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 15 nA
XMbcas_src2 vbc ib vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbcas_src3 vbc ib vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* cascode gate
* The diode is only 4 units deep, because longer chains fail in the operating
* point. It needs 15 nA and nearly the narrowest width to put vbc near 0.8 V at tt, which
* keeps the input strings out of triode at 70 nA.
XMbcas1a vbc vbc Mbcas_0_1 vss sg13_hv_nmos w=0.35u l=10u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ long diode, cascode gate
XMbcas1b Mbcas_0_1 vbc Mbcas_0_2 vss sg13_hv_nmos w=0.35u l=10u as=0.119p ad=0.119p ps=1.38u pd=1.38u
XMbcas1c Mbcas_0_2 vbc Mbcas_0_3 vss sg13_hv_nmos w=0.35u l=10u as=0.119p ad=0.119p ps=1.38u pd=1.38u
XMbcas1d Mbcas_0_3 vbc vss vss sg13_hv_nmos w=0.35u l=10u as=0.119p ad=0.119p ps=1.38u pd=1.38u

* pedestal source, the three flip inputs' standing currents through the 2:1 mirrors, 3 x 10 nA / 2
XMped1 isum ib vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 3 units, 15 nA, parallel units only
XMped2 isum ib vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMped3 isum ib vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* channel a
XMin_a1a x_a s_a Min_a_0_1 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2 strings, Vgs lifts s above the cascode drop
XMin_a1b Min_a_0_1 s_a vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMin_a2a x_a s_a Min_a_1_1 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMin_a2b Min_a_1_1 s_a vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMout_a1a y_a s_a Mout_a_0_1 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1 string, 2:1
XMout_a1b Mout_a_0_1 s_a vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMkin_a1 s_a vbc x_a vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide cascode units
XMkin_a2 s_a vbc x_a vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMkout_a1 isum vbc y_a vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xw_s_a s_a vss cparasitic c=10f

* channel b
XMin_b1a x_b s_b Min_b_0_1 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMin_b1b Min_b_0_1 s_b vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMin_b2a x_b s_b Min_b_1_1 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMin_b2b Min_b_1_1 s_b vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMout_b1a y_b s_b Mout_b_0_1 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMout_b1b Mout_b_0_1 s_b vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMkin_b1 s_b vbc x_b vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMkin_b2 s_b vbc x_b vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMkout_b1 isum vbc y_b vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xw_s_b s_b vss cparasitic c=10f

* channel c
XMin_c1a x_c s_c Min_c_0_1 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMin_c1b Min_c_0_1 s_c vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMin_c2a x_c s_c Min_c_1_1 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMin_c2b Min_c_1_1 s_c vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMout_c1a y_c s_c Mout_c_0_1 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMout_c1b Mout_c_0_1 s_c vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMkin_c1 s_c vbc x_c vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMkin_c2 s_c vbc x_c vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMkout_c1 isum vbc y_c vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xw_s_c s_c vss cparasitic c=10f
.ends sum_mirror
