# Model

model/olegrayladder.va is the DAC as equations, compiled by OpenVAF for ngspice. It has the top's
pins and order (VDDH VDDL VSS VREFH VREFL G6..G0 PD OUT), is continuous in time (smooth functions
and ddt only, no events), and takes its parameters from block simulations at the same corner (the
model bench). It runs the long records (doc/records.md) and stands in for the DAC in the stepper's
bench.

## Equations

Gray to binary, each pin against half of VDDL through a tanh of width vsm:

    g_i = (1 + tanh((V(G_i) - VDDL/2)/vsm))/2,   b_6 = g_6,   b_i = b_(i+1) + g_i - 2 b_(i+1) g_i

Ladder, as per-bit weights plus the switches' own term:

    VIN = (VREFH - VREFL)(wh + sum_i w_i b_i) + vsw
    vsw = V(n6) - VREFL - (VREFH - VREFL)(1/256 + sum_i 2^(i-7) b_i)

vsw is what each bit's switch resistance does. V(n6) is the output of the rail-swapping network
solved in the model itself, from the VREFH and VREFL pins: series R = ru between ladder nodes
n6..n0, a 2R leg from each node to the VREFH rail (conductance b_i/2R) and to the VREFL rail
((1 - b_i)/2R), 4R from n0 to each reference pin, and on each rail one resistance a bit, rh_i on
the VREFH rail and rl_i on the VREFL rail, in the chain from the pin down to bit 0. The rail of bit
i carries the current of every leg at or below i that sits on it, so the drop is not a sum of
per-bit terms: that is the 0.15-0.19 LSB of superposition error that weights alone can't carry
(doc/core.md). With the switches at 0 Ohm vsw is zero. The network draws the reference current
from the pins, so the benches' 5 Ohm references act on the model as on the transistors.

Buffer: its offset is a line in its input level, and the output a single-pole loop at gbw whose
rate is held to sr by a tanh:

    LAD = VREFL + (1 + kcm) VIN + vos
    dX/dt = sr tanh(2 pi gbw (LAD - X)/sr),   OUT = X through rout

Power-down (PD high, or VDDL below 0.6 V) clamps X to VREFL (gcl on X's 1 pF); after PD falls the
buffer is live once a first-order lag of tau_wake has passed half way. VDDH draws iddh while up.

## Parameters

| parameter | what | from (model bench) |
|---|---|---|
| w6 .. w0, wh | per-bit weights and the half-LSB | fitted with the switches to the core's LAD at the 128 codes (core_dc's sweep); ideal without mismatch |
| ru | unit resistance | the core's largest VREFH current |
| rh6 .. rh0, rl6 .. rl0 | each bit's switch on the VREFH and VREFL rail | fitted to the core's LAD at the 128 codes |
| gbw | buffer unity-gain frequency | the buffer's loop (Tian probe, stability deck) at code 64 |
| vos, kcm | buffer offset at VREFL and its rise per volt of input | OUT - INP at codes 0, 64, 127 of the same deck |
| sr | buffer slew rate | a step from code 0 to 127 and back (model/slew.sp): sr that gives the model the transistors' peak slope, mean of up and down |
| rout, gcl, tau_wake, iddh, vsm | output resistance, clamp, wake lag, supply current, logic edge | set by hand, not from the bench |

Defaults in the file are the tt fit. Per corner (`signoff sim build/scratch/model/x.toml model
--corner C`, runs build/scratch/model/run4 (tt) and run5 (slow_cold, fast_hot), 2026-12-25; core
extracted, bias and buffer schematic):

| parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| ru (kOhm) | 9.988 | 10.908 | 9.144 |
| rh6 / rh5 / rh4 / rh3 / rh2 / rh1 / rh0 (Ohm) | 3.16 / 3.17 / 6.30 / 12.6 / 25.1 / 38.1 / 76.5 | 3.66 / 3.68 / 7.29 / 14.6 / 29.1 / 44.2 / 90.1 | 3.37 / 3.38 / 6.73 / 13.5 / 26.9 / 40.5 / 80.1 |
| rl6 / rl5 / rl4 / rl3 / rl2 / rl1 / rl0 (Ohm) | 2.27 / 2.26 / 4.55 / 9.10 / 18.2 / 27.6 / 55.9 | 2.22 / 2.20 / 4.46 / 8.90 / 17.8 / 27.1 / 55.9 | 2.62 / 2.60 / 5.24 / 10.5 / 20.9 / 31.6 / 62.7 |
| largest weight departure (LSB) | 0.00005 (w0) | 0.00009 (w0) | 0.00002 (w1) |
| ladder fit, worst code (LSB) | 0.000021 | 0.000031 | 0.000021 |
| gbw (MHz) | 1.750 | 1.154 | 3.185 |
| loop phase margin at code 64 (deg, not a model parameter) | 71.9 | 73.3 | 70.6 |
| sr (V/us): mean, up, down | 5.64, 4.93, 6.35 | 3.02, 2.52, 3.52 | 12.29, 11.51, 13.07 |
| vos (mV) | -0.050 | -0.022 | -0.308 |
| kcm (mV/V) | 0.112 | 0.043 | 1.032 |

The weight departures are w_i - 2^(i-7) in LSB (1/128 of the span); without mismatch every unit is
the same and the weights come out ideal.

## Agreement and settling

Model against transistors, same corner, same benches (the whole circuit at OUT through
benches/linearity.sp's guided dc sweep, no mismatch; settling through benches/settling.sp), runs as
above:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| agreement_max_lsb (row model_agreement, at most 0.3 at tt) | 0.0052 (code 127) | 0.0048 (code 127) | 0.031 (code 37) |
| one-code step 63 -> 64 to 0.5 LSB, transistors (ns) | 98.8 | 144.1 | 59.0 |
| the same, model (ns) | 67.5 | 102.2 | 37.7 |
| jump 0 -> 127 to 0.5 LSB, transistors (ns) | 362 | 630 | 135 |
| the same, model (ns) | 524 | 809 | 285 |

Before the offset line (vos from code 0 alone), the same bench gave 0.0099 LSB at tt and 0.127 LSB
at fast_hot (build/scratch/model/run2 and run3), where the buffer's offset moves 0.6 mV from code 0
to code 127.

The model's one-code step is 29-36 % faster than the transistors': the single pole has no ladder
or driver delay and no second pole (the loop's phase margin is 71-73 degrees). Its 0 -> 127 jump is
1.3-2.1 times slower: the transistors' step, after its slewing start, closes faster than one pole at
the loop's unity-gain frequency (20 % to 80 % of the step in 89 ns at tt in the slew deck, run
build/scratch/model/t1, where one pole at 1.75
MHz alone takes 127 ns), and the tanh's rate falls with the error from the start. The model is
fit for static records and for timing in the stepper's clock (500 ns); it is not the source of any
settling figure of the datasheet, which come from the transistors.

## Model bench

signoff's command bench `model` (model/bench.sh; cells ogl_core, ogl_buffer, ogl_bias) runs, at
the corner it is given, each in a folder of its own, through signoff's header and netlist and the
kit's cells:

| run | deck | what it gives |
|---|---|---|
| core | benches/core_dc.sp | LAD at the 128 codes and the largest VREFH current: weights, switches, ru |
| loop | benches/stability.sp | the buffer's loop at codes 0, 64, 127 and its offsets: gbw, vos, kcm |
| slew | model/slew.sp | the buffer (with the bias) stepping code 0 -> 127 -> 0: sr |
| top | benches/linearity.sp | the whole circuit at OUT, 128 codes (the agreement's reference) |
| settle | benches/settling.sp | the whole circuit's steps and jumps |
| mdc | model/model_dc.sp | the model at the 128 codes |
| msettle | benches/settling.sp | the model in the settling bench |

The benches' own include of ip/ is dropped and the top is included without its includes, so the
blocks are signoff's (the extracted core). measure/model_fit.py writes the parameters (params.txt,
model.sp) and prints them; the model is compiled into the run folder from model/olegrayladder.va;
measure/model.py prints the agreement and the settling pairs. A simulation with an error in its log,
a transient operating point, a ladder fit worse than 0.01 LSB, or a buffer that does not settle in
the slew deck gives no figure and a non-zero exit.

CPU time at tt: 2 min 14 s (run4) and 2 min 24 s (run6, the files as handed over, the same
figures) for the whole `signoff sim`, about 30 s of it signoff's own (a bench that only prints
takes that). Of the bench's runs: settle 77 s, top 13 s, core 12 s, slew 7 s, loop 1.3 s, the fit
3 s, the model's two runs under 2 s (a hand run of the same decks, build/scratch/model/t1).

## Not done

- The wake lag (tau_wake), the clamp and iddh are set by hand, not from the bench.
- No mismatch run of the bench: the records draw the weights' spread from the linearity runs
  instead (doc/records.md).
- The settling figures of the model are not fitted; a second pole or a large-signal gbw would close
  the jump's gap.
