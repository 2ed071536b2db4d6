# ogl_core: design note

ogl_core (ip/ogl_core.sp) holds the seven switch drivers (ip/ogl_driver.sp), the seven DPDT
switches (ip/ogl_dpdt.sp), the charge compensation of bits 6 and 5 (ip/ogl_comp.sp) and the
rail-swapping R-2R ladder. Every figure below is schematic, no mismatch unless said, from the named
bench and corner (tt 3.3 V 27 C VDDL 1.2 V; slow_cold ss 3.0 V -20 C wcs VDDL 1.08 V; fast_hot ff
3.6 V 110 C bcs VDDL 1.32 V), run by `signoff sim ... --samples 0` on scratch configurations (the
run folders named are build/signoff/NAME) at the working tree of 2026-12-25 (not yet committed).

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
are tuned on the schematic and are to be retuned on the extracted netlist. They carry no DC current.

## Switches

Four sg13_hv nMOS per bit, L = 0.6 um (the VREFL-side switch sees Vgs = VDDH - VREFL = 3.1 V at
3.6 V, and the SG13G2 process specification, section 2.4, rates Vgs <= 3.3 V only from 0.6 um).
Every switch is a whole number of one unit: sg13_hv_nmos 20 um in two 10 um fingers.

| bit | 6 | 5 | 4 | 3 | 2 | 1 | 0 |
|---|---|---|---|---|---|---|---|
| units per switch | 40 | 40 | 20 | 10 | 5 | 2 | 1 |
| width per switch | 800 um | 800 um | 400 um | 200 um | 100 um | 40 um | 20 um |

472 switch units (944 fingers) in all, against 1272 fingers before. Bits 6 and 5 stay above the
R/1500 floor (design review R3) at every corner with 1.5x to spare, since the fast corner binds
(hot switches, bcs resistors); the spare is for the drawn straps' resistance in the DNL. Their width
no longer comes from the superposition budget: the model carries each bit's switch resistance in
its ladder equation (below), so superposition is reported, not budgeted, and the width is traded
against the carry excursion.

On-resistance of one switch, gate at VDDH, 1 mV across, source at 1.1 V (the VREFH side, switch_ron
bench, run core_x.sim.c1) and at 0.5 V (the VREFL side, a scratch op of the same device); R unit
from the same bench; budget R/1500 for bits 6 and 5, doubling per bit below:

| corner | R unit | bit 6, 5 H / L | bit 4 H | bit 3 H | bit 2 H | bit 1 H | bit 0 H | smallest budget/Ron |
|---|---|---|---|---|---|---|---|---|
| tt | 9985 Ohm | 3.79 / 2.72 Ohm | 7.58 | 15.2 | 30.3 | 75.8 | 152 | 1.41 (bits 1, 0) |
| slow_cold | 10904 Ohm | 4.39 / 2.66 Ohm | 8.78 | 17.6 | 35.1 | 87.8 | 176 | 1.32 |
| fast_hot | 9139 Ohm | 4.04 / 3.14 Ohm | 8.08 | 16.2 | 32.3 | 80.8 | 162 | 1.21 |

Every switch's on-resistance is the bit 6 figure times 40 over its units (VREFL side likewise:
bit 4 L = 2 x bit 6 L, ...). Budget/Ron of bits 6 and 5: 1.76 / 1.66 / 1.51.

## Charge compensation (ogl_comp, bits 6 and 5)

While both gates of a toggling bit are low (the non-overlap gap), its rails P and Q, and every rail
below them through the lower bits' on switches, float, and the falling gate has left its overlap and
channel charge on them: every leg sat ~0.15-0.25 V low for the gap, LAD dipped 80-95 mV and the
down step of the carry undershot by 1.9 mV at fast_hot (design review L4). ogl_comp puts four dummy
nMOS on the rails (source = drain = the rail), two on P and two on Q, gated by ctlbn = NOT CTLB and
ctln = NOT CTL from two HV inverters fed by the gates themselves: as one gate falls, its complement
rises one inverter later and gives the floating rails their charge back. Each dummy is 10 units
(200 um, a quarter of the switch it faces); each inverter pMOS 50u/0.5u, nMOS 20u/0.6u, fast enough
for its 2 x 200 um of dummy gate. The same-sign part of LAD's area at bit 6 went from -107 (640 um
switches without dummies, fast_hot) to -25 / -30 / -37 mV ns (800 um with dummies: fast_hot / tt /
slow_cold). Bits 4
and below gain nothing from dummies (their steps are at the buffer's own 1 LSB response) and carry
none. ogl_comp loads CTL and CTLB with one inverter input each (~2 % of the switch gates).

## Drivers

LV inverter, HV level shifter (nMOS pull-downs against current-limited cross-coupled pMOS),
cross-coupled NOR pair fed back from the outputs, two HV inverters per output. Break-before-make by
construction: NORA may rise only when CTLB is below its feedback nMOS's threshold, and CTL then
needs two more inversions to pass 0.8 V, so the falling gate is always below 0.8 V first. If the
shifter's nodes are both high (VDDH up, VDDL still 0) both NORs give 0 and both outputs are low; if
both are low the NORs form a latch with exactly one output high. The output stage is sized to its
switches (two switch gates per output): wp = 0.35 um and wn = 0.15 um per um of switch, the first
inverter a fan-out of 8 below it, floored at 12u / 5u (bit 0) and at 1.2u / 0.6u (the first stage):

| bit | 6 | 5 | 4 | 3 | 2 | 1 | 0 | bias PD shifter |
|---|---|---|---|---|---|---|---|---|
| output wp / wn | 280u / 120u | 280u / 120u | 140u / 60u | 70u / 30u | 35u / 15u | 14u / 6u | 12u / 5u | 6u / 3u |

Driver bench (bit 6's driver at bit 6's load: one 40-unit DPDT and its ogl_comp; case x is VDDH
3.6 V against VDDL 1.08 V at the corner's process and temperature; the supply-order cases raise VDDH
first and VDDL later, then drop VDDL), run core_x.sim.c1:

| corner | bbm_overlap_v | gap_ns (min..max) | rise_ns (1.2 -> 2.2 V) | order_overlap_v |
|---|---|---|---|---|
| tt | 0.077 V | 0.58 .. 0.64 | 0.113 | 0.075 V |
| slow_cold | 0.093 V | 0.60 .. 0.73 | 0.150 | 0.090 V |
| fast_hot | 0.067 V | 0.63 .. 0.63 | 0.108 | 0.069 V |

Rows driver_overlap and driver_supply_order 0.8 V, driver_gap_min 0.3 ns, driver_gap_max 1.0 ns (the
longest gap, 0.73 ns at slow_cold, leaves 0.27 ns for the drawn gate nets' load), driver_rise 0.3 ns.
With 800 um switches the output stage is smaller than before (280u against 513u), so the NOR pair's
fixed stack drives a smaller first inverter and the gap fell from 0.78-0.98 ns to 0.58-0.73 ns.

## Static figures

| bench, corner (run) | DNL | INL | offset | superposition | VREFH current |
|---|---|---|---|---|---|
| core_dc tt (core_dc_x.sim.core_dc) | 0.057 LSB | 0.047 LSB | 0.15 mV | 0.182 LSB | 12.5 .. 52.3 uA |
| core_dc slow_cold | 0.057 | 0.048 | 0.14 mV | 0.166 | 11.4 .. 47.9 uA |
| core_dc fast_hot | 0.069 | 0.052 | 0.18 mV | 0.214 | 13.6 .. 57.1 uA |
| linearity tt (OUT, whole top; core_x.sim.lin1) | 0.057 | 0.046 | 0.14 mV | 0.188 | |
| linearity slow_cold | 0.057 | 0.048 | 0.13 mV | 0.169 | |
| linearity fast_hot | 0.069 | 0.054 | 0.29 mV | 0.278 | |

core_dc runs under a scratch configuration that includes signoff/ogl_core.toml. Without mismatch
the DNL is the switch-only DNL: 0.069 LSB at worst against the 0.10 LSB budget; the worst code
transitions are 63 -> 64, then the bit-5 and bit-4 ones. Every linearity sweep converged at every
code by Newton alone. Mismatch runs of the new sizing were not made.

Superposition (output at all codes against the sum of single-bit weights) is past the old 0.15 LSB
budget at every corner (it was 0.147 / 0.134 / 0.170 LSB with 1440 um switches): every lower bit's
rail current crosses the switches of bits 6 and 5, so no per-bit weight can carry it. A ladder
equation that carries it does: the network of ideal references behind 5 Ohm, the units' R and two
resistances per bit (VREFH side and VREFL side, the table above, scaled by 40/units), solved as a
linear network for all 128 codes, matches core_dc's LAD within 0.0001 LSB at tt, slow_cold and
fast_hot (a scratch script on the core_dc_x runs' codes.txt; with the VREFH value on both sides it
misses by 0.016 LSB, with twice the resistances by 0.047 LSB). The switches account for at most
0.048 / 0.051 / 0.055 LSB of the transfer there.

## Carry glitch

doc/excursion.md: the per-bit excursion, up and down, at each corner (ramp bench: worst 0.073 /
0.058 / 0.114 mV at tt / slow_cold / fast_hot, rows 2.3 mV and stretch 1.2 mV), its sensitivity to
gate coupling onto LAD (about 0.06 mV per fF) and the mechanism; doc/attempts/step_glitch_stretch.md
for the way there. The study bench benches/carry.sp (measure/carry.py) runs the worst steps alone in
about 25 s a corner.

## Other rows on the new core

Settling (run core_x.sim.sp1): one-code step 153.7 ns at slow_cold (103.1 ns at tt; row 300 ns),
jump 0 <-> 127 678 ns (row 2000 ns), slew 2.29 V/us. Power at tt 268.8 uW (row 700 uW). Wake (core_x.sim.wake1): 2232 ns at
slow_cold (row 3000 ns), code-0 wake 1594 ns, ready 1249 ns after OUT settled, as before. Ramp
(core_x.sim.ramp1): settled error 0.071 / 0.081 / 0.112 LSB, bit 6's gates both high at most
0.024 V.

## Operating points

The drivers are latches, and from a zero start ngspice's operating point fails on them (see the
design failures). The DC sweeps (core_dc, linearity, ru_study) run one op per code from .nodeset
values that put each latch on the side its pin asks for (benches/inc/core_nodeset.inc and
top_nodeset.inc, typed out by benches/inc/make_nodeset.py), set per code with alterparam and
reset; a sample keeps its mismatch draw across reset. ogl_comp's inverters are driven by the gates
and need no guess. Every op converges by Newton alone: core_dc takes ~80 s a corner.
