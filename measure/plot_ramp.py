"""Plot of the ramp bench's walk 0 -> 127 -> 0 (benches/ramp.sp), for the datasheet.

    python3 measure/plot_ramp.py RAMP_TXT PNG [--table]

RAMP_TXT is the bench's ramp.txt (core extracted; its folder's run.log is checked as by
measure/ramp.py). PNG gets three panels: OUT against time; OUT around the major carry 63 -> 64
and back, from 50 ns before to 450 ns after each G6 pin edge (up to the next clock), against the
two codes' ideal levels; and each held code's settled error (OUT's mean over the last 20 ns before
the next pin edge, less VREFL + (VREFH-VREFL)(2B+1)/256) in LSB, walking up and walking down. The
title names the run's folder (its corner) and says the core is extracted. With --table, the transfer is
printed on stdout: code, settled OUT in mV and its error in LSB, walking up and walking down.
Any failed check exits 1.
"""
import os
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from oglmeas import LSB, NCODES, Fail, check_log, crossings, ideal, read_table  # noqa: E402
from ramp import CTL, CTLB, analyse  # noqa: E402


def transfer(path):
    """{direction: {code: settled V}} for direction +1 (walking up) and -1 (walking down); the
    first held code (before the walk) counts as walking down's end only if it is not code 0."""
    check_log(os.path.dirname(os.path.abspath(path)))
    need = ["time", "out"] + [f"g{bit}" for bit in range(7)] + [CTL, CTLB, "vddl"]
    data = read_table(path, need)
    result = analyse(data)
    walks = {+1: {}, -1: {}}
    for code, volts, direction in result["transfer"]:
        if direction == 0:
            direction = +1 if code == 0 else -1
        walks[direction][code] = volts
    # code 0 is where the walk up starts and the walk down ends, 127 where it turns
    walks[-1].setdefault(NCODES - 1, walks[+1].get(NCODES - 1))
    for direction, codes in walks.items():
        missing = [code for code in range(NCODES) if codes.get(code) is None]
        if missing:
            raise Fail(f"the walk {'up' if direction > 0 else 'down'} misses codes {missing[:6]}")
    return data, walks


def plot(data, walks, png, corner):
    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 7.2), dpi=100)
    t, out = data["time"], data["out"]
    top.plot(t * 1e6, out, lw=0.8, color="tab:blue")
    top.set_xlabel("time (us)")
    top.set_ylabel("OUT (V)")
    top.set_title(f"Walk 0 -> 127 -> 0 at 2 MHz into 5 pF: ramp bench, {corner} (core extracted)", fontsize=9)
    top.grid(alpha=0.3)
    # the major carry: bit 6 toggles at 63 -> 64 and 64 -> 63
    vddl = data["vddl"]
    up = np.nonzero(vddl >= 0.9 * vddl[-1])[0][0]
    edges = crossings(t[up:], data["g6"][up:] - 0.5 * vddl[up:], 0.0)
    if len(edges) != 2:
        raise Fail(f"G6 toggles {len(edges)} times, not twice (63 -> 64 and back)")
    mid = 0.5 * (ideal(63) + ideal(64))
    for at, label in zip(edges, ("63 -> 64", "64 -> 63")):
        near = (t >= at - 0.05e-6) & (t <= at + 0.45e-6)
        middle.plot((t[near] - at) * 1e9, (out[near] - mid) * 1e3, lw=0.9, label=label)
    for code in (63, 64):
        middle.axhline((ideal(code) - mid) * 1e3, color="grey", lw=0.6, ls=":")
    middle.set_xlabel("time from the G6 pin edge (ns)")
    middle.set_ylabel("OUT - mid-carry (mV)")
    middle.legend(fontsize=8)
    middle.grid(alpha=0.3)
    codes = np.arange(NCODES)
    for direction, marker, label in ((+1, "^", "walking up"), (-1, "v", "walking down")):
        err = np.array([(walks[direction][c] - ideal(c)) / LSB for c in codes])
        bottom.plot(codes, err, marker, ms=3, label=label)
    bottom.axhline(1.0, color="tab:red", lw=0.8, ls="--")
    bottom.axhline(-1.0, color="tab:red", lw=0.8, ls="--")
    bottom.set_xlabel("code B")
    bottom.set_ylabel("settled error (LSB)")
    bottom.set_xlim(-1, NCODES)
    bottom.legend(fontsize=8)
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def table(walks):
    print("code  up_mV      up_err_lsb  down_mV    down_err_lsb")
    for code in range(NCODES):
        up, down = walks[+1][code], walks[-1][code]
        print(f"{code:4d}  {up * 1e3:9.3f}  {(up - ideal(code)) / LSB:+10.3f}  "
              f"{down * 1e3:9.3f}  {(down - ideal(code)) / LSB:+10.3f}")


def main(argv):
    args = [arg for arg in argv if arg != "--table"]
    if len(args) != 2:
        raise Fail("usage: plot_ramp.py RAMP_TXT PNG [--table]")
    data, walks = transfer(args[0])
    corner = os.path.basename(os.path.dirname(os.path.abspath(args[0])))
    plot(data, walks, args[1], corner)
    if "--table" in argv:
        table(walks)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Fail as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
