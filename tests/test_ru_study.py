"""Tests of measure/ru_study.py: a known DNL planted in one unit's file shows under that unit only,
and a missing or garbled unit file fails with no figures."""
import os

import numpy as np
import pytest

from measuring import figures, run_script

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "ru_study.py")


def run(folder):
    return run_script(SCRIPT, folder)


LSB = 0.6 / 128


def ideal():
    return 0.5 + 0.6 * (2 * np.arange(128) + 1) / 256


def write(folder, volts_by_unit, log="ngspice run\n"):
    for unit, volts in volts_by_unit.items():
        (folder / f"codes_{unit}.txt").write_text("".join(f"{b} {v:.9f}\n" for b, v in enumerate(volts)))
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


@pytest.mark.parametrize("unit", ["5k", "10k", "20k"])
def test_planted_dnl_lands_on_its_unit(tmp_path, unit):
    volts = {u: ideal() for u in ("5k", "10k", "20k")}
    planted = ideal()
    planted[64:] -= 0.2 * LSB           # step 63 -> 64 short by 0.2 LSB
    volts[unit] = planted
    done = run(write(tmp_path, volts))
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    for u in ("5k", "10k", "20k"):
        expected = 0.2 if u == unit else 0.0
        assert got[f"dnl_max_lsb_{u}"] == pytest.approx(expected, abs=0.005)
        # a step at the MSB is a bit-6 weight error: per-bit weights carry it
        assert got[f"superposition_max_lsb_{u}"] == pytest.approx(0.0, abs=1e-6)


def test_superposition_known_answer(tmp_path):
    volts = {u: ideal() for u in ("5k", "10k", "20k")}
    volts["20k"][127] += 0.3 * LSB
    got = figures(run(write(tmp_path, volts)).stdout)
    assert got["superposition_max_lsb_20k"] == pytest.approx(0.3, abs=1e-6)
    assert got["superposition_max_lsb_5k"] == pytest.approx(0.0, abs=1e-6)


def test_missing_unit_fails(tmp_path):
    done = run(write(tmp_path, {"5k": ideal(), "10k": ideal()}))
    assert done.returncode != 0 and done.stdout.strip() == ""


def test_garbled_unit_fails(tmp_path):
    write(tmp_path, {u: ideal() for u in ("5k", "10k", "20k")})
    path = tmp_path / "codes_10k.txt"
    path.write_text(path.read_text().replace("17 ", "17 ?", 1))
    done = run(tmp_path)
    assert done.returncode != 0 and done.stdout.strip() == ""


def test_transient_op_fails(tmp_path):
    done = run(write(tmp_path, {u: ideal() for u in ("5k", "10k", "20k")}, log="Transient op finished\n"))
    assert done.returncode != 0 and done.stdout.strip() == ""
