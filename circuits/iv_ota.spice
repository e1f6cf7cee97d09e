* current-to-voltage OTA, NMOS pair and PMOS common-source output

.subckt iv_ota vdd vss inp inn out ib

* bias, 20 nA pulled out of ib
XMb1 ib ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 10 nA unit, same density as the load
XMb2 ib ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb3 nb ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 20 nA turned down
XMb4 nb ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb5 nb nb vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 20 nA unit

* tail
XMt tail nb vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 unit, 10 nA a side

* input pair, 2 units wide and 2 deep a side
XMp1t x inp mp vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion, long for gain
XMp2t x inp mp vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp1b mp inp tail vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp2b mp inp tail vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn1t d inn mn vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn2t d inn mn vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn1b mn inn tail vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn2b mn inn tail vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* load mirror, diode on the inverting side
XMl1a d d l1 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units deep, lower gm/ID against the pair
XMl1b l1 d vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2a x d l2 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2b l2 d vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output stage
XMd1 out x vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 8 load units, zero systematic offset at idle
XMd2 out x vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd3 out x vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd4 out x vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd5 out x vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd6 out x vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd7 out x vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd8 out x vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1 out nb vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 units, 80 nA idle
XMs2 out nb vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3 out nb vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs4 out nb vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Miller compensation with nulling resistor
XRz1 x z1 vss rhigh w=0.5u l=100u $ 4 segments, zero into the left half plane
XRz2 z1 z2 vss rhigh w=0.5u l=100u
XRz3 z2 z3 vss rhigh w=0.5u l=100u
XRz4 z3 zc vss rhigh w=0.5u l=100u
XCc zc out cap_cmim w=30u l=30u $ 1.36 pF, loop crossover near 30 kHz

* estimated wire loads
Xw_x x vss cparasitic c=5f
Xw_nb nb vss cparasitic c=5f
.ends iv_ota
