* ogl_core: seven switch drivers, seven DPDT switches and the rail-swapping R-2R ladder (hand-written)
.include ogl_driver.sp
.include ogl_dpdt.sp
.include ogl_comp.sp

.subckt ogl_core VDDH VDDL VSS VREFH VREFL G6 G5 G4 G3 G2 G1 G0 LAD lu=77u wu=2u
* rppd unit 2 um (the kit's precision width) x 77 um: 9.99 kOhm at tt, 27 C (the unit-resistance
* study's 10 kOhm); 154 um2 keeps its mismatch near 0.12 %

* --- drivers: output stage sized to its switches' gates (2 switches per output): wp = 0.35 um and
* wn = 0.15 um per um of switch, for a 1.2 -> 2.2 V turn-on edge within 0.3 ns at the slow corner;
* floored at 12u/5u so every output finger stays >= 1.5 um
XDRV6 VDDH VDDL VSS G6 ctl6 ctlb6 ogl_driver wp=336u wn=144u
XDRV5 VDDH VDDL VSS G5 ctl5 ctlb5 ogl_driver wp=336u wn=144u
XDRV4 VDDH VDDL VSS G4 ctl4 ctlb4 ogl_driver wp=168u wn=72u
XDRV3 VDDH VDDL VSS G3 ctl3 ctlb3 ogl_driver wp=84u wn=36u
XDRV2 VDDH VDDL VSS G2 ctl2 ctlb2 ogl_driver wp=42u wn=18u
XDRV1 VDDH VDDL VSS G1 ctl1 ctlb1 ogl_driver wp=28u wn=12u
XDRV0 VDDH VDDL VSS G0 ctl0 ctlb0 ogl_driver wp=14u wn=6u

* --- DPDT switches, A B CTL CTLB P Q: whole units of 20 um (two 10 um fingers), L = 0.6 um.
* bits 6 and 5: 48 units, within R/1500 at every corner and crossing (110 C, 3.0 V binds), with
* room for the drawn straps' resistance in the switch-only DNL
XSW6 VREFL VREFH ctl6 ctlb6 p6 q6 VSS ogl_dpdt w=960u l=0.6u ng=96
XSW5 p6 q6 ctl5 ctlb5 p5 q5 VSS ogl_dpdt w=960u l=0.6u ng=96
* bits 4 to 2: half the units of the bit above, as their budgets double; bits 1 and 0: 3 and 2
* units (half of 5 rounded up, and again), within R/94 and R/47 at that crossing too
XSW4 p5 q5 ctl4 ctlb4 p4 q4 VSS ogl_dpdt w=480u l=0.6u ng=48
XSW3 p4 q4 ctl3 ctlb3 p3 q3 VSS ogl_dpdt w=240u l=0.6u ng=24
XSW2 p3 q3 ctl2 ctlb2 p2 q2 VSS ogl_dpdt w=120u l=0.6u ng=12
XSW1 p2 q2 ctl1 ctlb1 p1 q1 VSS ogl_dpdt w=80u l=0.6u ng=8
* bit 0's second pole (q0) feeds nothing: kept so every bit loads its driver and rails alike
XSW0 p1 q1 ctl0 ctlb0 p0 q0 VSS ogl_dpdt w=40u l=0.6u ng=4

* --- charge compensation of the rails that float in bits 6's and 5's non-overlap gaps
XCMP6 ctl6 ctlb6 p6 q6 VDDH VSS ogl_comp
XCMP5 ctl5 ctlb5 p5 q5 VDDH VSS ogl_comp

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
* leg delay: legs 6 and 5 reach LAD by shorter RC paths than the legs below them, so at a carry
* their edge leads the others'; a MIM cap at each leg's midpoint evens the arrival
XCM6 m6 VSS cap_cmim w=10u l=10u
XCM5 m5 VSS cap_cmim w=7.2u l=7.2u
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

.ends ogl_core
