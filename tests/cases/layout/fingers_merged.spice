* a piece of an extracted ogl_core: bit 1's XMAP (four fingers, two written source-first), a
* driver's two-finger pMOS, a dummy with source and drain on one rail, a resistor, a MIM and wires
.subckt piece p1 p2 ctlb1 VDDH na ia p6 ctln m6 VSS
X954 p1 ctlb1 p2 VSS sg13_hv_nmos w=40u l=0.6u ng=4 as=13.6p ad=7.6p ps=82.72u pd=41.52u pre_layout=0
X531 VDDH na ia VDDH sg13_hv_pmos w=1.5u l=0.5u ng=2 as=0.285p ad=0.51p ps=2.26u pd=4.36u pre_layout=0
X189 p6 ctln p6 VSS sg13_hv_nmos w=20u l=0.6u ng=2 pre_layout=0
X7 p1 m6 VSS rppd l=77u w=2u b=0
X8 m6 VSS cap_cmim l=10u w=10u
X9 p1 ctlb1 p2 VSS sg13_hv_nmos w=10u l=1.2u ng=1 as=3.4p ad=1.9p ps=20.68u pd=10.38u pre_layout=0
Cw0 p1 VSS 1.25e-15
Cw1 p1 ctlb1 2.5e-16
Rfloat0 net_5_0 0 1e15
.ends piece
