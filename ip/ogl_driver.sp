* ogl_driver: 1.2 V logic to break-before-make 3.3 V complementary gate drive (hand-written)
* Every HV device whose gate swings to VDDH (up to 3.6 V) has nMOS L >= 0.6 um, pMOS L >= 0.5 um;
* the shifter's pull-downs see only VDDL on their gates: L = 0.45 um.
.subckt ogl_driver VDDH VDDL VSS IN CTL CTLB wp=96u wn=40u

* --- 1.2 V complement of IN: kit LV devices on VDDL (gate sees <= 1.32 V)
* pMOS 2x the nMOS for a balanced 1.2 V inverter; small, it drives one HV gate of 4 um
XMLP inb IN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMLN inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* --- level shifter: wide pull-downs (VDDL only on their gates, 1.08 V at the slow corner) against
* pMOS loads weak by length and a series limiter: the pull-down wins by > 10x at ss, -20 C,
* VDDL 1.08 V, VDDH 3.6 V
XMS1 x IN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMS2 y inb VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
* cross-coupled loads: x = NOT IN, y = IN at VDDH
XMSP1 x y sx VDDH sg13_hv_pmos w=0.6u l=1.5u ng=1
XMSP2 y x sy VDDH sg13_hv_pmos w=0.6u l=1.5u ng=1
* current limiters: gate at VSS (sees VDDH: L >= 0.5 um); 1 um wide so they set no extra drop at rest
XMSL1 sx VSS VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1
XMSL2 sy VSS VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1

* --- non-overlap NOR pair, na = NOR(x, CTLB), nb = NOR(y, CTL): each output may rise only once
* the other gate has fallen, so the falling gate is below 0.8 V first (design review R1).
* series pMOS stack 2 x 12 um: na rises fast into the first inverter's gate
* feedback nMOS 4 um against that stack: the trip on CTLB near 1.2 V; CTL passes 0.8 V two
* inversions later (gap 0.3-1 ns)
* x/y input nMOS 2 um: only holds na low at rest and sinks the stack's current
XMNA1 na x VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMNA2 na CTLB VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1
XMPA1 pa x VDDH VDDH sg13_hv_pmos w=12u l=0.5u ng=2
XMPA2 na CTLB pa VDDH sg13_hv_pmos w=12u l=0.5u ng=2
XMNB1 nb y VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMNB2 nb CTL VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1
XMPB1 pb y VDDH VDDH sg13_hv_pmos w=12u l=0.5u ng=2
XMPB2 nb CTL pb VDDH sg13_hv_pmos w=12u l=0.5u ng=2

* --- output inverters, identical for CTL and CTLB so the turn-on edges match
* first: fan-out 8 to the output stage, floored at 1.2u/0.6u (the bias's PD shifter): a larger
* first stage loads the NOR pair and stretches the non-overlap gap
* second: wp, wn from ogl_core, sized for a 1.2 -> 2.2 V rise within 0.3 ns into the switch gates
* at ss, -20 C, 3.0 V (pMOS ~2.4x nMOS for HV mobility)
XMIA1P ia na VDDH VDDH sg13_hv_pmos w={max(1.2u, wp/8)} l=0.5u ng=2
XMIA1N ia na VSS VSS sg13_hv_nmos w={max(0.6u, wn/8)} l=0.6u ng=2
XMIA2P CTL ia VDDH VDDH sg13_hv_pmos w={wp} l=0.5u ng=8
XMIA2N CTL ia VSS VSS sg13_hv_nmos w={wn} l=0.6u ng=4
XMIB1P ib nb VDDH VDDH sg13_hv_pmos w={max(1.2u, wp/8)} l=0.5u ng=2
XMIB1N ib nb VSS VSS sg13_hv_nmos w={max(0.6u, wn/8)} l=0.6u ng=2
XMIB2P CTLB ib VDDH VDDH sg13_hv_pmos w={wp} l=0.5u ng=8
XMIB2N CTLB ib VSS VSS sg13_hv_nmos w={wn} l=0.6u ng=4
.ends ogl_driver
