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
