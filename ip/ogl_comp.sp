* ogl_comp: charge compensation of one DPDT's output rails P and Q (hand-written)
.subckt ogl_comp CTL CTLB P Q VDDH VSS
* complements of the two gates: each rises while its gate falls (one inverter later), fast
* enough for 2 x 240 um of dummy gate (pMOS 2.5x the nMOS)
XMNBP ctlbn CTLB VDDH VDDH sg13_hv_pmos w=60u l=0.5u ng=4
XMNBN ctlbn CTLB VSS VSS sg13_hv_nmos w=24u l=0.6u ng=2
XMNCP ctln CTL VDDH VDDH sg13_hv_pmos w=60u l=0.5u ng=4
XMNCN ctln CTL VSS VSS sg13_hv_nmos w=24u l=0.6u ng=2
* dummies, source and drain on the rail: 12 units (240 um) each, a quarter of the switch they face,
* return the charge that the falling gate puts on the rail while it floats in the gap
XDPB P ctlbn P VSS sg13_hv_nmos w=240u l=0.6u ng=24
XDPC P ctln P VSS sg13_hv_nmos w=240u l=0.6u ng=24
XDQB Q ctlbn Q VSS sg13_hv_nmos w=240u l=0.6u ng=24
XDQC Q ctln Q VSS sg13_hv_nmos w=240u l=0.6u ng=24
.ends ogl_comp
