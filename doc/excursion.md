# One-code step excursion by toggled bit

The excursion of a one-code step is how far OUT goes beyond the window of the step's two settled
end values, from the Gray pin edge to the next edge (measure/ramp.py; rows step_glitch, 2.3 mV, and
step_glitch_stretch, 1.2 mV). Step k -> k+1 toggles Gray bit j, j the number of trailing ones of k;
"up" is k -> k+1, "down" k+1 -> k; each figure is the worst over the walk's steps of that bit and
direction (step_excursion_b6_up_mv ... step_excursion_b0_down_mv).

## This design

Ramp bench (benches/ramp.sp: stepper, bias, core, buffer into 5 pF, walk 0 -> 127 -> 0 at 2 MHz),
the core extracted from its drawing (capacitance; switches of 48, 48, 24, 12, 6, 4, 2 units,
ogl_comp on bits 6 and 5), bias and buffer as schematic, no mismatch; the sign-off's ramp in the
clean-clone CI run of commit f84b5b3. mV:

| toggled bit | tt up | tt down | slow_cold up | slow_cold down | fast_hot up | fast_hot down |
|---|---|---|---|---|---|---|
| 6 | 0.127 | 0.000 | 0.100 | 0.003 | 0.159 | 0.004 |
| 5 | 0.112 | 0.060 | 0.105 | 0.044 | 0.254 | 0.076 |
| 4 | 0.115 | 0.000 | 0.089 | 0.003 | 0.254 | 0.004 |
| 3 | 0.079 | 0.032 | 0.064 | 0.021 | 0.153 | 0.041 |
| 2 | 0.051 | 0.031 | 0.040 | 0.021 | 0.061 | 0.039 |
| 1 | 0.020 | 0.005 | 0.011 | 0.003 | 0.031 | 0.008 |
| 0 | 0.012 | 0.000 | 0.009 | 0.003 | 0.018 | 0.004 |
| worst | 0.127 |  | 0.105 |  | 0.254 | 

The same run: settled error at most 0.069 / 0.076 / 0.051 LSB (tt / slow_cold / fast_hot), bit 6's
gap at least 0.611 / 0.702 / 0.588 ns, bit 6's gates both high at most 0.021 / 0.016 / 0.029 V.
Bits 0-2 show the buffer's own response to a 1 LSB step; bits 6, 5 and 4 walking up add a little
residual charge, largest at fast_hot, where bit 4 (no dummies) and bit 5 bind.

## Before (1440 um switches for bits 6 and 5)

Carry bench (benches/carry.sp, the worst steps through the same blocks and load), fast_hot,
schematic, run core_base.sim.carry, which repeats the clean-clone CI ramp's figures step for step:
bit 6 0.48 up / 1.91 down, bit 5 0.46 up / 0.86 down, bit 4 0.09 / 0.08 mV. The CI ramp gave 0.39 mV
at tt and 0.32 mV at slow_cold, both at bit 6.

## Sensitivity to gate coupling onto LAD

A scratch copy of the schematic core (40-unit switches, before the drawing) with 1 fF (cparasitic)
planted from ctlb6 to LAD (never in ip/):

| run | corner | bit 6 up | bit 6 down | worst step |
|---|---|---|---|---|
| ramp, core_vp1f.sim.ramp.fast_hot | fast_hot | 0.150 (+0.058) | 0.084 (-0.006) | 0.150 (+0.036) |
| carry, core_vp1f.sim.carry | tt | 0.129 (+0.058) | 0.036 (+0.000) | 0.129 |
| carry, core_vp1f.sim.carry | slow_cold | 0.108 (+0.051) | 0.025 (+0.023) | 0.108 |
| carry, core_vp1f.sim.carry | fast_hot | 0.150 (+0.058) | 0.084 (-0.006) | 0.150 |

(mV; in brackets the change against the same bench without the planted capacitor.) About
0.06 mV per fF of unbalanced gate-net coupling onto LAD, on the step where that gate falls (CTLB6
falls at 63 -> 64, so its charge dips OUT before it rises); a tenth of the design review's estimate
(0.6 mV per fF from the 36 mV ns at LAD), since the buffer passes only part of that area. The 1.2 mV
row leaves room for some 18 fF of such coupling at fast_hot, the 2.3 mV row for some 36 fF.

## Mechanism, and what was done

LAD's area against an ideal step at the falling gate's 0.8 V crossing (the buffer, ~100 ns, passes
little more than that area) splits into two parts (carry bench, fast_hot, schematic):

- charge, the same sign for both directions: while both gates of the toggling bit are low, its rails
  P and Q and every rail below them float, carrying what the falling gate put on them; every leg
  then sits low for the gap (-175 mV ns at bit 6 with 1440 um switches);
- ladder RC spread, of opposite sign for up and down: leg 6 reaches LAD through one 2R, the legs
  below through the series chain, so at the carry leg 6's edge leads (+124 mV ns on the up step,
  the same at 480 um: it does not follow the switch width).

A down step adds both (hence 64 -> 63 at 1.91 mV), an up step takes one from the other. The fix
(doc/attempts/step_glitch_stretch.md): a MIM cap at the midpoint of legs 6 and 5 evens the legs'
arrival (area of the second part within +-15 mV ns at every corner); complementary dummy devices on
P and Q of bits 6 and 5, driven by an inverter from each gate (ogl_comp), give the floating rails
their charge back one inverter after the gate falls (first part -25 to -38 mV ns at bit 6); the
switches of bits 6 and 5 at 800 um (40 units) rather than 1440 um, then 960 um (48 units) when
the review of the core's change found the switch budget missed hot at 3.0 V (doc/crossings.md).
