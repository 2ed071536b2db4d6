* wake bench: power-down release to a settled output
.include inc/supplies_ramp.inc
.include inc/load.inc
.include inc/stepper.inc
.include ../ip/olegrayladder.sp

Xdut vddh vddl 0 vrefh vrefl g6 g5 g4 g3 g2 g1 g0 pd out olegrayladder

* The AVS controller's outputs, 1.2 V logic with 0.3 ns edges (into stepper.inc's 200 Ohm and kit cells)
VCLK clks 0 PULSE(0 {vddl} 250n 0.3n 0.3n 249.7n 500n)
VRST rsts 0 PWL(0 0 2.1u 0 2.1003u {vddl})
* target: 0, then 127 from 9 us (mid-way between clock edges: synchronous to clk)
VT6 ts6 0 PWL(0 0 9u 0 9.0003u {vddl})
VT5 ts5 0 PWL(0 0 9u 0 9.0003u {vddl})
VT4 ts4 0 PWL(0 0 9u 0 9.0003u {vddl})
VT3 ts3 0 PWL(0 0 9u 0 9.0003u {vddl})
VT2 ts2 0 PWL(0 0 9u 0 9.0003u {vddl})
VT1 ts1 0 PWL(0 0 9u 0 9.0003u {vddl})
VT0 ts0 0 PWL(0 0 9u 0 9.0003u {vddl})
* direct for one clock, 9.0..9.5 us (sampled at the 9.25 us edge)
VDIR dirs 0 PWL(0 0 9u 0 9.0003u {vddl} 9.5u {vddl} 9.5003u 0)
* pd_req: high from the start to 4.02 us, and 14.0..20.27 us
VPDQ pdqs 0 PWL(0 {vddl} 4.02u {vddl} 4.0203u 0 14u 0 14.0003u {vddl} 20.27u {vddl} 20.2703u 0)

.control
set num_threads=1
save v(out) v(pdreq) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(vddl) i(vddh) v(ready)
tran 1n 25.5u 0 2n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake.txt v(out) v(pdreq) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(vddl) i(vddh) v(ready)
.endc
.end
