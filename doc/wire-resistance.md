# ogl_core: wire resistance of the drawn core

The extraction that the sign-off simulates holds capacitance only, so the resistance of the drawn
wires is worked out apart, from the same plan the GDS is written from (layout/wire_r.py imports
layout/ogl_core.py), and put in series in a copy of the schematic for a core_dc run.

## Method

A path's resistance is squares (length over width) times the layer's sheet resistance, plus its
cuts (the resistance of one cut over their number). The values are the kit's typical ones, from
its interconnect description of the typical corner:

| layer | Ohm/sq | cut | Ohm per cut |
|---|---|---|---|
| Metal1 | 0.110 | Via1 | 9 |
| Metal2 .. Metal5 | 0.088 | Via2 .. Via4 | 9 |
| TopMetal1 | 0.018 | TopVia1 | 2.2 |
| TopMetal2 | 0.011 | TopVia2 | 1.1 |

A gap rail is a line along x with Metal4, Metal5 and TopMetal1 in parallel (8 um, 0.975 mOhm/um
with its TopMetal2, 1.75 mOhm/um beside the bundle where it has none). The switch blocks that
drain into it and take their sources from it hang on it at their centres, each behind its columns:
the cuts at the rail, the Metal3 column (with its Metal4 copy over the row) to the block's middle
unit row, and each unit row's cuts to its band and strips, all columns in parallel. A leg runs from
its rail's middle: TopVia2, the TopMetal2 run, the stack down to its Metal3 track, the track to the
head, the head's stub and cuts.

## Table (layout/wire_r.py on the drawing of doc/layout.md)

| path | R (Ohm) | what |
|---|---|---|
| VREFH feed | 0.022 | pad TopVia2 (16 cuts) onto the rail |
| VREFH rail | 0.272 | pad to the farthest block (XMBP of bit 6), with its columns |
| VREFL feed | 0.022 | pad TopVia2 onto the rail |
| VREFL rail | 0.267 | pad to the farthest block (XMAQ of bit 6) |
| p6 rail | 0.528 | worst drain block of bit 6 to source block of bit 5 (XMBP -> XMAQ) |
| q6 rail | 0.570 | (XMBQ -> XMBP) |
| p5 rail | 0.567 | bit 5 to bit 4 (XMBP -> XMAQ) |
| q5 rail | 0.609 | (XMBQ -> XMBP) |
| p4, q4 | 0.808, 0.805 | bit 4 to bit 3 |
| p3, q3 | 1.106, 1.139 | |
| p2, q2 | 2.204, 2.101 | |
| p1, q1 | 4.564, 4.359 | |
| p0, q0 | 2.391, 2.671 | bit 0's drains to the rail (p0 feeds leg 0 only) |
| leg 6 | 11.09 | TopVia2 0.37, run 1.43, stack 2.96, track 2.88, head stub 3.45 |
| leg 5 | 10.70 | run 1.24, track 2.68 |
| leg 4 | 10.28 | run 1.02, track 2.49 |
| leg 3 | 9.83 | run 0.76, track 2.29 |
| leg 2 | 9.42 | run 0.55, track 2.09 |
| leg 1 | 8.99 | run 0.32, track 1.89 |
| leg 0 | 8.54 | run 0.07, track 1.69 |
| LAD | 3.63 | the ladder heads to the port label |

Against the switches' own resistance (bits 6 and 5: 800 um, about 3.8 Ohm at typical) the rails of
bits 6 and 5 add 14 to 16 %; below, the rails add about the same share of each bit's switch. The
legs add 8.5 to 11 Ohm to 20 kOhm (0.04 to 0.06 %); the 3.45 Ohm head stub is on every head of
every unit alike and leaves the R : 2R ratio alone, the rest (5 to 7.6 Ohm) does not.

The first cut had the rails at 6 um without TopMetal2, Metal3 columns 0.7 um alone and the
blocks in the order XMAP XMBP XMBQ XMAQ: p6 came to 1.42 Ohm (XMAP of bit 6 to XMAQ of bit 5,
across the whole row). The block order with shared rails between neighbours, 1.1 um columns with
a Metal4 copy, 8 um rails and TopMetal2 beside the bundle brought it to 0.53 Ohm.

## The DC rows with these resistances (core_dc, no mismatch)

A copy of the schematic (build/scratch/layout/ipr/ogl_core.sp, written by
`layout/wire_r.py --core`): each DPDT written out as its four devices, each device on its own node
of its rails, the rails as chains of resistors through the blocks in drawn order, the reference
pads onto their rails at the middle, each leg behind its path, LAD behind its own. Not in it: the
internal links of the ladder (m, n, th, tl tracks between heads, a few Ohm each), the column and
rail resistance of the compensation dummies (no DC current), the drivers' wiring.

| figure | tt: no wire R | tt: wire R | slow_cold: no | slow_cold: wire R | fast_hot: no | fast_hot: wire R | limit |
|---|---|---|---|---|---|---|---|
| dnl_max_lsb | 0.0570 | 0.0458 | 0.0566 | 0.0459 | 0.0687 | 0.0558 | 0.5 (core_dnl) |
| inl_max_lsb | 0.0467 | 0.0548 | 0.0483 | 0.0557 | 0.0516 | 0.0604 | |
| superposition_max_lsb | 0.1818 | 0.1955 | 0.1660 | 0.1785 | 0.2137 | 0.2286 | |
| offset_mv | 0.151 | 0.164 | 0.137 | 0.148 | 0.180 | 0.194 | |
| gain_error_lsb | -0.0718 | -0.0775 | -0.0692 | -0.0744 | -0.0835 | -0.0897 | |

The wire resistances are the typical ones at every corner (the kit's interconnect description of
the typical corner; the corners move the devices and the rppd units only).

Runs: `signoff sim build/scratch/layout/core.toml core_dc --corner C --samples 0 --schematic`
(snapshot of ip/ without its wire loads; build/signoff/layout_core.sim.core_dc) and the same on
build/scratch/layout/core_wirer.toml (the copy with wire resistance;
build/signoff/layout_wirer.sim.core_dc), on benches/core_dc.sp as it stood at 07:53 UTC (at tt its
earlier form gave the same to three digits). The extracted netlist itself gives the schematic's figures
to four digits (doc/layout.md).

DNL and INL hold with a wide margin. Superposition moves by 0.012 to 0.015 LSB, about what the design
review's sensitivity gives for half an Ohm on the rails of bits 6 and 5 (0.024 LSB per Ohm) and
a quarter on the references (0.009 LSB per Ohm); it is the model's term to carry, with each bit's
switch resistance, and the wire adds to it the resistances in the table above.
