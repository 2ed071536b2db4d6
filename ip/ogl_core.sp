* ogl_core: seven switch drivers, seven DPDT switches and the rail-swapping R-2R ladder (hand-written).
* Ports: VDDH (3.0-3.6 V) VDDL (1.2 V logic) VSS VREFH (1.1 V) VREFL (0.5 V), Gray code G6..G0 at
* 1.2 V, LAD the unbuffered ladder output (Thevenin resistance R = one unit).
*
* Ladder: nodes N6 (= LAD) ... N0, series R between them, leg 2R from N(i) to P(i) of bit i's DPDT.
* Rails: A6 = VREFL, B6 = VREFH; bit i's DPDT passes (A, B) straight when g(i) = 0 and crossed when
* g(i) = 1, and hands (P, Q) down as (A, B) of bit i-1. So P(i) sits at VREFH exactly when
* b(i) = g6 ^ ... ^ g(i) = 1, the binary bit: the leg voltages are those of a binary R-2R ladder while
* a one-code Gray step moves a single DPDT (no major carry).
* Termination at N0: 4R to VREFH and 4R to VREFL (2R to mid-rail), the half LSB:
*   LAD = VREFL + (VREFH - VREFL)(2B + 1)/256.
*
* Parameters (the defaults are the product; the unit-resistance study passes others):
*   lu, wu  rppd unit length and width. wu = 2 um (the kit's precision width); lu = 77 um gives
*       9.99 kOhm at tt, 27 C (simulated: 10.9 kOhm at wcs, -20 C; 9.14 kOhm at bcs, 110 C). Every
*       unit carries the same heads and contacts, so R : 2R : 4R stay exact unit counts.
*       Area 154 um2 >= 100 um2: sigma(R) ~ 1.5 %um/sqrt(154 um2) = 0.12 %.
*       The unit-resistance study (5, 10, 20 kOhm) chose 10 kOhm: see the core's design note.
*   ws  switch width of bits 6 and 5 (each of the four nMOS in a DPDT), L = 0.6 um (the HV gate
*       rating, see ogl_dpdt). Sized from the superposition (design review R4), which the switch
*       resistance of bits 6 and 5 sets: every lower bit's rail current crosses them, so their
*       drop depends on several bits at once and no per-bit weight can carry it. At ws = 480 um
*       (Ron = R/1490 at the slow corner, the plan's first cut) core_dc at tt gave 0.245 LSB
*       superposition against a 0.15 LSB budget, 0.16 of it from the switches; 1440 um brings
*       the switch part to 0.06 and the whole to 0.146 LSB (tt, 5 Ohm references).
*       On-resistance at the slow corner on the VREFH side (ss, -20 C, gate 3.0 V, source 1.1 V)
*       is 3.51 kOhm um: 1440 um gives 2.44 Ohm = R/4470 at that corner's R (tt, 27 C, gate
*       3.3 V: 2.1 Ohm). Below, bit 4 gets ws/3 and each lower bit half the one above: the rail
*       currents that cross a lower bit's switches are smaller and its DNL weight halves per bit.
.include ogl_driver.sp
.include ogl_dpdt.sp

.subckt ogl_core VDDH VDDL VSS VREFH VREFL G6 G5 G4 G3 G2 G1 G0 LAD lu=77u wu=2u ws=1440u

* --- drivers: G(i) -> ctl(i) (= G(i) at VDDH) and ctlb(i), break-before-make.
* Output stage sized per gate area: bits 6 and 5 wp 513u, wn 213u turn on two 1440 um x 0.6 um
* switch gates per output with a 1.2 -> 2.2 V edge of 0.08-0.11 ns and a 0.78-0.98 ns gap
* (driver bench, tt, slow_cold, fast_hot; limit 0.3 ns, gap 0.3-1 ns); lower bits scale with
* their switch width, floored at 12u/5u (bit 0) so the output stage's fingers stay >= 1.5 um.
XDRV6 VDDH VDDL VSS G6 ctl6 ctlb6 ogl_driver wp={513u*ws/1440u} wn={213u*ws/1440u}
XDRV5 VDDH VDDL VSS G5 ctl5 ctlb5 ogl_driver wp={513u*ws/1440u} wn={213u*ws/1440u}
XDRV4 VDDH VDDL VSS G4 ctl4 ctlb4 ogl_driver wp={max(12u, 171u*ws/1440u)} wn={max(5u, 71u*ws/1440u)}
XDRV3 VDDH VDDL VSS G3 ctl3 ctlb3 ogl_driver wp={max(12u, 86u*ws/1440u)} wn={max(5u, 36u*ws/1440u)}
XDRV2 VDDH VDDL VSS G2 ctl2 ctlb2 ogl_driver wp={max(12u, 43u*ws/1440u)} wn={max(5u, 18u*ws/1440u)}
XDRV1 VDDH VDDL VSS G1 ctl1 ctlb1 ogl_driver wp={max(12u, 22u*ws/1440u)} wn={max(5u, 9u*ws/1440u)}
XDRV0 VDDH VDDL VSS G0 ctl0 ctlb0 ogl_driver wp={max(12u, 11u*ws/1440u)} wn={max(5u, 5u*ws/1440u)}

* --- DPDT switches, A B CTL CTLB P Q. Widths ws, ws, then ws/3, ws/6 ... ws/48, L = 0.6 um;
* fingers of 12 um (10 um for bit 0) at ws = 1440u.
XSW6 VREFL VREFH ctl6 ctlb6 p6 q6 VSS ogl_dpdt w={ws} l=0.6u ng=120
XSW5 p6 q6 ctl5 ctlb5 p5 q5 VSS ogl_dpdt w={ws} l=0.6u ng=120
XSW4 p5 q5 ctl4 ctlb4 p4 q4 VSS ogl_dpdt w={ws/3} l=0.6u ng=40
XSW3 p4 q4 ctl3 ctlb3 p3 q3 VSS ogl_dpdt w={ws/6} l=0.6u ng=20
XSW2 p3 q3 ctl2 ctlb2 p2 q2 VSS ogl_dpdt w={ws/12} l=0.6u ng=10
XSW1 p2 q2 ctl1 ctlb1 p1 q1 VSS ogl_dpdt w={ws/24} l=0.6u ng=5
* bit 0's second pole (q0) feeds nothing: kept so every bit loads its driver and rails alike
XSW0 p1 q1 ctl0 ctlb0 p0 q0 VSS ogl_dpdt w={ws/48} l=0.6u ng=3

* --- ladder: every unit its own rppd instance (w = wu, l = lu), body at VSS, same orientation.
* series R between ladder nodes
XRS6 LAD n5 VSS rppd w={wu} l={lu}
XRS5 n5 n4 VSS rppd w={wu} l={lu}
XRS4 n4 n3 VSS rppd w={wu} l={lu}
XRS3 n3 n2 VSS rppd w={wu} l={lu}
XRS2 n2 n1 VSS rppd w={wu} l={lu}
XRS1 n1 n0 VSS rppd w={wu} l={lu}
* legs 2R: two units in series from N(i) to P(i)
XRL6A LAD m6 VSS rppd w={wu} l={lu}
XRL6B m6 p6 VSS rppd w={wu} l={lu}
XRL5A n5 m5 VSS rppd w={wu} l={lu}
XRL5B m5 p5 VSS rppd w={wu} l={lu}
XRL4A n4 m4 VSS rppd w={wu} l={lu}
XRL4B m4 p4 VSS rppd w={wu} l={lu}
XRL3A n3 m3 VSS rppd w={wu} l={lu}
XRL3B m3 p3 VSS rppd w={wu} l={lu}
XRL2A n2 m2 VSS rppd w={wu} l={lu}
XRL2B m2 p2 VSS rppd w={wu} l={lu}
XRL1A n1 m1 VSS rppd w={wu} l={lu}
XRL1B m1 p1 VSS rppd w={wu} l={lu}
XRL0A n0 m0 VSS rppd w={wu} l={lu}
XRL0B m0 p0 VSS rppd w={wu} l={lu}
* termination: 4R to VREFH and 4R to VREFL, straight to the reference pins (a constant 2R to mid-rail)
XRTH1 n0 th1 VSS rppd w={wu} l={lu}
XRTH2 th1 th2 VSS rppd w={wu} l={lu}
XRTH3 th2 th3 VSS rppd w={wu} l={lu}
XRTH4 th3 VREFH VSS rppd w={wu} l={lu}
XRTL1 n0 tl1 VSS rppd w={wu} l={lu}
XRTL2 tl1 tl2 VSS rppd w={wu} l={lu}
XRTL3 tl2 tl3 VSS rppd w={wu} l={lu}
XRTL4 tl3 VREFL VSS rppd w={wu} l={lu}
* dummy units at each end of the row, both heads tied to VSS
XRDUM1 VSS VSS VSS rppd w={wu} l={lu}
XRDUM2 VSS VSS VSS rppd w={wu} l={lu}

* --- estimated wire loads (the kit's wire-load capacitor); the drawn array replaces them.
* ladder nodes: ~60 um of Metal2 each along the interleaved resistor row
XCWN6 LAD VSS cparasitic c=6f
XCWN5 n5 VSS cparasitic c=6f
XCWN4 n4 VSS cparasitic c=6f
XCWN3 n3 VSS cparasitic c=6f
XCWN2 n2 VSS cparasitic c=6f
XCWN1 n1 VSS cparasitic c=6f
XCWN0 n0 VSS cparasitic c=6f
* legs and rails from the switch row to the resistor row and on to the next bit: ~100 um each
XCWP6 p6 VSS cparasitic c=10f
XCWQ6 q6 VSS cparasitic c=10f
XCWP5 p5 VSS cparasitic c=10f
XCWQ5 q5 VSS cparasitic c=10f
XCWP4 p4 VSS cparasitic c=10f
XCWQ4 q4 VSS cparasitic c=10f
XCWP3 p3 VSS cparasitic c=10f
XCWQ3 q3 VSS cparasitic c=10f
XCWP2 p2 VSS cparasitic c=10f
XCWQ2 q2 VSS cparasitic c=10f
XCWP1 p1 VSS cparasitic c=10f
XCWQ1 q1 VSS cparasitic c=10f
XCWP0 p0 VSS cparasitic c=10f
XCWQ0 q0 VSS cparasitic c=2f
* gate nets: ~40 um from each driver to its switch pair
XCWC6 ctl6 VSS cparasitic c=5f
XCWB6 ctlb6 VSS cparasitic c=5f
XCWC5 ctl5 VSS cparasitic c=5f
XCWB5 ctlb5 VSS cparasitic c=5f
XCWC4 ctl4 VSS cparasitic c=5f
XCWB4 ctlb4 VSS cparasitic c=5f
XCWC3 ctl3 VSS cparasitic c=5f
XCWB3 ctlb3 VSS cparasitic c=5f
XCWC2 ctl2 VSS cparasitic c=5f
XCWB2 ctlb2 VSS cparasitic c=5f
XCWC1 ctl1 VSS cparasitic c=5f
XCWB1 ctlb1 VSS cparasitic c=5f
XCWC0 ctl0 VSS cparasitic c=5f
XCWB0 ctlb0 VSS cparasitic c=5f
.ends ogl_core
