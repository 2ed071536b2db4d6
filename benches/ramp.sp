* olegrayladder ramp bench: the whole circuit walking 0 -> 127 -> 0 at 2 MHz, one Gray step a clock
* The stepper (rtl/ogl_stepper.sv) runs in ngspice through d_cosim (Icarus; `make rtl`), its inputs
* and outputs carried by kit cells on VDDL (benches/inc/stepper.inc); the DAC (Xdut) is every analog
* block as transistors, loaded by the regulator's 5 pF (cap_cmim).
* Sequence (clock rises at 0.25 us + k 0.5 us):
*   0..1 us      VDDH and VDDL ramp up from 0 (benches/inc/supplies_ramp.inc), reset held
*   2.1 us       rst_n released; pd falls two clock edges later (2.75 us), the code is held for the
*                synchroniser and WAKE_CYCLES (bias start-up); the first step is at 6.25 us
*   6.25..69.25  target 127: one step a clock, code 127 reached at 69.25 us and held
*   71 us        target 0, mid-way between clock edges (synchronous to clk); first step down at 71.25
*   71.25..134.25 down to code 0, held to the end (135.5 us)
* Written to ramp.txt (time, OUT, the Gray pins g0..g6, bit 6's driver gates ctl6 and ctlb6, VDDL)
* for measure/ramp.py, which prints the transfer error, each step's excursion and bit 6's gap.
* Time steps: ngspice lowers its truncation-error factor trtol from 7 to 1 for the whole circuit
* when XSPICE devices (the stepper's bridges and d_cosim) are present; set xtrtol=7 keeps the
* default that the benches without them use, and the time step is capped at 10 ns. One netlist
* run both ways at tt (schematic, the first-cut blocks, a shared machine) gave the same figures:
* trtol 1 and a 2 ns cap took 21 min, gave abs_error_max_lsb 0.10172, step_excursion_mv 0.15541,
* bit6_gap_min_ns 0.43326; trtol 7 and a 10 ns cap took 13 min, gave 0.10176, 0.15571, 0.43328.
* The steps stay fine where OUT moves (every clock edge is a breakpoint; some 30 ps steps follow
* each Gray edge).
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

.control
set num_threads=1
save v(out) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(xdut.xcore.ctl6) v(xdut.xcore.ctlb6) v(vddl)
set xtrtol=7
tran 1n 135.5u 0 10n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ramp.txt v(out) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(xdut.xcore.ctl6) v(xdut.xcore.ctlb6) v(vddl)
.endc
.end
