"""Tests of measure/power.py: a known answer, and missing or garbled input that must fail."""
import os
import shutil

import pytest

from measuring import figures, run_script

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "power.py")


def run(folder):
    return run_script(SCRIPT, folder)


GOOD = os.path.join(ROOT, "tests", "cases", "power", "good.txt")


def make(tmp_path, text=None, log="ngspice run\n"):
    if text is None:
        shutil.copy(GOOD, tmp_path / "power.txt")
    else:
        (tmp_path / "power.txt").write_text(text)
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    return tmp_path


def test_known_answer(tmp_path):
    r = run(make(tmp_path))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["active_uw"] == pytest.approx(302.5)


def test_sum_that_does_not_add_up_fails(tmp_path):
    # VDDH counted twice: 552.5 is not the sum of the parts
    text = open(GOOD).read().replace("active_uw 302.5", "active_uw 552.5")
    r = run(make(tmp_path, text))
    assert r.returncode != 0 and r.stdout == ""


def test_negative_supply_power_fails(tmp_path):
    # a swapped sign on the VDDH current
    text = open(GOOD).read().replace("vddh_uw 250.0", "vddh_uw -250.0").replace("302.5", "-197.5")
    r = run(make(tmp_path, text))
    assert r.returncode != 0 and r.stdout == ""


@pytest.mark.parametrize("text", ["", "vddh_uw 250.0\n", "vddh_uw abc\nvddl_uw 1\n",
                                  open(GOOD).read() + "stray line here\n",
                                  open(GOOD).read().replace("40.0", "nan")])
def test_missing_or_garbled_fails(tmp_path, text):
    r = run(make(tmp_path, text))
    assert r.returncode != 0 and r.stdout == ""


def test_missing_file_fails(tmp_path):
    (tmp_path / "run.log").write_text("ok\n")
    r = run(tmp_path)
    assert r.returncode != 0 and r.stdout == ""


def test_missing_log_fails(tmp_path):
    r = run(make(tmp_path, log=None))
    assert r.returncode != 0


def test_transient_op_fallback_fails(tmp_path):
    r = run(make(tmp_path, log="Warning: ...\nTransient op finished successfully\n"))
    assert r.returncode != 0 and r.stdout == ""


@pytest.mark.parametrize("span", ["0.0", "1.5", "6.0"])
def test_stepper_that_did_not_walk_fails(tmp_path, span):
    # 1.5 us: G0 toggling every step (a binary counter's LSB, not Gray); 6 us: walking at 1 MHz
    text = open(GOOD).read().replace("g0_span_us 3.001", f"g0_span_us {span}")
    r = run(make(tmp_path, text))
    assert r.returncode != 0 and r.stdout == ""


def test_powered_down_window_fails(tmp_path):
    text = open(GOOD).read().replace("pd_max_v 0.002", "pd_max_v 1.2")
    r = run(make(tmp_path, text))
    assert r.returncode != 0 and r.stdout == ""
