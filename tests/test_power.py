"""Tests of measure/power.py: a known answer, the worse window in both orders, and missing or
garbled input that must fail."""
import os
import shutil

import pytest

from measuring import fails, good, run_script

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "power.py")
GOOD = os.path.join(ROOT, "tests", "cases", "power", "good.txt")


def run(folder):
    return run_script(SCRIPT, folder)


def make(tmp_path, text=None, log="ngspice run\n"):
    if text is None:
        shutil.copy(GOOD, tmp_path / "power.txt")
    else:
        (tmp_path / "power.txt").write_text(text)
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    return tmp_path


def good_text():
    return open(GOOD).read()


def test_known_answer(tmp_path):
    f = good(run(make(tmp_path)))
    assert f["active_uw"] == pytest.approx(404.0)  # the carry window's, the worst
    assert f["active_peak_uw"] == pytest.approx(320.5)
    assert f["active_lo_uw"] == pytest.approx(302.5)
    assert f["vrefh_peak_uw"] == pytest.approx(57.5)
    assert f["vddh_lo_uw"] == pytest.approx(250.0)


@pytest.mark.parametrize("window,old,new,total", [
    ("lo", "vddh_uw lo 250.0", "vddh_uw lo 390.0", 442.5),
    ("peak", "vddh_uw peak 251.0", "vddh_uw peak 391.0", 460.5)])
def test_worst_window_in_other_orders(tmp_path, window, old, new, total):
    # the lo or the peak window made the worst
    was = {"lo": "active_uw lo 302.5", "peak": "active_uw peak 320.5"}[window]
    text = good_text().replace(old, new).replace(was, f"active_uw {window} {total}")
    f = good(run(make(tmp_path, text)))
    assert f["active_uw"] == pytest.approx(total)
    assert f["active_carry_uw"] == pytest.approx(404.0)


def test_sum_that_does_not_add_up_fails(tmp_path):
    # VDDH counted twice: 552.5 is not the sum of the parts
    assert fails(run(make(tmp_path, good_text().replace("active_uw lo 302.5", "active_uw lo 552.5"))))


def test_negative_supply_power_fails(tmp_path):
    # a swapped sign on the VDDH current
    text = good_text().replace("vddh_uw peak 251.0", "vddh_uw peak -251.0").replace("active_uw peak 320.5", "active_uw peak -181.5")
    assert fails(run(make(tmp_path, text)))


@pytest.mark.parametrize("text", ["", "vddh_uw lo 250.0\n", "vddh_uw lo abc\n",
                                  good_text() + "stray line here\n",
                                  good_text() + "vddh_uw lo 250.0\n",
                                  good_text().replace("vrefh_uw peak 57.5", "vrefh_uw mid 57.5"),
                                  good_text().replace("40.0", "nan"),
                                  "\n".join(line for line in good_text().splitlines() if " peak " not in line),
                                  "\n".join(line for line in good_text().splitlines() if " carry " not in line)])
def test_missing_or_garbled_fails(tmp_path, text):
    assert fails(run(make(tmp_path, text)))


def test_missing_file_fails(tmp_path):
    (tmp_path / "run.log").write_text("ok\n")
    assert fails(run(tmp_path))


def test_missing_log_fails(tmp_path):
    assert fails(run(make(tmp_path, log=None)))


def test_transient_op_fallback_fails(tmp_path):
    assert fails(run(make(tmp_path, log="Warning: ...\nTransient op finished successfully\n")))


@pytest.mark.parametrize("window,span", [("lo", "0.0"), ("lo", "1.5"), ("peak", "6.0"), ("carry", "3.0"),
                                         ("carry", "0.0")])
def test_stepper_that_did_not_move_fails(tmp_path, window, span):
    # 1.5 us: G0 toggling every step (a binary counter's LSB, not Gray); 6 us: walking at 1 MHz;
    # 3 us in carry: bit 6 toggling every other clock only
    old = {"lo": "edge_span_us lo 3.001", "peak": "edge_span_us peak 2.999", "carry": "edge_span_us carry 1.502"}[window]
    assert fails(run(make(tmp_path, good_text().replace(old, f"edge_span_us {window} {span}"))))


@pytest.mark.parametrize("window", ["lo", "peak", "carry"])
def test_powered_down_window_fails(tmp_path, window):
    old = {"lo": "pd_max_v lo 0.002", "peak": "pd_max_v peak 0.001", "carry": "pd_max_v carry 0.001"}[window]
    assert fails(run(make(tmp_path, good_text().replace(old, f"pd_max_v {window} 1.2"))))


@pytest.mark.parametrize("old,new", [("out_avg_v peak 0.70", "out_avg_v peak 0.53"),
                                     ("out_avg_v peak 0.70", "out_avg_v peak 1.06"),
                                     ("out_avg_v lo 0.53", "out_avg_v lo 0.70"),
                                     ("out_avg_v lo 0.53", "out_avg_v lo -1"),
                                     ("out_avg_v carry 0.80", "out_avg_v carry 0.70")])
def test_window_at_the_wrong_codes_fails(tmp_path, old, new):
    # the peak window at low codes (no direct load) or near 127, the windows swapped, or a failed
    # measure's -1
    assert fails(run(make(tmp_path, good_text().replace(old, new))))
