"""Tests of measure/driver.py: known answers on piecewise-linear gates (gap, rise, overlap, the
supply-order overlap), worst picked in both orders, a negative gap, and missing or garbled input,
which must fail with no figures."""
import os
import shutil

import numpy as np
import pytest

from measuring import figures, fails, run_script

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "driver.py")


def run(folder):
    return run_script(SCRIPT, folder)


CASE = os.path.join(ROOT, "tests", "cases", "driver", "gap_0p5ns.txt")
NAMES = ["time", "v(inc)", "v(ctlc)", "v(ctlbc)", "v(inx)", "v(ctlx)", "v(ctlbx)",
         "v(ctlh)", "v(ctlbh)", "v(ctll)", "v(ctlbl)", "v(vddlo)"]
T = np.unique(np.round(np.concatenate([
    np.linspace(0, 9e-6, 181), np.arange(2.5005e-6, 2.5035e-6, 20e-12),
    np.arange(4.0005e-6, 4.0035e-6, 20e-12), np.linspace(5.9995e-6, 6.0015e-6, 21)]), 15))


def ramp(t, t0, dur, v0, v1):
    """v0 before t0, v1 after t0 + dur, linear between."""
    return v0 + (v1 - v0) * np.clip((t - t0) / dur, 0, 1)


def gates(gap=0.5e-9, rise=0.3e-9, vdd=3.3, overlap=0.0):
    """CTLB falls (0.3 ns, 3.3 -> 0 V) after IN rises at 2.5 us, CTL rises after it; the reverse
    at 4 us. gap: from the falling gate's 0.8 V crossing to the rising one's. rise: 0 -> vdd time.
    overlap: a flat level both gates hold for 1 ns at 6 us (0 = none)."""
    fall = 0.3e-9
    def one(t_in, up):
        t_down08 = t_in + 1e-9 + fall * (vdd - 0.8) / vdd
        t_up_start = t_down08 + gap - rise * 0.8 / vdd
        fallw = ramp(T, t_in + 1e-9, fall, vdd, 0)
        risew = ramp(T, t_up_start, rise, 0, vdd)
        return risew, fallw
    r1, f1 = one(2.5e-6, True)
    r2, f2 = one(4e-6, False)
    # CTL: low, up at 2.5 us, down at 4 us; CTLB the complement
    ctl = np.where(T < 3.2e-6, r1, f2)
    ctlb = np.where(T < 3.2e-6, f1, r2)
    ctlb = np.where(T < 2.4e-6, ramp(T, 0, 1e-6, 0, vdd), ctlb)
    if overlap:
        bump = np.where((T > 6e-6) & (T < 6.001e-6), overlap, 0.0)
        ctl, ctlb = np.maximum(ctl, bump), np.maximum(ctlb, bump)
    return ctl, ctlb


def write(folder, c=None, x=None, h=None, l=None, log="ngspice run\n", drop=None):
    c = c or gates()
    x = x or gates()
    h = h or (0.01 * np.ones_like(T), 0.02 * np.ones_like(T))
    l = l or (0.02 * np.ones_like(T), 0.01 * np.ones_like(T))
    cols = [T, 0 * T, *c, 0 * T, *x, *h, *l, 0 * T]
    names = list(NAMES)
    if drop:
        i = names.index(drop)
        del names[i], cols[i]
    lines = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in zip(*cols)]
    (folder / "driver.txt").write_text("\n".join(lines) + "\n")
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def test_known_answer_from_case(tmp_path):
    shutil.copy(CASE, tmp_path / "driver.txt")
    (tmp_path / "run.log").write_text("ngspice run\n")
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["gap_ns"] == pytest.approx(0.5, abs=0.01)
    assert got["gap_max_ns"] == pytest.approx(0.5, abs=0.01)
    # 1.2 -> 2.2 V of a 0 -> 3.3 V ramp over 0.3 ns
    assert got["rise_ns"] == pytest.approx(0.3 / 3.3, abs=0.002)
    assert got["bbm_overlap_v"] < 0.05


@pytest.mark.parametrize("gc,gx", [(0.4e-9, 0.7e-9), (0.7e-9, 0.4e-9)])
def test_gap_worst_both_orders(tmp_path, gc, gx):
    done = run(write(tmp_path, c=gates(gap=gc), x=gates(gap=gx)))
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["gap_ns"] == pytest.approx(0.4, abs=0.01)
    assert got["gap_max_ns"] == pytest.approx(0.7, abs=0.01)


@pytest.mark.parametrize("rc,rx", [(0.3e-9, 0.6e-9), (0.6e-9, 0.3e-9)])
def test_rise_worst_both_orders(tmp_path, rc, rx):
    done = run(write(tmp_path, c=gates(rise=rc), x=gates(rise=rx)))
    assert figures(done.stdout)["rise_ns"] == pytest.approx(0.6 / 3.3, abs=0.003)


@pytest.mark.parametrize("oc,ox", [(0.6, 0.0), (0.0, 0.6)])
def test_overlap_both_orders(tmp_path, oc, ox):
    done = run(write(tmp_path, c=gates(overlap=oc), x=gates(overlap=ox)))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["bbm_overlap_v"] == pytest.approx(0.6, abs=1e-6)


def test_both_gates_up_without_an_edge_fails(tmp_path):
    # both gates pass 0.8 V together with no input edge: no gap can be paired, the run fails
    assert fails(run(write(tmp_path, x=gates(overlap=1.5))))


def test_negative_gap_when_rising_gate_leads(tmp_path):
    done = run(write(tmp_path, c=gates(gap=-0.3e-9)))
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["gap_ns"] == pytest.approx(-0.3, abs=0.01)
    assert got["bbm_overlap_v"] > 0.8


@pytest.mark.parametrize("which", ["h", "l"])
def test_supply_order_overlap(tmp_path, which):
    both = (np.where(T > 5e-6, 2.0, 0.0), np.where(T > 5.5e-6, 1.1, 0.0))
    kwargs = {which: both}
    done = run(write(tmp_path, **kwargs))
    assert figures(done.stdout)["order_overlap_v"] == pytest.approx(1.1, abs=1e-6)


def test_missing_edge_fails(tmp_path):
    flat = (np.zeros_like(T), ramp(T, 0, 1e-6, 0, 3.3))
    assert fails(run(write(tmp_path, x=flat)))


def test_missing_file(tmp_path):
    (tmp_path / "run.log").write_text("ngspice run\n")
    assert fails(run(tmp_path))


def test_missing_column(tmp_path):
    assert fails(run(write(tmp_path, drop="v(ctlbx)")))


def test_transient_op_log_fails(tmp_path):
    assert fails(run(write(tmp_path, log="Transient op finished successfully\n")))


def test_garbled_value(tmp_path):
    write(tmp_path)
    text = (tmp_path / "driver.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "driver.txt").write_text("\n".join(text) + "\n")
    assert fails(run(tmp_path))
