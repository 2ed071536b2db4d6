"""Tests of measure/vddl_late.py: known departures of OUT from VREFL (both signs, the worst in both
orders, before and after VDDL's ramp), supplies that do not follow the case, and missing or
garbled input, which must fail with no figures."""
import os

import numpy as np
import pytest

from measuring import fails, good, run_script

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "vddl_late.py")

T = np.arange(0, 25e-6 + 1e-12, 10e-9)


def case(bumps=(), vddl_at=20e-6, idd=-0.02e-6, pdh_drop=None):
    """A record as the deck writes it: VDDH up in 1 us, VDDL up from vddl_at in 1 us, OUT at VREFL
    plus triangular bumps (time, mV), PDH at VDDH (or dropping to pdh_drop x VDDH at 5 us)."""
    vddh = 3.3 * np.clip(T / 1e-6, 0, 1)
    vddl = 1.2 * np.clip((T - vddl_at) / 1e-6, 0, 1)
    out = np.full_like(T, 0.5)
    out[T < 1.2e-6] = 1.0  # the 1.0 V start, before the hold window
    for when, mv in bumps:
        out += 1e-3 * mv * np.clip(1 - np.abs(T - when) / 50e-9, 0, None)
    pdh = vddh.copy()
    if pdh_drop is not None:
        pdh[T > 5e-6] *= pdh_drop
    return {"time": T, "v(vddh)": vddh, "v(vddl)": vddl, "v(out)": out, "v(vrefl)": np.full_like(T, 0.5),
            "v(pdh)": pdh, "i(vddh)": np.full_like(T, idd)}


def write(folder, cols, log="ngspice run\n", drop=None):
    names = [name for name in cols if name != drop]
    rows = np.column_stack([cols[name] for name in names])
    with open(folder / "vddl_late.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def run(folder):
    return run_script(SCRIPT, folder)


def test_quiet_output(tmp_path):
    got = good(run(write(tmp_path, case())))
    assert got["out_dev_mv"] == pytest.approx(0.0, abs=1e-6)
    assert got["pdh_min_ratio"] == pytest.approx(1.0, abs=1e-6)
    assert got["idd_pd_ua"] == pytest.approx(0.02, rel=1e-6)


@pytest.mark.parametrize("mv", [7.0, -7.0])
def test_known_departure_both_signs(tmp_path, mv):
    got = good(run(write(tmp_path, case(bumps=[(8e-6, mv)]))))
    assert got["out_dev_mv"] == pytest.approx(7.0, abs=0.01)
    assert got["out_dev_late_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first,second", [(5.0, 9.0), (9.0, 5.0)])
def test_worst_in_both_orders(tmp_path, first, second):
    got = good(run(write(tmp_path, case(bumps=[(6e-6, first), (22e-6, -second)]))))
    assert got["out_dev_mv"] == pytest.approx(max(first, second), abs=0.01)
    assert got["out_dev_late_mv"] == pytest.approx(second, abs=0.01)


def test_start_before_the_window_is_not_counted(tmp_path):
    # OUT at 1.0 V until 1.2 us: the clamp's settling, before the window opens at 2 us
    got = good(run(write(tmp_path, case())))
    assert got["out_dev_mv"] < 1e-6


def test_pdh_drop_shows(tmp_path):
    got = good(run(write(tmp_path, case(pdh_drop=0.0))))
    assert got["pdh_min_ratio"] == pytest.approx(0.0, abs=1e-6)


def test_vddl_not_late_fails(tmp_path):
    assert fails(run(write(tmp_path, case(vddl_at=0.5e-6))))


def test_vddl_never_up_fails(tmp_path):
    assert fails(run(write(tmp_path, case(vddl_at=30e-6))))


def test_missing_column_fails(tmp_path):
    assert fails(run(write(tmp_path, case(), drop="v(out)")))


def test_nan_fails(tmp_path):
    cols = case()
    cols["v(out)"][100] = np.nan
    assert fails(run(write(tmp_path, cols)))


def test_missing_file_fails(tmp_path):
    (tmp_path / "run.log").write_text("ngspice run\n")
    assert fails(run(tmp_path))


def test_transient_op_fails(tmp_path):
    assert fails(run(write(tmp_path, case(), log="Note: Transient op finished successfully\n")))
