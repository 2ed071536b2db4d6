"""Tests of measure/noise.py on noise.txt records made here: a known answer in the figures' units,
a point at the wrong frequency, a missing, repeated, garbled or negative value, and a transient
operating point, each of which fails."""
import pytest

from measuring import fails, good, run_script, ROOT
import os

SCRIPT = os.path.join(ROOT, "measure", "noise.py")
GOOD = {"f_1k": "1000", "f_100k": "100000", "en_1k": "2.25e-07", "en_100k": "7.9e-08", "total": "0.000242"}


def make(folder, values=GOOD, log="ngspice run\n", extra=""):
    (folder / "noise.txt").write_text("".join(f"{k} {v}\n" for k, v in values.items()) + extra)
    (folder / "run.log").write_text(log)
    return folder


def test_known_answer(tmp_path):
    got = good(run_script(SCRIPT, make(tmp_path)))
    assert got["en_1k_nv"] == pytest.approx(225.0)
    assert got["en_100k_nv"] == pytest.approx(79.0)
    assert got["noise_uv_rms"] == pytest.approx(242.0)


@pytest.mark.parametrize("name,value", [("f_1k", "1122.02"), ("f_100k", "89125.1")])
def test_wrong_frequency_fails(tmp_path, name, value):
    assert fails(run_script(SCRIPT, make(tmp_path, dict(GOOD, **{name: value}))))


@pytest.mark.parametrize("change", ["missing", "twice", "garbled", "negative"])
def test_bad_record_fails(tmp_path, change):
    values, extra = dict(GOOD), ""
    if change == "missing":
        del values["total"]
    elif change == "twice":
        extra = "en_1k 2e-07\n"
    elif change == "garbled":
        values["en_100k"] = "7.9e-08x"
    else:
        values["en_1k"] = "-2.25e-07"
    assert fails(run_script(SCRIPT, make(tmp_path, values, extra=extra)))


def test_transient_op_fails(tmp_path):
    assert fails(run_script(SCRIPT, make(tmp_path, log="Transient op finished successfully\n")))


def test_missing_files_fail(tmp_path):
    assert fails(run_script(SCRIPT, tmp_path))
