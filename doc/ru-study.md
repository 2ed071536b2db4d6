# Unit-resistance study (design review R2-R4)

What was run: the ru_study bench (benches/ru_study.sp, post measure/ru_study.py, `make ru-study`, as
they stood at commit 9c6daa9), on the first-cut core with its 1440 um switches and without the leg
delay capacitors or the charge compensation that the core has now; schematic, tt corner (tt models, 3.3 V, 27 C, VDDL 1.2 V), no mismatch. For each unit the whole
circuit of the top (bias, core, buffer into 5 pF) with the core's unit and switches set by
parameters, references through 5 Ohm each:

- DC: the 128 codes as operating points at the ladder output LAD (switch-only DNL and INL,
  endpoint fit; superposition against the single-bit weights, both in LSB of 4.6875 mV);
- transient: code 63 -> 64 -> 63 by one Gray bit-6 toggle; the excursion beyond the two settled
  end values at OUT (the step_glitch row's place, limit 2.3 mV, stretch 1.2 mV) and at LAD.

Each unit keeps the 100 um2 area floor, and its switches are resized so that Ron/R is the
product's (switch width of bits 6 and 5 ws scales as 1/R; lower bits ws/3, then halving).

## Result (second run: switches at the product's sizing, ws = 1440 um at 10 kOhm)

| unit | rppd w x l | ws (bits 6, 5) | carry excursion at OUT | at LAD | switch-only DNL | INL | superposition |
|---|---|---|---|---|---|---|---|
| 5 kOhm | 3 um x 57.5 um | 2880 um | 0.76 mV | 176 mV | 0.039 LSB | 0.061 LSB | 0.231 LSB |
| 10 kOhm | 2 um x 77 um | 1440 um | 0.41 mV | 115 mV | 0.040 LSB | 0.037 LSB | 0.147 LSB |
| 20 kOhm | 2 um x 154 um | 720 um | 1.60 mV | 96 mV | 0.040 LSB | 0.027 LSB | 0.105 LSB |

## First run (switches at the plan's first cut, ws = 480 um at 10 kOhm, bits below 5 halving)

| unit | ws | carry excursion at OUT | at LAD | switch-only DNL | INL | superposition |
|---|---|---|---|---|---|---|
| 5 kOhm | 960 um | 0.51 mV | 120 mV | 0.092 LSB | 0.086 LSB | 0.329 LSB |
| 10 kOhm | 480 um | 0.23 mV | 99 mV | 0.092 LSB | 0.062 LSB | 0.245 LSB |
| 20 kOhm | 240 um | 1.26 mV | 91 mV | 0.093 LSB | 0.061 LSB | 0.205 LSB |

The first run's superposition missed the 0.15 LSB budget at every unit. Core sweeps with the
references ideal showed 0.16 LSB of it from the switches of bits 6 and 5 (every lower bit's rail
current crosses them) and ~0.10 LSB from the 5 Ohm references; tripling bits 6 and 5 and giving
bit 4 ws/3 brought the switch part to 0.06 LSB, hence the second run's sizing.

## Choice: 10 kOhm

- The carry excursion at OUT is smallest at 10 kOhm (0.41 mV), inside the ladder-plus-switch
  part of the glitch budget (0.8 + 0.6 mV) and the stretch row (1.2 mV). At 20 kOhm the ladder's
  own RC delay spread (design review R2) takes it to 1.6 mV, past the stretch row; at 5 kOhm the
  switches' charge, twice the 10 kOhm one, takes it to 0.76 mV.
- Superposition at 10 kOhm meets the 0.15 LSB budget (0.147 LSB) with the switches sized for it;
  20 kOhm would halve the references' share (0.105 LSB) but fails on the glitch; 5 kOhm doubles it.
- Switch-only DNL is the same at every unit (Ron/R held), 0.04 LSB against the 0.10 LSB budget.
- The spike at LAD (100-180 mV, well under 1 ns) is the switch channel charge on the rails during
  the non-overlap gap; the buffer (GBW ~1.5 MHz) passes its area, not its height, so OUT is the
  place to judge it.

The unbuffered spike also shows as a reference bounce: at 10 kOhm VREFL moves by ~160 mV and
VREFH by ~95 mV for well under a nanosecond through their 5 Ohm (tens of mA of switch channel
charge; a look at one 63 -> 64 -> 63 run of the whole top, tt, outside the benches). A real
reference buffer must take that charge; the datasheet should state it.

The bench was retired when the core's switches became whole units and gained their compensation
(the core's design note): its parameters no longer exist in ogl_core. The choice of 10 kOhm stands;
the carry bench (benches/carry.sp, `make carry`) measures the carry on the core as it is.
