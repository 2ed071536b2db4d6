"""Wake from power-down (benches/wake.sp): wake.txt with the columns
time out pdreq g0..g6 vddl i(vddh) ready.

The record is read from where VDDL is up (90 % of its final value; the supplies ramp first).
A wake starts at each falling edge of pd_req (its vddl/2 crossing) and runs to the next pin edge
or the next rise of pd_req, or the end of the run. The held code is decoded from the Gray pins at
the start. The settled value is OUT's mean over the last SETTLED_S of the wake and must lie within
2 LSB of ideal; the wake time runs from pd_req's edge to OUT's last entry into +-0.5 LSB of it.
No wake is timed unless the bias is live at its end: the VDDH current over the last SETTLED_S is at
least 10x its mean over the SETTLED_S before pd_req fell (power-down). A wake at a code whose ideal
output lies 10 LSB or more above VREFL (the power-down clamp) must also start >= 10 LSB from its
settled value, so that the time can't pass by starting inside the band.
  wake_ns: worst of the wakes; wake_127_ns, wake_0_ns: the wakes at codes 127 and 0 (both required).
  wake_0_peak_mv: largest |OUT - settled| during the wake at code 0.
  wake_overshoot_mv: largest rise of OUT above its settled value, over the wakes.
  ready_low_after_wake_ns: least time, over the wakes, from pd_req's edge to ready rising.
  ready_margin_ns: least time, over the wakes, from OUT's settling to ready rising (negative:
    ready rose before OUT had settled; the second review's case 3 wants it >= 0).
"""
import os

import numpy as np

from oglmeas import LSB, VREFL, Fail, check_log, crossings, decode_pins, ideal, main, read_table, settle_time, window_mean, powered

SETTLED_S = 100e-9
START_LSB = 10.0
LIVE_RATIO = 10.0


def analyse(data):
    data = powered(data)
    t, out, vddl, pdreq, ivddh = data["time"], data["out"], data["vddl"], data["pdreq"], data["i(vddh)"]
    ready = data["ready"]
    pins = [data[f"g{bit}"] for bit in range(7)]
    code = decode_pins(pins, vddl)
    half = 0.5 * vddl
    falls = crossings(t, pdreq - half, 0.0, -1)
    rises = crossings(t, pdreq - half, 0.0, +1)
    code_edges = t[1:][np.diff(code) != 0]
    wakes = {}
    for tf in falls:
        i = int(np.searchsorted(t, tf))
        held = int(code[min(i, len(t) - 1)])
        later = [x for x in list(rises) + list(code_edges) if x > tf]
        end = min(later) if later else float(t[-1])
        if end - tf < 4 * SETTLED_S:
            raise Fail(f"the wake at {tf:.6g} s lasts only {(end - tf) * 1e9:.0f} ns")
        before = tf - SETTLED_S
        if before < t[0]:
            raise Fail(f"the wake at {tf:.6g} s has no power-down record before it")
        i_off = abs(window_mean(t, ivddh, before, tf))
        i_on = abs(window_mean(t, ivddh, end - SETTLED_S, end))
        if not i_on >= LIVE_RATIO * i_off or i_on == 0:
            raise Fail(f"the wake at {tf:.6g} s: VDDH current {i_on:.3g} A at its end is not {LIVE_RATIO:g}x the "
                       f"power-down {i_off:.3g} A: the bias is not live")
        final = window_mean(t, out, end - SETTLED_S, end)
        if abs(final - ideal(held)) > 2 * LSB:
            raise Fail(f"code {held} settles at {final * 1e3:.3f} mV after the wake at {tf:.6g} s, more than 2 LSB "
                       f"from ideal {ideal(held) * 1e3:.3f} mV")
        start = float(np.interp(tf, t, out))
        if ideal(held) - VREFL >= START_LSB * LSB and abs(start - final) < START_LSB * LSB:
            raise Fail(f"the wake at code {held} starts only {abs(start - final) / LSB:.2f} LSB from where it settles")
        took = settle_time(t, out, tf, end, final, 0.5 * LSB)
        inside = (t >= tf) & (t <= end)
        peak = float(np.max(np.abs(out[inside] - final)))
        over = float(np.max(out[inside] - final))
        up = crossings(t[inside], ready[inside] - half[inside], 0.0, +1)
        if len(up) == 0:
            raise Fail(f"ready never rises after the wake at {tf:.6g} s")
        ready_low = up[0] - tf
        margin = ready_low - took
        if held in wakes:
            took_, peak_, low_, margin_, over_ = wakes[held]
            wakes[held] = (max(took, took_), max(peak, peak_), min(ready_low, low_), min(margin, margin_),
                           max(over, over_))
        else:
            wakes[held] = (took, peak, ready_low, margin, over)
    for need in (127, 0):
        if need not in wakes:
            raise Fail(f"no wake at code {need} in the run (found {sorted(wakes)})")
    return {
        "wake_ns": max(w[0] for w in wakes.values()) * 1e9,
        "wake_127_ns": wakes[127][0] * 1e9,
        "wake_0_ns": wakes[0][0] * 1e9,
        "wake_0_peak_mv": wakes[0][1] * 1e3,
        "ready_low_after_wake_ns": min(w[2] for w in wakes.values()) * 1e9,
        "ready_margin_ns": min(w[3] for w in wakes.values()) * 1e9,
        "wake_overshoot_mv": max(w[4] for w in wakes.values()) * 1e3,
    }


def measure(folder):
    check_log(folder)
    path = os.path.join(folder, "wake.txt")
    need = ["time", "out", "pdreq"] + [f"g{bit}" for bit in range(7)] + ["vddl", ("i(vddh)", "vddh#branch"), "ready"]
    return list(analyse(read_table(path, need)).items())


if __name__ == "__main__":
    main(measure)
