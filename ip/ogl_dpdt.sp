* ogl_dpdt: one bit's double-pole switch of the rail-swapping ladder (hand-written)
* Each switch is a whole number of the array's unit nMOS (20 um in two 10 um fingers, L = 0.6 um):
* ogl_core passes w = n x 20u, ng = 2n.
.subckt ogl_dpdt A B CTL CTLB P Q VSS w=20u l=0.6u ng=2
* straight pair: P = A, Q = B while CTLB is high
XMAP P CTLB A VSS sg13_hv_nmos w={w} l={l} ng={ng}
XMBQ Q CTLB B VSS sg13_hv_nmos w={w} l={l} ng={ng}
* crossed pair: P = B, Q = A while CTL is high
XMBP P CTL B VSS sg13_hv_nmos w={w} l={l} ng={ng}
XMAQ Q CTL A VSS sg13_hv_nmos w={w} l={l} ng={ng}
.ends ogl_dpdt
