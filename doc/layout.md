# ogl_core: the drawing

ogl_core's ladder, switches, compensation and drivers are drawn by one script, layout/ogl_core.py
(KLayout, the kit's parameterised cells of SG13_dev placed one at a time, straight runs on a grid
between them; no router). `make layout` writes build/gds/ogl_core.gds and the picture
doc/layout-ogl_core.png; `make rules` measures LU.b and the wide-metal spaces on the GDS with the
project's own script (measure/rules.py). Every size is in one table at the top of the script; the
drawing follows it. The sizes drawn are those of ip/ogl_core.sp, ip/ogl_dpdt.sp, ip/ogl_driver.sp
and ip/ogl_comp.sp (unit 20 um / 0.6 um, two fingers; bits 6..0 at 48, 48, 24, 12, 6, 4, 2 units
per device; compensation of 12 units a dummy on bits 6 and 5; leg capacitors on m6 and m5).

![ogl_core](layout-ogl_core.png)

Size: 447.0 um x 584.1 um (signoff's figure ogl_core.area_um2 = 2.68e5 um2).

## Floorplan

From the top down: the reference rails, then for each bit from 6 to 0 a stripe holding its driver
on the left and its switch row to the right, with a gap of rails between stripes; a VSS guard; the
resistor row. The switch rows are centred on one axis, so the middle of every rail
lies on it, and a bundle of nine TopMetal2 runs (VREFL, p6 ... p0, VREFH) comes down that axis to
the resistor row.

| y (um) | what |
|---|---|
| 439.5 .. 458.5 | gap 7: VREFL (upper) and VREFH (lower) rails, the reference pads and their labels at the middle |
| 390.5 .. 439.5 | bit 6: driver on the left, switch row to its right |
| 371.5 .. 390.5 | gap 6: p6 and q6 |
| 322.5 .. 371.5 | bit 5, then gap 5 (p5, q5) |
| 261.8 .. 303.5 | bit 4, then gap 4 |
| 201.1 .. 242.8 | bit 3, then gap 3 |
| 140.4 .. 182.1 | bit 2, then gap 2 |
| 79.7 .. 121.4 | bit 1, then gap 1 |
| 19.0 .. 60.7 | bit 0, then gap 0 (p0, q0) |
| -2.2 .. -0.2 | VSS guard: substrate tie with Metal1 and Metal2 across the whole width |
| -125.6 .. -3.2 | resistor row (30 rppd units) with a channel of tracks above and below it |

Left of the drivers: the vertical trunks VDDH (Metal5 + TopMetal1, x 3 .. 9), VSS (Metal4, x 11 .. 14)
and VDDL (Metal4, x 16 .. 18), with the ports' labels at their top ends; right of the rows a VSS
trunk (Metal2 + Metal3) that every substrate tie of the rows runs to.

## Switch rows

The unit is one sg13_hv_nmos PCell, w = 20 um, l = 0.6 um, ng = 2 (two 10 um fingers, drain in the
middle). Units sit at a pitch of 2.96 um in x and 10.9 um in y; a substrate tie row (ptap1) runs
below the first unit row, after every second one and above the last, so every N+ point is within
10.75 um of a tie (measure/rules.py on the GDS; LU.b allows 20 um).

Each of a bit's four switch devices is one block of units, columns x rows:

| bit | units per device | block (columns x rows) | compensation dummies (bits 6, 5) |
|---|---|---|---|
| 6, 5 | 48 | 12 x 4 | four blocks of 12 units, 6 x 2 |
| 4 | 24 | 12 x 2 | |
| 3 | 12 | 6 x 2 | |
| 2 | 6 | 6 x 1 | |
| 1 | 4 | 4 x 1 | |
| 0 | 2 | 2 x 1 | |

Order in a row, left to right: XDPB XDPC (dummies on P) | XMBP XMAP XMAQ XMBQ | XDQB XDQC
(dummies on Q). Neighbours share a rail (XMBP and XMAP drain to P, XMAP and XMAQ take A, XMAQ and
XMBQ drain to Q), so the current from a drain block of one row to a source block of the row below
crosses at most two blocks of rail.

In every unit row a Metal2 source band and a Metal2 drain band run over the active area (one band
on a dummy, whose strips are all the rail), with cuts on each strip. Over each unit a source column
and a drain column (Metal3 1.1 um wide, with a Metal4 copy over the row) collect the bands: sources
go up into the gap above, drains down into the gap below. Source columns sit at x = 0.25 um in the
unit and drain columns at 0.25 + 1.48 um, and every row is on the same 2.96 um grid, so the drain
columns of a row and the source columns of the row below never share an x: both pass under the
nearer rail of their gap to reach the farther one.

Gates: a poly bar over each unit row's fingers, a contact over every finger, a Metal1 bar to a
Metal2 spine on each side of the block; the spines go up (or down) to the block's gate line.
Gate lines run along the stripe on Metal5 and TopMetal1 (2.5 um), ctl and ctlb over the drivers'
pMOS height, the compensation's ctln and ctlbn over their nMOS height.

## Rails (gaps)

A gap is 19 um: margin, the upper rail (8 um), 1 um space, the lower rail (8 um), margin. Gap i
holds p_i (upper) and q_i (lower), which are the drains of row i and the sources A and B of row
i-1; gap 7 holds VREFL (upper) and VREFH (lower). A rail is Metal4, Metal5 and TopMetal1 over its
whole length (cuts at 0.48 um and TopVia1 at 0.84 um everywhere), and TopMetal2 (5 um) on both
sides of the bundle. Each rail is fed or tapped at its middle: VREFH and VREFL by their pads
(TopMetal2 with 16 TopVia2 each), each p_i by its TopMetal2 run, which takes bit i's leg down.

## Drivers

Each driver is a row of slots on a stripe of 41.7 um: VSS rail and tie at the bottom, nMOS (fingers
up to 10 um), a channel of Metal3 tracks (one per net, packed left to right), pMOS (fingers up to
12 um) in the VDDH well, VDDH rail and well tie at the top. Metal2 risers join each terminal to its
track. The slot order is the chain's: LV inverter (its own VDDL well and tie, outside the thick
oxide), level shifter, limiters, NOR pair, first inverters, output inverters (pMOS over nMOS, the
drains joined by a 3 um riser across the channel), and on bits 6 and 5 the compensation inverters.
The output drains connect straight up to their gate lines at the output slot; the gate lines then
run right to the switch row. The inputs G6..G0 are labelled on their IN tracks at x = -9.5 um.

## Resistor row

Thirty rppd units (w 2 um, l 77 um), each its own cell, at a pitch of 3.2 um, one head up and one
down; a dummy at each end; every 2R leg, 4R termination and the series units paired about the
row's centre:

| position | unit (top head, bottom head) |
|---|---|
| 0, 29 | XRDUM1, XRDUM2 (VSS, VSS) |
| 1 .. 4 | XRTL4 (VREFL, tl3), XRTH4 (VREFH, th3), XRTL2 (tl2, tl1), XRTH2 (th2, th1) |
| 5 .. 11 | XRL0A .. XRL6A (n0 .. n5 and LAD, m0 .. m6) |
| 12 .. 17 | XRS6 (LAD, n5), XRS4 (n4, n3), XRS2 (n2, n1), XRS1 (n1, n0), XRS3 (n3, n2), XRS5 (n5, n4) |
| 18 .. 24 | XRL6B .. XRL0B (p6 .. p0, m6 .. m0) |
| 25 .. 28 | XRTH1 (n0, th1), XRTL1 (n0, tl1), XRTH3 (th2, th3), XRTL3 (tl2, tl3) |

Leg i's two units sit at 11 - (6 - i) and 18 + (6 - i), and the terminations' pairs at (4, 25),
(3, 26), (2, 27), (1, 28): each centroid is the row's centre. Heads join Metal3 tracks (0.8 um)
in a channel above the row (18 tracks: the legs' p ends, the ladder nodes, the references) and
one below (17: the legs' m nodes, the series units' lower nodes, th1, th3, tl1, tl3); the nodes
n0 .. n5, which have heads in both channels, cross the row on Metal4 at x 246.8 .. 254.8 um, away
from the bundle. A VSS track runs outside each channel and joins the guard at both ends. The ladder nodes are
shielded from the gate nets by distance and by VSS: the guard (tie, Metal1, Metal2) across the
whole width between gap 0 and the row, the VSS tracks outside both channels, the substrate below;
the only wires over them are the legs' and references' TopMetal2 runs, which are rails. The leg
capacitors XCM6 (10 x 10 um) and XCM5 (7.2 x 7.2 um) sit over the row's bodies, top plate to
m6 and m5 on the lower channel, bottom plate (Metal5) to the lower VSS track.

## Metals of each net

| net | metal |
|---|---|
| VREFH, VREFL | TopMetal2 pads at the middle of gap 7; rails Metal4 + Metal5 + TopMetal1 (+ TopMetal2); TopMetal2 runs to the termination |
| p6 q6 p5 q5 (and the lower rails) | gap rails Metal4 + Metal5 + TopMetal1 (+ TopMetal2), 8 um; columns Metal3 + Metal4 |
| legs (p_i to XRL_iB) | TopMetal2 run 3 um from the middle of rail p_i, stack to a Metal3 track |
| LAD, n*, m*, th*, tl* | Metal3 tracks 0.8 um in the resistor row's channels, Metal4 crossings; nothing else over them but the TopMetal2 runs of the legs |
| ctl*, ctlb*, ctln, ctlbn | Metal5 + TopMetal1 lines along their own stripe, Metal2 spines, Metal1 gate bars; none comes nearer the resistor row than gap 0 |
| VDDH | TopMetal1 + Metal5 trunk, Metal1 + Metal2 rails |
| VSS | Metal4 trunk (left), Metal2 + Metal3 trunk (right), guard, ties |

The wide-metal spaces are kept (measure/rules.py finds none closer than Metal1 0.22 um beside lines
wider than 0.3 um, Metal2-5 0.24 um beside 0.39 um and 0.6 um beside 10 um over 10 um, TopMetal2
5 um beside 5 um over 50 um): the rails' TopMetal2 is 5 um so its 2 um spaces stand.

## Checks

signoff/ogl_core.toml, `signoff run ... --only drc,lvs,pex` on this drawing (run folder
build/scratch/me/dl48), and `make rules`:

| check | result |
|---|---|
| drc (the kit's KLayout deck) | no violation |
| lvs (Magic, netgen) | 212 transistors, 30 rppd, 2 MIM and 13 ports match |
| pex | 12,783 fF of wiring |
| measure/rules.py | LU.b worst 10.75 um (limit 20); the smallest space beside a wide line 0.06 um above its rule |

Gate nets against ladder nodes in the extraction (cthresh 0): no coupling capacitance at all
between ctl*, ctlb*, ctln, ctlbn and LAD, n*, m*, th*, tl*. LAD carries 4 fF of wiring. The rails
carry far more than the schematic's old estimates: p6 2.26 pF, q6 2.20 pF (about a third of it to the
neighbouring rails through the columns); the gate lines ctl6 and ctlb6 0.52 pF each, which the
driver bench now carries on bit 6's gates.

## The extracted netlist

`make extracted` runs `signoff extract` on layout/magic.toml (Magic, one card per finger: 1,976
cards, 1,944 of them MOS fingers) and layout/merge_fingers.py, which merges each device's parallel
fingers into one card with ng, the summed w and the summed drawn as, ad, ps, pd: 244 cards (212 MOS,
30 rppd, 2 MIM) and 1,194 capacitors, in build/pex/ogl_core.spice, which both sign-off
configurations name as ogl_core's `extracted` netlist. A device whose source and drain are one net
(the compensation dummies) is written without junction values (see the design failures). On a piece
of the extraction the merged card and its fingers give the same on current in ngspice (2.0709 mA)
and a drain capacitance within 1.7 % (88.7 against 87.2 fF; tests/test_merge_fingers.py). A copy of
the core with each finger its own device took 20 times longer an operating point, which CI's sweeps
can't afford.

On the extracted core (runs build/scratch/me/v48dc and v48, no mismatch): core_dc DNL 0.045 /
0.045 / 0.054 LSB, INL 0.044 / 0.044 / 0.048 LSB, superposition 0.166 / 0.151 / 0.193 LSB at tt /
slow_cold / fast_hot, the schematic's to four digits; the carry bench's worst step 0.127 / 0.114 /
0.253 mV (63 -> 64 at tt, 95 -> 96 at the others). The ramp, on the whole walk, is in
doc/excursion.md.

Wire resistance, which this extraction leaves out, is in doc/wire-resistance.md.
