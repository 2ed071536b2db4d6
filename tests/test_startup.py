"""Tests of measure/startup.py: a known answer (tests/cases/startup/good.txt, piecewise linear: case 1's
current rises 1.2-1.7 us, its supply final at 1.199 us; case 3's rises 5.002-5.802 us, PD falls
through 0.6 V at 5.001 us; case 3's OUT peaks 7.66 mV above its final 502.34 mV), the worst in
both orders, a bias that never starts, and inputs that must fail."""
import os

import numpy as np
import pytest

from measuring import figures, run_script

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "startup.py")


def run(folder):
    return run_script(SCRIPT, folder)


GOOD = os.path.join(ROOT, "tests", "cases", "startup", "good.txt")
HEADER = open(GOOD).readline()
NAMES = HEADER.split()
DATA = np.loadtxt(GOOD, skiprows=1)


def write(tmp_path, data=None, header=HEADER, log="ngspice run\nNo. of Data Rows : 16\n", text=None):
    if text is None:
        data = DATA if data is None else data
        text = header + "".join(" " + " ".join(f"{v:.7e}" for v in row) + "\n" for row in data)
    (tmp_path / "startup.txt").write_text(text)
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    return tmp_path


def column(data, name, points_us):
    """data with column name replaced by a piecewise-linear curve through (t in us, value)."""
    data = data.copy()
    t, v = zip(*points_us)
    data[:, NAMES.index(name)] = np.interp(data[:, 0] * 1e6, t, v)
    return data


def test_known_answer(tmp_path):
    r = run(write(tmp_path))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["start_fast_ns"] == pytest.approx(491, abs=1)
    assert f["start_pd_ns"] == pytest.approx(785, abs=1)
    assert f["start_slow_ns"] == 0
    assert f["start_ns"] == pytest.approx(785, abs=1)
    assert f["wake0_peak_mv"] == pytest.approx(7.66, abs=0.01)
    assert f["wake0_settle_ns"] == pytest.approx(1076.6, abs=1)
    assert f["bias_ua"] == pytest.approx(11.0)
    assert f["buffer_ua"] == pytest.approx(45.0)


def test_worst_when_the_ramp_case_is_slower(tmp_path):
    # case 1 now rises 1.2 -> 5.0 us (both rows of the table): 98 % at 4.924 us, 3725 ns after its
    # supply reached 99.9 % (1.199 us); case 3 stays at 785 ns
    data = column(DATA, "v(xb1.nr)", [(0, 0), (1.2, 0), (5.0, 0.26), (110, 0.26)])
    r = run(write(tmp_path, data))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["start_fast_ns"] == pytest.approx(3725, abs=1)
    assert f["start_pd_ns"] == pytest.approx(785, abs=1)
    assert f["start_ns"] == pytest.approx(3725, abs=1)


def test_dip_below_final_counts_in_the_peak(tmp_path):
    # OUT dips 9 mV below its final instead of rising 7.66 mV above it
    data = column(DATA, "v(out3)", [(0, 0.5), (5.5, 0.5), (5.8, 0.49334), (6.2, 0.50234), (110, 0.50234)])
    r = run(write(tmp_path, data))
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["wake0_peak_mv"] == pytest.approx(9.0, abs=0.01)


@pytest.mark.parametrize("name", ["v(xb1.nr)", "v(xb2.nr)", "v(xb3.nr)"])
def test_bias_that_never_starts_gives_no_time(tmp_path, name):
    # the live ratio alone, near 0, and no start-up time (review R6)
    data = DATA.copy()
    data[:, NAMES.index(name)] = 0.0
    r = run(write(tmp_path, data))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert list(f) == ["live_ratio_min"]
    assert f["live_ratio_min"] == pytest.approx(0.0, abs=1e-6)


def test_final_current_below_90_percent_of_reference_gives_no_time(tmp_path):
    # case 3 ends at 85 % of the reference's current (a half-started loop)
    data = column(DATA, "v(xb3.nr)", [(0, 0), (5.002, 0), (5.802, 0.221), (110, 0.221)])
    r = run(write(tmp_path, data))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert list(f) == ["live_ratio_min"]
    assert f["live_ratio_min"] == pytest.approx(0.85, abs=0.01)


def test_live_ratio_of_a_started_bias(tmp_path):
    # every case at the reference's current: the ratio is 1 and every time is printed
    r = run(write(tmp_path))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["live_ratio_min"] == pytest.approx(1.0, abs=0.01)
    assert "start_ns" in f


def test_dead_reference_fails(tmp_path):
    # nothing starts, the reference included: no ratio may pass
    data = DATA.copy()
    for name in ("v(xb1.nr)", "v(xb2.nr)", "v(xb3.nr)", "v(xbr.nr)"):
        data[:, NAMES.index(name)] = 1e-9
    r = run(write(tmp_path, data))
    assert r.returncode != 0 and r.stdout == ""


def test_reference_not_started_live_fails(tmp_path):
    data = column(DATA, "v(xbr.nr)", [(0, 0), (0.5, 0.26), (110, 0.26)])
    r = run(write(tmp_path, data))
    assert r.returncode != 0 and r.stdout == ""


def test_current_still_moving_at_the_end_fails(tmp_path):
    data = column(DATA, "v(xb3.nr)", [(0, 0), (5.002, 0), (5.802, 0.26), (109.5, 0.26), (110, 0.30)])
    r = run(write(tmp_path, data))
    assert r.returncode != 0 and r.stdout == ""


def test_out_settling_away_from_its_input_fails(tmp_path):
    data = column(DATA, "v(out3)", [(0, 0.5), (5.5, 0.5), (6.2, 0.515), (110, 0.515)])
    r = run(write(tmp_path, data))
    assert r.returncode != 0 and r.stdout == ""


@pytest.mark.parametrize("points", [[(0, 1.2), (110, 1.2)], [(0, 0), (110, 0)],
                                    [(0, 1.2), (5, 1.2), (5.002, 0), (20, 0), (20.002, 1.2), (50, 1.2),
                                     (50.002, 0), (110, 0)]])
def test_pd_that_does_not_fall_once_fails(tmp_path, points):
    r = run(write(tmp_path, column(DATA, "v(pd3)", points)))
    assert r.returncode != 0 and r.stdout == ""


def test_supply_that_never_ramps_fails(tmp_path):
    r = run(write(tmp_path, column(DATA, "v(vdd1)", [(0, 3.3), (110, 3.3)])))
    assert r.returncode != 0 and r.stdout == ""


def test_transient_operating_point_fails(tmp_path):
    r = run(write(tmp_path, log="Note: Transient op started\nNote: Transient op finished successfully\n"))
    assert r.returncode != 0 and r.stdout == ""


def test_missing_log_fails(tmp_path):
    r = run(write(tmp_path, log=None))
    assert r.returncode != 0 and r.stdout == ""


def test_missing_table_fails(tmp_path):
    (tmp_path / "run.log").write_text("ngspice run\n")
    r = run(tmp_path)
    assert r.returncode != 0 and r.stdout == ""


@pytest.mark.parametrize("edit", ["no_column", "nan", "text", "short", "ragged"])
def test_garbled_table_fails(tmp_path, edit):
    lines = open(GOOD).read().splitlines()
    if edit == "no_column":
        lines[0] = lines[0].replace("v(xbr.nr)", "v(xbr.na)")
    elif edit == "nan":
        lines[8] = lines[8].replace("2.6000000e-01", "nan", 1)
    elif edit == "text":
        lines[4] = lines[4].replace("e", "x", 1)
    elif edit == "short":
        lines = lines[:4]
    elif edit == "ragged":
        lines[6] = lines[6] + " 1.0"
    r = run(write(tmp_path, text="\n".join(lines) + "\n"))
    assert r.returncode != 0 and r.stdout == ""
