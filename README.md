# olegrayladder

olegrayladder is a 7-bit reference DAC for the adaptive-voltage-scaling loop of a processor's core
regulator, on IHP SG13G2: 3.3 V sg13_hv devices from a 3.0 to 3.6 V supply, 1.2 V logic, -20 to
110 C. It is a Gray-code R-2R ladder. Each Gray bit drives one double-pole switch pair, which sets
that bit's own leg and swaps the two reference rails feeding every less significant stage, so a
one-code step moves a single switch pair and the regulator never sees a major-carry spike, with no
RC filter to slow a voltage step.

    OUT = VREFL + (VREFH - VREFL)(2B + 1)/256,   B the binary value of the Gray code
    VREFH = 1.1 V, VREFL = 0.5 V:  1 LSB = 4.6875 mV, OUT from 502.3 mV to 1097.7 mV

## Block diagram

```
 1.2 V logic                            |  3.3 V domain (sg13_hv), 3.0-3.6 V
                                        |
 target[6:0] -+                         |   +------------------ ogl_core (ip/ogl_core.sp) --------------+
 direct ------+ ogl_stepper    gray[6:0]|   | 7 x ogl_driver -> 7 x ogl_dpdt -> R-2R ladder of rppd units|
 pd_req ------+ (rtl/, 2 MHz) ----------+-->|  VREFH/VREFL enter at bit 6 and are swapped down the chain  | LAD
 clk ---------+                  pd ----+-+ |  half-LSB termination: 4R to VREFH, 4R to VREFL at bit 0    |--+
 rst_n -------+  ready                  | | +------------------------------------------------------------+  |
                                        | +-> ogl_bias (beta multiplier on rhigh, start-up, PD shifter)     v
                                        |        PB, PDH ---------------------------------------> ogl_buffer -> OUT
                                        |                         (two-stage Miller, pMOS pair,       (5 pF)
                                        |                          unity gain, PD clamp to VREFL)
```

| file | block |
|---|---|
| ip/olegrayladder.sp | the top: bias, core and buffer, the buffer's loop closed OUT to INN |
| ip/ogl_bias.sp | beta-multiplier current reference on rhigh, start-up branch, power-down |
| ip/ogl_core.sp | seven drivers, seven DPDT switches, the rail-swapping ladder (10 kOhm rppd units) |
| ip/ogl_driver.sp | 1.2 V to 3.3 V level shifter with a break-before-make NOR pair |
| ip/ogl_dpdt.sp | one bit's double-pole switch, four sg13_hv nMOS |
| ip/ogl_buffer.sp | two-stage Miller buffer, pMOS input pair, INN brought out |
| rtl/ogl_stepper.sv | binary target to Gray, one step per clock, direct load, wake hold, ready |

## Results

The table is filled in from the sign-off run named in its last column; every figure comes from the
schematic (transistors with junction areas and estimated wire loads; the core is not drawn yet) and
none from the model, which is not written yet. Worst over the three corners unless the row names one.

Sign-off run: `signoff run` on both configurations at commit 23bc796 (schematic; the core is not
drawn yet). Mismatch: 20 seeded samples at each corner where the row asks for them.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_tt: settled error over the walk 0 -> 127 -> 0 | <= 1 LSB | 0.054 LSB | tt | met |
| function: the same at every corner | <= 2 LSB | 0.104 LSB | fast_hot | met |
| step_glitch: one-code step beyond its end values | <= 2.3 mV | 1.91 mV | fast_hot (tt 0.39) | met |
| step_glitch_stretch | <= 1.2 mV | 1.91 mV | fast_hot | missed (stretch), pending |
| dnl, endpoint fit | <= 0.5 LSB | 0.183 LSB | fast_hot, 56 of 60 runs | pending: 4 fast_hot samples do not converge |
| inl, endpoint fit | <= 1 LSB | 0.121 LSB | fast_hot, 56 of 60 runs | pending, as dnl |
| offset_stretch, 3 sigma | +-12 mV | tt -0.52 +- 6.4 mV | tt | not judged (stretch): fast_hot incomplete |
| settle_step | <= 300 ns | 146 ns | slow_cold | met |
| settle_jump | <= 2000 ns | 678 ns | slow_cold | met |
| wake (worse of codes 127 and 0) | <= 3000 ns | 2232 ns | slow_cold | met |
| startup | <= 1500 ns | 734 ns | slow_cold | met |
| phase_margin, 3.0 / 3.3 / 3.6 V | >= 55 deg | 65.3 deg | fast_hot, 3.0 V | met |
| power (VDDH, VDDL, VREFH; stepper as kit cells) | <= 700 uW | 272 uW | tt | met |
| core_dnl (ogl_core alone) | <= 0.5 LSB | 0.165 LSB | fast_hot | met on the schematic; pending until drawn |
| model_agreement, logic_*, flow_* | | | | pending: not built yet |

The project's own rows (review findings and the second review's cases), same run: bit 6's gates
both high at most 0.065 V (limit 0.8 V), non-overlap gap 0.78-0.98 ns (0.3-1 ns), turn-on edge
0.11 ns (0.3 ns), supply order 0.066 V (0.8 V), switch budget/Ron at least 1.81 (1), wake at code
0 1594 ns (3000 ns), ready at least 1249 ns after OUT settled (>= 0), the stepper's 24 directed
cases with no failure.

Rows not met yet, and parts of the specification not built yet, are listed with their reasons in
signoff/pending; CI prints that list.

## Sign-off

The project needs `signoff`, the machine's tested sign-off command (`signoff help`), besides
ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys and the IHP SG13G2 kit under PDK_ROOT.
`signoff run signoff/olegrayladder.toml` judges the whole circuit against the specification's
locked rows at the typical, slow and fast corners; `signoff run signoff/ogl_core.toml` judges the
core alone. The last line of a run is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list; the design is not signed off.

## Two commands

    make ramp     # main job: the whole circuit walking 0 -> 127 -> 0 at typical (about 13 min);
                  # prints the transfer per code and writes build/ramp_tt.png
    make test     # the measurements' own tests (builds the venv, the stepper and its cells first)

Both set up what they need on a fresh machine with the tools above (a Python venv in build/ from
requirements.txt). `make signoff` runs both configurations whole, as CI does (.ci/run);
`make stepper-cases` runs the stepper's directed wake and ready cases in Icarus; `make ru-study`
reruns the unit-resistance study (doc/ru-study.md).

## Architecture: where the design left the plan

The plan's blocks and ports stand. Simulation moved these choices:

- Switches: L = 0.6 um, not the HV minimum 0.45 um, since the VREFL-side switch sees VGS up to
  3.1 V and the process specification rates 3.3 V only from 0.6 um. Widths are set by the
  superposition budget, not by DNL: bits 6 and 5 at 1440 um, bit 4 480 um, then halving (the plan's
  R/1500 gave 0.245 LSB superposition; doc/core.md).
- Unit resistance 10 kOhm, chosen by the measured study at 5, 10 and 20 kOhm (doc/ru-study.md).
- ready means "output settled": a registered flop, cleared at once by pd, rising one clock after a
  walked step, four after a direct load and five after the synchronised wake release; pd itself
  sets the wake hold asynchronously, so a pd_req pulse shorter than a clock and the end of reset
  both start it (doc/design_review.rst).
- Buffer wake: the output clamp and a tie of the second stage's gate to the mirror diode are held
  for a fixed RC time after PD falls, so a wake at code 0 (2 mV above the clamp) does not jump
  (doc/buffer.md).
- Benches with the whole circuit ramp both supplies from 0 over 1 us: at full supply the DC point of
  a circuit of latches has no unique solution, and ngspice's transient fallback leaves them
  metastable. The DC sweeps start each code's operating point from nodesets on each latch's side.

## Project layout

ip/ circuits (hand-written SPICE); rtl/ stepper and the writer of its synthesised cells; tb/
stepper cases; benches/ ngspice decks (benches/inc/ shared supplies, pins and loads);
measure/ measurements (Python, numpy and scipy), tests/ their tests (tests/cases/ inputs);
signoff/ configurations, the locked limits' copy and the pending list; doc/ design notes, the
review table and design failures; doc/ the second review's cases.
