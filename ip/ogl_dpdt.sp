* ogl_dpdt: one bit's double-pole double-throw switch of the rail-swapping ladder (hand-written).
* Ports: A B (the two rails fed from the bit above), CTL CTLB (0..VDDH gate drive from ogl_driver,
* break-before-make), P (this bit's leg and the next bit's A rail), Q (the next bit's B rail), VSS.
*   CTL = 0 (CTLB high): P = A, Q = B        CTL = 1: P = B, Q = A
* Parameters: w = each switch's total width, l its length, ng its fingers (set per bit by ogl_core
* from the bit's DNL sensitivity). Four equal sg13_hv nMOS, body at VSS: the rails sit at
* 0.5..1.1 V, so a gate at VDDH leaves >= 1.9 V of drive on the VREFH side, and an off switch has
* Vgs = -(0.5..1.1) V.
* Length 0.6 um: the on switch on the VREFL side sees Vgs = VDDH - VREFL = 3.1 V at 3.6 V, and the
* SG13G2 process specification (section 2.4, HV-NMOS) rates Vgs <= 3.3 V only for L >= 0.6 um; it
* gives no rating at the 0.45 um minimum. The longer channel costs 1.46x the width for the same
* on-resistance (3.51 kOhm um against 2.41 kOhm um at ss, -20 C, gate 3.0 V, source 1.1 V).
.subckt ogl_dpdt A B CTL CTLB P Q VSS w=480u l=0.6u ng=40
* straight pair, on while CTL = 0
XMAP P CTLB A VSS sg13_hv_nmos w={w} l={l} ng={ng}
XMBQ Q CTLB B VSS sg13_hv_nmos w={w} l={l} ng={ng}
* crossed pair, on while CTL = 1
XMBP P CTL B VSS sg13_hv_nmos w={w} l={l} ng={ng}
XMAQ Q CTL A VSS sg13_hv_nmos w={w} l={l} ng={ng}
.ends ogl_dpdt
