"""Settling of one-code steps and of the direct jumps (benches/settling.sp): settling.txt with the
columns time out g0..g6 vddl.

The record is read from where VDDL is up (90 % of its final value; the supplies ramp first).
The code at each sample is decoded from the Gray pins (each against vddl/2). A transition runs
from its pin edge (the vddl/2 crossing) to the next edge. Its settled value is OUT's mean over the
last SETTLED_S of that span and must lie within 2 LSB of ideal; its start value is the previous
code's settled value. A transition is measured only if it starts >= 0.9 LSB from where it settles;
its time is from the pin edge to OUT's last entry into +-0.5 LSB of the settled value.
  step_settle_ns: worst of the one-code steps 63<->64, 0<->1, 126<->127 (all six must be present;
    a step smaller than 0.9 LSB is left out and named on stderr; at least one must be measured).
  jump_settle_ns: worst of 0 -> 127 and 127 -> 0 (both must be present and measured).
  slew_up_v_per_us, slew_down_v_per_us: 20 %..80 % of the jumps 0 -> 127 and 127 -> 0.
"""
import os
import sys

import numpy as np

from oglmeas import LSB, Fail, crossings, check_log, decode_pins, ideal, main, read_table, settle_time, window_mean, powered

SETTLED_S = 50e-9
STEPS = [(63, 64), (64, 63), (0, 1), (1, 0), (126, 127), (127, 126)]
JUMPS = [(0, 127), (127, 0)]


def spans(t, out, pins, vddl):
    """[(t_edge, t_next_edge, code)] from the decoded pins; the first span starts at 0."""
    code = decode_pins(pins, vddl)
    change = np.nonzero(np.diff(code) != 0)[0] + 1
    edges = [0.0]
    for i in change:
        times = []
        for pin in pins:
            level = 0.5 * vddl[i]
            if (pin[i] > level) != (pin[i - 1] > level):
                times.append(t[i - 1] + (level - pin[i - 1]) / (pin[i] - pin[i - 1]) * (t[i] - t[i - 1]))
        edges.append(min(times))
    edges.append(float(t[-1]))
    codes = [int(code[0])] + [int(code[i]) for i in change]
    return [(edges[k], edges[k + 1], codes[k]) for k in range(len(codes))]


def analyse(data):
    data = powered(data)
    t, out, vddl = data["time"], data["out"], data["vddl"]
    pins = [data[f"g{bit}"] for bit in range(7)]
    parts = [span for span in spans(t, out, pins, vddl) if span[1] - span[0] > SETTLED_S]
    settled = [window_mean(t, out, b - SETTLED_S, b) for a, b, c in parts]
    times, slews, skipped = {}, {}, []
    for k in range(1, len(parts)):
        c0, (a, b, c1) = parts[k - 1][2], parts[k]
        key = (c0, c1)
        if key not in STEPS and key not in JUMPS:
            continue
        final, start = settled[k], settled[k - 1]
        if abs(final - ideal(c1)) > 2 * LSB:
            raise Fail(f"code {c1} settles at {final * 1e3:.3f} mV, more than 2 LSB from ideal {ideal(c1) * 1e3:.3f} mV")
        if abs(start - final) < 0.9 * LSB:
            if key in JUMPS:
                raise Fail(f"jump {c0} -> {c1} moves only {abs(start - final) / LSB:.2f} LSB")
            skipped.append(key)
            continue
        times[key] = max(times.get(key, 0.0), settle_time(t, out, a, b, final, 0.5 * LSB))
        if key in JUMPS:
            low, high = start + 0.2 * (final - start), start + 0.8 * (final - start)
            inside = (t >= a) & (t <= b)
            direction = 1 if final > start else -1
            t20 = crossings(t[inside], out[inside], low, direction)
            t80 = crossings(t[inside], out[inside], high, direction)
            if len(t20) == 0 or len(t80) == 0 or not t80[0] > t20[0]:
                raise Fail(f"jump {c0} -> {c1}: no 20 %..80 % edge")
            slews[key] = 0.6 * abs(final - start) / (t80[0] - t20[0]) * 1e-6
    missing = [key for key in STEPS + JUMPS if key not in times and key not in skipped]
    if missing:
        raise Fail(f"transitions missing from the run: {missing}")
    measured = [key for key in STEPS if key in times]
    if not measured:
        raise Fail("no one-code step moved 0.9 LSB or more")
    for key in skipped:
        print(f"note: step {key[0]} -> {key[1]} moves less than 0.9 LSB and is not timed", file=sys.stderr)
    return {
        "step_settle_ns": max(times[key] for key in measured) * 1e9,
        "step_settle_63_64_ns": max([times[key] for key in [(63, 64), (64, 63)] if key in times], default=np.nan) * 1e9,
        "jump_settle_ns": max(times[key] for key in JUMPS) * 1e9,
        "slew_up_v_per_us": slews[(0, 127)],
        "slew_down_v_per_us": slews[(127, 0)],
        "steps_timed": float(len(measured)),
        "times": times,
    }


def measure(folder):
    check_log(folder)
    need = ["time", "out"] + [f"g{bit}" for bit in range(7)] + ["vddl"]
    result = analyse(read_table(os.path.join(folder, "settling.txt"), need))
    names = ["step_settle_ns", "jump_settle_ns", "slew_up_v_per_us", "slew_down_v_per_us", "steps_timed"]
    if np.isfinite(result["step_settle_63_64_ns"]):
        names.insert(1, "step_settle_63_64_ns")
    return [(name, result[name]) for name in names]


if __name__ == "__main__":
    main(measure)
