* current-to-voltage OTA, NMOS pair and PMOS common-source output

.subckt iv_ota vdd vss inp inn out ib

* bias, 20 nA pulled out of ib
XMb1 ib ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 20 nA unit, same density as the load
XMb2 nb ib vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 20 nA turned down
XMb3 nb nb vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 20 nA unit

* tail
XMt tail nb vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 unit, 10 nA a side

* input pair, 2 units deep a side
XMp1t x inp mp vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion, long for gain
XMp1b mp inp tail vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMn1t d inn mn vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMn1b mn inn tail vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* load mirror, diode on the inverting side
XMl1a d d l1 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units deep, lower gm/ID against the pair
XMl1b l1 d vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2a x d l2 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2b l2 d vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output stage
XMd1 out x vdd vdd sg13_hv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 8 load widths, zero systematic offset at idle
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
