"""The datasheet's curves, from the records of one sign-off run.

    python3 measure/plot_datasheet.py SPEC_DIR OUT_DIR RUN_NAME

SPEC_DIR is a sign-off run's spec folder (build/signoff/olegrayladder/spec); RUN_NAME names that
run in each title. Writes into OUT_DIR:
  ds-linearity.png  DNL and INL at OUT against code, every mismatch sample at every corner
                    (linearity bench, codes.txt)
  ds-steps.png      the major carry 63 <-> 64 and the jumps 0 <-> 127 at slow_cold (settling
                    bench, settling.txt), OUT against time from the Gray pin's edge
  ds-wake.png       wake at code 127 at each corner (wake bench, wake.txt), OUT and ready against
                    time from pd_req's fall
  ds-loop.png       the buffer's loop gain and phase at each corner, 3.3 V, mid-scale (stability
                    bench, stability_64.txt)
Any missing or garbled record fails (exit 1) and no picture is left half made.
"""
import glob
import os
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from oglmeas import LSB, Fail, crossings, ideal, read_table  # noqa: E402
from linearity import linearity, read_codes  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SOURCE = "core extracted, bias and buffer schematic"
# settling bench: pin edges (us) of the carry and the jumps (doc/benches.md)
CARRY = ((6.0, "63 -> 64"), (7.5, "64 -> 63"))
JUMPS = ((16.0, "0 -> 127"), (23.0, "127 -> 0"))
# wake bench: pd_req's fall before the wake at code 127 (us)
WAKE_127 = 20.27


def finish(fig, axes, png, which="major"):
    """Grid on every panel, then the picture written whole."""
    for axis in axes:
        axis.grid(alpha=0.3, which=which)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def linearity_runs(spec):
    """{corner: [(dnl, inl), ...]} from every linearity sample folder."""
    runs = {corner: [] for corner in CORNERS}
    for corner in CORNERS:
        folders = sorted(glob.glob(os.path.join(spec, "linearity", f"{corner}_sample_*")))
        if not folders:
            raise Fail(f"{spec}/linearity: no sample of {corner}")
        for folder in folders:
            dnl, inl, _ = linearity(read_codes(os.path.join(folder, "codes.txt")))
            runs[corner].append((dnl, inl))
    return runs


def plot_linearity(spec, png, run):
    runs = linearity_runs(spec)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    for corner, pairs in runs.items():
        for k, (dnl, inl) in enumerate(pairs):
            label = f"{corner} ({len(pairs)} samples)" if k == 0 else None
            top.plot(np.arange(1, 128), dnl, lw=0.5, alpha=0.5, color=COLOURS[corner], label=label)
            bottom.plot(np.arange(128), inl, lw=0.5, alpha=0.5, color=COLOURS[corner])
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.legend(fontsize=7, loc="upper right")
    top.set_title(f"Endpoint-fit DNL and INL at OUT: linearity bench, {run}\n({SOURCE})", fontsize=8)
    finish(fig, (top, bottom), png)


def edge_window(data, t_edge, before, after):
    t = data["time"]
    pick = (t >= (t_edge - before) * 1e-6) & (t <= (t_edge + after) * 1e-6)
    if np.count_nonzero(pick) < 10:
        raise Fail(f"fewer than 10 samples around {t_edge} us")
    return (t[pick] - t_edge * 1e-6) * 1e9, data["out"][pick]


def plot_steps(spec, png, run):
    path = os.path.join(spec, "settling", "slow_cold", "settling.txt")
    data = read_table(path, ["time", "out"], min_rows=100)
    if data["time"][-1] < JUMPS[-1][0] * 1e-6 + 2e-6:
        raise Fail(f"{path}: ends at {data['time'][-1]:g} s, before the last jump has settled")
    fig, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.4), dpi=100)
    for t_edge, name in CARRY:
        ns, out = edge_window(data, t_edge, 0.05, 0.6)
        final = out[-1]
        left.plot(ns, (out - final) * 1e3, lw=0.9, label=name)
    left.axhspan(-0.5 * LSB * 1e3, 0.5 * LSB * 1e3, color="0.85", label="+-0.5 LSB")
    left.set_xlabel("time from the G6 edge (ns)")
    left.set_ylabel("OUT - final (mV)")
    left.set_title("one-code step at the major carry", fontsize=8)
    for t_edge, name in JUMPS:
        ns, out = edge_window(data, t_edge, 0.1, 2.0)
        right.plot(ns, out, lw=0.9, label=name)
    right.set_xlabel("time from the G6 edge (ns)")
    right.set_ylabel("OUT (V)")
    right.set_title("direct jumps", fontsize=8)
    for axis in (left, right):
        axis.legend(fontsize=7)
    fig.suptitle(f"Settling bench at slow_cold (ss, 3.0 V, -20 C) into 5 pF, {run} ({SOURCE})", fontsize=8)
    finish(fig, (left, right), png)


def plot_wake(spec, png, run):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for corner in CORNERS:
        path = os.path.join(spec, "wake", corner, "wake.txt")
        data = read_table(path, ["time", "out", "pdreq", "ready", "vddl"], min_rows=100)
        t = data["time"]
        half = 0.5 * data["vddl"][-1]
        falls = [x for x in crossings(t, data["pdreq"], half, -1) if x > (WAKE_127 - 0.5) * 1e-6]
        if not falls:
            raise Fail(f"{path}: no fall of pd_req near {WAKE_127} us")
        t0 = falls[0]
        pick = (t >= t0 - 0.2e-6) & (t <= t0 + 4.5e-6)
        us = (t[pick] - t0) * 1e6
        top.plot(us, data["out"][pick], lw=0.9, color=COLOURS[corner], label=corner)
        bottom.plot(us, data["ready"][pick], lw=0.9, color=COLOURS[corner])
    top.axhline(ideal(127), color="0.5", lw=0.6, ls="--")
    top.set_ylabel("OUT (V)")
    bottom.set_ylabel("ready (V)")
    bottom.set_xlabel("time from pd_req's fall (us)")
    top.legend(fontsize=7)
    top.set_title(f"Wake at code 127: wake bench, {run}\n({SOURCE}, stepper in RTL)", fontsize=8)
    finish(fig, (top, bottom), png)


def plot_loop(spec, png, run):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for corner in CORNERS:
        path = os.path.join(spec, "stability", f"{corner}_vdd_3.3", "stability_64.txt")
        data = read_table(path, ["frequency", "t_re", "t_im"], min_rows=50)
        loop = data["t_re"] + 1j * data["t_im"]
        top.semilogx(data["frequency"], 20 * np.log10(np.abs(loop)), lw=0.9, color=COLOURS[corner], label=corner)
        bottom.semilogx(data["frequency"], np.degrees(np.unwrap(np.angle(loop))), lw=0.9, color=COLOURS[corner])
    top.axhline(0, color="0.5", lw=0.6)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=7)
    top.set_title(f"Buffer loop gain into 5 pF, 3.3 V, input at code 64: stability bench, {run}\n(schematic)", fontsize=8)
    finish(fig, (top, bottom), png, which="both")


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    spec, out, run = argv[1], argv[2], argv[3]
    try:
        if not os.path.isdir(spec):
            raise Fail(f"{spec} is not a folder")
        os.makedirs(out, exist_ok=True)
        for name, draw in (("ds-linearity.png", plot_linearity), ("ds-steps.png", plot_steps),
                           ("ds-wake.png", plot_wake), ("ds-loop.png", plot_loop)):
            draw(spec, os.path.join(out, name), run)
            print(f"wrote {os.path.join(out, name)}")
    except Fail as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
