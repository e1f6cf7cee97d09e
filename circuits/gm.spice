* degenerated PMOS transconductor with complementary class-A outputs

.subckt gm vdd vss inp inn ib outa outb

* bias diode and tails, 7.5x the 20 nA reference
XMbias1 ib ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail unit, 10 nA, weak inversion for headroom
XMbias2 ib ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail1_1 s1 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 15 units, 150 nA per side
XMtail1_2 s1 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail1_3 s1 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail1_4 s1 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail1_5 s1 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail1_6 s1 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail1_7 s1 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail1_8 s1 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail1_9 s1 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail1_10 s1 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail1_11 s1 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail1_12 s1 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail1_13 s1 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail1_14 s1 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail1_15 s1 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail2_1 s2 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 15 units, 150 nA per side
XMtail2_2 s2 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail2_3 s2 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail2_4 s2 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail2_5 s2 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail2_6 s2 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail2_7 s2 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail2_8 s2 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail2_9 s2 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail2_10 s2 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail2_11 s2 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail2_12 s2 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail2_13 s2 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail2_14 s2 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail2_15 s2 ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascode gate bias
XMbcas1 vcas ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one tail unit, 10 nA
XMvcas1a vcas vcas Mvcas_0_1 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long diode, 8 deep, lifts the mirror drains above Vdsat
XMvcas1b Mvcas_0_1 vcas Mvcas_0_2 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMvcas1c Mvcas_0_2 vcas Mvcas_0_3 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMvcas1d Mvcas_0_3 vcas Mvcas_0_4 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMvcas1e Mvcas_0_4 vcas Mvcas_0_5 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMvcas1f Mvcas_0_5 vcas Mvcas_0_6 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMvcas1g Mvcas_0_6 vcas Mvcas_0_7 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMvcas1h Mvcas_0_7 vcas vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair, each side split into an output half and a mirror half
XM1a_1 p1a inp s1 s1 sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 75 nA half, weak inversion
XM1a_2 p1a inp s1 s1 sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM1b_1 p1b inp s1 s1 sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 75 nA half, weak inversion
XM1b_2 p1b inp s1 s1 sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2a_1 p2a inn s2 s2 sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 75 nA half, weak inversion
XM2a_2 p2a inn s2 s2 sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2b_1 p2b inn s2 s2 sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 75 nA half, weak inversion
XM2b_2 p2b inn s2 s2 sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* degeneration between the sources
Xr1 s1 r1 vss rhigh w=0.5u l=100u $ unit segment shared with Rf
Xr2 r1 r2 vss rhigh w=0.5u l=100u
Xr3 r2 r3 vss rhigh w=0.5u l=100u
Xr4 r3 r4 vss rhigh w=0.5u l=100u
Xr5 r4 r5 vss rhigh w=0.5u l=100u
Xr6 r5 r6 vss rhigh w=0.5u l=100u
Xr7 r6 r7 vss rhigh w=0.5u l=100u
Xr8 r7 r8 vss rhigh w=0.5u l=100u
Xr9 r8 r9 vss rhigh w=0.5u l=100u
Xr10 r9 r10 vss rhigh w=0.5u l=100u
Xr11 r10 r11 vss rhigh w=0.5u l=100u
Xr12 r11 s2 vss rhigh w=0.5u l=100u

* PMOS cascodes
XMc1a outa vcas p1a p1a sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ own well, low Vsg
XMc1b d1 vcas p1b p1b sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMc2a outb vcas p2a p2a sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMc2b d2 vcas p2b p2b sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* NMOS low-voltage cascode mirrors, cross-coupled to the outputs
XMn1_1a x1 d1 n1_1m vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 strings of 2 x 1/10 um, strong inversion, 1.4 % at 75 nA
XMn1_1b n1_1m d1 vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn1_2a x1 d1 n1_2m vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn1_2b n1_2m d1 vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn1o_1a y1 d1 n1o_1m vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn1o_1b n1o_1m d1 vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn1o_2a y1 d1 n1o_2m vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn1o_2b n1o_2m d1 vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2_1a x2 d2 n2_1m vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 strings of 2 x 1/10 um, strong inversion, 1.4 % at 75 nA
XMn2_1b n2_1m d2 vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2_2a x2 d2 n2_2m vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2_2b n2_2m d2 vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2o_1a y2 d2 n2o_1m vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2o_1b n2o_1m d2 vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2o_2a y2 d2 n2o_2m vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2o_2b n2o_2m d2 vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk1 d1 vcas x1 vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide cascode, low Vgs
XMk1o outb vcas y1 vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMk2 d2 vcas x2 vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMk2o outa vcas y2 vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends gm
