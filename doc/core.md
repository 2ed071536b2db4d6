# ogl_core: design note

ogl_core (ip/ogl_core.sp) holds the seven switch drivers (ip/ogl_driver.sp), the seven DPDT
switches (ip/ogl_dpdt.sp), the charge compensation of bits 6 and 5 (ip/ogl_comp.sp) and the
rail-swapping R-2R ladder. It is drawn by layout/ogl_core.py (doc/layout.md). Figures below name
their runs (`signoff sim ... --samples 0`, no mismatch unless said; corners tt 3.3 V 27 C VDDL
1.2 V; slow_cold ss 3.0 V -20 C wcs VDDL 1.08 V; fast_hot ff 3.6 V 110 C bcs VDDL 1.32 V) and
whether they come from the schematic or the extracted core.

## Ladder

Nodes N6 (= LAD) ... N0, series R, legs 2R to each bit's P pole, termination 4R to VREFH and 4R
to VREFL at N0 (the half LSB): LAD = VREFL + (VREFH - VREFL)(2B + 1)/256. Rails: A6 = VREFL,
B6 = VREFH; bit i's DPDT passes (A, B) straight when g(i) = 0 and crossed when g(i) = 1, and hands
(P, Q) down as (A, B) of bit i-1, so P(i) sits at VREFH exactly when the binary bit b(i) = 1 and a
one-code Gray step moves a single DPDT. Unit: rppd w = 2 um, l = 77 um, 9.99 kOhm at tt, 154 um2
(10.9 kOhm at slow_cold, 9.14 kOhm at fast_hot). Each unit is its own instance, with a dummy at
each end. Ru = 10 kOhm came from the unit-resistance study (doc/ru-study.md).

Leg delay caps: cap_cmim from the midpoint of leg 6 (m6) and of leg 5 (m5) to VSS, 10 x 10 um
(150 fF) and 7.2 x 7.2 um (78 fF). Leg 6 reaches LAD through one 2R, the legs below it through the
series chain, so at the 63<->64 carry leg 6's edge led the others' and LAD moved first one way,
then the other (design review R2; doc/excursion.md). The caps even the arrival: the reversing part
of LAD's area at the carry went from +124 to within +-15 mV ns at every corner (carry bench). They
carry no DC current. On the extracted core the carry bench's worst step is 0.25 mV at fast_hot
(doc/excursion.md), so they were left as the schematic tuned them.

## Switches

Four sg13_hv nMOS per bit, L = 0.6 um (the VREFL-side switch sees Vgs = VDDH - VREFL = 3.1 V at
3.6 V, and the SG13G2 process specification, section 2.4, rates Vgs <= 3.3 V only from 0.6 um).
Every switch is a whole number of one unit: sg13_hv_nmos 20 um in two 10 um fingers.

| bit | 6 | 5 | 4 | 3 | 2 | 1 | 0 |
|---|---|---|---|---|---|---|---|
| units per switch | 48 | 48 | 24 | 12 | 6 | 4 | 2 |
| width per switch | 960 um | 960 um | 480 um | 240 um | 120 um | 80 um | 40 um |

576 switch units (1152 fingers) and 96 dummy units in all. Each bit halves the units of the bit above
as its budget doubles; bits 1 and 0 round up (4 and 2). The design review's budget (R3: bits 6 and 5
within R/1500 at the slow corner, doubling per bit below) holds at every corner and crossing, the
tightest being ss, 110 C, 3.0 V with bcs passives (1.02): the row switch_ron_budget_hot_3v0 keeps
that case. The width no longer comes from the superposition budget: the model carries each bit's
switch resistance in its ladder equation (below), so superposition is reported, not budgeted, and
the width is traded against the carry excursion.

On-resistance of one switch, gate at VDDH, 1 mV across, source at 1.1 V (the VREFH side; switch_ron
bench, run build/scratch/me/ron48, schematic); the VREFL side is the 800 um switch's scratch op
scaled by 40/48; R unit from the same bench:

| corner | R unit | bit 6, 5 H / L | bit 4 H | bit 3 H | bit 2 H | bit 1 H | bit 0 H | smallest budget/Ron |
|---|---|---|---|---|---|---|---|---|
| tt | 9985 Ohm | 3.16 / 2.27 Ohm | 6.31 | 12.6 | 25.3 | 37.9 | 75.8 | 2.11 |
| slow_cold | 10904 Ohm | 3.66 / 2.22 Ohm | 7.32 | 14.6 | 29.3 | 43.9 | 87.8 | 1.99 |
| fast_hot | 9139 Ohm | 3.37 / 2.62 Ohm | 6.74 | 13.5 | 26.9 | 40.4 | 80.8 | 1.81 |

The drawn rails add 0.47-0.55 Ohm to bits 6 and 5 (doc/wire-resistance.md).

## Charge compensation (ogl_comp, bits 6 and 5)

While both gates of a toggling bit are low (the non-overlap gap), its rails P and Q, and every rail
below them through the lower bits' on switches, float, and the falling gate has left its overlap and
channel charge on them: every leg sat ~0.15-0.25 V low for the gap, LAD dipped 80-95 mV and the
down step of the carry undershot by 1.9 mV at fast_hot (design review L4). ogl_comp puts four dummy
nMOS on the rails (source = drain = the rail), two on P and two on Q, gated by ctlbn = NOT CTLB and
ctln = NOT CTL from two HV inverters fed by the gates themselves: as one gate falls, its complement
rises one inverter later and gives the floating rails their charge back. Each dummy is 12 units
(240 um, a quarter of the switch it faces); each inverter pMOS 60u/0.5u, nMOS 24u/0.6u, fast enough
for its 2 x 240 um of dummy gate. The same-sign part of LAD's area at bit 6 went from -107 (640 um
switches without dummies, fast_hot) to -25 / -30 / -37 mV ns (800 um with dummies: fast_hot / tt /
slow_cold; the 960 um switches keep the dummies at a quarter). Bits 4
and below gain nothing from dummies (their steps are at the buffer's own 1 LSB response) and carry
none. ogl_comp loads CTL and CTLB with one inverter input each (3.9 % of the switch gates by area).

## Drivers

LV inverter, HV level shifter (nMOS pull-downs against current-limited cross-coupled pMOS),
cross-coupled NOR pair fed back from the outputs, two HV inverters per output. Break-before-make by
construction: NORA may rise only when CTLB is below its feedback nMOS's threshold, and CTL then
needs two more inversions to pass 0.8 V, so the falling gate is always below 0.8 V first. If the
shifter's nodes are both high (VDDH up, VDDL still 0) both NORs give 0 and both outputs are low; if
both are low the NORs form a latch with exactly one output high. The output stage is sized to its
switches (two switch gates per output): wp = 0.35 um and wn = 0.15 um per um of switch, the first
inverter a fan-out of 8 below it, floored at 12u / 5u (bit 0) and at 1.2u / 0.6u (the first stage):

| bit | 6 | 5 | 4 | 3 | 2 | 1 | 0 |
|---|---|---|---|---|---|---|---|
| output wp / wn | 336u / 144u | 336u / 144u | 168u / 72u | 84u / 36u | 42u / 18u | 28u / 12u | 14u / 6u |

Driver bench (bit 6's driver at bit 6's load: one 48-unit DPDT, its ogl_comp and the drawn gate
lines' 520 fF each; case x is VDDH 3.6 V against VDDL 1.08 V at the corner's process and
temperature; the supply-order cases raise VDDH first and VDDL later, then drop VDDL), run
build/scratch/me/drv48, schematic:

| corner | bbm_overlap_v | gap_ns (min..max) | rise_ns (1.2 -> 2.2 V) | order_overlap_v |
|---|---|---|---|---|
| tt | 0.064 V | 0.64 .. 0.71 | 0.114 | 0.063 V |
| slow_cold | 0.075 V | 0.67 .. 0.82 | 0.154 | 0.073 V |
| fast_hot | 0.063 V | 0.69 .. 0.69 | 0.108 | 0.065 V |

Rows driver_overlap and driver_supply_order 0.8 V, driver_gap_min 0.3 ns, driver_gap_max 1.0 ns,
driver_rise 0.3 ns; at the crossings the longest gap is 0.87 ns (doc/crossings.md).

## Static figures

core_dc (ogl_core alone, at LAD), extracted core, run build/scratch/me/v48dc:

| corner | DNL | INL | offset | superposition | VREFH current |
|---|---|---|---|---|---|
| tt | 0.045 LSB | 0.044 LSB | 0.13 mV | 0.166 LSB | 12.5 .. 52.4 uA |
| slow_cold | 0.045 | 0.044 | 0.12 mV | 0.151 | 11.5 .. 48.0 uA |
| fast_hot | 0.054 | 0.048 | 0.16 mV | 0.193 | 13.7 .. 57.2 uA |

Without mismatch the DNL is the switch-only DNL: 0.054 LSB at worst against the 0.10 LSB budget
(0.072 at the crossing ff, 110 C, 3.0 V). With mismatch: the sign-off run (README).

Superposition (output at all codes against the sum of single-bit weights) is past the old 0.15 LSB
budget: every lower bit's rail current crosses the switches of bits 6 and 5, so no per-bit weight
can carry it. A ladder equation that carries it does: with 800 um switches the network of ideal
references behind 5 Ohm, the units' R and two resistances per bit (VREFH side and VREFL side)
matched core_dc's LAD within 0.0001 LSB at tt, slow_cold and fast_hot (a scratch script on the
core_dc codes; with the VREFH value on both sides it missed by 0.016 LSB, with twice the
resistances by 0.047 LSB). The model carries that form.

## Carry glitch

doc/excursion.md: the per-bit excursion, up and down, at each corner, its sensitivity to gate
coupling onto LAD (about 0.06 mV per fF) and the mechanism; doc/attempts/step_glitch_stretch.md for
the way there. The study bench benches/carry.sp (measure/carry.py, `make carry`) runs the worst steps
alone in about 25 s a corner.

## Operating points

The drivers are latches, and from a zero start ngspice's operating point fails on them (see the
design failures). The DC sweeps (core_dc, linearity) are one dc analysis of 256 points
(benches/inc/dc_sweep.inc): at each code a point with guides on, which pull every latch node toward
the side its Gray pin asks for and every rail toward the reference its binary bits give, then a free
point, the one recorded, which starts from the guided one. The guides' current is exactly zero at a
free point. ogl_comp's inverters are driven by the gates and need no guide.

Each guide pulls its node through 1 S toward the code's value at a guided point, as a .nodeset
would; elsewhere it is a 1 GOhm leak (nA on nodes driven by uA to mA), which keeps a guide's node
defined where a netlist lacks it: the schematic names a driver's nodes xdrv0.x, the extracted core
xdrv0_x, and both sets are guided (benches/inc/core_guides.inc and top_guides.inc, written by
benches/inc/make_guides.py). The sweep source s runs 0 .. 255 (s = 2B guided, s = 2B + 1 free);
a transient before the sweep sees s = -1, every guide off. Every floor of s is taken half a step
inside, so a node's rounding can't move a code.
