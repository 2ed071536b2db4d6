# Attempts at step_glitch_stretch (every one-code step within 1.2 mV)

Every figure is schematic, no mismatch (`signoff sim CONFIG BENCH --samples 0` on scratch
configurations whose runs are build/signoff/core_*), in mV at OUT. Carry bench: benches/carry.sp,
the worst steps (63<->64, 31<->32, 95<->96, 15<->16) through the real drivers, buffer and 5 pF,
measured as the ramp measures them (measure/carry.py); ramp bench: the whole walk. Each attempt's
"area" is LAD's area against an ideal step at the falling gate's 0.8 V crossing, split into a part
of the same sign for both directions (charge on the floating rails) and a part that changes sign
(the ladder's RC spread), for bit 6 (doc/excursion.md). Unless said, lower bits are as before.

| # | change | run | worst step by corner | bit 6 up / down at fast_hot | areas, bit 6, fast_hot |
|---|---|---|---|---|---|
| 0 | the landed design: bits 6, 5 1440 um, bit 4 480 um, halving below | core_base.sim.carry | fast_hot 1.91 (CI ramp: tt 0.39, slow_cold 0.32) | 0.48 / 1.91 | -175 same sign, +124 reversing |
| 1 | bits 6, 5 at 480 um, their drivers a third (171u/71u) | core_vw480.sim.carry | fast_hot 0.91 | 0.22 / 0.91 | -83, +130 |
| 2 | as 1, 50 fF on leg 6's midpoint m6 | core_vw480m50.sim.carry | fast_hot 0.41 | 0.20 / 0.41 | -82, +70 |
| 3 | as 1, 100 fF on m6 | core_vw480m100.sim.carry | fast_hot 0.29 (bit 5) | 0.25 / 0.15 | -81, +10 |
| 4 | unit switches of 20 um: bits 6, 5 32 units (640 um), 16, 8, 4, 2, 1 below; drivers 0.35/0.15 um per um; 116 fF on m6 and on m5 | core_vu20.sim.carry | fast_hot 0.81 | 0.20 / 0.81 | -109, +88 (bit 5: -15, over) |
| 5 | as 4, m6 172 fF, m5 91 fF (from a linear fit of 1-4) | core_vu20b.sim.carry.* | tt 0.20, slow_cold 0.12, fast_hot 0.51 | 0.51 / 0.20 | -107, +1 |
| 6 | as 5, 2 pF from each of p6, q6, p5, q5 to VSS | core_vu20bc.sim.carry.fast_hot | fast_hot 0.38 | 0.38 / 0.16 | -94, +3 |
| 7 | as 5, drivers 6, 5 with wn 30u (slower falling gate) | core_vu20s30.sim.carry.fast_hot | fast_hot 0.65 | 0.65 / 0.23 | -120, 0 |
| 8 | as 5, wn 15u | core_vu20s15.sim.carry.fast_hot | fast_hot 0.81 | 0.81 / 0.29 | -136, -2 |
| 9 | as 5, complementary dummies on P and Q of every bit (a sixteenth of the switch at bit 6: 40 um), inverters 20u/8u | core_vd40.sim.carry.fast_hot | fast_hot 0.27 | 0.27 / 0.13 | -78, +2 |
| 10 | as 9, dummies 80 um | core_vd80.sim.carry.fast_hot | fast_hot 0.15 | 0.13 / 0.10 | -59, +3 |
| 11 | as 9, dummies 160 um | core_vd160.sim.carry.fast_hot | fast_hot 0.11 | 0.10 / 0.09 | -42, +4 |
| 12 | as 11, inverters scaled with the dummies (wdum/4, wdum/10) | core_vdi160.sim.carry.* | tt 0.063, slow_cold 0.052, fast_hot 0.092 | 0.088 / 0.086 | -24, +4 |
| 13 | as 12, dummies 240 um | core_vdi240.sim.carry.fast_hot | fast_hot 0.089 | 0.087 / 0.084 | +4, +6 |
| 14 | the dummies in their own block ogl_comp on bits 6 and 5 only (8 units = 160 um, inverters 40u/16u); caps m6 150 fF, m5 78 fF (centred between the corners) | core_vf1.sim.carry.tt+slow_cold+fast_hot | tt 0.066, slow_cold 0.055, fast_hot 0.092 | 0.087 / 0.090 | |
| 15 | as 14 with bits 6, 5 at 40 units (800 um), 20, 10, 5, 2, 1 below; drivers 280u/120u ... ; dummies 10 units, inverters 50u/20u | core_vf2.sim.carry.tt+slow_cold+fast_hot | tt 0.072, slow_cold 0.059, fast_hot 0.101 | 0.092 / 0.089 | -25, +15 |
| 15, ramp | the same, in ip/, ramp bench | core_x.sim.ramp1 | tt 0.073, slow_cold 0.058, fast_hot 0.114 (bit 4 down) | 0.092 / 0.090 | |

Kept: 15. Attempt 14 met the target too; 15 trades a little more charge (compensated) for
switch-only DNL room for the drawn straps: core_dc fast_hot DNL 0.084 LSB at 32 units, 0.069 LSB at
40 units (budget 0.10), superposition 0.243 against 0.214 LSB.

What each told:
- 1-3: the reversing part does not follow the width (+124 at 1440 um, +130 at 480 um) and one
  capacitor at leg 6's midpoint removes it (-1.2 mV ns per fF); the same-sign part follows the width
  (-175 -> -83).
- 4-5: a cap on m5 delays leg 5, which is part of "the rest" at the bit-6 carry, so the two caps
  interact: at fast_hot A6 = 130 - 1.2 C6 + 0.84 C5, A5 = 55 - 0.60 C5 (mV ns, fF). Solving for zero
  gave 172 and 91 fF. The reversing part then differs by corner (tt -12, slow_cold -28 with those
  caps), so 14 and 15 centre it with 150 and 78 fF.
- 6: decoupling the rails takes more of the turn-off charge onto them; it hardly lowers the offset.
- 7-8: a slower falling gate stretches the time the rail floats (gap 0.58 -> 0.73 ns) and the area
  grows.
- 9-13: dummies gated by the complement of each gate cancel the floating rails' charge; the
  inverter must be fast for its load, and a quarter of the switch width centres the figure over
  the corners. Bits below 5 gain nothing from dummies (bit 4 stays at the buffer's own 0.08-0.09 mV
  at fast_hot), so only bits 6 and 5 carry them.
