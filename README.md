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
 direct ------+ ogl_stepper    gray[6:0]|   | 7 x ogl_driver -> 7 x ogl_dpdt (+ogl_comp) -> R-2R of rppd|
 pd_req ------+ (rtl/, 2 MHz) ----------+-->|  VREFH/VREFL enter at bit 6 and are swapped down the chain  | LAD
 clk ---------+                  pd ----+-+ |  half-LSB termination: 4R to VREFH, 4R to VREFL at bit 0    |--+
 rst_n -------+  ready                  | | +------------------------------------------------------------+  |
                                        | +-> ogl_bias (beta multiplier on rhigh, start-up, PD shifter)     v
                                        |        PB, PDH ---------------------------------------> ogl_buffer -> OUT
                                        |                         (two-stage Miller, pMOS pair,       (5 pF)
                                        |                          unity gain, PD clamp to VREFL)
```

## Pins

The top, ip/olegrayladder.sp, in its subcircuit's order:

| # | pin | domain | range | function |
|---|---|---|---|---|
| 1 | VDDH | supply | 3.0 .. 3.6 V | bias, drivers' high side, ogl_comp, buffer |
| 2 | VDDL | supply | 1.08 .. 1.32 V | drivers' inputs and the PD shifter; while it is absent the DAC is powered down |
| 3 | VSS | ground | 0 V | |
| 4 | VREFH | reference in | 1.1 V | top reference; draws a current that follows the code (doc/core.md) |
| 5 | VREFL | reference in | 0.5 V | bottom reference; OUT is clamped to it in power-down |
| 6 .. 12 | G6 .. G0 | VDDL logic in | 0 / VDDL | Gray code, G6 the most significant; one pin moves per step |
| 13 | PD | VDDL logic in | 0 / VDDL | 1: bias and buffer off, OUT clamped to VREFL |
| 14 | OUT | VDDH analog out | 502.3 .. 1097.7 mV | VREFL + (VREFH - VREFL)(2B + 1)/256 into the regulator's 5 pF |

The stepper's pins and timing: doc/stepper.md.

## Blocks

| file | block |
|---|---|
| ip/olegrayladder.sp | the top: bias, core and buffer, the buffer's loop closed OUT to INN |
| ip/ogl_bias.sp | beta-multiplier current reference on rhigh, start-up branch, power-down |
| ip/ogl_core.sp | seven drivers, seven DPDT switches, charge compensation on bits 6 and 5, the rail-swapping ladder (10 kOhm rppd units) with MIM caps at legs 6 and 5 |
| ip/ogl_driver.sp | 1.2 V to 3.3 V level shifter with a break-before-make NOR pair |
| ip/ogl_dpdt.sp | one bit's double-pole switch, four sg13_hv nMOS of whole 20 um units |
| ip/ogl_comp.sp | complementary dummy devices on a bit's two rails, driven by inverters from its gates |
| ip/ogl_buffer.sp | two-stage Miller buffer, pMOS input pair, INN brought out |
| rtl/ogl_stepper.sv | binary target to Gray, one step per clock, direct load, wake hold, ready |
| layout/ogl_core.py | the drawing of ogl_core (KLayout, the kit's PCells; doc/layout.md) |

## Results

Sign-off run: `signoff run` of both configurations in the clean-clone CI run of commit f84b5b3
(29 min 44 s wall, 109.1 core-minutes of CPU on 8 cores): olegrayladder SIGNOFF PASS, ogl_core
SIGNOFF PASS. The core is simulated as extracted from its drawing (layout/ogl_core.py;
capacitance, one card a device), the bias, buffer and stepper as schematic or RTL; signoff's table
says "met on the schematic" for those rows because the bias and buffer are not drawn. Mismatch: 20
seeded samples at each corner where the row asks for them. Worst over the three corners (tt;
slow_cold ss, 3.0 V, -20 C; fast_hot ff, 3.6 V, 110 C) unless the row names one. The datasheet
(doc/datasheet.md) gives minimum, typical and maximum from the same run. The clean-clone CI run of
4b65880, after the review's changes (no circuit changed), gave the same figures: both SIGNOFF PASS,
26 min 31 s wall, 95.5 core-minutes.

| row | limit | worst figure | where | source | status |
|---|---|---|---|---|---|
| function_tt: settled error over the walk 0 -> 127 -> 0 | <= 1 LSB | 0.069 LSB | tt | core extracted | met |
| function: the same at every corner | <= 2 LSB | 0.076 LSB | slow_cold | core extracted | met |
| step_glitch: one-code step beyond its end values | <= 2.3 mV | 0.254 mV | fast_hot (tt 0.127) | core extracted | met |
| step_glitch_stretch | <= 1.2 mV | 0.254 mV | fast_hot | core extracted | met (stretch) |
| dnl, endpoint fit, at OUT | <= 0.5 LSB | 0.244 LSB | fast_hot sample 9, 60 of 60 runs | core extracted | met |
| inl, endpoint fit, at OUT | <= 1 LSB | 0.159 LSB | fast_hot sample 9 | core extracted | met |
| offset_stretch, 3 sigma | +-12 mV | 9.85 mV | fast_hot | core extracted | met (stretch) |
| settle_step | <= 300 ns | 144 ns | slow_cold | core extracted | met |
| settle_jump | <= 2000 ns | 630 ns | slow_cold | core extracted | met |
| wake (worse of codes 127 and 0) | <= 3000 ns | 2022 ns | slow_cold | core extracted | met |
| startup | <= 1500 ns | 585 ns | slow_cold | schematic | met |
| phase_margin, 3.0 / 3.3 / 3.6 V, codes 0 / 64 / 127 | >= 55 deg | 70.0 deg | fast_hot, 3.0 V | schematic | met |
| power (VDDH, VDDL, VREFH; stepper as kit cells) | <= 700 uW | 505.6 uW | tt, carry dithered | core extracted | met |
| model_agreement | <= 0.3 LSB | 0.0052 LSB | tt, code 127 | model against core extracted | met |
| logic_bench, logic_checks | 0 failures, >= 1000 checks | 0 in 1296 | seeded run | RTL, model as DAC | met |
| logic_reset | 0 unknown outputs | 0 | Icarus | RTL | met |
| flow_violations, flow_setup, flow_hold | 0; >= 0 ns; >= 0 ns | 0; 3.73 ns; 0.10 ns | slow 125 C / fast -40 C Liberty | stock flow, OpenSTA | met |
| core_dnl (ogl_core alone, at LAD) | <= 0.5 LSB | 0.188 LSB | fast_hot sample 5 | core extracted | met |

The project's own rows (review findings), same run: bit 6's gates both high at most 0.075 V (limit
0.8 V), in the walk at most 0.029 V; non-overlap gap 0.64-0.82 ns (0.3-1 ns); turn-on edge 0.154
ns (0.3 ns); supply order 0.073 V (0.8 V); switch budget/Ron at least 1.81 (1), 1.25 hot at 3.0 V
(1); start-up current at least 0.9 of a live copy's; wake at code 0 1508 ns (3000 ns); OUT's
overshoot at a wake 39.8 mV (60 mV); ready at least 1459 ns after OUT settled (>= 0); OUT within
0.0001 mV of VREFL without VDDL (20 mV); the model's GBW 1.75 MHz (1.2-2.3 MHz); the stepper's 24
directed cases with no failure. ogl_core: DRC clean, LVS match, 447.0 x 584.1 um. Faults, each
caught: the start-up kick gated wrong (startup_live), the Miller capacitor at half size
(model_gbw), the Gray conversion shifted by two (logic_bench), a leg drawn one unit short (LVS).

signoff/pending lists what is not met or not built; it is empty. doc/crossings.md holds the rows at
six crossings of the ranges outside the three corners (core extracted, no mismatch).

## Sign-off

The project needs `signoff`, the machine's tested sign-off command (`signoff help`), besides
ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys, KLayout, Magic, netgen and the IHP
SG13G2 kit under PDK_ROOT. `signoff run signoff/olegrayladder.toml` judges the whole circuit against
the specification's locked rows at the typical, slow and fast corners, with the core as extracted
from its drawing and the bias, buffer and stepper as schematic; `signoff run signoff/ogl_core.toml`
runs DRC, LVS and extraction on the drawn core and judges it alone. The last line of a run is its
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list (signoff/pending); the design is not signed off.

## Commands

    make ramp     # main job: the whole circuit walking 0 -> 127 -> 0 at typical (about 13 min);
                  # prints the transfer per code and writes build/ramp_tt.png
    make test     # the measurements' own tests (builds the venv, the stepper and its cells first)

Both set up what they need on a fresh machine with the tools above (a Python venv in build/ from
requirements.txt). Others:

| target | what it runs |
|---|---|
| make layout | draws ogl_core: build/gds/ogl_core.gds and doc/layout-ogl_core.png |
| make rules | LU.b and the spaces beside wide lines, measured on the drawn core |
| make extracted | the extracted core (Magic, fingers merged into one card a device) for the benches |
| make signoff | both configurations whole, as CI runs them (.ci/run) |
| make carry | the worst one-code steps alone at the three corners (doc/excursion.md) |
| make crossings | each block's shortest bench at six crossings of the ranges (doc/crossings.md) |
| make stepper-cases | the stepper's directed wake and ready cases in Icarus |
| make stepper-bench | run by signoff's bench stepper: the stepper's self-checking bench around the model and its reset test |
| make flow | the stepper through the kit's stock OpenROAD flow and OpenSTA at slow and fast (doc/flow.md) |
| make model | the Verilog-A model compiled by OpenVAF (build/model/olegrayladder.osdi) |
| make records | the model's long code-sequence record and its 1000-sample DNL/INL distribution (doc/records.md) |
| make noise | the output-noise estimate from .noise (the datasheet's noise lines) |
| make datasheet RUN="..." | the datasheet's table and curves from the last sign-off run in build/signoff |

## Architecture: where the design left the plan

The plan's blocks and ports stand. Simulation moved these choices:

- Switches: L = 0.6 um, not the HV minimum 0.45 um, since the VREFL-side switch sees VGS up to
  3.1 V and the process specification rates 3.3 V only from 0.6 um. Every switch is a whole number
  of one 20 um unit: 48, 48, 24, 12, 6, 4, 2 units for bits 6..0 (960 um for bits 6 and 5, not the
  first cut's 1440 um). The width is set by the switch budget (R/1500 at bits 6 and 5) held hot at
  3.0 V, and no longer by superposition: the charge those wide switches moved set the one-code
  step excursion (design review L4, doc/excursion.md). Superposition (0.17-0.19 LSB at the core)
  is left to the model, which carries each bit's switch resistance as its own term (doc/core.md).
- Charge compensation (ogl_comp) on bits 6 and 5: dummy devices on each rail driven by the
  complement of each gate, and MIM caps at the midpoints of legs 6 and 5 that even the legs'
  arrival at the carry. Not in the plan; they bring the worst step from 1.91 mV to 0.26 mV.
- Unit resistance 10 kOhm, chosen by the measured study at 5, 10 and 20 kOhm (doc/ru-study.md).
- Bias mirrors of 6/1 um pMOS units, so the buffer's tail keeps its headroom at code 127, fast and
  hot at 3.0 V (design review L3, doc/buffer.md).
- With VDDL absent the PD shifter reads "down", so OUT is clamped to VREFL whatever the supply
  order (design review L2).
- ready means "output settled": a registered flop, cleared at once by pd, rising one clock after a
  walked step, four after a direct load and five after the synchronised wake release; pd itself
  sets the wake hold asynchronously, so a pd_req pulse shorter than a clock and the end of reset
  both start it (doc/design_review.rst).
- Buffer wake: the output clamp and a tie of the second stage's gate to a replica are held for a
  fixed RC time after PD falls, so a wake at code 0 (2 mV above the clamp) does not jump; the
  replica is four units, twice the tail, so a wake far from VREFL does not overshoot (0.43 V with
  one unit; doc/buffer.md, doc/failures.md).
- The model's ladder is per-bit weights plus the rail-swapping network with each bit's switch
  resistance on each rail, solved in the model, rather than weights alone (doc/model.md); its
  settling is not fitted, so the datasheet's settling figures are the transistors'.
- Benches with the whole circuit ramp both supplies from 0 over 1 us: at full supply the DC point of
  a circuit of latches has no unique solution. The DC sweeps (linearity, core_dc) are one guided dc
  analysis, every code's latch guesses from its pins and the bias guesses carried from code to
  code, so every mismatch run gives a value (design review L1, doc/core.md).
- Every bench runs gear with reltol 1e-4; the ramp and power decks use ngspice's KLU solver (the
  power bench stopped in its carry window with the default one; doc/failures.md).
- The extracted core keeps one card a device: Magic writes one card a finger, and
  layout/merge_fingers.py joins them with their drawn junction areas (doc/layout.md).

## Documents

| document | what it holds |
|---|---|
| doc/core.md | the ladder, switches, compensation and drivers; static figures |
| doc/buffer.md | bias and buffer; their figures; the DC sweeps |
| doc/datasheet.md | the datasheet: pins, conditions, characteristics, curves, timing, limits |
| doc/stepper.md | the stepper's pins, timing, directed cases, self-checking bench and reset test |
| doc/flow.md | the stepper through the stock OpenROAD flow |
| doc/model.md, doc/records.md | the Verilog-A model, its fit and agreement; its long records |
| doc/layout.md | the drawing of ogl_core and its checks |
| doc/excursion.md | the one-code step excursion by toggled bit, its mechanism and sensitivity |
| doc/wire-resistance.md | the drawn core's wire resistance and a run with it |
| doc/crossings.md | the crossings of the ranges |
| doc/benches.md | what each bench does, in what sequence |
| doc/design_review.rst | every review finding, its fix, run, figure and status |
| doc/failures.md, doc/attempts/ | design failures with cause and fix; attempts at a row |
| doc/ru-study.md | the unit-resistance study |

## Project layout

ip/ circuits (hand-written SPICE); model/ the Verilog-A model and its bench; rtl/ stepper and the
writer of its synthesised cells; tb/ stepper cases and reset test; flow/ the stepper's flow;
layout/ the drawing, finger merge and wire resistance of ogl_core; benches/ ngspice decks
(benches/inc/ shared supplies, pins, loads and DC guides); measure/ measurements (Python, numpy
and scipy), tests/ their tests (tests/cases/ inputs, tests/faults/ planted faults); signoff/
configurations, the locked limits' copy and the pending list; doc/ documents.
