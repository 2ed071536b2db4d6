"""Tests of measure/carry.py on a synthetic record of the carry bench's sequence (made here, in the
deck's carry.txt format): known answers for planted glitches on each step, the worst by toggled bit
picked in both orders, and a missing step, file or column, which must fail."""
import os

import numpy as np
import pytest

from measuring import good, fails, run_script

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "carry.py")
VDDL = 1.2
TAU = 15e-9
# (start s, code): the deck's sequence
SEQUENCE = [(0.0, 63), (5.5e-6, 64), (6.0e-6, 63), (6.5e-6, 32), (8.0e-6, 31), (8.5e-6, 32), (9.0e-6, 96),
            (10.5e-6, 95), (11.0e-6, 96), (11.5e-6, 16), (13.0e-6, 15), (13.5e-6, 16)]
END = 14.0e-6


def ideal(code):
    return 0.5 + 0.6 * (2 * code + 1) / 256


def run(folder):
    return run_script(SCRIPT, folder)


def make(folder, glitches=(), log="ngspice run\n", drop=None, stop=END):
    """glitches: (from, to, mV) planted 150 ns after that step's edge, signed (+ above)."""
    grid = [np.arange(0, END, 2e-9)]
    for at, _ in SEQUENCE[1:]:
        grid.append(at + np.arange(-2e-9, 40e-9, 0.25e-9))
    t = np.unique(np.round(np.concatenate(grid + [[END]]), 15))
    t = t[t <= stop]
    starts = np.array([at for at, _ in SEQUENCE])
    codes = [c for _, c in SEQUENCE]
    seg = np.searchsorted(starts, t, side="right") - 1
    out = np.array([ideal(codes[k]) for k in seg])
    for k in range(1, len(SEQUENCE)):
        here = seg == k
        v0, v1 = ideal(codes[k - 1]), ideal(codes[k])
        out[here] = v1 + (v0 - v1) * np.exp(-(t[here] - starts[k]) / TAU)
    for c0, c1, mv in glitches:
        k = [j for j in range(1, len(codes)) if codes[j - 1] == c0 and codes[j] == c1][0]
        out += mv * 1e-3 * np.exp(-0.5 * ((t - starts[k] - 150e-9) / 5e-9) ** 2)
    data = {"time": t, "v(out)": out}
    gray = [c ^ (c >> 1) for c in codes]
    for bit in range(7):
        xp, fp = [0.0], [VDDL * ((gray[0] >> bit) & 1)]
        for k in range(1, len(codes)):
            before, after = VDDL * ((gray[k - 1] >> bit) & 1), VDDL * ((gray[k] >> bit) & 1)
            if before != after:
                xp += [starts[k] - 0.5e-9, starts[k] + 0.5e-9]
                fp += [before, after]
        xp.append(END + 1)
        fp.append(fp[-1])
        data[f"v(g{bit})"] = np.interp(t, xp, fp)
    data["v(vddl)"] = np.full_like(t, VDDL)
    data["v(xdut.lad)"] = out
    names = [n for n in data if n != drop]
    np.savetxt(folder / "carry.txt", np.column_stack([data[n] for n in names]), header=" ".join(names),
               comments="", fmt="%.12e")
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def test_clean_record(tmp_path):
    got = good(run(make(tmp_path)))
    assert len(got) == 8 + 1 + 6
    assert all(value < 0.001 for value in got.values())


def test_known_answers(tmp_path):
    planted = [(63, 64, 0.7), (64, 63, -1.3), (32, 31, -0.5), (95, 96, 0.3), (15, 16, 0.2)]
    got = good(run(make(tmp_path, glitches=planted)))
    for c0, c1, mv in planted:
        assert got[f"step_{c0}_{c1}_mv"] == pytest.approx(abs(mv), abs=0.005)
    assert got["step_31_32_mv"] < 0.001 and got["step_96_95_mv"] < 0.001
    assert got["carry_excursion_mv"] == pytest.approx(1.3, abs=0.005)
    assert got["carry_b6_up_mv"] == pytest.approx(0.7, abs=0.005)
    assert got["carry_b6_down_mv"] == pytest.approx(1.3, abs=0.005)
    assert got["carry_b5_down_mv"] == pytest.approx(0.5, abs=0.005)
    assert got["carry_b4_up_mv"] == pytest.approx(0.2, abs=0.005)
    assert got["carry_b4_down_mv"] < 0.001


def test_glitch_inside_window_is_not_excursion(tmp_path):
    # 150 ns after a rising step OUT is at the top; a 1 mV dip stays inside the 4.69 mV window
    got = good(run(make(tmp_path, glitches=[(63, 64, -1.0)])))
    assert got["step_63_64_mv"] < 0.001


@pytest.mark.parametrize("first,second", [(0.9, 0.4), (0.4, 0.9)])
def test_worst_by_bit_in_both_orders(tmp_path, first, second):
    got = good(run(make(tmp_path, glitches=[(31, 32, first), (95, 96, second)])))
    assert got["carry_b5_up_mv"] == pytest.approx(max(first, second), abs=0.005)
    assert got["carry_excursion_mv"] == pytest.approx(max(first, second), abs=0.005)
    assert got["carry_b6_up_mv"] < 0.001


def test_missing_step_fails(tmp_path):
    assert fails(run(make(tmp_path, stop=12.9e-6)))


def test_missing_file_column_or_log_fails(tmp_path):
    folders = [tmp_path / name for name in ("file", "column", "log", "fallback")]
    for folder in folders:
        folder.mkdir()
    (folders[0] / "run.log").write_text("ngspice run\n")
    assert fails(run(folders[0]))
    assert fails(run(make(folders[1], drop="v(vddl)")))
    assert fails(run(make(folders[2], log=None)))
    assert fails(run(make(folders[3], log="Transient op finished successfully\n")))


def test_garbled_value_fails(tmp_path):
    folder = make(tmp_path)
    lines = (folder / "carry.txt").read_text().splitlines()
    words = lines[300].split()
    words[1] = "nan"
    lines[300] = " ".join(words)
    (folder / "carry.txt").write_text("\n".join(lines) + "\n")
    assert fails(run(folder))
