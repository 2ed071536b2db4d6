# ogl_stepper

rtl/ogl_stepper.sv, synthesisable SystemVerilog on the 1.2 V logic supply, clocked at 2 MHz by the
AVS controller. A binary register walks one step per clock toward `target`; the DAC's pins see its
Gray code, registered, so a walked step moves exactly one Gray bit and one switch pair in the
ladder.

## Pins

| pin | direction | function |
|---|---|---|
| clk | in | 2 MHz clock of the AVS controller |
| rst_n | in | reset, asserted asynchronously, released through two flops |
| target[6:0] | in | binary code asked for; synchronous to clk |
| direct | in | 1: load target at once instead of walking; synchronous to clk, may last one clock |
| pd_req | in | power-down request; may be asynchronous and shorter than a clock |
| gray[6:0] | out | Gray code to the DAC's G6..G0, registered |
| pd | out | to the DAC's PD: pd_req or reset, combinational |
| ready | out | the output has settled at target |

## Timing

| event | what the stepper does |
|---|---|
| reset | code 0, pd high; pd falls when the reset synchroniser releases (two clock edges after rst_n rises) |
| pd_req rises | pd rises at once (no clock: the bias stops at once); ready falls at once; the wake synchroniser is set asynchronously, so a pulse shorter than a clock still starts a hold |
| pd falls | the bias starts at once; the code is held until WAKE_CYCLES = 4 clocks (2 us) after the synchronised release of pd (one to two clocks after pd falls) |
| walked step | one Gray bit per clock toward target; ready rises STEP_READY_CYCLES = 1 clock after target is reached |
| direct load | target loaded on the clock edge (a direct met during a hold waits for its end); ready rises DIRECT_READY_CYCLES = 4 clocks (2 us) later |
| wake | ready rises PD_READY_CYCLES = 5 clocks after the synchronised release, at least 3 us after pd falls |
| target moves | ready falls at once (it is gated by code = target) |

ready means "output settled". It is a flop (no hazard on a port that the controller reads), cleared
asynchronously by pd, and never high for a code other than the one asked for.

## Directed cases

tb/ogl_stepper_wake_cases.sv (Icarus, `make stepper-cases`, signoff bench stepper_cases, rows
stepper_case_failures and stepper_case_checks) prints `checks = N` and `failures = N`:

| case | what is checked |
|---|---|
| 1a | a pd_req pulse of 300 ns, shorter than a clock: pd follows it, ready falls at once, the code is held for WAKE_CYCLES clocks after the synchronised release, ready stays low for at least 3 us after pd falls |
| 1b | reset with pd_req low throughout: pd falls when reset ends; the same hold and ready rules |
| 3a | a direct load 0 -> 127: ready low for at least 2 us after the code changes |
| 3b | a walked step: ready low for at least one clock (0.5 us) after the code changes |
| 3c | a wake with pd_req released 1 ns before a clock edge: ready low for at least 3 us after pd falls, code held |

Every rise of ready is checked against what came last, and a move of the code during a hold is a
failure; a case that hangs is a failure at the 200 us time-out.

## Self-checking bench and reset test

signoff's command bench `stepper` (no corner: an RTL simulation with the model as the DAC; rows
logic_bench, logic_checks and logic_reset at tt) runs `make stepper-bench`, which builds the stepper
for d_cosim, the model (OpenVAF) and the reset test, then runs both in the bench's run folder. A
failed simulation, a missing or short record, or a log with an error prints no figure and exits
non-zero.

**Bench** (benches/stepper.sp, ngspice): the stepper in d_cosim with kit buffers on every pin
(inc/stepper.inc), driving the Verilog-A model with its default parameters into 5 pF. The AVS
controller's reset, targets, direct loads and pd_req pulses come from benches/inc/stepper_stim.inc,
written by benches/inc/make_stepper_stim.py from seed 7:

| stimulus | count |
|---|---|
| reset, asserted with a falling edge at 0.1 us, released at 2.1 us | 1 |
| targets, changed half a clock from the rising edge | 60: 44 walked (most 1 to 8 codes, some anywhere), 16 direct loads of one or two clocks |
| pd_req pulses, anywhere in a walk or after it, edges at least 5 ns from a rising clock edge | 20: 12 shorter than a clock (10 to 450 ns), 8 of 0.5 to 2 us; 3 clock edges see direct high during the hold that one starts, and the load waits for the hold's end |
| run | 1044 clocks, 522 us |

measure/stepper.py reads the record (OUT, the Gray pins, pd, ready, pd_req, direct, the target pins,
clk, VDDL; levels at VDDL/2) and counts checks and failures:

| check | count | rule |
|---|---|---|
| each rising clock edge | one | in the hold (pd high at any time over the last 6 clocks: the wake synchroniser's 2 and WAKE_CYCLES 4) the code does not move; a direct load, or one met during the hold that has just ended, lands on the target; otherwise the code moves one Gray bit, one code toward the target, or stays at the target; the pins change only within 50 ns after an edge |
| each rise of ready | two | pd low, and the code at the target while ready is high; OUT within 0.5 LSB of its settled value from the rise until 20 ns before ready falls, the settled value (OUT's mean over the last 100 ns of that time) within 2 LSB of ideal |
| each new target away from the code, and each rise of pd_req, met with ready high | one | ready low within 20 ns |
| each target held | one | reached with ready high before the target moves on |

**Reset test** (tb/ogl_stepper_reset.sv, Icarus): every input and the clock unknown, then reset
asserted; inputs known from mid-reset; then, four times, inputs left unknown for three clocks and
reset asserted again, with pd_req and direct held 0 or 1 during the reset, the same for ten clocks
after it, the other way for ten more, then a walk and a direct load; last, reset asserted while the
clock is unknown and stopped. Every output bit (gray[6:0], pd, ready) is sampled every 10 ns from each
reset's assertion until the inputs are made unknown again; an unknown or floating bit is one
reset_unknown. It prints reset_samples (12120) and reset_unknowns.

| figure | row | run build/scratch/stepper/run1 (3 min 35 s wall, one core) |
|---|---|---|
| stepper.failures | logic_bench, max 0 | 0 |
| stepper.checks | logic_checks, min 1000 | 1296: 1044 clock edges (155 in a hold, 15 with direct high, 874 walking or at the target), 128 for 64 rises of ready, 63 falls, 61 targets |
| stepper.reset_unknowns | logic_reset, max 0 | 0 |

The sign-off in the clean-clone CI run of f84b5b3, with the model's final default parameters, gave
the same three figures.

The planted logic fault tests/faults/gray_shift2.patch (the Gray conversion shifted by two, so a
walked step can move two Gray bits) is aimed at logic_bench; in build/scratch/stepper/faults2
(`signoff run --only faults` on a configuration of the stepper's rows alone, 5 min 54 s) it was
caught with 901 failures against 0 in the clean run, which again gave 1296 checks and 0 reset
unknowns.

tests/test_stepper.py tests the checker on records written by a clock-by-clock copy of the rules
above and on tests/cases/stepper/; tests/test_stepper_reset.py runs the reset test on the stepper
and on two copies with a reset slip (the code register reset only on a clock edge; pd not covering
the reset), which must give unknowns (280 and 725 when written).
