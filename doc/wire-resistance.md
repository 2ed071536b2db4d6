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
| VREFH rail | 0.249 | pad to the farthest block (XMBP of bit 6), with its columns |
| VREFL feed | 0.022 | pad TopVia2 onto the rail |
| VREFL rail | 0.234 | pad to the farthest block (XMAQ of bit 6) |
| p6 rail | 0.471 | worst drain block of bit 6 to source block of bit 5 (XMBP -> XMAQ) |
| q6 rail | 0.516 | (XMBQ -> XMBP) |
| p5 rail | 0.504 | bit 5 to bit 4 (XMBP -> XMAQ) |
| q5 rail | 0.549 | (XMBQ -> XMBP) |
| p4, q4 | 0.700, 0.705 | bit 4 to bit 3 |
| p3, q3 | 0.940, 0.974 | |
| p2, q2 | 1.302, 1.289 | |
| p1, q1 | 2.319, 2.230 | |
| p0, q0 | 1.196, 1.336 | bit 0's drains to the rail (p0 feeds leg 0 only) |
| leg 6 | 11.09 | TopVia2, run, stack, track, head stub (3.45) |
| leg 5 | 10.70 | |
| leg 4 | 10.28 | |
| leg 3 | 9.83 | |
| leg 2 | 9.42 | |
| leg 1 | 8.99 | |
| leg 0 | 8.54 | |
| LAD | 3.63 | the ladder heads to the port label |

Against the switches' own resistance (bits 6 and 5: 960 um, about 3.2 Ohm at typical) the rails of
bits 6 and 5 add 15 to 17 %; below, the rails add about the same share of each bit's switch. The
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
| dnl_max_lsb | 0.0450 | 0.0342 | 0.0447 | 0.0341 | 0.0542 | 0.0415 | 0.5 (core_dnl) |
| inl_max_lsb | 0.0436 | 0.0506 | 0.0444 | 0.0509 | 0.0481 | 0.0558 | |
| superposition_max_lsb | 0.1655 | 0.1773 | 0.1513 | 0.1621 | 0.1933 | 0.2062 | |
| offset_mv | 0.132 | 0.143 | 0.119 | 0.129 | 0.155 | 0.167 | |
| gain_error_lsb | -0.0620 | -0.0670 | -0.0595 | -0.0640 | -0.0717 | -0.0771 | |

The wire resistances are the typical ones at every corner (the kit's interconnect description of
the typical corner; the corners move the devices and the rppd units only).

Runs: `signoff sim CONFIG core_dc --samples 0 --schematic` at the three corners on two scratch
configurations, one with a copy of ip/ (build/signoff/me_wiren.sim.core_dc), one with the copy that
`layout/wire_r.py --core` writes (build/signoff/me_wirer.sim.core_dc), with the 48-unit switches of
bits 6 and 5. The extracted netlist itself gives the schematic's figures to four digits.

DNL and INL hold with a wide margin. Superposition moves by 0.011 to 0.013 LSB, about what the design
review's sensitivity gives for half an Ohm on the rails of bits 6 and 5 (0.024 LSB per Ohm) and
a quarter on the references (0.009 LSB per Ohm); it is the model's term to carry, with each bit's
switch resistance, and the wire adds to it the resistances in the table above.
