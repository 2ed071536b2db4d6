"""Tests of measure/linearity.py: known answers (a planted DNL, both signs; worst picked in both
orders), and missing or garbled input, which must fail with no figures."""
import os
import shutil
import sys

import numpy as np
import pytest

from measuring import figures, fails, run_script

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import linearity  # noqa: E402

SCRIPT = os.path.join(ROOT, "measure", "linearity.py")


def run(folder):
    return run_script(SCRIPT, folder)


CASE = os.path.join(ROOT, "tests", "cases", "linearity", "dnl_plus_0p3_at_64.txt")
LSB = 0.6 / 128


def ideal():
    return 0.5 + 0.6 * (2 * np.arange(128) + 1) / 256


def write(folder, volts, log="ngspice run\n"):
    (folder / "codes.txt").write_text("".join(f"{b} {v:.9f}\n" for b, v in enumerate(volts)))
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def test_ideal_is_zero(tmp_path):
    done = run(write(tmp_path, ideal()))
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["dnl_max_lsb"] < 1e-6 and got["inl_max_lsb"] < 1e-6
    assert abs(got["offset_mv"]) < 1e-5 and abs(got["gain_error_lsb"]) < 1e-5


def test_planted_dnl_from_case(tmp_path):
    shutil.copy(CASE, tmp_path / "codes.txt")
    (tmp_path / "run.log").write_text("ngspice run\n")
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    # endpoint LSB is (127 + 0.3)/127 ideal LSBs: DNL at 64 = 1.3/(1+0.3/127) - 1
    assert got["dnl_max_lsb"] == pytest.approx(1.3 / (1 + 0.3 / 127) - 1, abs=1e-6)
    assert 0.29 < got["dnl_max_lsb"] < 0.31
    assert got["gain_error_lsb"] == pytest.approx(0.3, abs=1e-5)


@pytest.mark.parametrize("sign", [+1, -1])
def test_planted_dnl_both_signs(sign):
    volts = ideal()
    volts[64:] += sign * 0.3 * LSB
    dnl, inl, _ = linearity.linearity(volts)
    assert dnl[63] == pytest.approx(sign * 0.3, abs=0.005)   # dnl[63] is the step 63 -> 64
    assert np.max(np.abs(dnl)) == pytest.approx(0.3, abs=0.005)
    # INL peaks at 63/64 with half the step: the endpoint line splits the 0.3 LSB
    assert np.max(np.abs(inl)) == pytest.approx(0.15, abs=0.005)


@pytest.mark.parametrize("first,second", [(0.4, 0.2), (0.2, 0.4)])
def test_worst_in_both_orders(tmp_path, first, second):
    volts = ideal()
    volts[30:] += first * LSB     # DNL +first at 29 -> 30
    volts[90:] -= second * LSB    # DNL -second at 89 -> 90
    done = run(write(tmp_path, volts))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["dnl_max_lsb"] == pytest.approx(max(first, second), abs=0.01)


def test_offset_sign(tmp_path):
    done = run(write(tmp_path, ideal() + 0.004))
    got = figures(done.stdout)
    assert got["offset_mv"] == pytest.approx(4.0, abs=1e-4)
    done = run(write(tmp_path, ideal() - 0.004))
    assert figures(done.stdout)["offset_mv"] == pytest.approx(-4.0, abs=1e-4)


def test_missing_file(tmp_path):
    (tmp_path / "run.log").write_text("ngspice run\n")
    assert fails(run(tmp_path))


def test_missing_log(tmp_path):
    assert fails(run(write(tmp_path, ideal(), log=None)))


def test_transient_op_fails(tmp_path):
    assert fails(run(write(tmp_path, ideal(), log="Note: Transient op finished successfully\n")))


def test_missing_row(tmp_path):
    write(tmp_path, ideal())
    lines = (tmp_path / "codes.txt").read_text().splitlines()
    (tmp_path / "codes.txt").write_text("\n".join(lines[:50] + lines[51:]) + "\n")
    assert fails(run(tmp_path))


def test_extra_row(tmp_path):
    write(tmp_path, ideal())
    with open(tmp_path / "codes.txt", "a") as handle:
        handle.write("12 0.55\n")
    assert fails(run(tmp_path))


def test_nan_and_garble(tmp_path):
    volts = ideal()
    volts[7] = np.nan
    assert fails(run(write(tmp_path, volts)))
    write(tmp_path, ideal())
    text = (tmp_path / "codes.txt").read_text().replace("40 ", "40 x", 1)
    (tmp_path / "codes.txt").write_text(text)
    assert fails(run(tmp_path))


def test_superposition_zero_for_bit_weights(tmp_path):
    # unequal bit weights (a gain error per bit) are what per-bit weights represent: zero
    weights = LSB * np.array([1.1, 1.9, 4.2, 7.7, 16.3, 31.5, 64.4])
    codes = np.arange(128)
    volts = 0.5 + sum(((codes >> i) & 1) * w for i, w in enumerate(weights))
    done = run(write(tmp_path, volts))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["superposition_max_lsb"] < 1e-6


@pytest.mark.parametrize("code,delta", [(127, 0.4), (127, -0.4), (96, 0.25)])
def test_superposition_known_answer(code, delta):
    # an error at one code that is not a single-bit code shows there, at its own size and sign-free
    volts = ideal()
    volts[code] += delta * LSB
    err = linearity.superposition(volts) / LSB
    assert err[code] == pytest.approx(abs(delta), abs=1e-9)
    assert np.max(err) == pytest.approx(abs(delta), abs=1e-9)


def test_superposition_error_at_bit_code_spreads():
    # an error on the weight code 64 moves every code above 64 whose other bits are set
    volts = ideal()
    volts[64] += 0.3 * LSB
    err = linearity.superposition(volts) / LSB
    assert err[64] == pytest.approx(0.0, abs=1e-9)
    assert err[65] == pytest.approx(0.3, abs=1e-9) and err[127] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("line", ["Note: Transient op started", "Error: Transient op failed, timestep too small",
                                  "Error: The operating point could not be simulated successfully."])
def test_any_fallback_fails(tmp_path, line):
    assert fails(run(write(tmp_path, ideal(), log=f"ngspice\n{line}\n")))
