# Benches

Plain ngspice decks in benches/; signoff supplies the models, corner, seed and cells, and the post
script in measure/ turns what a deck writes into figures. Every deck feeds VREFH and VREFL from
1.1 V and 0.5 V through 5 Ohm each (a reference buffer's output, the datasheet's condition;
benches/inc/supplies.inc, supplies_ramp.inc), drives Gray pins and PD from kit cells sg13g2_buf_2 on
VDDL through 200 Ohm with 0.3 ns source edges (inc/codes.inc), or runs the stepper itself in
d_cosim with kit cells on its pins (inc/stepper.inc), and loads OUT with the regulator's 5 pF, a
cap_cmim (inc/load.inc). Every bench runs gear with reltol 1e-4 (signoff's options); ramp and power set KLU.
Benches with the whole circuit ramp both supplies from 0 over the first microsecond: at full supply
the DC point of a circuit of latches has no unique solution.

| bench | circuit | record, measure | rows |
|---|---|---|---|
| ramp | stepper + top, walk 0 -> 127 -> 0 | ramp.txt, measure/ramp.py | function_tt, function, step_glitch, step_glitch_stretch, ramp_bit6_overlap |
| linearity | top, 128 codes as DC points at OUT | codes.txt, measure/linearity.py | dnl, inl, offset_stretch |
| core_dc | ogl_core alone, 128 codes at LAD | codes.txt, measure/linearity.py | core_dnl |
| settling | top, codes from kit cells | settling.txt, measure/settle.py | settle_step, settle_jump |
| wake | stepper + top | wake.txt, measure/wake.py | wake, wake_code0, ready_after_settled |
| startup | bias + buffer, four copies | startup.txt, measure/startup.py | startup, startup_live |
| stability | bias + buffer, Tian probe OUT-INN | stability.txt, measure/stability.py | phase_margin |
| power | synthesised stepper (kit cells) + top | power.txt, measure/power.py | power |
| vddl_late | bias + buffer, VDDL late | measure/vddl_late.py | pd_without_vddl |
| driver | one bit-6 driver at bit 6's load | driver.txt, measure/driver.py | driver_overlap, driver_supply_order, driver_gap_min, driver_gap_max, driver_rise |
| switch_ron | one switch device of each bit | printed by the deck | switch_ron_budget, switch_ron_budget_hot_3v0 |
| stepper_cases | the stepper in Icarus | printed by the bench | stepper_case_failures, stepper_case_checks |
| stepper (command) | stepper (d_cosim) + the Verilog-A model; reset test in Icarus | stepper.txt, reset.log, measure/stepper.py | logic_bench, logic_checks, logic_reset |
| carry (study) | top, the worst steps only | carry.txt, measure/carry.py | none (benches/studies.toml, `make carry`) |

| include | what it puts in a deck |
|---|---|
| inc/supplies.inc | VDDH, VDDL at the corner's values; VREFH 1.1 V and VREFL 0.5 V behind 5 Ohm each |
| inc/supplies_ramp.inc | the same, VDDH and VDDL ramped from 0 over 1 us; benches act after 2 us |
| inc/codes.inc | the deck's sources gs6..gs0 and pds, each through 200 Ohm into a kit sg13g2_buf_2 on VDDL driving G6..G0 and PD |
| inc/stepper.inc | the stepper in d_cosim (Icarus); the deck's sources VCLK, VRST, VT6..VT0, VDIR, VPDQ through 200 Ohm and kit buffers into its pins (5 fF of wire each); its outputs G6..G0, PD and ready through kit buffers on VDDL |
| inc/load.inc | OUT's 5 pF, a cap_cmim 57.7 um square |
| inc/dc_sweep.inc | the 128 codes as one guided dc sweep (doc/core.md, Operating points) |

## ramp

The clock rises at 0.25 us + k 0.5 us.

| time | event |
|---|---|
| 0..1 us | VDDH and VDDL ramp up from 0, reset held |
| 2.1 us | rst_n released; pd falls two clock edges later (2.75 us); the code is held for the synchroniser and the wake hold; first step at 6.25 us |
| 6.25..69.25 us | target 127: one step a clock; code 127 reached at 69.25 us and held |
| 71 us | target 0, mid-way between clock edges; first step down at 71.25 us |
| 71.25..134.25 us | down to code 0, held to the end (135.5 us) |

ramp.txt holds time, OUT, g0..g6, bit 6's driver gates ctl6 and ctlb6, and VDDL. ngspice lowers its
truncation-error factor trtol from 7 to 1 for the whole circuit when XSPICE devices are present;
the deck sets xtrtol=7 (the default of the benches without them) and caps the step at 10 ns. One
netlist run both ways at tt (schematic, the first-cut blocks) gave the same figures: trtol 1 and a
2 ns cap took 21 min and gave abs_error_max_lsb 0.10172, step_excursion_mv 0.15541,
bit6_gap_min_ns 0.43326; trtol 7 and a 10 ns cap took 13 min and gave 0.10176, 0.15571, 0.43328.
Every clock edge is a breakpoint, and some 30 ps steps follow each Gray edge.

## settling

PD is released at 2 us. Each step is held 1.5 us (the row is 300 ns), each jump 4 us (the row is
2 us); the last 50 ns of every hold give its settled value, and measure/settle.py times each
transition from its pin edge to within 0.5 LSB.

| time | code | Gray pin that moves |
|---|---|---|
| 0..6 us | 63 | (wake and settle) |
| 6.0 us | 64 | g6 rises: the major carry |
| 7.5 us | 63 | g6 falls |
| 9.0 us | 0 | g5 falls |
| 13.0 us | 1 | g0 rises |
| 14.5 us | 0 | g0 falls |
| 16.0 us | 127 | g6 rises: the direct jump 0 -> 127 |
| 20.0 us | 126 | g0 rises |
| 21.5 us | 127 | g0 falls |
| 23.0 us | 0 | g6 falls: the direct jump 127 -> 0 |
| 27.0 us | end | |

## wake

| time | event |
|---|---|
| 0..1 us | supplies ramp up; reset and pd_req high |
| 2.1 us | rst_n released; pd stays high (pd = pd_req or reset) |
| 4.02 us | pd_req falls: wake at code 0 (OUT starts at the clamp, VREFL, less than 10 LSB away, so the bias is checked live from VDDH's current) |
| 9.0 us | target 127 with direct for one clock: the code jumps to 127 at the 9.25 us edge |
| 14.0 us | pd_req rises: power-down at code 127, OUT clamped to VREFL |
| 20.27 us | pd_req falls 20 ns after a clock edge: wake at code 127, the synchroniser's worst phase |
| 25.5 us | end |

Wake time runs from pd_req's fall at the stepper's pin to OUT's last entry into 0.5 LSB of its
settled value.

## startup

Four copies of bias and buffer, each on its own supply; the reference-branch current of each is
read as the voltage on its rhigh resistor.

| copy | case |
|---|---|
| 1 | VDDH ramps 0 -> vdd in 1 us, PD low |
| 2 | VDDH ramps 0 -> vdd in 100 us, PD low |
| 3 | VDDH up, PD high until 5 us, then released; the buffer's input at code 0 (502.34 mV) against the 500 mV clamp |
| R | the reference: VDDH up, PD low, forced live; its bias and buffer on supplies of their own, so their currents read apart |

## power

The stepper is its synthesised netlist of kit cells at transistor level (`make stepper-cells`) on
VDDL with the drivers; its inputs come from the AVS controller's kit buffers on a supply of their own
(not counted). VREFH's current follows the code: 12.5 uA at codes 0 and 127, 52.3 uA at 42 and 85
(core_dc, tt). The worst window is the row's.

| window | time | codes |
|---|---|---|
| lo | 8..12 us | walking up toward 38 after reset and the wake hold, ~2..10 |
| peak | 12.5..16.5 us | direct load to 38, then walking up 39..46, where VREFH draws the most |
| carry | 17.2..19.2 us | direct load to 63, then target 64 and 63 by turns each clock: bit 6, its drivers, switches and compensation toggle every clock |

## vddl_late

VDDH up in 1 us; VDDL at 0 until 20 us, then up in 1 us. OUT must stay near VREFL throughout.

## driver

Cases c (the corner's supplies) and x (VDDH 3.6 V against VDDL 1.08 V at the corner's process and
temperature): IN rises at 2.5 us and falls at 4 us. Cases h and l (supply order): VDDH up over
0..1 us while VDDL stays at 0, VDDL up over 4..5 us and down over 7..8 us, input high or low. The load
of each: one 40-unit DPDT with its ogl_comp on the references, P and Q each into 2R to a 0.8 V
node, and the drawn gate line's wiring, 520 fF (extracted, bit 6), on each gate net.
