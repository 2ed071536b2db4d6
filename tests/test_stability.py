"""Tests of measure/stability.py: loops with known margins (tests/cases/stability/, typed out by
its make_cases.py), the worst of several crossings and of the three codes in both orders, the offset
lines, and inputs that must fail."""
import os
import shutil

import numpy as np
import pytest

from measuring import figures, run_script

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "stability.py")


def run(folder):
    return run_script(SCRIPT, folder)


CASES = os.path.join(ROOT, "tests", "cases", "stability")


CODES = (0, 64, 127)
OFFSETS = "offset_mv 0 -1.2\noffset_mv 64 -1.83457\noffset_mv 127 2.5\n"


def make(tmp_path, case=None, text=None, log="ngspice run\nNo. of Data Rows : 361\n", offset=OFFSETS,
         cases=None):
    """A run folder: every code's table from one case file (or text), or cases = {code: case file}."""
    if offset is not None:
        (tmp_path / "offset.txt").write_text(offset)
    for code in CODES:
        name = tmp_path / f"stability_{code}.txt"
        if cases is not None:
            if cases.get(code):
                shutil.copy(os.path.join(CASES, cases[code]), name)
        elif case is not None:
            shutil.copy(os.path.join(CASES, case), name)
        elif text is not None:
            name.write_text(text)
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    return tmp_path


def two_pole_exact(p2, a0=1e4, p1=100.0):
    """Unity-gain frequency and phase margin of a0 / ((1 + s/p1)(1 + s/p2)), solved exactly."""
    a, b, c = 1 / (p1 * p1 * p2 * p2), 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    f = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return f, 180 - np.degrees(np.arctan(f / p1) + np.arctan(f / p2))


@pytest.mark.parametrize("case,p2", [("two_pole_pm45.txt", 7.07e5), ("two_pole_pm76.txt", 4.0e6)])
def test_two_pole_known_margin(tmp_path, case, p2):
    r = run(make(tmp_path, case))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    ugf, pm = two_pole_exact(p2)
    assert f["pm_deg"] == pytest.approx(pm, abs=1.0)
    assert f["ugf_hz"] == pytest.approx(ugf, rel=0.02)
    assert f["dc_gain_db"] == pytest.approx(80.0, abs=0.1)
    assert "gm_db" not in f  # two poles never reach -180 degrees


def test_three_pole_gain_margin(tmp_path):
    r = run(make(tmp_path, "three_pole_gm12.txt"))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["gm_db"] == pytest.approx(20 * np.log10(4.0), abs=0.2)
    # |T| = 1 where (1 + x^2)^1.5 = 2: x = sqrt(2^(2/3) - 1); PM = 180 - 3 atan(x)
    x = np.sqrt(2 ** (2 / 3) - 1)
    assert f["pm_deg"] == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=1.0)
    assert f["ugf_hz"] == pytest.approx(1e6 * x, rel=0.02)


@pytest.mark.parametrize("case", ["three_cross_low_first.txt", "three_cross_low_last.txt"])
def test_worst_of_three_crossings_in_both_orders(tmp_path, case):
    r = run(make(tmp_path, case))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["pm_deg"] == pytest.approx(40.0, abs=0.5)
    assert f["ugf_hz"] == pytest.approx(1e3, rel=0.02)  # the first crossing, not a later one


def test_swapped_sign_fails(tmp_path):
    # a positive-feedback (or mis-signed) loop: T = -A at low frequency
    rows = open(os.path.join(CASES, "two_pole_pm76.txt")).read().splitlines()
    out = [rows[0]] + [" ".join([p[0], str(-float(p[1])), str(-float(p[2]))])
                       for p in (line.split() for line in rows[1:])]
    r = run(make(tmp_path, text="\n".join(out) + "\n"))
    assert r.returncode != 0 and r.stdout == ""


def test_loop_that_never_crosses_fails(tmp_path):
    # the 45-degree loop seen only up to 100 kHz: |T| is still above 0 dB at the end
    rows = open(os.path.join(CASES, "two_pole_pm45.txt")).read().splitlines()
    keep = [rows[0]] + [line for line in rows[1:] if float(line.split()[0]) <= 1e5]
    r = run(make(tmp_path, text="\n".join(keep) + "\n"))
    assert r.returncode != 0 and r.stdout == ""


def test_loop_below_0db_fails(tmp_path):
    rows = open(os.path.join(CASES, "two_pole_pm45.txt")).read().splitlines()
    out = [rows[0]] + [" ".join([p[0], str(1e-5 * float(p[1])), str(1e-5 * float(p[2]))])
                       for p in (line.split() for line in rows[1:])]
    r = run(make(tmp_path, text="\n".join(out) + "\n"))
    assert r.returncode != 0 and r.stdout == ""


def test_transient_operating_point_fails(tmp_path):
    log = "Note: Transient op started\nNote: Transient op finished successfully\n"
    r = run(make(tmp_path, "two_pole_pm76.txt", log=log))
    assert r.returncode != 0 and r.stdout == ""


def test_missing_log_fails(tmp_path):
    r = run(make(tmp_path, "two_pole_pm76.txt", log=None))
    assert r.returncode != 0 and r.stdout == ""


def test_missing_table_fails(tmp_path):
    r = run(make(tmp_path))
    assert r.returncode != 0 and r.stdout == ""


@pytest.mark.parametrize("edit", ["header", "nan", "text", "short", "ragged", "descending"])
def test_garbled_table_fails(tmp_path, edit):
    rows = open(os.path.join(CASES, "two_pole_pm76.txt")).read().splitlines()
    if edit == "header":
        rows[0] = " frequency      re           im"
    elif edit == "nan":
        rows[5] = rows[5].split()[0] + " nan 0.0"
    elif edit == "text":
        rows[7] = rows[7].replace("e", "x", 1)
    elif edit == "short":
        rows = rows[:6]
    elif edit == "ragged":
        rows[9] = rows[9] + " 1.0"
    elif edit == "descending":
        rows = [rows[0]] + rows[:0:-1]
    r = run(make(tmp_path, text="\n".join(rows) + "\n"))
    assert r.returncode != 0 and r.stdout == ""


@pytest.mark.parametrize("value", [-1.83457, 2.5])
def test_offset_known_answer_and_sign(tmp_path, value):
    text = f"offset_mv 0 0.1\noffset_mv 64 {value}\noffset_mv 127 -0.3\n"
    r = run(make(tmp_path, "two_pole_pm76.txt", offset=text))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["offset_mv"] == pytest.approx(value, abs=1e-6)  # mid-scale's
    assert f["offset_c64_mv"] == pytest.approx(value, abs=1e-6)
    assert f["offset_c0_mv"] == pytest.approx(0.1, abs=1e-6)
    assert f["offset_c127_mv"] == pytest.approx(-0.3, abs=1e-6)


def test_missing_offset_fails(tmp_path):
    r = run(make(tmp_path, "two_pole_pm76.txt", offset=None))
    assert r.returncode != 0 and r.stdout == ""


@pytest.mark.parametrize("text", ["", "offset_mv\n", "offset_mv 0 x1.2\noffset_mv 64 1\noffset_mv 127 1\n",
                                  "offset_mv 0 nan\noffset_mv 64 1\noffset_mv 127 1\n",
                                  "offset_uv 0 -1.8\noffset_mv 64 1\noffset_mv 127 1\n",
                                  "offset_mv 0 -1.8 0.2\noffset_mv 64 1\noffset_mv 127 1\n",
                                  "offset_mv 0 -1.8\noffset_mv 0 2.0\noffset_mv 127 1\n",
                                  "offset_mv 0 -1.8\noffset_mv 64 1\n",
                                  "offset_mv 0 -1.8\noffset_mv 64 1\noffset_mv 100 1\n",
                                  "offset_mv 0 250\noffset_mv 64 1\noffset_mv 127 1\n"])
def test_garbled_offset_fails(tmp_path, text):
    r = run(make(tmp_path, "two_pole_pm76.txt", offset=text))
    assert r.returncode != 0 and r.stdout == ""


@pytest.mark.parametrize("low,high", [(0, 127), (127, 0)])
def test_worst_code_in_both_orders(tmp_path, low, high):
    # the 45-degree loop at one end of the range, the 76-degree loop elsewhere
    cases = {code: "two_pole_pm76.txt" for code in CODES}
    cases[low] = "two_pole_pm45.txt"
    r = run(make(tmp_path, cases=cases))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    _, pm45 = two_pole_exact(7.07e5)
    _, pm76 = two_pole_exact(4.0e6)
    assert f["pm_deg"] == pytest.approx(pm45, abs=1.0)
    assert f[f"pm_c{low}_deg"] == pytest.approx(pm45, abs=1.0)
    assert f[f"pm_c{high}_deg"] == pytest.approx(pm76, abs=1.0)
    assert f["pm_c64_deg"] == pytest.approx(pm76, abs=1.0)
    # ugf_hz is the lowest of the three: the 45-degree loop's 707 kHz crossing sits below 972 kHz
    assert f["ugf_hz"] == pytest.approx(two_pole_exact(7.07e5)[0], rel=0.02)
    assert f[f"ugf_c{high}_hz"] == pytest.approx(two_pole_exact(4.0e6)[0], rel=0.02)


def test_missing_code_table_fails(tmp_path):
    cases = {0: "two_pole_pm76.txt", 64: "two_pole_pm76.txt", 127: None}
    r = run(make(tmp_path, cases=cases))
    assert r.returncode != 0 and r.stdout == ""


def test_gain_margin_only_when_every_code_has_one(tmp_path):
    cases = {0: "three_pole_gm12.txt", 64: "three_pole_gm12.txt", 127: "two_pole_pm76.txt"}
    r = run(make(tmp_path, cases=cases))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert "gm_db" not in f and "gm_c0_db" in f and "gm_c127_db" not in f
