# Crossings of the ranges

Each block's shortest bench, run once at the crossings of the specification's ranges that the
three sign-off corners leave out: transistors slow and cold at 3.6 V with VDDL 1.08 V, fast and hot
at 3.0 V, and passives at the opposite extreme from the transistors (ss with res and cap bcs, ff
with wcs), alone and together. `make crossings` (benches/crossings.toml: the sign-off
configuration's benches and rows with six more corners; the core extracted, bias and buffer as
schematic; no mismatch), run on 2026-12-25 at the core of 48-unit switches, recorded in
build/crossings.txt. The stability bench runs at 3.0, 3.3 and 3.6 V at every corner, as its row
asks, so its figure is the worst of the three supplies and its three input codes.

| corner | process, temp | VDDH | VDDL | res, cap |
|---|---|---|---|---|
| ss_cold_3v6 | ss, -20 C | 3.6 V | 1.08 V | wcs |
| ss_cold_bcs | ss, -20 C | 3.0 V | 1.08 V | bcs |
| ss_cold_3v6_bcs | ss, -20 C | 3.6 V | 1.08 V | bcs |
| ff_hot_3v0 | ff, 110 C | 3.0 V | 1.32 V | bcs |
| ff_hot_wcs | ff, 110 C | 3.6 V | 1.32 V | wcs |
| ff_hot_3v0_wcs | ff, 110 C | 3.0 V | 1.32 V | wcs |

| figure (row, limit) | ss_cold_3v6 | ss_cold_bcs | ss_cold_3v6_bcs | ff_hot_3v0 | ff_hot_wcs | ff_hot_3v0_wcs |
|---|---|---|---|---|---|---|
| startup ns (startup, 1500) | 406 | 394 | 324 | 325 | 336 | 391 |
| code-0 wake peak mV | 6.8 | 10.1 | 9.4 | 25.6 | 8.4 | 10.2 |
| phase margin deg, worst of 3 supplies and 3 codes (phase_margin, 55) | 73.2 | 69.5 | 69.5 | 70.0 | 73.5 | 73.5 |
| OUT from VREFL without VDDL, mV (pd_without_vddl, 20) | 0.0000003 | 0.0000005 | 0.0000004 | 0.000036 | 0.000065 | 0.000036 |
| switch-only DNL LSB (core_dc at LAD) | 0.033 | 0.055 | 0.040 | 0.072 | 0.044 | 0.059 |
| INL LSB (core_dc) | 0.035 | 0.054 | 0.043 | 0.060 | 0.039 | 0.049 |
| superposition LSB (core_dc) | 0.139 | 0.185 | 0.169 | 0.216 | 0.158 | 0.177 |
| gates both high V (driver_overlap, 0.8) | 0.075 | 0.076 | 0.076 | 0.067 | 0.062 | 0.066 |
| supply order V (driver_supply_order, 0.8) | 0.075 | 0.075 | 0.076 | 0.065 | 0.064 | 0.064 |
| gap ns, shortest .. longest (0.3 .. 1.0) | 0.66 .. 0.66 | 0.66 .. 0.81 | 0.66 .. 0.66 | 0.69 .. 0.87 | 0.69 .. 0.69 | 0.69 .. 0.87 |
| turn-on edge ns (driver_rise, 0.3) | 0.087 | 0.152 | 0.085 | 0.185 | 0.109 | 0.186 |
| budget/Ron (switch_ron_budget, 1) | 3.01 | 1.63 | 2.46 | 1.27 | 2.21 | 1.55 |
| budget/Ron at 110 C, 3.0 V (switch_ron_budget_hot_3v0, 1) | 1.25 | 1.02 | 1.02 | 1.27 | 1.55 | 1.55 |
| one-code step settling ns (settle_step, 300 at slow_cold) | 140 | 80 | 77 | 62 | 109 | 113 |
| 0 <-> 127 jump ns (settle_jump, 2000 at slow_cold) | 613 | 297 | 291 | 175 | 409 | 409 |

Every row holds at every crossing. The settling rows are the specification's at the slow corner
alone; at the crossings they are printed for the record.

The run predates the buffer's wake replica at four units (doc/failures.md). At the three corners
(the sign-off runs of b70b6c8 and f84b5b3) that change made the start-up 70-100 ns slower and the
code-0 wake peak smaller (21.5 to 11.5 mV at fast_hot); the other figures of this table moved by
less than 1 % there. The crossings were not rerun.

What the crossings changed: the review of the core's change found the switch budget missed hot at
3.0 V (0.844 with bits 1 and 0 at 2 and 1 units, fast and hot with bcs passives; 0.853 for bits 6 to
2 at ss, 110 C, bcs), so every switch was widened by a fifth (bits 6..0 at 48, 48, 24, 12, 6, 4, 2
units) and the case is kept as the row switch_ron_budget_hot_3v0, which the sign-off runs at each
corner's process and passives. The ramp was not run at the crossings (the carry bench's worst steps,
on the extracted core at seven corners including four crossings, gave at most 0.31 mV in the review
of the core's change, before the widening).
