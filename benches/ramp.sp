* ramp bench: the whole circuit walking 0 -> 127 -> 0 at 2 MHz
.include inc/supplies_ramp.inc
.include inc/load.inc
.include inc/stepper.inc
.include ../ip/olegrayladder.sp

Xdut vddh vddl 0 vrefh vrefl g6 g5 g4 g3 g2 g1 g0 pd out olegrayladder

* The AVS controller's outputs, 1.2 V logic with 0.3 ns edges (into stepper.inc's 200 Ohm and kit cells)
VCLK clks 0 PULSE(0 {vddl} 250n 0.3n 0.3n 249.7n 500n)
VRST rsts 0 PWL(0 0 2.1u 0 2.1003u {vddl})
* target: 127 until 71 us, then 0 (every bit the same)
VT6 ts6 0 PWL(0 {vddl} 71u {vddl} 71.0003u 0)
VT5 ts5 0 PWL(0 {vddl} 71u {vddl} 71.0003u 0)
VT4 ts4 0 PWL(0 {vddl} 71u {vddl} 71.0003u 0)
VT3 ts3 0 PWL(0 {vddl} 71u {vddl} 71.0003u 0)
VT2 ts2 0 PWL(0 {vddl} 71u {vddl} 71.0003u 0)
VT1 ts1 0 PWL(0 {vddl} 71u {vddl} 71.0003u 0)
VT0 ts0 0 PWL(0 {vddl} 71u {vddl} 71.0003u 0)
* walking only: direct and pd_req low
VDIR dirs 0 0
VPDQ pdqs 0 0

* klu: slow_cold's walk in half the time of the default solver
.option klu

.control
set num_threads=1
save v(out) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(xdut.xcore.ctl6) v(xdut.xcore.ctlb6) v(vddl)
* trtol 7 as without XSPICE devices, step capped at 10 ns (doc/benches.md)
set xtrtol=7
tran 1n 135.5u 0 10n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ramp.txt v(out) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(xdut.xcore.ctl6) v(xdut.xcore.ctlb6) v(vddl)
.endc
.end
