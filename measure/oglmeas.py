"""Shared helpers of the olegrayladder measurements: the transfer, Gray decoding, run checks,
reading what a deck wrote, edge and settling times.

Every check that fails raises Fail; main() turns it into a message on stderr and exit status 1,
and no figure is printed from a run that failed a check (figures are printed only at the end).
"""
import os
import sys

import numpy as np

VREFH = 1.1
VREFL = 0.5
NBITS = 7
NCODES = 1 << NBITS
LSB = (VREFH - VREFL) / NCODES  # 4.6875 mV


class Fail(Exception):
    """A check that the run or its data did not pass: no figure may be printed."""


def ideal(code):
    """OUT = VREFL + (VREFH-VREFL)(2B+1)/256, B the binary value of the Gray code."""
    return VREFL + (VREFH - VREFL) * (2 * np.asarray(code, dtype=float) + 1) / (2 * NCODES)


def gray_to_bin(gray):
    """Binary value of a Gray code (integers or integer arrays): b6 = g6, b(i) = b(i+1) ^ g(i)."""
    gray = np.asarray(gray, dtype=np.int64)
    out = gray.copy()
    shift = gray >> 1
    while np.any(shift):
        out ^= shift
        shift >>= 1
    return out


def bin_to_gray(code):
    code = np.asarray(code, dtype=np.int64)
    return code ^ (code >> 1)


def decode_pins(pins, vddl):
    """Binary code at each sample from the Gray pins g0..g6 (list of arrays, g0 first), each
    compared with half of the logic supply at that sample."""
    gray = np.zeros(len(vddl), dtype=np.int64)
    for bit, pin in enumerate(pins):
        gray |= (np.asarray(pin) > 0.5 * np.asarray(vddl)).astype(np.int64) << bit
    return gray_to_bin(gray)


def run_dir(argv=None):
    """The run folder: the first argument, else $SIGNOFF_DIR."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise Fail("no run folder: give one or set SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise Fail(f"run folder {folder} does not exist")
    return folder


def check_log(folder):
    """The simulator's log must exist and must not show an operating point found by the
    transient fallback (latches may be metastable, nodes unsettled)."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise Fail(f"{path} is missing")
    with open(path, errors="replace") as handle:
        text = handle.read()
    if "Transient op finished" in text:
        raise Fail(f"{path}: an operating point converged only by the transient fallback")
    return text


def _bare(name):
    """A vector's name without case or a v(...) around it: v(out) and OUT are both out."""
    name = name.strip().lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def read_table(path, need, min_rows=2):
    """A wrdata file written with wr_singlescale and wr_vecnames: a header of names, then rows.
    need: the column names wanted (case-insensitive, v(...) optional; a tuple offers alternatives).
    Returns {first name of each need: array}. Fails on a missing file or column, a short or
    ragged table, or any value that is not finite."""
    if not os.path.isfile(path):
        raise Fail(f"{path} is missing")
    with open(path, errors="replace") as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header:
        raise Fail(f"{path} is empty")
    names = [_bare(name) for name in header]
    if len(rows) < min_rows:
        raise Fail(f"{path}: {len(rows)} rows, fewer than {min_rows}")
    if any(len(row) != len(header) for row in rows):
        raise Fail(f"{path}: a row's length differs from the header's {len(header)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise Fail(f"{path}: not a number: {error}") from None
    if not np.all(np.isfinite(data)):
        raise Fail(f"{path}: NaN or infinite values")
    out = {}
    for want in need:
        options = want if isinstance(want, tuple) else (want,)
        found = [names.index(_bare(name)) for name in options if _bare(name) in names]
        if not found:
            raise Fail(f"{path}: no column {' or '.join(options)} (has {' '.join(header)})")
        out[options[0]] = data[:, found[0]]
    first = need[0][0] if isinstance(need[0], tuple) else need[0]
    if first.lower() == "time" and np.any(np.diff(out[first]) < 0):
        raise Fail(f"{path}: time runs backwards")
    return out


def crossings(t, v, level, direction=0):
    """Times where v crosses level, linearly interpolated. direction: +1 rising, -1 falling, 0 both."""
    t = np.asarray(t, dtype=float)
    above = np.asarray(v, dtype=float) > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        idx = idx[above[idx + 1]]
    elif direction < 0:
        idx = idx[~above[idx + 1]]
    v0, v1 = np.asarray(v)[idx], np.asarray(v)[idx + 1]
    frac = np.where(v1 != v0, (level - v0) / np.where(v1 != v0, v1 - v0, 1), 0.0)
    return t[idx] + frac * (t[idx + 1] - t[idx])


POWERED = 0.9  # the logic supply is up once VDDL reaches 90 % of its final value


def powered(data):
    """The record from the first sample where VDDL reaches POWERED of its final value: while the
    supplies ramp up, the kit cells' outputs float and the pins decode to no code that was set."""
    vddl = data["vddl"]
    up = np.nonzero(vddl >= POWERED * vddl[-1])[0]
    if vddl[-1] <= 0 or len(up) == 0 or len(vddl) - up[0] < 2:
        raise Fail("the logic supply VDDL is never up")
    return {name: column[up[0]:] for name, column in data.items()}


def window_mean(t, v, start, stop):
    """Time-weighted mean of v over [start, stop] (trapezoids on the simulator's own steps)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not stop > start:
        raise Fail(f"empty averaging window {start}..{stop}")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, v)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def settle_time(t, v, t0, t_end, final, tol):
    """Time from t0 to the last entry of v into final +- tol within (t0, t_end]; 0 if it never
    leaves the band. Fails if v is still outside the band at t_end."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= t0) & (t <= t_end)
    tt, vv = t[inside], v[inside]
    if len(tt) < 2:
        raise Fail(f"no samples in the settling window {t0}..{t_end}")
    err = np.abs(vv - final)
    out = np.nonzero(err > tol)[0]
    if len(out) == 0:
        return 0.0
    last = out[-1]
    if last == len(tt) - 1:
        raise Fail(f"still outside +-{tol:g} of {final:g} at {t_end:g} s")
    # interpolate the entry between the last sample outside and the next one inside
    e0, e1 = err[last], err[last + 1]
    frac = (e0 - tol) / (e0 - e1) if e0 != e1 else 0.0
    return float(tt[last] + frac * (tt[last + 1] - tt[last]) - t0)


def figures(pairs):
    """Print figures as 'name = number' lines, in the given order."""
    for name, value in pairs:
        if not np.isfinite(value):
            raise Fail(f"figure {name} is not finite")
    for name, value in pairs:
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run measure(folder) -> list of (name, value); print them, or fail with status 1."""
    try:
        pairs = measure(run_dir())
        figures(pairs)
    except Fail as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
