* a piece of an extracted ogl_core: bit 1's XMAP (four fingers, two written source-first), a
* driver's two-finger pMOS, a dummy with source and drain on one rail, a resistor, a MIM and wires
.subckt piece p1 p2 ctlb1 VDDH na ia p6 ctln m6 VSS
X954 p1 ctlb1 p2 VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.6u pre_layout=0
X979 p2 ctlb1 p1 VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X531 ia na VDDH VDDH sg13_hv_pmos ad=0.1425p pd=1.13u as=0.255p ps=2.18u w=0.75u l=0.5u pre_layout=0
X1141 p1 ctlb1 p2 VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.6u pre_layout=0
X898 VDDH na ia VDDH sg13_hv_pmos ad=0.255p pd=2.18u as=0.1425p ps=1.13u w=0.75u l=0.5u pre_layout=0
X1164 p2 ctlb1 p1 VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X189 p6 ctln p6 VSS sg13_hv_nmos ad=3.4p pd=20.68u as=0.70211n ps=6.17852m w=10u l=0.6u pre_layout=0
X208 p6 ctln p6 VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=0.6u pre_layout=0
X7 p1 m6 VSS rppd l=77u w=2u b=0
X8 m6 VSS cap_cmim l=10u w=10u
X9 p1 ctlb1 p2 VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1.2u pre_layout=0
Cw0 p1 VSS 1.25e-15
Cw1 p1 ctlb1
+ 2.5e-16
Rfloat0 net_5_0 0 1e15
.ends piece
