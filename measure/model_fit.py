"""The model's parameters from the block simulations of the model bench (model/bench.sh), at the
run's corner. Reads, in the run folder:
  core/codes.txt   LAD of ogl_core alone at the 128 codes (benches/core_dc.sp), "B vout" rows;
  core/run.log     its log, with "irefh_max_ua = value", the largest current from VREFH
  loop/            the buffer's return ratio at codes 0, 64, 127 and its offsets (benches/stability.sp)
  slew/slew.txt    the buffer's step from code 0 to code 127 and back (model/slew.sp): time out vin
Each run's log must show no simulator error and no transient operating point (model.check_run).
Writes model.sp (the .model card and a subcircuit olegrayladder around the model) and params.txt
("name value" a line), and prints the parameters as figures.

Ladder: ru from core/run.log's largest VREFH current (irefh_max_ua), then the switch network of model/olegrayladder.va (references of 1.1 V and 0.5 V behind 5 Ohm,
unit R = ru, legs 2R, termination 4R to each reference pin, bit i's switch rh_i on the VREFH rail
and rl_i on the VREFL rail) and the per-bit weights are fitted together, by least squares (log
resistances; weights as departures from 2^(i-7) and 1/256), to LAD at the 128 codes:
  LAD(B) = the network's LAD(B) + dV(B) ((wh - 1/256) + sum over the bits of (w_i - 2^(i-7)) b_i),
dV(B) = VREFH - VREFL at the pins. Without mismatch the weights come out ideal; a unit's mismatch
moves them.
Buffer: gbw = the loop's unity-gain frequency at code 64; its offset OUT - INP at codes 0, 64 and
127 fitted as a line in the input level, vos + kcm (INP - 0.5 V) (vos at VREFL, kcm in V/V); sr such that
the model's step, dV/dt = sr tanh(2 pi gbw e / sr), has the transistors' peak slope (over 10 ns) in
the 0 -> 127 and 127 -> 0 steps (mean of the two; each is printed).
"""
import os
import re
import sys

import numpy as np
from scipy.optimize import brentq, least_squares

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from linearity import read_codes  # noqa: E402
from oglmeas import LSB, NBITS, Fail, figures, read_table, run_dir  # noqa: E402
from model import check_run  # noqa: E402
import stability  # noqa: E402

VREFH_SRC, VREFL_SRC, RREF = 1.1, 0.5, 5.0
FIT_MAX_LSB = 0.01  # a network that misses the core by more is no fit
GBW_CODE = 64
STEP_LO, STEP_HI = 0.50234375, 1.09765625  # codes 0 and 127
SR_BOUNDS = (1e4, 1e9)  # V/s
SLOPE_S = 10e-9  # a slope is taken over 10 ns: the record's steps are 1-2 ns


def network(ru, rh, rl, codes):
    """(LAD, VREFH pin, VREFL pin) of the switch network at each code; rh, rl indexed by bit."""
    nodes = 2 + 3 * NBITS  # VREFH pin, VREFL pin, rails h6..h0, l6..l0, ladder n6..n0
    hi = lambda i: 2 + (NBITS - 1 - i)
    lo = lambda i: 2 + NBITS + (NBITS - 1 - i)
    nd = lambda i: 2 + 2 * NBITS + (NBITS - 1 - i)
    out = []
    for code in codes:
        g = np.zeros((nodes, nodes))
        src = np.zeros(nodes)

        def branch(a, b, cond):
            g[a, a] += cond
            g[b, b] += cond
            g[a, b] -= cond
            g[b, a] -= cond
        g[0, 0] += 1 / RREF
        src[0] += VREFH_SRC / RREF
        g[1, 1] += 1 / RREF
        src[1] += VREFL_SRC / RREF
        branch(0, hi(NBITS - 1), 1 / rh[NBITS - 1])
        branch(1, lo(NBITS - 1), 1 / rl[NBITS - 1])
        for i in range(NBITS - 1):
            branch(hi(i + 1), hi(i), 1 / rh[i])
            branch(lo(i + 1), lo(i), 1 / rl[i])
            branch(nd(i + 1), nd(i), 1 / ru)
        for i in range(NBITS):
            branch(nd(i), hi(i) if (code >> i) & 1 else lo(i), 1 / (2 * ru))
        branch(nd(0), 0, 1 / (4 * ru))
        branch(nd(0), 1, 1 / (4 * ru))
        v = np.linalg.solve(g, src)
        out.append((v[nd(NBITS - 1)], v[0], v[1]))
    return np.array(out).T


def reference_current(ru, rh, rl, codes):
    """The current drawn from the VREFH source at each code."""
    return (VREFH_SRC - network(ru, rh, rl, codes)[1]) / RREF


def fit_ladder(lad, irefh_max):
    """{ru, rh, rl, w, wh, fit_max_lsb} from LAD at the 128 codes and the largest VREFH current (A):
    ru from the current, then the switches and the weights' departures from 2^(i-7) (and wh's from
    1/256), fitted together."""
    lad = np.asarray(lad, dtype=float)
    if not 0 < irefh_max < 1e-3:
        raise Fail(f"VREFH current {irefh_max} A is not that of a working ladder")
    if len(lad) != 1 << NBITS:
        raise Fail(f"{len(lad)} codes, not {1 << NBITS}")
    codes = np.arange(len(lad))
    bits = (codes[:, None] >> np.arange(NBITS)) & 1
    rh0, rl0 = 3.0 * 2.0 ** np.r_[4, 3, 3, 2, 1, 0, 0], 2.0 * 2.0 ** np.r_[4, 3, 3, 2, 1, 0, 0]
    # the current scales as 1/ru (the switches are a few Ohm against ru's 10 kOhm)
    ru = 1e4
    for _ in range(3):
        ru *= np.max(reference_current(ru, rh0, rl0, codes)) / irefh_max
    start = np.r_[np.log(np.r_[rh0, rl0]), np.zeros(NBITS + 1)]

    def unpack(p):
        # weights' departures in LSB (1/128 of the span)
        return ru, np.exp(p[:NBITS]), np.exp(p[NBITS:2 * NBITS]), p[2 * NBITS:] / (1 << NBITS)

    def predict(p):
        ru, rh, rl, dw = unpack(p)
        v, vh, vl = network(ru, rh, rl, codes)
        return v + (vh - vl) * (dw[NBITS] + bits @ dw[:NBITS])

    def residual(p):
        return (predict(p) - lad) / LSB

    result = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    ru, rh, rl, dw = unpack(result.x)
    miss = np.max(np.abs(residual(result.x)))
    if not result.success or miss > FIT_MAX_LSB:
        raise Fail(f"the switch network fits the core's codes only within {miss:.4f} LSB (limit {FIT_MAX_LSB})")
    w = 2.0 ** (np.arange(NBITS) - NBITS) + dw[:NBITS]
    return {"ru": ru, "rh": rh, "rl": rl, "w": w, "wh": 2.0 ** -(NBITS + 1) + dw[NBITS], "fit_max_lsb": miss}


def peak_slope(t, v, t0, t1):
    """The largest |dV/dt| inside [t0, t1], each slope taken over SLOPE_S on a uniform grid."""
    grid = np.arange(t0, t1, SLOPE_S / 10)
    if len(grid) < 20:
        raise Fail(f"no samples in the step window {t0:g} .. {t1:g} s")
    vg = np.interp(grid, t, v)
    return float(np.max(np.abs(vg[10:] - vg[:-10])) / SLOPE_S)


def fit_slew(t, out, gbw):
    """(sr_up, sr_down) in V/s from slew.txt's two steps, 0 -> 127 at 3 us and 127 -> 0 at 7 us: the
    sr whose model step, dV/dt = sr tanh(2 pi gbw e / sr), has the transistors' peak slope (at the
    step's start, e = the whole step)."""
    t = np.asarray(t, dtype=float)
    out = np.asarray(out, dtype=float)
    if t[-1] < 10.9e-6:
        raise Fail(f"the slew record ends at {t[-1]:g} s, before its second step has settled")
    lo_v = out[(t > 2.8e-6) & (t < 3e-6)]
    hi_v = out[(t > 6.8e-6) & (t < 7e-6)]
    end_v = out[(t > 10.8e-6)]
    for name, vals, want in (("code 0", lo_v, STEP_LO), ("code 127", hi_v, STEP_HI), ("code 0 again", end_v, STEP_LO)):
        if len(vals) == 0 or abs(np.mean(vals) - want) > 2 * LSB:
            raise Fail(f"the buffer does not settle at {name} ({want:.4f} V) in the slew record")
    rates = []
    for t0, t1, step in ((3e-6, 7e-6, np.mean(hi_v) - np.mean(lo_v)), (7e-6, t[-1], np.mean(hi_v) - np.mean(end_v))):
        peak = peak_slope(t, out, t0, t1)
        f = lambda sr: sr * np.tanh(2 * np.pi * gbw * step / sr) - peak
        if f(SR_BOUNDS[0]) * f(SR_BOUNDS[1]) > 0:
            raise Fail(f"no slew rate within {SR_BOUNDS} V/s gives the step's peak slope of {peak * 1e-6:.3f} V/us")
        rates.append(brentq(f, *SR_BOUNDS, xtol=1.0))
    return rates[0], rates[1]


def offset_line(offsets):
    """(vos at 0.5 V, kcm) of the least-squares line through {code: offset in V} over the input level."""
    if len(offsets) < 2:
        raise Fail("fewer than two codes' offsets: no line")
    level = np.array([STEP_LO + (STEP_HI - STEP_LO) * code / 127 for code in offsets]) - 0.5
    kcm, vos = np.polyfit(level, np.array(list(offsets.values())), 1)
    return float(vos), float(kcm)


def parameters(folder):
    """{name: value} of the model's parameters, from the run folder's block simulations."""
    text = check_run(os.path.join(folder, "core"))
    found = re.findall(r"^irefh_max_ua = (\S+)$", text, re.M)
    if len(found) != 1:
        raise Fail("core/run.log: no single line 'irefh_max_ua = value'")
    try:
        irefh_max = float(found[0]) * 1e-6
    except ValueError:
        raise Fail(f"core/run.log: irefh_max_ua = {found[0]} is not a number") from None
    ladder = fit_ladder(read_codes(os.path.join(folder, "core", "codes.txt")), irefh_max)
    check_run(os.path.join(folder, "loop"))
    loop = dict(stability.measure(os.path.join(folder, "loop")))
    gbw = loop[f"ugf_c{GBW_CODE}_hz"]
    vos, kcm = offset_line({code: loop[f"offset_c{code}_mv"] * 1e-3 for code in stability.CODES})
    check_run(os.path.join(folder, "slew"))
    slew = read_table(os.path.join(folder, "slew", "slew.txt"), ["time", "out"], min_rows=100)
    sr_up, sr_down = fit_slew(slew["time"], slew["out"], gbw)
    params = {f"w{i}": ladder["w"][i] for i in reversed(range(NBITS))}
    params["wh"] = ladder["wh"]
    params["ru"] = ladder["ru"]
    params.update({f"rh{i}": ladder["rh"][i] for i in reversed(range(NBITS))})
    params.update({f"rl{i}": ladder["rl"][i] for i in reversed(range(NBITS))})
    params.update({"gbw": gbw, "sr": 0.5 * (sr_up + sr_down), "vos": vos, "kcm": kcm})
    extra = {"ladder_fit_max_lsb": ladder["fit_max_lsb"], "sr_up": sr_up, "sr_down": sr_down, "pm_c64_deg": loop[f"pm_c{GBW_CODE}_deg"]}
    return params, extra


def write(folder, params):
    card = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    with open(os.path.join(folder, "model.sp"), "w") as handle:
        handle.write(f".model ogl_va olegrayladder {card}\n"
                     ".subckt olegrayladder VDDH VDDL VSS VREFH VREFL G6 G5 G4 G3 G2 G1 G0 PD OUT\n"
                     "Ndut VDDH VDDL VSS VREFH VREFL G6 G5 G4 G3 G2 G1 G0 PD OUT ogl_va\n"
                     ".ends olegrayladder\n")
    with open(os.path.join(folder, "params.txt"), "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} {value:.9g}\n")


def main():
    try:
        folder = run_dir()
        params, extra = parameters(folder)
        write(folder, params)
        figures([("gbw_mhz", params["gbw"] * 1e-6), ("sr_v_per_us", params["sr"] * 1e-6),
                 ("sr_up_v_per_us", extra["sr_up"] * 1e-6), ("sr_down_v_per_us", extra["sr_down"] * 1e-6),
                 ("vos_mv", params["vos"] * 1e3), ("kcm_mv_per_v", params["kcm"] * 1e3), ("ru_kohm", params["ru"] * 1e-3),
                 ("rh6_ohm", params["rh6"]), ("rl6_ohm", params["rl6"]),
                 ("ladder_fit_max_lsb", extra["ladder_fit_max_lsb"]), ("loop_pm_deg", extra["pm_c64_deg"])])
    except Fail as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
