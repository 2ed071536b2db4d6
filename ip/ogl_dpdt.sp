* ogl_dpdt: one bit's double-pole double-throw switch of the rail-swapping ladder (hand-written).
* Ports: A B (the two rails fed from the bit above), CTL CTLB (0..VDDH gate drive from ogl_driver,
* break-before-make), P (this bit's leg and the next bit's A rail), Q (the next bit's B rail), VSS.
*   CTL = 0 (CTLB high): P = A, Q = B        CTL = 1: P = B, Q = A
* Parameters: w = each switch's width, l its length, ng its fingers (set per bit by ogl_core from the
* bit's DNL sensitivity). Four equal sg13_hv nMOS, body at VSS: the rails sit at 0.5..1.1 V, so a
* gate at VDDH leaves >= 1.9 V of gate-source drive on the VREFH side and the off switch has
* Vgs = -(0.5..1.1) V. The gate-source voltage never exceeds VDDH - VREFL = 3.1 V (<= 3.3 V HV
* limit), so the switches keep the HV nMOS minimum length 0.45 um: L = 0.6 um would cost 1.33x
* the width and 1.8x the gate charge that the driver moves and the rails absorb at each swap.
.subckt ogl_dpdt A B CTL CTLB P Q VSS w=360u l=0.45u ng=36
* straight pair, on while CTL = 0
XMAP P CTLB A VSS sg13_hv_nmos w={w} l={l} ng={ng}
XMBQ Q CTLB B VSS sg13_hv_nmos w={w} l={l} ng={ng}
* crossed pair, on while CTL = 1
XMBP P CTL B VSS sg13_hv_nmos w={w} l={l} ng={ng}
XMAQ Q CTL A VSS sg13_hv_nmos w={w} l={l} ng={ng}
.ends ogl_dpdt
