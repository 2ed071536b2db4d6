* olegrayladder wake bench: power-down release to a settled output, bias start-up included
* The stepper (rtl/ogl_stepper.sv) runs in ngspice through d_cosim (Icarus; `make rtl`), its pins
* carried by kit cells on VDDL (benches/inc/stepper.inc); the DAC (Xdut) is every analog block as
* transistors, loaded by the regulator's 5 pF (cap_cmim). Clock 2 MHz, rising at 0.25 us + k 0.5 us.
* Sequence:
*   0..1 us     VDDH and VDDL ramp up from 0 (benches/inc/supplies_ramp.inc); reset and pd_req high
*   2.1 us      rst_n released; pd stays high (pd = pd_req | in_reset)
*   4.02 us     pd_req falls: wake 1, at code 0 (OUT starts at the power-down clamp, VREFL, less than
*               10 LSB away, so measure/wake.py checks the bias live from VDDH's current instead)
*   9.0 us      target 127 with direct for one clock: the code jumps to 127 at the 9.25 us edge
*   14.0 us     pd_req rises: power-down at code 127 (held), OUT clamped to VREFL
*   20.27 us    pd_req falls, 20 ns after a clock edge (after 6.27 us of power-down): wake 2, at
*               code 127, 127 LSB from the clamp. The worst phase: the synchroniser sees the release
*               a whole clock late, so the held code and ready wait longest.
*   25.5 us     end (ready rises about 3.5 us after the release)
* Wake time: from pd_req's fall at the stepper's pin to OUT's last entry into +-0.5 LSB of its
* settled value (the analog pd follows pd_req with no clock). Written to wake.txt (time, OUT,
* pd_req, g0..g6, VDDL, VDDH's current, ready) for measure/wake.py.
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
