# ogl_core: design note

ogl_core (ip/ogl_core.sp) holds the seven switch drivers (ip/ogl_driver.sp), the seven DPDT
switches (ip/ogl_dpdt.sp) and the rail-swapping R-2R ladder. Every figure below is schematic,
no mismatch unless said, from the named bench and corner (tt 3.3 V 27 C VDDL 1.2 V; slow_cold ss
3.0 V -20 C wcs VDDL 1.08 V; fast_hot ff 3.6 V 110 C bcs VDDL 1.32 V).

## Ladder

Nodes N6 (= LAD) ... N0, series R, legs 2R to each bit's P pole, termination 4R to VREFH and 4R
to VREFL at N0 (the half LSB). Unit: rppd w = 2 um, l = 77 um, 9.99 kOhm at tt, 154 um2. Each
unit is its own instance, with a dummy at each end. Ru = 10 kOhm came from the unit-resistance
study (5, 10 and 20 kOhm; see the study's note): it gave the smallest carry excursion at OUT.

## Switches

Four sg13_hv nMOS per bit, L = 0.6 um. The VREFL-side switch sees Vgs = VDDH - VREFL = 3.1 V at
3.6 V, and the SG13G2 process specification (section 2.4, HV-NMOS) rates Vgs <= 3.3 V only for
L >= 0.6 um. Widths: bits 6 and 5 1440 um, bit 4 480 um, then halving to 30 um at bit 0. They
are set by the superposition budget (0.15 LSB at typical, design review R4), not by DNL: the
plan's first cut (bits 6 and 5 at R/1500) gave 0.245 LSB superposition, 0.16 of it from the
rail currents of every lower bit crossing the switches of bits 6 and 5.

On-resistance of each bit against its budget (switch_ron bench: R/1500 for bits 6 and 5,
doubling per bit below; VREFH side, gate at VDDH, source at 1.1 V):

| corner | R unit | bit 6, 5 | bit 4 | bit 3 | bit 2 | bit 1 | bit 0 | smallest budget/Ron |
|---|---|---|---|---|---|---|---|---|
| tt | 9985 Ohm | 2.10 Ohm | 6.31 | 12.6 | 25.2 | 50.5 | 101 | 2.11 |
| slow_cold | 10904 Ohm | 2.45 Ohm | 7.34 | 14.7 | 29.3 | 58.7 | 117 | 1.98 |
| fast_hot | 9139 Ohm | 2.24 Ohm | 6.72 | 13.4 | 26.9 | 53.8 | 108 | 1.81 |

## Drivers

LV inverter, HV level shifter (nMOS pull-downs against current-limited cross-coupled pMOS),
cross-coupled NOR pair fed back from the outputs, two HV inverters per output. Bits 6 and 5:
output stage wp 513u, wn 213u for two 1440 um gates per output; smaller bits scale with width.
Driver bench (one bit-6 driver at bit 6's load, both edges; case x is VDDH 3.6 V against VDDL
1.08 V at the corner's process and temperature; the supply-order cases raise VDDH first and VDDL
later, then drop VDDL):

| corner | bbm_overlap_v | gap_ns (min..max) | rise_ns (1.2 -> 2.2 V) | order_overlap_v |
|---|---|---|---|---|
| tt | 0.057 V | 0.78 .. 0.85 | 0.083 | 0.041 V |
| slow_cold | 0.051 V | 0.81 .. 0.98 | 0.113 | 0.051 V |
| fast_hot | 0.065 V | 0.83 .. 0.83 | 0.084 | 0.066 V |

The gates never pass 0.8 V together (design review R1), the gap stays inside 0.3-1 ns and the
turn-on edge inside 0.3 ns at every corner, and no supply order raises both gates.

## Static figures

| bench, corner | DNL | INL | offset | superposition | VREFH current |
|---|---|---|---|---|---|
| core_dc tt (LAD) | 0.040 LSB | 0.037 LSB | 0.12 mV | 0.147 LSB | 12.5 .. 52.4 uA |
| core_dc slow_cold | 0.039 | 0.038 | 0.11 mV | 0.134 | 11.4 .. 48.0 uA |
| core_dc fast_hot | 0.048 | 0.041 | 0.14 mV | 0.170 | 13.7 .. 57.2 uA |
| linearity tt (OUT, whole top) | 0.040 | 0.037 | 0.15 mV | 0.145 | |
| linearity slow_cold | 0.039 | 0.038 | 0.13 mV | 0.133 | |
| linearity fast_hot | 0.048 | 0.043 | 0.21 mV | 0.164 | |

Without mismatch the DNL is the switch-only DNL (budget 0.10 LSB). With mismatch, core_dc at tt,
20 seeded samples (row core_dnl, 0.5 LSB): DNL 0.031 .. 0.157 LSB (sigma 0.033), INL 0.040 ..
0.100 LSB, offset 0.118 .. 0.129 mV. linearity at tt, 20 seeded samples (whole top, at OUT): DNL 0.031 ..
0.175 LSB (row 0.5), INL 0.040 .. 0.108 LSB (row 1), offset mean -1.7 mV, sigma 5.4 mV (the
buffer's input pair; the offset_stretch row, 12 mV at 3 sigma, is missed at -17.9 / +14.5 mV).
The other corners' mismatch runs were not made yet.
Superposition meets its budget at typical (0.147 and 0.145 LSB) and not at fast_hot (0.170 and
0.164 LSB; the budget is set at typical, where the model is compared).

## Carry glitch

ru_study at tt: 63 -> 64 -> 63 by one Gray bit-6 toggle gives 0.41 mV at OUT beyond the end
values (row 2.3 mV, stretch 1.2 mV), 115 mV for well under a nanosecond at the unbuffered LAD.

## Operating points

The drivers are latches, and from a zero start ngspice's operating point fails on them (see the
design failures). The DC sweeps (core_dc, linearity, ru_study) run one op per code from .nodeset
values that put each latch on the side its pin asks for (benches/inc/core_nodeset.inc and
top_nodeset.inc, typed out by benches/inc/make_nodeset.py), set per code with alterparam and
reset; a sample keeps its mismatch draw across reset. Every op then converges by Newton alone:
core_dc takes ~80 s a sample, linearity ~2.5 min.
