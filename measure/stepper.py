"""The stepper's self-checking bench (benches/stepper.sp: the stepper in d_cosim on the model) and its
reset test (tb/ogl_stepper_reset.sv in Icarus). Reads, in the run folder, stepper.txt with the
columns time out g0..g6 pd ready pdreq direct t0..t6 clk vddl; its run.log, which must hold no
error and one line 'stop_time = T' that the record reaches; and reset.log.

Logic levels are taken against half of VDDL; the code is decoded from the Gray pins, the target from
the stepper's binary target pins. At every rising clock edge the code before (EDGE_PRE before) and
after (EDGE_POST after) must follow the stepper's rules, one check an edge:
  hold: pd high at any time over the last HOLD_EDGES clock periods up to this edge (pd's clocks, two of
    the wake synchroniser and WAKE_CYCLES 4): the code does not move;
  direct: direct high at this edge, or met during a hold that has just ended: the code is the target;
  walk: otherwise one Gray bit moves, one code toward the target, or none at the target;
  and the pins change only within PIN_SETTLE after an edge.
Each rise of ready is two checks: pd low and the code at the target, held while ready is high; OUT
within 0.5 LSB of the code's settled value from the rise until FALL_S before ready falls (ready may
follow its cause that late). The settled value is OUT's mean over the last SETTLED_S of that time
and must lie within 2 LSB of ideal (a time shorter than 2 SETTLED_S is judged against ideal
itself). Each new target that differs from the code, and each rise of pd_req, met with ready high,
is a check that ready falls within FALL_S. Each target held is a check that ready is high at it
before the target moves on.
  failures, checks: failed checks and checks made.
  reset_unknowns: outputs found unknown or floating by the reset test (reset.log), which must also
  report its samples and its end.
"""
import os
import re
import sys

import numpy as np

from oglmeas import LSB, Fail, check_log, crossings, gray_to_bin, ideal, main, read_table, window_mean

EDGE_PRE = 50e-9
EDGE_POST = 200e-9
PIN_SETTLE = 50e-9
HOLD_EDGES = 6
FALL_S = 20e-9
SETTLED_S = 100e-9
TARGET_MIN_S = 50e-9
SHOW = 20

LOG_ERRORS = ("unable to open", "mismatched xspice/co-simulator", "timestep too small", "error",
              "aborted")


class Tally:
    def __init__(self):
        self.checks = 0
        self.failures = 0

    def check(self, ok, what):
        self.checks += 1
        if not ok:
            self.failures += 1
            if self.failures <= SHOW:
                print(f"FAIL: {what}", file=sys.stderr)


def level(data, name):
    return np.asarray(data[name]) > 0.5 * np.asarray(data["vddl"])


def word(data, prefix):
    out = np.zeros(len(data["time"]), dtype=np.int64)
    for bit in range(7):
        out |= level(data, f"{prefix}{bit}").astype(np.int64) << bit
    return out


def at(t, values, when):
    """The sampled values at the last record time at or before each of when."""
    idx = np.searchsorted(t, np.asarray(when, dtype=float), side="right") - 1
    return np.asarray(values)[np.clip(idx, 0, len(t) - 1)]


def high_within(t, flag, start, stop):
    """Whether flag is high at any sample in [start, stop], or at the sample in force at start."""
    i0 = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    i1 = int(np.searchsorted(t, stop, side="right"))
    return bool(np.any(flag[i0:max(i1, i0 + 1)]))


def intervals(t, flag):
    """[(rise, fall)] of a logic flag, from its sample edges; fall is the record's end if it stays high."""
    f = np.asarray(flag, dtype=bool)
    ups = list(t[1:][f[1:] & ~f[:-1]])
    downs = list(t[1:][~f[1:] & f[:-1]])
    if f[0]:
        ups.insert(0, t[0])
    out = []
    for up in ups:
        later = [d for d in downs if d > up]
        out.append((up, later[0] if later else t[-1]))
    return out


def edge_checks(tally, t, te, gray, code, target, pd, direct):
    changes = t[1:][np.diff(gray) != 0]
    pending = False
    for k, edge in enumerate(te):
        before, after = edge - EDGE_PRE, edge + EDGE_POST
        g0, g1 = int(at(t, gray, before)), int(at(t, gray, after))
        c0, c1 = int(at(t, code, before)), int(at(t, code, after))
        want = int(at(t, target, before))
        hold = high_within(t, pd, te[k - HOLD_EDGES] if k >= HOLD_EDGES else t[0], edge)
        asked = bool(at(t, direct, before))
        nxt = te[k + 1] if k + 1 < len(te) else t[-1]
        stray = changes[(changes > edge + PIN_SETTLE) & (changes < nxt)]
        when = f"edge at {edge * 1e6:.4f} us"
        if len(stray):
            tally.check(False, f"{when}: the pins moved {(stray[0] - edge) * 1e9:.0f} ns after the edge")
        elif hold:
            pending = pending or asked
            tally.check(g1 == g0, f"{when}: code moved {c0} -> {c1} during the wake hold")
        elif asked or pending:
            pending = False
            tally.check(c1 == want, f"{when}: direct load gave code {c1}, target {want}")
        elif c0 == want:
            tally.check(g1 == g0, f"{when}: code moved {c0} -> {c1} at its target")
        else:
            step = 1 if want > c0 else -1
            ok = c1 == c0 + step and bin(g0 ^ g1).count("1") == 1
            tally.check(ok, f"{when}: walked {c0} -> {c1} (pins {g0:07b} -> {g1:07b}) toward {want}")


def ready_checks(tally, t, out, code, target, pd, ready):
    for rise, fall in intervals(t, ready):
        inside = (t >= rise) & (t <= fall)
        codes = set(code[inside].tolist()) | {int(at(t, code, rise))}
        # the target may move FALL_S before ready follows it
        wants = set(target[inside & (t <= fall - FALL_S)].tolist()) | {int(at(t, target, rise))}
        held = int(at(t, code, rise))
        when = f"ready high {rise * 1e6:.4f}..{fall * 1e6:.4f} us"
        tally.check(not bool(at(t, pd, rise)) and codes == {held} and wants == {held},
                    f"{when}: pd {bool(at(t, pd, rise))}, codes {sorted(codes)}, targets {sorted(wants)}")
        # OUT is judged until FALL_S before ready falls: ready may follow its cause that late
        stop = fall - FALL_S
        if stop - rise >= 2 * SETTLED_S:
            settled = window_mean(t, out, stop - SETTLED_S, stop)
        else:
            settled = float(ideal(held))
        span = (t > rise) & (t < stop)
        grid = np.concatenate(([rise], t[span], [max(stop, rise)]))
        worst = float(np.max(np.abs(np.interp(grid, t, out) - settled)))
        off = abs(settled - float(ideal(held)))
        tally.check(worst <= 0.5 * LSB and off <= 2 * LSB,
                    f"{when}: OUT {worst / LSB:.3f} LSB from its settled value, which lies {off / LSB:.3f} LSB "
                    f"from ideal at code {held}")


def target_moves(t, target):
    """Times the target moves: the pins of one new target cross within a few ns, one move."""
    out = []
    for when in t[1:][np.diff(target) != 0]:
        if not out or when - out[-1] >= TARGET_MIN_S:
            out.append(float(when))
    return out


def fall_checks(tally, t, code, target, ready, vddl, pdreq):
    events = []
    for when in target_moves(t, target):
        new = int(at(t, target, when + TARGET_MIN_S / 2))
        if new != int(at(t, code, when)):
            events.append((when, f"target {new}"))
    for when in crossings(t, pdreq - 0.5 * vddl, 0.0, +1):
        events.append((when, "pd_req"))
    for when, what in sorted(events):
        if not bool(at(t, ready, when - 1e-12)):
            continue
        low = not high_within(t, ready, when + FALL_S, when + FALL_S)
        tally.check(low, f"ready still high {FALL_S * 1e9:.0f} ns after {what} at {when * 1e6:.4f} us")


def target_checks(tally, t, code, target, ready):
    bounds = [t[0]] + [when for when in target_moves(t, target) if when > t[0]] + [t[-1]]
    for start, stop in zip(bounds[:-1], bounds[1:]):
        want = int(at(t, target, min(start + TARGET_MIN_S, stop)))
        inside = (t >= start) & (t < stop)
        met = bool(np.any(ready[inside] & (code[inside] == want)))
        tally.check(met, f"target {want} ({start * 1e6:.4f}..{stop * 1e6:.4f} us) never reached with ready high")


def reset_figures(path):
    if not os.path.isfile(path):
        raise Fail(f"{path} is missing")
    with open(path, errors="replace") as handle:
        text = handle.read()
    found = {}
    for name in ("reset_samples", "reset_unknowns"):
        hits = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
        if len(hits) != 1:
            raise Fail(f"{path}: {len(hits)} lines '{name} = N', not one")
        found[name] = int(hits[0])
    if not re.search(r"^reset test done\s*$", text, re.M):
        raise Fail(f"{path}: the reset test did not report its end")
    if found["reset_samples"] == 0:
        raise Fail(f"{path}: the reset test sampled nothing")
    return found


def analyse(data):
    t, out, vddl = data["time"], data["out"], data["vddl"]
    if np.any(np.diff(t) <= 0):
        raise Fail("time does not increase")
    gray = word(data, "g")
    code = gray_to_bin(gray)
    target = word(data, "t")
    pd, ready, direct = level(data, "pd"), level(data, "ready"), level(data, "direct")
    te = crossings(t, data["clk"] - 0.5 * vddl, 0.0, +1)
    te = te[(te - EDGE_PRE > t[0]) & (te + EDGE_POST < t[-1])]
    if len(te) < 2:
        raise Fail(f"{len(te)} rising clock edges in the record")
    tally = Tally()
    edge_checks(tally, t, te, gray, code, target, pd, direct)
    ready_checks(tally, t, out, code, target, pd, ready)
    fall_checks(tally, t, code, target, ready, vddl, data["pdreq"])
    target_checks(tally, t, code, target, ready)
    return tally


def measure(folder):
    text = check_log(folder).lower()
    for bad in LOG_ERRORS:
        if bad in text:
            raise Fail(f"run.log: '{bad}'")
    need = ["time", "out"] + [f"g{bit}" for bit in range(7)] + ["pd", "ready", "pdreq", "direct"]
    need += [f"t{bit}" for bit in range(7)] + ["clk", "vddl"]
    stops = re.findall(r"^stop_time = (\S+)\s*$", text, re.M)
    if len(stops) != 1:
        raise Fail(f"run.log: {len(stops)} lines 'stop_time = T', not one")
    try:
        stop = float(stops[0])
    except ValueError:
        raise Fail(f"run.log: stop_time {stops[0]} is not a number") from None
    data = read_table(os.path.join(folder, "stepper.txt"), need)
    if not data["time"][-1] >= stop * (1 - 1e-6):
        raise Fail(f"stepper.txt ends at {data['time'][-1]:.6g} s, before the run's stop {stop:.6g} s")
    tally = analyse(data)
    reset = reset_figures(os.path.join(folder, "reset.log"))
    return [("failures", tally.failures), ("checks", tally.checks),
            ("reset_unknowns", reset["reset_unknowns"]), ("reset_samples", reset["reset_samples"])]


if __name__ == "__main__":
    main(measure)
