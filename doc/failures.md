# Design failures met

Each failure met while designing, with its cause and fix. Figures name the run that made them.

## Stepper: ready glitched high for zero time at a direct load

Seen in the directed wake and ready cases (tb/ogl_stepper_wake_cases.sv, Icarus): at the clock edge
of a direct load, ready rose and fell within one simulation time step. Cause: ready was a
combination of flops that change on the same edge (the code reaching target and the settle counter
being loaded), so in silicon it is a real hazard on a port that the AVS controller reads. Fix: ready
is registered from the settle state, and only the power-down path clears it asynchronously.

## Stability bench: operating point only by the transient fallback

Seen in the stability bench (tt, 3.0/3.3/3.6 V, schematic): gmin and source stepping failed and
ngspice fell back to a transient operating point (at 3.6 V even that failed), so the AC runs
linearised a point the latches chose by chance. Cause: the bias's PD shifter is a cross-coupled
latch and the beta multiplier has a zero-current solution; from all nodes at 0 the solver finds no
path. Fix: .nodeset on the shifter's nodes (PD-low state), the bias loop's live point and the
buffer's working point; the op now converges directly at every corner and supply, and
measure/stability.py refuses a log with "Transient op finished".

## Startup bench: operating point failed at slow_cold with two copies unpowered

Seen in the startup bench at slow_cold (schematic): the transient's initial point fell back to a
transient op. Cause: cases 1 and 2 start with VDDH at 0 while VREFL and their inputs are up, so
their OUT and the input pair's tail hang between off devices; at -20 C junction leakage is too small
to fix those nodes. Fix: `.option rshunt=1e15` in the bench (3 fA at 3 V, far below any junction's
leakage when hot; it starts no bias), and .nodeset on the latched copies (case 3 in power-down,
the reference live).

## Buffer: code-0 wake jumped 65 mV at fast_hot

Seen in the startup bench, case 3 (PD released with the input at code 0's 502.34 mV), fast_hot,
schematic: OUT left its settled value by 65 mV just after the clamp let go (5 mV at tt). Cause: the
LIVE timer was one bias mirror unit charging 1 pF, so it ran 3x faster at fast_hot, while the bias
itself still took ~0.45 us to settle (its start-up time hardly follows its final current); the clamp
and the N1-D1 tie let go before the output stage was balanced. Fix: LIVE from a fixed RC on PDH
(rhigh 0.5/300 um, 1 pF, no static current) with a follower that re-arms it at once on power-down:
release at 0.55/0.95/1.42 us after PD (fast_hot/tt/slow_cold) against the bias's 0.43/0.53/0.68 us;
the peak is now 14 mV at fast_hot, 6 mV at tt, 5 mV at slow_cold.

## Buffer: DC loop gain 55 dB at fast_hot with OUT at code 0

Seen in a scratch run of the stability bench with the input at 0.502 V (fast_hot, 3.0 V,
schematic): loop gain 55 dB against the 70 dB target (85 dB at mid code). Cause: at fast_hot the
mirrored currents are 3x typical and the output stage's nMOS (7 units of 4/4 um) needed ~0.6 V of
overdrive, more than OUT's 0.5 V, so it ran in triode. Fix: the load unit (M3, M4 and the 7 M6) is
12/4 um: 73 dB there, PM 73 deg; at mid code 80.5-87 dB over the corners.

## Ramp measure: a bit-6 edge found while the supplies ramp up

Seen in the first ramp run at tt (benches/ramp.sp, schematic): measure/ramp.py failed with "bit 6's
driver gates do not swap within 50 ns of the G6 edge at 0 s". Cause: while VDDL ramps up from 0, the
kit buffers' outputs float, and G6 sat above half of the rising VDDL for a while, so the pins decoded
to codes that were never set and the script took a G6 edge there. Fix: the ramp, settling and wake
measures read their records only from where VDDL has reached 90 % of its final value; a test plants
a floating G6 during a supply ramp.

## Core: the 128-code operating points did not converge (core_dc, linearity)

Seen in the core_dc bench (ogl_core alone, tt, schematic): the first operating point at code 0 ran
dynamic gmin, true gmin and source stepping, all failed ("singular matrix" on the ladder's leg
midpoints, NaN on every node), then the transient fallback failed too ("timestep too small") after
13 minutes. The driver alone converges (true gmin stepping) and the ladder with ideal gate levels
converges at once; together, gmin stepping drives the ladder's rppd units far outside their range.
Cause: each driver is two latches (the level shifter and the NOR pair), so from a zero start the
solver has no good path, and the rppd model does not survive the stepping. Fix: every operating
point starts from nodesets that put each latch on the side its pin asks for (benches/inc/
core_nodeset.inc, top_nodeset.inc, from the pin parameters pg0..pg6), set per code by alterparam
and reset; the whole-top sweep (linearity) also sets the bias loop live and the buffer near the
code's ideal level. Then every op converges by Newton alone (core_dc tt: 128 codes in 79 s, no
stepping; linearity tt: 128 codes, no stepping). linearity.py fails a sweep whose log shows any
transient fallback started or failed, since a failed fallback still leaves a plot. (The per-code
nodesets have since given way to one guided dc sweep: "Linearity: fast_hot samples without a value".)

## Switches: channel length below the HV gate rating

The first cut used L = 0.45 um for the DPDT switches, arguing that their Vgs stays at
VDDH - VREFL = 3.1 V. Cause: the SG13G2 process specification (section 2.4, HV-NMOS) rates
Vgs <= 3.3 V only for L >= 0.6 um and gives no rating at 0.45 um, so 3.1 V at 0.45 um is not
covered. Fix: L = 0.6 um, widths raised 1.46x for the same on-resistance (bits 6 and 5:
360 um -> 480 um each), drivers resized for the larger gates (bit 6: wp 96u -> 171u).

## Core: superposition over budget with the first-cut switches

Seen in core_dc (tt, schematic, no mismatch) with bits 6 and 5 at the plan's R/1500 (480 um at
L = 0.6 um): superposition 0.245 LSB against the 0.15 LSB budget (fast_hot 0.29 LSB), while the
switch-only DNL met its budget (0.092 LSB). Cause: every lower bit's rail current crosses the
switches of bits 6 and 5, so their drop depends on several bits at once; core sweeps with ideal
references put 0.16 LSB on the switches and ~0.10 LSB on the two 5 Ohm references, and tripling
only bits 6 and 5 cut the switch part to 0.086 LSB. Raising the unit to 20 kOhm instead halves
both parts relative to R but triples the carry excursion at OUT (unit-resistance study).
Fix: bits 6 and 5 at 1440 um, bit 4 at 480 um, halving below (drivers resized with them):
superposition 0.147 LSB at tt (core_dc), DNL 0.040 LSB. fast_hot stays at 0.170 LSB.

## Driver: non-overlap gap past 1 ns at bit 6's new load

Seen in the driver bench after the switches of bit 6 grew to 1440 um (driver wp 513u): gap
0.92-1.17 ns (slow_cold worst), past the plan's 0.3-1 ns. Cause: the first output inverter was a
fixed fan-out 5 (wp/5 = 103 um), which the NOR pair's 12 um stack charges slowly. Fix: fan-out 8
(floored so the bias's small PD shifter keeps its sizes): gap 0.78-0.98 ns at the three corners,
turn-on edge 0.08-0.11 ns.

## Buffer: random offset sigma 5.4 mV with a degenerated pair on a copied mirror

Seen in the linearity bench's mismatch run at tt (20 samples, whole top, schematic): output offset
sigma 5.4 mV (offset_stretch at -17.9/+14.5 mV against +-12 mV; plan sigma <= 3 mV). Cause: the
nMOS mirror load was a copy of the output unit (12/4 um, gm/I ~ 9), and against the degenerated
pair's gm1eff (~13 uS) its Vt mismatch referred to the input x3.6 (~5 mV sigma); the 2/80 um rhigh
degeneration (I*RS 0.3 V) added ~1.7 mV. Fix (ogl_buffer): a separate long mirror 10/10 um
(gm/I ~ 6), RS 6/190 um, pair 20/4 um; a rhigh RD in the mirror diode's drain so both mirror halves
see the same Vds (without it the long mirror's higher Vgs gave -4 mV systematic at fast_hot); the
wake tie moved from D1 to a replica output unit cut off once LIVE. A first cut with a 40/2 um pair
put M1 in triode at code 0 at fast_hot (-15 mV, 70 dB): the pair was narrowed for more Vsg.
Stability bench, 20 samples: sigma 1.8 mV tt, 1.7 slow_cold, 2.5 fast_hot (scratch runs of the
same deck at the other corners).

## Buffer: the wake replica, switched at LIVE and then too small

Seen in the startup bench (schematic), in two steps. First, a full replica unit (one bias unit into
one output unit) cut off by a pMOS switch once LIVE: start_ns 976 ns at tt and 1453 ns at slow_cold
(was 535/676 ns; row 1500 ns), equal to the LIVE delay. Cause: the switch's edge stepped the replica's
drain and kicked PB, moving the bias's current past 2 % at LIVE. A quarter unit, always on (~1.3 uA
at tt, no switch), mended the start-up but made the code-0 wake peak 121 / 208 / 118 mV at tt /
slow_cold / fast_hot (case 3; it was 6 / 5 / 14 mV). Cause: the replica must charge N1, the seven
output gates and Cc (~2.7 pF) to ~0.9 V before LIVE lets go, and a quarter unit takes ~2 us. Fix: a
full bias unit into a full output unit, always on (~5 uA): wake0_peak_mv 8.5 / 6.3 / 14.4 mV,
start-up 575 / 734 / 462 ns (startup bench, schematic, before the bias's units changed).

## Carry: the one-code step excursion followed the switch width (design review L4)

Seen in the carry bench (benches/carry.sp, fast_hot) with the 1440 um switches of bits 6 and 5:
64 -> 63 undershot its end by 1.91 mV, 63 -> 64 0.48 mV, bit 5 0.86 / 0.46 mV (the figures of the
clean-clone ramp run, step for step). Cause: two parts, told apart by LAD's area against an ideal
step at the falling gate's 0.8 V crossing (the buffer, ~100 ns, sees little more than that area):
a part of the same sign for both directions, -175 mV ns at bit 6, and a part that changes sign
with the direction, +124 mV ns on the up step. The first is charge: while both gates are low the
rails P and Q of the switching bit (and every rail below, through the lower bits' on switches)
float, and the falling gate has put its overlap and channel charge on them, so every leg sits
~0.15-0.25 V low for the gap. The second is the ladder's own RC spread: leg 6 reaches LAD through
one 2R, the legs below through the series chain, so at a carry leg 6's edge leads the rest (the
design review's R2). Fix: both parts attacked separately (doc/attempts/step_glitch_stretch.md):
a MIM cap at the midpoints of legs 6 and 5 evens the arrival (150 and 78 fF), and an ogl_comp
per bit 6 and 5 puts complementary dummies on P and Q, driven by an inverter from each gate, so
the charge that the falling gate leaves on the floating rail is taken back at once. Switches of
bits 6 and 5 went to 40 units (800 um). Ramp bench, worst step: tt 0.073, slow_cold 0.058,
fast_hot 0.114 mV (was 0.39, 0.32, 1.91).

## Carry: a slower falling gate made the excursion worse

Seen in the carry bench at fast_hot with 640 um switches (output nMOS of drivers 6 and 5 cut from
95 um to 30 um and 15 um, so the falling gate's edge is 3-6x slower): the same-sign area grew from
-107 to -120 and -136 mV ns, the worst step from 0.51 to 0.65 and 0.81 mV. The idea was that a
slow edge lets the channel charge leave through the 5 Ohm references while the switch is still on.
Cause: the rail floats from the switch's own turn-off (near the rail's level plus Vt, 1.1-1.7 V)
until the other gate turns on, and a slow fall stretches that time (gap 0.58 -> 0.73 ns); the
floating rail's offset times that time is the area. Fix: none in this direction; kept the
turn-off edge fast and compensated the charge instead.

## Carry: rail decoupling did not help

Seen in the carry bench at fast_hot (640 um switches, leg caps in place) with 2 pF from each of
p6, q6, p5, q5 to VSS: the same-sign area went only from -107 to -94 mV ns (worst step 0.51 ->
0.38 mV). Cause: the charge is shared with the rail's own capacitance at turn-off, so more rail
capacitance takes more of it; the offset falls far more slowly than the capacitance grows, and
each rail swap must also charge the added capacitance from the references. Fix: not kept.

## Variant runs silently used ip/'s ogl_dpdt and ogl_driver

Seen in the first runs of scratch variants whose ogl_dpdt had new ports and parameters
(configurations pointing [library] schematic at a scratch copy of ip/): ngspice stopped with
"Mismatch: 4 formal but 3 actual params" on every switch instance, after "redefinition of
.subckt ogl_dpdt, ignored". Cause: the decks include ../ip/olegrayladder.sp, whose ogl_core.sp
includes ip/ogl_driver.sp and ip/ogl_dpdt.sp; signoff drops only the listed cells (ogl_bias,
ogl_core, ogl_buffer) from the deck, so the children from ip/ are defined first and the listed
cell's own children are ignored. A variant that changed only a child's insides (not its ports)
would have run on ip/'s copy with no error at all. Fix: every scratch variant renames its children
(ogl_driver_x, ogl_dpdt_x, ogl_comp_x); the variants whose figures are recorded either renamed
them or changed only ogl_core itself. The same trap holds for any schematic of ogl_core kept
elsewhere; an extracted ogl_core is flat and is not affected.

## DRC: the first drawing broke six kinds of rule

Seen in `signoff run` of the scratch configuration, `--only drc`, on the first GDS (today's sizes
then, 1440 um switches): NW.e1 (21), Cnt.g and Cnt.h (28 and 14), M2.c1 (189), M3.c1 and V2.c1
(50 and 95), V2.a (14), TV1.a/b/d and TV2.a/b. Causes: the VDDH well enclosed its tie by 0.6 um
where a tie inside thick oxide needs 0.62; the gate contacts of the 0.13 um LV devices were wider
than a poly bar cut to the gate's width; risers stopped level with their cuts (no end cap);
Metal2 bands ended short of the last drain column's cuts; two same-net risers 0.1 um apart each
put a Via2 at the same track (overlapping cuts); the trunks' own TopVia1 and the rails' stacks
both put cuts at the same places, and the reference pads' TopVia2 overlapped their runs'. Fix:
the well 0.9 um around its tie, the poly and Metal1 bars 0.1 um past the end gates, risers 0.15 um
past their cuts, bands to the last column, one cut per net and place, stacks that stop below a
layer that carries its own cuts. The drawing's own check (layout/ogl_core.py refuses a plan where
two nets touch or come closer than the layer's space) found the remaining shorts before DRC: a
riser of pa on the same x as one of na where a pMOS and an nMOS of different drains shared a slot
(they now have a slot each).

## LVS: LAD unlabelled, a size typed wrong, the MIM plates on no net

Seen in the scratch configuration's lvs: "port LAD lacks 2 rppd end" (the label sat 0.6 um past
the end of the LAD track); XDRV1's first-stage nMOS W = 1.2 um in the layout against 1.125 um
(the table held 1.2 for wn/8 = 9/8); after the leg capacitors came in, "port VSS lacks 2 cap_cmim
bottom plate": the resistor row's VSS tracks, which the dummies and the plates' straps join, were
tied to nothing (LVS had passed before because shorted dummies are dropped). Fix: the label at the
middle of LAD's track; 1.125 um in the table; both VSS tracks up to the guard at both ends of the
row.

## Rails of bits 6 and 5 at 1.4 Ohm

Seen in layout/wire_r.py on the first drawing of the decided sizes: p6 1.42 Ohm, q6 1.39 Ohm from
a drain block of bit 6 to the source block of bit 5 at the other end of the row (the design
review's sensitivity makes that about 0.034 LSB of superposition). Cause: blocks in the order
XMAP XMBP XMBQ XMAQ put the on pair of a code up to the whole row apart, and each block reached
its rail through 0.7 um Metal3 columns only (0.43 Ohm a block). Fix: the order XMBP XMAP XMAQ XMBQ
(neighbours share a rail), 1.1 um columns with a Metal4 copy over the row, 8 um rails with
TopMetal2 beside the bundle: p6 0.53 Ohm, q6 0.57 Ohm (doc/wire-resistance.md).

## Magic's junction lump on the compensation dummies

Seen in build/extracted/ogl_core.spice: one finger of each dummy (source and drain on one rail)
carries as = 702 pm2 and ps = 6.18 mm on p6 (q6 alike, p5 and q5 525 pm2), the rest as = 0,
while the rail's real diffusion is about 720 pm2 in all; summed as written, the merged dummy would
carry a second copy of the whole rail's junction (some 1 pF on p6). Cause: with source and drain
on the same net Magic puts the net's remaining diffusion area and perimeter on one terminal.
Fix: layout/merge_fingers.py writes a device whose source and drain are one net without junction
values, so the kit's model estimates them from w and ng (79 pm2 against 72 pm2 drawn for a dummy
of 10 units); a test case holds the lump.

## Operating point lost with micro-Ohm links in the wire-resistance copy

Seen in core_dc at tt on the first copy with wire resistance (build/scratch/layout/ipr): dynamic
and true gmin stepping and source stepping failed ("singular matrix" at th1 and an rppd internal
node), then the transient fallback failed. Cause: the copy joined nodes at the same place with
1 uOhm resistors (10^6 S against the ladder's 10^-4), which leaves Newton's matrix nearly
singular. Fix: no link below 1 mOhm; the copy then converges by Newton alone at every code.

## Switches: bits 1 and 0 past their budget at the hot, 3.0 V crossing

Seen by the review of the core's change (switch_ron bench, ff, 110 C, 3.0 V, passives bcs,
schematic): the smallest budget/Ron 0.844 against the row's 1.0, bits 1 and 0 binding (115.5 Ohm
against R/93.75 = 97.5 Ohm, 231 Ohm against 195 Ohm); bits 6 to 2 held 1.055. Cause: halving from
bit 2's five units gives 2.5 and 1.25, which were rounded down to 2 and 1, and the budget of the
three corners alone left 1.21 at fast_hot. Fix: bits 1 and 0 at 3 and 2 units (drivers 21u/9u and
14u/6u): 1.055 at that crossing, 1.042 at ss, 110 C, 3.0 V (switch_ron, `signoff sim` with
`--at temp=110`); the row switch_ron_budget_hot_3v0 keeps the case.

## Linearity: fast_hot samples without a value (design review L1)

Seen in the sign-off run at commit 23bc796 (linearity bench, 20 seeded samples a corner): fast_hot
samples 3, 5, 12 and 20 failed an operating point and gave no DNL, INL or offset; each run took
~80 s when it converged (core_dc 61 s at tt), 0.38 s of every code in `reset`. Cause: every code's
op started from nodesets, the bias loop's at typical values; from there Newton ran the buffer away
at fast_hot. Found on the way, in scratch decks (not kept):
- An op without reset does not start from the last solution: ngspice begins every op afresh
  (the same 38 iterations twice in a row at fast_hot). Only a dc sweep carries each point's
  solution to the next.
- A dc sweep over the codes fails where a driver's latches must flip, and where bit 6's or bit 5's
  pair swaps every rail below it (slow_cold, code 31 -> 32): guiding the latches alone was not enough.
- `{kk+1}` inside a B source is expanded as `(kk) + 1` without the outer brackets: the code was
  off by one and every failure seen with it was that. B sources here take only single parameters.
- An operating point with every supply at 0 V (a start-up transient ramping from 0) is near
  singular: it needed gmin stepping, and at slow_cold sample 17 the ramp itself stopped with
  "timestep too small" at 0.56 us.
- `.nodeset` (and `.ic`) on a node the netlist does not have is only a warning, unless its value is
  a `{...}` expression and another entry follows on the line: then "nodeset syntax error" voids the
  run. The extracted core names a driver's nodes xdrv0_x, not xdrv0.x, so inc/top_nodeset.inc and
  inc/core_nodeset.inc void every run on the extracted core.
Fix: one dc sweep of 256 points (benches/inc/dc_sweep.inc): code B at s = 2B with guides on (1 S
toward each latch node's side from its Gray pin, and toward each rail's reference from the binary
bits), then at s = 2B + 1 free, the recorded point; every guide reads s itself and is a 1 GOhm leak
when off, so an absent node (the other name's guides) stays defined. The linearity bench first runs
a 2.5 us transient from power-down at code 0 (one solution: PD high, held by `.ic` during that
operating point only) and releases PD at 50 ns; the sweep's first point is guided to the
transient's last bias and buffer values, this corner's and sample's own. No nodesets remain in
either deck. Shown: all 60 linearity runs give values, on the extracted core (schematic bias and
buffer): DNL at most 0.194 LSB (fast_hot sample 11), INL at most 0.140 LSB, offset_stretch within
+-9.9 mV at 3 sigma; none fell back to a transient, 16 of 60 needed gmin or source stepping in the
start-up transient's power-down operating point (none in a sweep). Same sample, old and new bench
(tt, sample 7, schematic): DNL 0.150031 and 0.150046 LSB, every code within 20 uV (0.004 LSB).
Time: 9.6 s against 93 s for that run; fast_hot sample 3 12.5 s and slow_cold sample 20 (with
gmin stepping) 23 s on the extracted core, ngspice alone; core_dc at tt 7.4 s on the extracted
core (was 61 s), 7 s on the schematic.

## Bias: with VDDL absent the PD shifter read "active" (design review L2)

Seen in the review's run (tt, VDDH ramped to 3.3 V, VDDL at 0, OUT started at 1.0 V): PDH and PDHB
at 0, OUT fell to 0.04 V. The new vddl_late bench shows the same with the old shifter (tt, scratch
copy): OUT 144 mV from VREFL, PDH at 0, VDDH drawing 65 uA. Cause: the shifter was an ogl_driver,
whose NOR pair puts both outputs low when neither input pull-down is on; PDHB = 0 held PB at VDDH
(bias off) while PDH = 0 opened the clamps. Fix: ogl_bias draws its own shifter (ogl_pdshift):
ogl_driver's level shifter, a weak always-on pMOS pull-up on y (0.5/40 um, ~1 uA at typical against
the active pull-down's hundreds of uA) and outputs from y alone, so without VDDL y rises and PDH
reads power-down. vddl_late bench (`signoff sim ... vddl_late`): OUT within 0.0000006 / 0.0000003 /
0.000065 mV of VREFL at tt / slow_cold / fast_hot, PDH at VDDH throughout, VDDH 0.01-0.04 uA.

## Buffer: tail in triode at fast_hot, 3.0 V, code 127 (design review L3)

Seen in a scratch op of bias and buffer (ff, 110 C, 3.0 V, input 1.098 V): the tail unit had
0.346 V against a Vdsat of 0.564 V, its current 13.8 uA at code 127 against 16.9 uA at code 0.
Cause: 3.0 V - 1.098 V leaves 1.90 V for the tail, I*RS (0.37 V) and the pair's Vsg (1.18 V).
Tried (scratch ops, same corner): wider mirror units alone raise the tail current back and with
it I*RS and Vsg (12/2 um: 0.25 V against 0.35 V); RS shorter and the pair wider each help, but a
pair of 30 or 40 um leaves M1 only 0.08-0.11 V out of triode at code 0; 12/2 um units slowed the
bias's start-up to 1.10 us at tt and 1.56 us at slow_cold (PB's gate load tripled) and the code-0
wake jumped 190-560 mV. Fix: every pMOS mirror unit 6/1 um (W/L 6, less gate area than 4/2 um),
RS 6/100 um, Cc 1.4 pF to keep the phase margin: tail 0.13 V above Vdsat, its current within 1.8 %
from code 0 to 127; M1 0.16 V out of triode at code 0; start-up 364/488/278 ns and code-0 wake
peak 7.2/5.6/21.5 mV at tt/slow_cold/fast_hot (startup bench); phase margin 70.0 deg worst
(fast_hot, 3.0 V, code 127) over the three codes and supplies at every corner.

## Power: the window near code 127 was not the worst

The review asked for a second power window near code 127, taking VREFH's current to be 52.4 uA
there. A first cut of that window (walking 126..118 after a direct load to 127; power bench, tt)
gave 272.4 uW against the lo window's 278.0 uW, VREFH 34.5 uW. Cause: VREFH's current is lowest at
the two ends (12.5 uA at codes 0 and 127, core_dc at tt) and highest at codes 42 and 85 (52.3 uA),
where half the legs sit on each rail. Fix: the second window walks 39..46 after a direct load to
38: 292.2 uW (VREFH 53.8 uW), the row's figure; power.py checks that each window's OUT lies at its
codes.

## Power: no value at typical in the carry window

The clean-clone CI run at commit 7b3b90a stopped the power bench at 17.25 us, in the new carry
window (63 and 64 by turns each clock): "Timestep too small, trouble with node vrefh", so the row
had no figure. The cause was not isolated: the same deck with ngspice's KLU matrix solver in place
of its default runs through (run build/scratch/me/pw_klu, tt, core extracted), 452.5 uW in the
carry window against 294.1 uW in the peak window. KLU for every bench was tried next (a whole
run of the configuration, build/scratch/me/fault_kick, clean-spec): the ramp gave the same figures
(settled error 0.0691758 against 0.0691757 LSB at tt) with slow_cold's walk in half the time, but 7
of the 60 linearity runs then reached their first operating point only by the transient fallback,
which the measure refuses. Fix: the power and ramp decks set KLU themselves; the DC sweeps keep the
default solver.

## Start-up fault: a bias that did not start gave no value, not a miss

The planted fault kick_gate (the start-up kick gated by PDH) was meant to fail the startup row. The
clean-clone CI run at 7b3b90a showed it as an error: measure/startup.py stopped with no figure when
a case ended below 90 % of the forced-live copy's current, and a run with no figure counts as no
catch. Fix: the measure prints live_ratio_min (the least case's final current over the live copy's)
in every run and no start-up time when a case did not start; the row startup_live (at least 0.9)
judges it, and the fault names that row.

## Buffer: OUT overshot by 0.43 V at a wake far from VREFL

The datasheet's wake plot (wake bench, clean-clone CI run of b70b6c8) showed OUT rising to 1.53 V
after a wake at code 127 (428.8 / 441.2 / 171.7 mV above its settled value at tt / slow_cold /
fast_hot), while the row wake (time to 0.5 LSB) was met. Cause, from a scratch deck of bias and
buffer alone (build/scratch/me/wk, the same figures): during the hold after PD falls, OUT is
clamped at VREFL while the input sits at code 127, so the first stage is fully unbalanced and its
mirror pulls the whole tail current (2 units) out of N1; the replica that the tie holds N1 to was
one unit, so it collapsed (N1 at 0.14 V against its 0.77 V working point at tt). At LIVE the
output stage's nMOS was off, and the pMOS units charged the 5 pF at 7.6 V/us past the target before
the loop caught up. Tried (same deck, code 127 / code 0 overshoot at slow_cold): the tail switched
off during the hold, 20 / 32 mV, but 73-325 mV at the code-0 wake, since the mirror then starts
late; the replica at 3 units 52 / 4 mV, 4 units 40 / 4 mV, 6 units 33 / 3 mV. Fix: the replica at
4 units (twice the tail; ~16 uA more from VDDH while active): 26 / 40 / 9 mV at tt / slow_cold /
fast_hot, code-0 wake peak 5.0 / 3.6 / 12.0 mV (bias and buffer alone). Row wake_overshoot (60 mV)
keeps it; measure/wake.py prints wake_overshoot_mv.

## Stepper bench: d_cosim ran with no stepper, and the reset was missed before the first clock

Seen in the first runs of the stepper bench (build/scratch/stepper/t1, 172 us): the record held the
Gray pins, pd and ready at 0 throughout, and ngspice ended normally. Causes: the run deck, composed
outside signoff, kept `$ROOT` in d_cosim's sim_args, which ngspice read as `$root/...`; it logged
"Unable to open input file" and "mismatched XSPICE/co-simulator input counts: 11/0", and went on with
no co-simulator. The kit's PSP models were missing as well (psp103_nqs.osdi not loaded: "Unknown
model type pspnqs103va"). Fixes: `make stepper-bench` writes `$ROOT` as the project's root and runs
with signoff's own start-up file (which loads the kit's OSDI libraries) plus the model's;
measure/stepper.py refuses a log with either message or any error.
Then, with rst_n low from time 0, pd stayed low until the first clock edge: an RTL flop with an
asynchronous clear sees no negedge at time 0, so the reset took effect only at that edge (a
simulation effect; a flop's clear is a level in silicon). Fix: the bench asserts reset with a
falling edge at 100 ns, as tb/ogl_stepper_wake_cases.sv does.

## Flow: detailed routing took 116 s over one spacing violation

Seen in the first run of the stepper through the stock flow (flow/config.mk with CORE_UTILIZATION
30, pins on all four edges; 25 December, 13:22 UTC): the detailed router kept one Metal3 spacing
violation between the clk pin and VDD from its third iteration to its nineteenth, and took 116 s
wall of the flow's 166 s. Cause: the stock ring lies at the die's edge, and the via stacks from the
Metal1 rails up to its TopMetal1 sides stand beside the pins placed on the left and right edges.
Fix: pins on the top and bottom edges only (PLACE_PINS_ARGS); routing then took 26 s and ended
clean, and the whole flow 85 s.

## Flow: pd's 5 ns bound read -195 ns

Seen in OpenSTA on the routed stepper (flow/sta.tcl, both corners): the path pd_req to pd missed
its set_max_delay of 5 ns by 195 ns. Cause: pd also had the 200 ns output delay of the registered
outputs, and at an output port OpenSTA takes the output delay off a max delay's required time.
Fix: pd, combinational to the bias, has no output delay; it is bounded by set_max_delay 5 ns from
pd_req and from clk (the reset synchroniser's edge), with no hold check.

## Flow: per-corner slack and parasitics in OpenSTA

report_worst_slack of this OpenROAD has no -corner (it has scenes): flow/sta.tcl prints
report_checks -scenes CORNER -format slack_only instead, one table a corner and check. A second
extract_parasitics and adjust_rc in the same session compounded the capacitance factor (the fast
SPEF's capacitance came out at 0.80 of nominal, not 0.89, its resistance right): each corner's
SPEF is written by a session of its own (flow/rc.tcl), and the slow and fast files were checked
against the nominal one (1.11 and 0.89 on a net's capacitance and resistance).

## Flow: 5 236 DRC items on a copied work folder

Seen when KLayout's minimal deck ran on a copy of build/flow made to try the check (13:37 UTC):
thousands of Metal1, Activ, GatPoly and contact spacing items. Cause: the copy re-streamed the GDS
with the flow's klayout.lyt, whose LEF paths count from the DEF's folder; one level deeper, the
cell LEF was not found, so every flipped row (FS) was placed one row low, onto its neighbour, with
no warning. Fix: the check runs in build/flow itself, where the same deck finds density items only.

## Model bench: transistor decks ran without their device models and exited 0

Seen in the model bench's first hand run (tt, build/scratch/model/t1): every deck logged "Unknown
model type psp103va - ignored" and ngspice still exited 0 after a few tenths of a second. Cause: the
decks were run outside signoff, whose start-up file (SPICE_USERINIT_DIR) loads the kit's PSP
models. Fix: model/bench.sh runs with signoff's start-up file plus the model's osdi, and
measure/model_fit.py and measure/model.py fail a run whose log shows an error, an unknown model
type or an unopened file, whatever ngspice's exit status.

## Model: the tanh slew could not give the transistors' 20-80 % time

Seen in measure/model_fit.py on the tt slew deck (build/scratch/model/t1): the buffer went from 20 %
to 80 % of the 0 -> 127 step in 89 ns, while one pole at the loop's 1.75 MHz takes 127 ns however
high sr is, so no sr solved it. Cause: after its slewing start the transistors' step closes faster
than the small-signal loop. Fix: sr is the rate that gives the model the transistors' peak slope;
the model's jump is then slower than the transistors' (doc/model.md).

## Model: the fitted unit resistance traded with the weights

Seen in tests/test_model.py: with the weights free and ru fitted to LAD alone, a network of 10 kOhm
came back as 9.30 kOhm, the weights and switches making up the rest (LAD depends almost only on the
ratios). Fix: ru from the core's largest VREFH current, then switches and weights fitted together;
with ideal weights fixed the fit had failed on a planted weight of 0.002 (0.22 LSB off), as it would
on any mismatch sample.

## Model: 0.13 LSB at fast_hot from the buffer's offset alone

Seen in the model bench at fast_hot (build/scratch/model/run3): agreement 0.127 LSB at code 127, the
buffer's offset moving from -0.37 mV at code 0 to +0.24 mV at code 127 (stability deck). Fix: the
offset as a line in the input level (vos, kcm) from the three codes' offsets: 0.031 LSB
(build/scratch/model/run5).

## Records: d_cosim ran with no stepper

Seen in the first hand run of model/records.sp (build/scratch/model/rec1): "$root/build/rtl/
ogl_stepper.vvp: Unable to open input file", the cosimulator with 0 inputs and outputs, ready never
high. Cause: $ROOT is replaced by signoff, and the record runs outside it. Fix: model/records.sh
inlines the bench includes with $ROOT replaced, and measure/records_seq.py fails a log with such a
line.

## CI: an empty pending list stopped the run

Once every row was met, signoff/pending held only its comment lines, and .ci/run's listing (grep
for the lines that are not comments, under `set -o pipefail`) exited 1 before anything else ran: the
clean-clone run of b4bea1d ended after 0 s. Fix: the listing prints "(none)" when nothing is
pending (commit f84b5b3).
