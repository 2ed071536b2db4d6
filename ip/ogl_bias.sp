* ogl_bias: beta-multiplier current reference on rhigh, with start-up and power-down (hand-written)

* PD to VDDH: PDH high in power-down, and also while VDDL is absent (design review L2)
.subckt ogl_pdshift VDDH VDDL VSS PD PDH PDHB
* 1.2 V complement of PD: kit LV devices on VDDL
XMLP inb PD VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMLN inb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* level shifter as ogl_driver's: wide pull-downs (VDDL only on their gates), weak pMOS loads and
* limiters; x = NOT PD, y = PD at VDDH
XMS1 x PD VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMS2 y inb VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMSP1 x y sx VDDH sg13_hv_pmos w=0.6u l=1.5u ng=1
XMSP2 y x sy VDDH sg13_hv_pmos w=0.6u l=1.5u ng=1
XMSL1 sx VSS VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1
XMSL2 sy VSS VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1
* default: without VDDL both pull-downs are off and y would float; this weak pull-up (~1 uA at
* typical, against XMS2's hundreds of uA when active) takes y high, so the outputs read power-down
XMDF y VSS VDDH VDDH sg13_hv_pmos w=0.5u l=40u ng=1
* outputs from y alone (x is undefined without VDDL): PDHB = NOT y, PDH = y
XMBP PDHB y VDDH VDDH sg13_hv_pmos w=1.2u l=0.5u ng=1
XMBN PDHB y VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMHP PDH PDHB VDDH VDDH sg13_hv_pmos w=6u l=0.5u ng=1
XMHN PDH PDHB VSS VSS sg13_hv_nmos w=3u l=0.6u ng=1
.ends ogl_pdshift

.subckt ogl_bias VDDH VDDL VSS PD PB PDH
XSH VDDH VDDL VSS PD PDH PDHB ogl_pdshift

* --- beta multiplier: 5 uA at typical, I = 2 (1 - 1/sqrt(K))^2 / (beta_N1 R^2), K = 4
* pMOS mirror 1:1, the unit every mirror copy in the buffer repeats: W/L = 6 (Vdsat ~0.35 V at 3x
* current) for the buffer tail's headroom at fast_hot and 3.0 V; L = 1 um keeps the 12 gates on PB
* small (as 12/2 um units the bias took 1.1 us to start at tt)
XMP1 NA PB VDDH VDDH sg13_hv_pmos w=6u l=1u ng=1
XMP2 PB PB VDDH VDDH sg13_hv_pmos w=6u l=1u ng=1
* N1: diode, W/L = 1/4 so beta is small and the 5 uA point needs a modest R (strong inversion)
XMN1 NA NA VSS VSS sg13_hv_nmos w=1u l=4u ng=1
* N2: K = 4 copies of N1, sources on the rhigh resistor
XMN2A PB NA NR VSS sg13_hv_nmos w=1u l=4u ng=1
XMN2B PB NA NR VSS sg13_hv_nmos w=1u l=4u ng=1
XMN2C PB NA NR VSS sg13_hv_nmos w=1u l=4u ng=1
XMN2D PB NA NR VSS sg13_hv_nmos w=1u l=4u ng=1
* R: rhigh, the resistor the current follows; l sets 5 uA at typical
XR1 NR VSS VSS rhigh w=1u l=34u

* --- start-up: ST high kicks the loop (PB down, NA up); the running loop pulls ST low
* weak pull-up, ~1 uA at typical: long channel; gate PDH turns it off in power-down
XMS1 ST PDH VDDH VDDH sg13_hv_pmos w=0.5u l=40u ng=1
* sense: NA at ~0.8 V sinks far more than the pull-up gives, so ST sits near VSS once running
XMS2 ST NA VSS VSS sg13_hv_nmos w=2u l=1u ng=1
* kick: from PB into NA while ST is high; off (Vgs < 0) once NA is up and ST is low
XMS3 PB ST NA VSS sg13_hv_nmos w=1u l=1u ng=1
* power-down holds ST low (start-up off); L = 0.6 um since it sees VDDH on its gate
XMS4 ST PDH VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* --- power-down: PB to VDDH (every mirror off), NA to VSS
XMPD PB PDHB VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1
XMND NA PDH VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* wire loads: ~50 um of Metal1-2 on each inner net
XCWNA NA VSS cparasitic c=5f
XCWNR NR VSS cparasitic c=5f
XCWST ST VSS cparasitic c=5f
.ends ogl_bias
