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
transient fallback started or failed, since a failed fallback still leaves a plot.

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

## Buffer: wake replica switched off at LIVE delayed the bias's start-up

Seen in the startup bench (schematic) with the first wake replica (a full bias unit into a full
output unit, cut off by a pMOS switch once LIVE): start_ns 976 ns at tt and 1453 ns at slow_cold
(was 535/676 ns; row 1500 ns), equal to the LIVE delay. Cause: the switch's edge stepped the replica
unit's drain and kicked PB, moving the bias's reference current past 2 % at LIVE. Fix: a quarter
unit into a quarter output unit, always on (~1.3 uA at tt), no switch.
Not yet fixed: with the quarter replica the code-0 wake's peak rose to 121/208/118 mV (tt/slow_cold/
fast_hot, startup bench, schematic; was 9/7/15 mV). Its cause is not yet found.

## Buffer: code-0 wake jumped 120-210 mV with a quarter-size replica

Seen in the startup bench's case 3 (PD released with the input at code 0's level), schematic, all
three corners, after the mirror became its own long device and the wake tie moved from D1 to a
replica of the output unit: wake0_peak_mv 121 / 208 / 118 mV at tt / slow_cold / fast_hot (it was
6 / 5 / 14). Cause: the replica was a quarter unit (~1.3 uA at tt); it had to charge N1, the seven
output gates and Cc (~2.7 pF), to ~0.9 V before LIVE let go, which takes ~2 us. Fix: a full bias
unit into a full output unit, always on (~5 uA): wake0_peak_mv 8.5 / 6.3 / 14.4 mV, start-up
575 / 734 / 462 ns (startup bench, `signoff sim ... startup --samples 0`, schematic). The buffer
now draws 52 uA at tt, 2 uA over the plan's 50 uA.

## Linearity: operating points at fast_hot that converge only by the transient fallback

Seen in the sign-off run at commit 23bc796 (linearity bench, schematic, 20 seeded mismatch samples
at each corner): at fast_hot, samples 3, 5, 12 and 20 reached code 0 but failed the operating
point of some later codes (from code 1 in sample 3: gmin and source stepping fail, then ngspice's
transient operating point stops with "timestep too small"); each run went on code by code and was
cut off after 30 minutes. tt and slow_cold converged in every sample, as did the other 16 fast_hot
samples. A copy of the deck with nodesets moved toward fast_hot's own operating point converged no
better and more slowly, ngspice's iteration limit raised to 1000 did not help, and a shunt of 1 TOhm on every node only moved sample 3's first failure from code 1 to code 2 (scratch runs, not kept). Cause: not found
yet. Fix so far: the bench now stops at the first failed operating point (no codes.txt, no value)
instead of running on; the rows dnl and inl (and the stretch offset row) stay on the pending list
with the figures of the runs that converged.
