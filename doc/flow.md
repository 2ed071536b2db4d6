# ogl_stepper through the stock OpenROAD flow

rtl/ogl_stepper.sv (doc/stepper.md) taken by OpenROAD-flow-scripts, platform ihp-sg13g2, from
SystemVerilog to a routed layout: Yosys (read_slang), floorplan, placement, clock tree, global and
detailed routing, fill and the flow's final report. OpenSTA, in an openroad session of its own,
then times the routed result at the kit's slow and fast corners, one corner at a time, with the
specification's 5 % derate.

`make flow` (flow/run.sh) runs it all in build/flow, which it empties first, and prints the
figures; the command bench `flow` of signoff/olegrayladder.toml runs the same target for the rows
flow_violations, flow_setup and flow_hold. flow/figures.py reads the router's log and DRC report and
OpenSTA's tables, and fails with no figure when one is missing or does not parse (tests/test_flow.py).

![the routed stepper](flow-ogl_stepper.png)

The flow's own picture of the routed stepper (pins on the top and bottom edges, power hidden),
halved by flow/picture.py from build/flow after `make flow`.

## Files

| file | what it holds |
|---|---|
| flow/config.mk | the flow's settings (DESIGN_CONFIG) |
| flow/ogl_stepper.sdc | clock, port budgets, asynchronous ports, derate; read by the flow and by OpenSTA |
| flow/make_tracks.tcl, flow/fastroute.tcl | routing tracks and global routing's adjustment |
| flow/rc.tcl | one corner's parasitics from the routed layout |
| flow/sta.tcl | slack tables at each corner, and the worst paths for the record |
| flow/run.sh | the run; prints the figures through flow/figures.py |
| flow/picture.py | doc/flow-ogl_stepper.png |

## Settings

| setting | value | why |
|---|---|---|
| CORNERS | slow fast | the flow repairs both corners, not only the typical one |
| SLOW_LIB_FILES, FAST_LIB_FILES | the platform's: 1.08 V 125 C, 1.32 V -40 C | the logic supply's range, 1.2 V +-10 %; both temperatures lie outside the specification's -20 to 110 C |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repaired with room to spare at the fast corner |
| SYNTH_HDL_FRONTEND | slang | SystemVerilog, as the Makefile's own synthesis reads it |
| CORE_UTILIZATION | 40 | a small core; the stock ring and CORE_MARGIN (17.5 um) take the rest of the die |
| PLACE_PINS_ARGS | -exclude left:* -exclude right:* | pins clear of the ring's via stacks at the sides |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | with the tracks above, routing took a third of the time |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the tree's leaves and root |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells in the fill |
| NUM_CORES | 2 | as on CI |

Everything else is the platform's: the PDN (Metal1 rails, TopMetal1 and TopMetal2 ring and
stripes), PLACE_DENSITY 0.65, routing on Metal2 to Metal5, the flow's own repair steps.

## Constraints

| ports | constraint | reason |
|---|---|---|
| clk | 500 ns (2 MHz), propagated after the tree | the AVS controller's clock |
| target[6:0], direct | input delay 200 ns max, 0 min, against clk | synchronous to clk: the controller's registers take 40 % of the period, and may change right at the edge |
| gray[6:0], ready | output delay 200 ns max, 0 min; 10 fF | registered outputs read by the DAC's drivers and the controller: 40 % of the period left to them |
| rst_n | false path from it | asserts at once through the flops' clears; its release is taken by the rst_q synchroniser, whose second stage sees a 0 already held |
| pd_req | false path to every register | sets pd_q and clears ready_q at once; at its release pd_q[0] is the synchroniser's first stage and ready_q's D is 0 while pd_s is high, so neither release can change a register |
| pd | no output delay; max delay 5 ns from pd_req and from clk; no hold check | combinational to the bias, which no register of the integrator takes; the bias stops on it |
| all inputs | driven by sg13g2_buf_4 | a kit cell's drive; the same on clk |
| every path | set_timing_derate -early 0.95 -late 1.05 (cells and nets) | the specification's 5 % derate |

check_setup reports only pd_req, rst_n (no input delay) and pd (no output delay);
flow/figures.py fails on any other check_setup warning or port.

## Timing

flow/rc.tcl extracts the routed layout with the flow's RCX rules (one nominal model) and scales
resistance and capacitance 11 % up for the slow corner and 11 % down for the fast one. flow/sta.tcl
reads the kit's slow and fast Liberty, the final database, the SDC as written and each corner's
parasitics, propagates the clock, and prints for each corner the worst slack of each path group:
setup, recovery and the max delay on pd under "setup"; hold and removal under "hold". A figure is
the worst over groups and corners.

The derate is seen in the paths of run4 (below): the same rising CLK to Q arc of rst_q[1], at the
same slew and load, takes 0.3112 ns late and 0.2816 ns early at the slow corner, 0.1273 and
0.1152 ns at the fast one, a ratio of 1.105 (1.05/0.95) at both.

## Results

Run of 13:35 UTC on 2026-12-25: `signoff sim` of the bench `flow` (build/scratch/flow/run4), under
`taskset -c 0,1` as a 2-core CI would give it; run5 (13:48 UTC, the same way, after the last edit of
flow/) gave the same figures to the last digit.

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) | worst |
|---|---|---|---|
| route_violations | | | 0 |
| setup slack, ns | 3.7346 | 4.4814 | 3.7346 |
| hold slack, ns | 0.2619 | 0.1025 | 0.1025 |

| group | setup slow | setup fast | hold slow | hold fast |
|---|---|---|---|---|
| clk (ports and registers) | 98.029 | 99.201 | 0.262 | 0.103 |
| asynchronous (recovery, removal) | 498.670 | 499.460 | 0.785 | 0.312 |
| path delay (pd within 5 ns) | 3.735 | 4.481 | | |

The worst setup slack is pd's 5 ns bound from the reset synchroniser's edge (pd 1.27 ns after
the clock edge at the clk pin, slow); the worst clocked setup is target[6] to ready through the
output budget, a combinational path by design (ready is gated by code = target, doc/stepper.md)
that the 40 % budgets at both ends leave 100 ns. The worst hold is target[5] to bin[5] at the fast corner, where the flow put 4 hold
buffers. The flow's own final report in run4 (both corners in one session, nominal parasitics)
gave 3.7502 ns and 0.0973 ns; OpenSTA with nominal parasitics at both corners gave 3.7502 ns and
0.1032 ns on the layout of run1 (13:28 UTC), the same in cells, area and slack as the flow is repeatable.

| layout | |
|---|---|
| die | 117.155 um x 117.155 um (13 725 um2) |
| core | 6 477 um2, 45 % of it in cells |
| cells | 196 without fill (25 flops, 120 logic cells, 13 inverters, 5 clock buffers, 3 clock inverters, 30 buffers from the flow's repairs: ports, fanout and 4 for hold), 2 928 um2 |
| fill | 1 017 fill cells |

Synthesis keeps 25 flops for the RTL's 26 register bits: bin[6] and gray[6] hold the same value
and are merged.

| time, ORFS from synthesis to final report | wall | CPU |
|---|---|---|
| run4, 2 cores (taskset) | 69 s | 82 s |
| run5, 2 cores (taskset) | 84 s | 101 s |
| run3, all cores | 88 s | 106 s |

Extraction and OpenSTA take under 1 s each. The detailed router is the only step that uses both
cores; the spread between runs is other work on this machine.

## Layout checks

KLayout's minimal deck of the platform (`make ... drc` in build/flow, after run4, 13:46 UTC on
2026-12-25, by hand: not part of flow/run.sh) found 15 items on the final GDS, all density rules
(Activ, GatPoly and Metal1 to TopMetal2 density and fill); no width, space or enclosure rule.
The block has no metal fill (USE_FILL is off): a trial with USE_FILL = 1 cleared only the
TopMetal1 and TopMetal2 density items, so density is left to the chip's fill.

## Not done

- No LVS: the flow's `make lvs` fails as installed. The DRC above is not in the bench.
- The slow and fast Liberty are the kit's 125 C and -40 C views; no Liberty at the
  specification's -20 C and 110 C is on this machine.
- The parasitic corners are the nominal RCX model scaled by 11 %, not separate extraction models.
