* degenerated PMOS transconductor with complementary class-A outputs

.subckt gm vdd vss inp inn ib outa outb

* bias diode and tails, 8x the 20 nA reference
XMbias ib ib vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tail unit, 20 nA, weak inversion for headroom
XMtail1_1 s1 ib vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 units, 160 nA per side
XMtail1_2 s1 ib vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtail1_3 s1 ib vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtail1_4 s1 ib vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtail1_5 s1 ib vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtail1_6 s1 ib vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtail1_7 s1 ib vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtail1_8 s1 ib vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtail2_1 s2 ib vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 units, 160 nA per side
XMtail2_2 s2 ib vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtail2_3 s2 ib vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtail2_4 s2 ib vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtail2_5 s2 ib vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtail2_6 s2 ib vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtail2_7 s2 ib vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtail2_8 s2 ib vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascode gate bias
XMbcas vcas ib vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one tail unit, 20 nA
XMvcas1a vcas vcas Mvcas_0_1 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long diode, 4 deep at 20 nA, lifts the mirror drains above Vdsat
XMvcas1b Mvcas_0_1 vcas Mvcas_0_2 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMvcas1c Mvcas_0_2 vcas Mvcas_0_3 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMvcas1d Mvcas_0_3 vcas vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair, each side split into an output half and a mirror half
XM1a p1a inp s1 s1 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 80 nA half, weak inversion
XM1b p1b inp s1 s1 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 80 nA half, weak inversion
XM2a p2a inn s2 s2 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 80 nA half, weak inversion
XM2b p2b inn s2 s2 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 80 nA half, weak inversion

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
XMn1a x1 d1 n1_m vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ string of 2 x 2/10 um, strong inversion, about 1.4 % at 80 nA
XMn1b n1_m d1 vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn1oa y1 d1 n1o_m vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn1ob n1o_m d1 vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn2a x2 d2 n2_m vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ string of 2 x 2/10 um, strong inversion, about 1.4 % at 80 nA
XMn2b n2_m d2 vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn2oa y2 d2 n2o_m vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn2ob n2o_m d2 vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk1 d1 vcas x1 vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide cascode, low Vgs
XMk1o outb vcas y1 vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMk2 d2 vcas x2 vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMk2o outa vcas y2 vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends gm
