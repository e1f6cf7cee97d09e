* 2:1 cascode summing mirrors, each input biased from the pedestal source's own diode

.subckt sum_mirror vdd vss s_a s_b s_c isum ib vcm

* bias diode, 5 nA a unit
* Every unit below is a copy of this diode: the summing inputs' standing current and the pedestal
* source that takes its half back out of isum share one bias, so only unit mismatch is left.
XMbias1 ib ib vdd vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 4 units take the 20 nA, deep weak inversion, area for the match
XMbias2 ib ib vdd vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMbias3 ib ib vdd vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMbias4 ib ib vdd vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMbcas_src1 vbc ib vdd vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 15 nA
XMbcas_src2 vbc ib vdd vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMbcas_src3 vbc ib vdd vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* cascode gate
* The diode is only 4 units deep, because longer chains fail in the operating
* point. It needs 15 nA and nearly the narrowest width to put vbc near 0.8 V at tt, which
* keeps the input strings out of triode at 70 nA.
XMbcas1a vbc vbc Mbcas_0_1 vss sg13_hv_nmos w=0.35u l=10u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ long diode, cascode gate
XMbcas1b Mbcas_0_1 vbc Mbcas_0_2 vss sg13_hv_nmos w=0.35u l=10u as=0.119p ad=0.119p ps=1.38u pd=1.38u
XMbcas1c Mbcas_0_2 vbc Mbcas_0_3 vss sg13_hv_nmos w=0.35u l=10u as=0.119p ad=0.119p ps=1.38u pd=1.38u
XMbcas1d Mbcas_0_3 vbc vss vss sg13_hv_nmos w=0.35u l=10u as=0.119p ad=0.119p ps=1.38u pd=1.38u

* pedestal source, the three inputs' standing currents through the 2:1 mirrors, 3 x 10 nA / 2
XMped1 ped ib vdd vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 3 units, 15 nA, parallel units only
XMped2 ped ib vdd vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMped3 ped ib vdd vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* bias cascodes, gates on vcm
* Without them the input bias units sat 1.1 V deeper in drain voltage than the pedestal source,
* which left up to 110 pA at isum at 3.6 V and 85 C. With every cascode gate on vcm the units'
* drains all sit near vcm + 0.8 V.
XMpedk isum vcm ped vdd sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ cascode, gate draws no current from vcm

* channel a
XMy_a1 ya ib vdd vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 2 units, 10 nA, keep the input on under the chopped offset of the transconductor
XMy_a2 ya ib vdd vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMyk_a s_a vcm ya vdd sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMin_a1a x_a s_a Min_a_1_1 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 strings of 4 x 2/10 um, area for the 2:1 match at the 5 nA standing half
XMin_a1b Min_a_1_1 s_a Min_a_1_2 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_a1c Min_a_1_2 s_a Min_a_1_3 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_a1d Min_a_1_3 s_a vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_a2a x_a s_a Min_a_2_1 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_a2b Min_a_2_1 s_a Min_a_2_2 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_a2c Min_a_2_2 s_a Min_a_2_3 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_a2d Min_a_2_3 s_a vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout_a1a y_a s_a Mout_a_1_1 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 string, 2:1
XMout_a1b Mout_a_1_1 s_a Mout_a_1_2 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout_a1c Mout_a_1_2 s_a Mout_a_1_3 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout_a1d Mout_a_1_3 s_a vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMkin_a1 s_a vbc x_a vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide cascode units
XMkin_a2 s_a vbc x_a vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMkout_a1 isum vbc y_a vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xw_s_a s_a vss cparasitic c=10f

* channel b
XMy_b1 yb ib vdd vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMy_b2 yb ib vdd vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMyk_b s_b vcm yb vdd sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMin_b1a x_b s_b Min_b_1_1 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_b1b Min_b_1_1 s_b Min_b_1_2 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_b1c Min_b_1_2 s_b Min_b_1_3 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_b1d Min_b_1_3 s_b vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_b2a x_b s_b Min_b_2_1 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_b2b Min_b_2_1 s_b Min_b_2_2 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_b2c Min_b_2_2 s_b Min_b_2_3 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_b2d Min_b_2_3 s_b vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout_b1a y_b s_b Mout_b_1_1 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout_b1b Mout_b_1_1 s_b Mout_b_1_2 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout_b1c Mout_b_1_2 s_b Mout_b_1_3 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout_b1d Mout_b_1_3 s_b vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMkin_b1 s_b vbc x_b vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMkin_b2 s_b vbc x_b vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMkout_b1 isum vbc y_b vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xw_s_b s_b vss cparasitic c=10f

* channel c
XMy_c1 yc ib vdd vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMy_c2 yc ib vdd vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMyk_c s_c vcm yc vdd sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMin_c1a x_c s_c Min_c_1_1 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_c1b Min_c_1_1 s_c Min_c_1_2 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_c1c Min_c_1_2 s_c Min_c_1_3 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_c1d Min_c_1_3 s_c vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_c2a x_c s_c Min_c_2_1 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_c2b Min_c_2_1 s_c Min_c_2_2 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_c2c Min_c_2_2 s_c Min_c_2_3 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_c2d Min_c_2_3 s_c vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout_c1a y_c s_c Mout_c_1_1 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout_c1b Mout_c_1_1 s_c Mout_c_1_2 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout_c1c Mout_c_1_2 s_c Mout_c_1_3 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout_c1d Mout_c_1_3 s_c vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMkin_c1 s_c vbc x_c vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMkin_c2 s_c vbc x_c vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMkout_c1 isum vbc y_c vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xw_s_c s_c vss cparasitic c=10f
.ends sum_mirror
