"""Tests of measure/ramp.py on a synthetic walk 0 -> 127 -> 0 (made here, in the deck's ramp.txt
format): known answers for a planted glitch (1.7 mV at 63 -> 64), settled-code error, the bit-6
gate gap and overlap, the worst by toggled bit and direction; the worst picked in both orders;
missing, short or garbled input fails."""
import os
import subprocess
import sys

import numpy as np
import pytest

from measuring import figures, good, fails, run_script

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "ramp.py")


def run(folder):
    return run_script(SCRIPT, folder)


LSB = 0.6 / 128
T = 500e-9       # one code per clock
VDDL = 1.2
VDDH = 3.3
TAU = 15e-9      # OUT's settling time constant after a pin edge


def ideal(code):
    return 0.5 + 0.6 * (2 * code + 1) / 256


def walk():
    """Codes held one clock each: 0 (held 2T), 1..127, 127 held, 126..0, 0 held."""
    return [0, 0] + list(range(1, 128)) + [127] + list(range(126, -1, -1)) + [0]


def make(folder, glitches=(), errors=(), gate=(2.0, 3.0, 3.5, 4.5), log="ngspice run\n", drop=None, columns=None,
         rampup=False):
    """glitches: (from, to, mV) planted 200 ns after the edge, signed mV (+ above, - below the window).
    errors: (code, direction, mV) offsets of one settled code (direction +1 up walk, -1 down walk).
    gate: (fall start, fall end, rise start, rise end) of bit 6's gates in ns after the G6 edge.
    rampup: VDDL ramps from 0 over the first 300 ns, and G6 floats at 0.6 VDDL for 200 ns of it."""
    codes = walk()
    edges = [(k + 1) * T for k in range(len(codes) - 1)]
    grid = [np.arange(0, T, 10e-9)]
    for at in edges:
        grid.append(at + np.arange(-2e-9, 40e-9, 0.25e-9))
        grid.append(at + np.arange(40e-9, T - 2e-9, 10e-9))
    t = np.unique(np.round(np.concatenate(grid), 15))
    t = t[t <= len(codes) * T]
    targets = np.array([ideal(c) for c in codes])
    for code, direction, mv in errors:
        for k, c in enumerate(codes):
            if c == code and k > 0 and np.sign(c - codes[k - 1]) == direction:
                targets[k] += mv * 1e-3
    seg = np.minimum((t // T).astype(int), len(codes) - 1)
    out = targets[seg].copy()
    for k, at in enumerate(edges):
        here = (t >= at) & (t < at + T)
        out[here] = targets[k + 1] + (targets[k] - targets[k + 1]) * np.exp(-(t[here] - at) / TAU)
    for c0, c1, mv in glitches:
        for k in range(len(codes) - 1):
            if codes[k] == c0 and codes[k + 1] == c1:
                at = edges[k] + 200e-9
                out += mv * 1e-3 * np.exp(-0.5 * ((t - at) / 5e-9) ** 2)
    data = {"time": t, "v(out)": out}
    gray = [c ^ (c >> 1) for c in codes]
    for bit in range(7):
        level = np.array([VDDL * ((g >> bit) & 1) for g in gray])
        xp = [0.0]
        fp = [level[0]]
        for k, at in enumerate(edges):
            if level[k + 1] != level[k]:
                xp += [at - 0.5e-9, at + 0.5e-9]   # 1 ns edge centred on the clock edge
                fp += [level[k], level[k + 1]]
        xp.append(t[-1] + 1)
        fp.append(level[-1])
        data[f"v(g{bit})"] = np.interp(t, xp, fp)
    g6 = [(g >> 6) & 1 for g in gray]
    f0, f1, r0, r1 = (x * 1e-9 for x in gate)
    ctl_x, ctl_f, ctlb_x, ctlb_f = [0.0], [0.0], [0.0], [VDDH]
    for k, at in enumerate(edges):
        if g6[k + 1] != g6[k]:
            if g6[k + 1]:   # ctl rises, ctlb falls
                ctlb_x += [at + f0, at + f1]; ctlb_f += [VDDH, 0.0]
                ctl_x += [at + r0, at + r1]; ctl_f += [0.0, VDDH]
            else:
                ctl_x += [at + f0, at + f1]; ctl_f += [VDDH, 0.0]
                ctlb_x += [at + r0, at + r1]; ctlb_f += [0.0, VDDH]
    ctl_x.append(t[-1] + 1); ctl_f.append(ctl_f[-1])
    ctlb_x.append(t[-1] + 1); ctlb_f.append(ctlb_f[-1])
    data["v(xdut.xcore.ctl6)"] = np.interp(t, ctl_x, ctl_f)
    data["v(xdut.xcore.ctlb6)"] = np.interp(t, ctlb_x, ctlb_f)
    data["v(vddl)"] = np.full_like(t, VDDL)
    if rampup:
        data["v(vddl)"] = VDDL * np.clip(t / 300e-9, 0, 1)
        data["v(g6)"] = np.where(t < 200e-9, 0.6 * data["v(vddl)"], data["v(g6)"])
    names = columns or list(data)
    if drop:
        names = [n for n in names if n != drop]
    table = np.column_stack([data[n] for n in names])
    np.savetxt(folder / "ramp.txt", table, header=" ".join(names), comments="", fmt="%.12e")
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def test_clean_walk(tmp_path):
    got = good(run(make(tmp_path)))
    assert got["abs_error_max_lsb"] < 0.001
    assert got["step_excursion_mv"] < 0.001
    # gap: rise crosses 0.8 V at 3.5 + 0.8/3.3 ns, fall at 2 + 2.5/3.3 ns
    assert got["bit6_gap_min_ns"] == pytest.approx(1.5 + (0.8 - 2.5) / 3.3, abs=0.01)
    assert got["bit6_overlap_v"] == pytest.approx(0.0, abs=1e-6)


def test_supply_ramp_is_left_out(tmp_path):
    # while VDDL ramps up, G6 floats above half of it: neither a code nor a G6 edge
    got = good(run(make(tmp_path, rampup=True)))
    assert got["abs_error_max_lsb"] < 0.001
    assert got["bit6_gap_min_ns"] == pytest.approx(1.5 + (0.8 - 2.5) / 3.3, abs=0.01)


def test_planted_glitch_63_64(tmp_path):
    got = good(run(make(tmp_path, glitches=[(63, 64, 1.7)])))
    assert got["step_excursion_mv"] == pytest.approx(1.7, abs=0.005)
    assert got["step_excursion_63_64_mv"] == pytest.approx(1.7, abs=0.005)


def test_planted_undershoot_64_63(tmp_path):
    got = good(run(make(tmp_path, glitches=[(64, 63, -1.7)])))
    assert got["step_excursion_mv"] == pytest.approx(1.7, abs=0.005)
    assert got["step_excursion_63_64_mv"] == pytest.approx(1.7, abs=0.005)


def test_glitch_inside_window_is_not_excursion(tmp_path):
    # a dip of 1.7 mV on a rising step, 200 ns after the edge, when OUT is already at the top:
    # it stays 1.7 - 4.69 mV inside the window, so no excursion
    got = good(run(make(tmp_path, glitches=[(63, 64, -1.7)])))
    assert got["step_excursion_mv"] < 0.001


@pytest.mark.parametrize("first,second", [(1.7, 0.9), (0.9, 1.7)])
def test_worst_in_both_orders(tmp_path, first, second):
    got = good(run(make(tmp_path, glitches=[(20, 21, first), (100, 99, -second)])))
    assert got["step_excursion_mv"] == pytest.approx(max(first, second), abs=0.005)
    assert got["step_excursion_63_64_mv"] < 0.001


@pytest.mark.parametrize("first,second", [(3.0, -2.0), (-2.0, 3.0)])
def test_settled_error_both_orders(tmp_path, first, second):
    got = good(run(make(tmp_path, errors=[(77, +1, first), (20, -1, second)])))
    assert got["abs_error_max_lsb"] == pytest.approx(3.0 / (LSB * 1e3), abs=0.002)


def test_overlap_sign_and_level(tmp_path):
    # both gates swing over 2..3 ns: they cross at 1.65 V; the rising one passes 0.8 V first
    got = good(run(make(tmp_path, gate=(2.0, 3.0, 2.0, 3.0))))
    assert got["bit6_gap_min_ns"] == pytest.approx((0.8 - 2.5) / 3.3, abs=0.01)
    assert got["bit6_gap_min_ns"] < 0
    assert got["bit6_overlap_v"] == pytest.approx(1.65, abs=0.01)


def test_per_bit_known_answer(tmp_path):
    # 63 -> 64 toggles Gray bit 6 (walking up), 24 -> 23 toggles bit 3 (23 = 10111: three trailing
    # ones; walking down): each glitch lands on its own bit and direction only
    got = good(run(make(tmp_path, glitches=[(63, 64, 1.7), (24, 23, -0.9)])))
    assert got["step_excursion_b6_up_mv"] == pytest.approx(1.7, abs=0.005)
    assert got["step_excursion_b3_down_mv"] == pytest.approx(0.9, abs=0.005)
    for bit in range(7):
        for way in ("up", "down"):
            if (bit, way) not in ((6, "up"), (3, "down")):
                assert got[f"step_excursion_b{bit}_{way}_mv"] < 0.001, (bit, way)


def test_per_bit_down_step_undershoot(tmp_path):
    got = good(run(make(tmp_path, glitches=[(64, 63, -1.2)])))
    assert got["step_excursion_b6_down_mv"] == pytest.approx(1.2, abs=0.005)
    assert got["step_excursion_b6_up_mv"] < 0.001
    assert got["step_excursion_b0_up_mv"] < 0.001


@pytest.mark.parametrize("first,second", [(1.1, 0.6), (0.6, 1.1)])
def test_per_bit_worst_in_both_orders(tmp_path, first, second):
    # two bit-5 steps walking up (31 -> 32 and 95 -> 96) and one walking down (96 -> 95)
    got = good(run(make(tmp_path, glitches=[(31, 32, first), (95, 96, second), (96, 95, -0.4)])))
    assert got["step_excursion_b5_up_mv"] == pytest.approx(max(first, second), abs=0.005)
    assert got["step_excursion_b5_down_mv"] == pytest.approx(0.4, abs=0.005)
    assert got["step_excursion_mv"] == pytest.approx(max(first, second), abs=0.005)


def test_missing_step_fails(tmp_path):
    folder = make(tmp_path)
    table = np.loadtxt(folder / "ramp.txt", skiprows=1)
    header = (folder / "ramp.txt").read_text().splitlines()[0]
    cut = table[table[:, 0] < 100e-6]       # the walk down is cut short
    np.savetxt(folder / "ramp.txt", cut, header=header, comments="", fmt="%.12e")
    assert fails(run(folder))


def test_missing_file_and_log(tmp_path):
    (tmp_path / "run.log").write_text("ngspice run\n")
    assert fails(run(tmp_path))
    (tmp_path / "run.log").unlink()
    assert fails(run(make(tmp_path, log=None)))


def test_transient_op_fails(tmp_path):
    assert fails(run(make(tmp_path, log="Transient op finished successfully\n")))


def test_missing_column_fails(tmp_path):
    assert fails(run(make(tmp_path, drop="v(xdut.xcore.ctlb6)")))


def test_nan_fails(tmp_path):
    folder = make(tmp_path)
    text = (folder / "ramp.txt").read_text().splitlines()
    words = text[500].split()
    words[1] = "nan"
    text[500] = " ".join(words)
    (folder / "ramp.txt").write_text("\n".join(text) + "\n")
    assert fails(run(folder))


PLOT = os.path.join(ROOT, "measure", "plot_ramp.py")


def plot(folder, *extra):
    return subprocess.run([sys.executable, PLOT, str(folder / "ramp.txt"), str(folder / "ramp.png"), *extra],
                          capture_output=True, text=True, cwd=ROOT)


def test_plot_and_table(tmp_path):
    done = plot(make(tmp_path, errors=[(77, +1, 3.0), (20, -1, -2.0)]), "--table")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "ramp.png").stat().st_size > 1000
    rows = done.stdout.splitlines()
    assert len(rows) == 1 + 128
    table = {int(r.split()[0]): [float(x) for x in r.split()[1:]] for r in rows[1:]}
    # code 77 walking up: +3 mV; code 20 walking down: -2 mV; code 50: on ideal both ways
    assert table[77][0] == pytest.approx(ideal(77) * 1e3 + 3.0, abs=0.01)
    assert table[77][1] == pytest.approx(3.0 / (LSB * 1e3), abs=0.005)
    assert table[77][3] == pytest.approx(0.0, abs=0.005)
    assert table[20][3] == pytest.approx(-2.0 / (LSB * 1e3), abs=0.005)
    assert table[20][1] == pytest.approx(0.0, abs=0.005)
    assert table[127][0] == table[127][2]


def test_plot_without_table_prints_nothing(tmp_path):
    done = plot(make(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout == ""


def test_plot_missing_input_fails(tmp_path):
    (tmp_path / "run.log").write_text("ngspice run\n")
    done = plot(tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    done = plot(make(tmp_path, log="Transient op finished\n"))
    assert done.returncode != 0 and not (tmp_path / "ramp.png").exists()
