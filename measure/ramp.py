"""The walk 0 -> 127 -> 0 at 2 MHz (benches/ramp.sp): ramp.txt with the columns
time out g0..g6 v(xdut.xcore.ctl6) v(xdut.xcore.ctlb6) vddl.

The record is read from where VDDL is up (90 % of its final value; the supplies ramp first).
The code at each sample is decoded from the Gray pins (each against vddl/2); a code's segment
runs from one pin edge to the next. Its settled value is OUT's mean over the last SETTLED_S of
the segment.
  abs_error_max_lsb: worst |settled - ideal(B)| over all segments, in LSB.
  step_excursion_mv: worst, over the 254 one-code steps, of how far OUT goes beyond the window
    spanned by the two settled end values, from the pin edge to the end of the new code's
    segment (>= 0 by construction). step_excursion_63_64_mv: the same over 63<->64 alone.
  bit6_gap_min_ns: at each toggle of G6, time from the falling driver gate's crossing below
    GATE_V to the rising one's crossing above it (negative = overlap); the least of the toggles.
  bit6_overlap_v: max over the run of min(ctl6, ctlb6).
  step_excursion_b6_up_mv ... step_excursion_b0_down_mv: the worst step excursion by the Gray bit
    that the step toggles (k -> k+1 toggles bit j, j the number of trailing ones of k), walking up
    (k -> k+1) and walking down (k+1 -> k).
Every one of the 254 steps (k -> k+1 and k+1 -> k, k = 0..126) must be present.
"""
import os

import numpy as np

from oglmeas import (LSB, NCODES, Fail, bin_to_gray, check_log, crossings, decode_pins, ideal, main, powered,
                     read_table, window_mean)

SETTLED_S = 20e-9     # averaging window at a segment's end
MIN_SEGMENT_S = 100e-9  # shorter segments are edges in passing, not codes that were held
GATE_V = 0.8          # a DPDT switch is taken as off below 0.8 V of gate drive
GATE_SEARCH_S = 50e-9  # the driver's gates are searched from 10 ns before to 50 ns after a G6 edge

CTL = "xdut.xcore.ctl6"
CTLB = "xdut.xcore.ctlb6"


def segments(t, code):
    """[(start, stop, code)] of constant decoded code; start/stop are the sample times where the
    code changed (the first sample of the new code)."""
    change = np.nonzero(np.diff(code) != 0)[0] + 1
    starts = np.concatenate(([0], change))
    stops = np.concatenate((change, [len(t) - 1]))
    return [(t[a], t[b], int(code[a])) for a, b in zip(starts, stops)]


def edge_time(t, pins, vddl, start):
    """The interpolated vddl/2 crossing of whichever pin changed at sample time start (the
    first sample of the new code); the earliest if several did."""
    i = int(np.searchsorted(t, start))
    best = None
    for pin in pins:
        level = 0.5 * vddl[i]
        if (pin[i] > level) != (pin[i - 1] > level):
            frac = (level - pin[i - 1]) / (pin[i] - pin[i - 1])
            at = t[i - 1] + frac * (t[i] - t[i - 1])
            best = at if best is None else min(best, at)
    return start if best is None else best


def held_codes(t, out, pins, vddl):
    """[(start, stop, code)] of the codes held at least MIN_SEGMENT_S, each from its pin edge
    (vddl/2 crossing) to the next one's (the first from 0), and each one's settled value."""
    code = decode_pins(pins, vddl)
    segs = segments(t, code)
    bounds = [0.0] + [edge_time(t, pins, vddl, a) for a, b, c in segs[1:]] + [t[-1]]
    segs = [(bounds[k], bounds[k + 1], c) for k, (a, b, c) in enumerate(segs)]
    held = [(a, b, c) for a, b, c in segs if b - a >= MIN_SEGMENT_S]
    if len(held) < 2:
        raise Fail("fewer than two held codes in the run")
    settled = [window_mean(t, out, b - SETTLED_S, b) for a, b, c in held]
    return held, settled


def step_excursions(t, out, held, settled):
    """{(from, to): V} for every one-code step between two held codes: how far OUT goes beyond
    the window of the two settled values, from the new code's pin edge up to (not including) the
    next edge (the worst if a step occurs more than once)."""
    steps = {}
    for k in range(len(held) - 1):
        (a0, b0, c0), (a1, b1, c1) = held[k], held[k + 1]
        if abs(c1 - c0) != 1:
            continue
        window = (t >= a1) & ((t < b1) if b1 < t[-1] else (t <= b1))
        lo, hi = min(settled[k], settled[k + 1]), max(settled[k], settled[k + 1])
        excursion = max(0.0, float(np.max(out[window])) - hi, lo - float(np.min(out[window])))
        key = (c0, c1)
        steps[key] = max(steps.get(key, 0.0), excursion)
    return steps


def toggled_bit(c0, c1):
    """The Gray bit that a one-code step c0 <-> c1 toggles."""
    if abs(c1 - c0) != 1 or min(c0, c1) < 0 or max(c0, c1) >= NCODES:
        raise Fail(f"{c0} -> {c1} is not a one-code step")
    return int(bin_to_gray(c0) ^ bin_to_gray(c1)).bit_length() - 1


def by_bit(steps):
    """{(bit, "up" or "down"): worst excursion} over the given steps."""
    worst = {}
    for (c0, c1), excursion in steps.items():
        key = (toggled_bit(c0, c1), "up" if c1 > c0 else "down")
        worst[key] = max(worst.get(key, 0.0), excursion)
    return worst


def analyse(data):
    data = powered(data)
    t = data["time"]
    out = data["out"]
    vddl = data["vddl"]
    pins = [data[f"g{bit}"] for bit in range(7)]
    held, settled = held_codes(t, out, pins, vddl)
    errors = [abs(v - ideal(c)) / LSB for (a, b, c), v in zip(held, settled)]
    steps = step_excursions(t, out, held, settled)
    wanted = [(k, k + 1) for k in range(NCODES - 1)] + [(k + 1, k) for k in range(NCODES - 1)]
    missing = [key for key in wanted if key not in steps]
    if missing:
        raise Fail(f"{len(missing)} of the 254 one-code steps are missing, e.g. {missing[:4]}")

    # bit 6's driver gates at each G6 edge
    ctl, ctlb = data[CTL], data[CTLB]
    g6_edges = crossings(t, pins[6] - 0.5 * vddl, 0.0)
    if len(g6_edges) == 0:
        raise Fail("G6 never toggles")
    gaps = []
    for at in g6_edges:
        near = (t >= at - 10e-9) & (t <= at + GATE_SEARCH_S)
        before = int(np.searchsorted(t, at - 10e-9))
        falling, rising = (ctl, ctlb) if ctl[before] > ctlb[before] else (ctlb, ctl)
        fall = crossings(t[near], falling[near], GATE_V, -1)
        rise = crossings(t[near], rising[near], GATE_V, +1)
        if len(fall) == 0 or len(rise) == 0:
            raise Fail(f"bit 6's driver gates do not swap within {GATE_SEARCH_S * 1e9:g} ns of the G6 edge at {at:.6g} s")
        gaps.append(rise[0] - fall[0])
    return {
        "abs_error_max_lsb": float(max(errors)),
        "step_excursion_mv": float(max(steps.values())) * 1e3,
        "step_excursion_63_64_mv": max(steps[(63, 64)], steps[(64, 63)]) * 1e3,
        "bit6_gap_min_ns": float(min(gaps)) * 1e9,
        "bit6_overlap_v": float(np.max(np.minimum(ctl, ctlb))),
        "steps": steps,
        "by_bit": by_bit(steps),
        # (code, settled V, +1 reached walking up / -1 walking down / 0 the first) of each held code
        "transfer": [(c, v, 0 if k == 0 else int(np.sign(c - held[k - 1][2])))
                     for k, ((a, b, c), v) in enumerate(zip(held, settled))],
    }


def measure(folder):
    check_log(folder)
    need = ["time", "out"] + [f"g{bit}" for bit in range(7)] + [CTL, CTLB, "vddl"]
    result = analyse(read_table(os.path.join(folder, "ramp.txt"), need))
    pairs = [(name, result[name]) for name in
             ("abs_error_max_lsb", "step_excursion_mv", "step_excursion_63_64_mv", "bit6_gap_min_ns", "bit6_overlap_v")]
    for bit in range(6, -1, -1):
        for way in ("up", "down"):
            pairs.append((f"step_excursion_b{bit}_{way}_mv", result["by_bit"][(bit, way)] * 1e3))
    return pairs


if __name__ == "__main__":
    main(measure)
