"""Tests of measure/model_fit.py and measure/model.py on run folders made here: the switch network
against a hand-worked drop, the ladder fit recovering known resistances and a planted weight (both
signs), the slew fit recovering known rates in both orders, the agreement's worst code in both
orders, the model bench's settling pair, and missing or garbled input, which must fail."""
import os
import shutil
import sys

import numpy as np
import pytest

from measuring import fails, good, run_script
import test_settle
import test_stability

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import model  # noqa: E402
import model_fit  # noqa: E402
from oglmeas import Fail  # noqa: E402

FIT = os.path.join(ROOT, "measure", "model_fit.py")
COMPARE = os.path.join(ROOT, "measure", "model.py")
CASES = os.path.join(ROOT, "tests", "cases", "model")
LSB = 0.6 / 128
LOG = "ngspice run\nNo. of Data Rows : 256\n"
RH = np.array([80.0, 40.0, 24.0, 12.0, 6.0, 3.2, 3.0])  # bit 0 .. bit 6
RL = np.array([55.0, 28.0, 18.0, 9.0, 4.5, 2.3, 2.2])


def ideal():
    return 0.5 + 0.6 * (2 * np.arange(128) + 1) / 256


def write_codes(path, volts):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([np.arange(128), volts]), fmt="%.12e")


def core_codes(dw3=0.0):
    """LAD of a network with RH, RL and R = 10 kOhm, bit 3's weight moved by dw3."""
    lad, vh, vl = model_fit.network(1e4, RH, RL, range(128))
    return lad + dw3 * (vh - vl) * ((np.arange(128) >> 3) & 1)


def step_record(sr_up, sr_down, gbw, dt=0.5e-9):
    """slew.txt of the model's own buffer: codes 0 -> 127 at 3 us, back at 7 us, 11 us in all."""
    t = np.arange(0, 11e-6 + dt, dt)
    lo, hi = model_fit.STEP_LO, model_fit.STEP_HI
    v = np.empty_like(t)
    v[0] = lo
    for k in range(1, len(t)):
        target = hi if 3e-6 <= t[k] < 7e-6 else lo
        sr = sr_up if target > v[k - 1] else sr_down
        v[k] = v[k - 1] + dt * sr * np.tanh(2 * np.pi * gbw * (target - v[k - 1]) / sr)
    return t, v


def fit_folder(tmp_path, dw3=0.0, sr=(3e6, 3e6), slew_log=LOG):
    write_codes(tmp_path / "core" / "codes.txt", core_codes(dw3))
    (tmp_path / "core" / "run.log").write_text(LOG + f"irefh_min_ua = 12.0\nirefh_max_ua = {irefh_max() * 1e6:.9g}\n")
    (tmp_path / "loop").mkdir()
    test_stability.make(tmp_path / "loop", "two_pole_pm76.txt")
    ugf, _ = test_stability.two_pole_exact(4.0e6)
    t, v = step_record(sr[0], sr[1], ugf)
    (tmp_path / "slew").mkdir()
    np.savetxt(tmp_path / "slew" / "slew.txt", np.column_stack([t, v, v]), header="time v(out) v(vin)", comments="")
    if slew_log is not None:
        (tmp_path / "slew" / "run.log").write_text(slew_log)
    return tmp_path, ugf


# --- the switch network

def test_network_ideal_without_resistances(monkeypatch):
    monkeypatch.setattr(model_fit, "RREF", 1e-9)
    lad, vh, vl = model_fit.network(1e4, np.full(7, 1e-9), np.full(7, 1e-9), range(128))
    assert np.max(np.abs(lad - ideal())) < 1e-9
    assert np.allclose(vh, 1.1) and np.allclose(vl, 0.5)


def test_network_bit6_drop_known(monkeypatch):
    # code 64: leg 6 alone on VREFH, its current (VREFH - VREFL)(127/128)/4R; LAD moves by half its drop
    monkeypatch.setattr(model_fit, "RREF", 1e-9)
    rh = np.full(7, 1e-9)
    rh[6] = 10.0
    lad, _, _ = model_fit.network(1e4, rh, np.full(7, 1e-9), [64])
    drop = -10.0 * 0.6 * (127 / 128) / 4e4 / 2
    assert lad[0] - ideal()[64] == pytest.approx(drop, rel=0.01)


# --- the ladder fit

def irefh_max():
    return np.max(model_fit.reference_current(1e4, RH, RL, range(128)))


def test_ladder_fit_recovers_network():
    got = model_fit.fit_ladder(core_codes(), irefh_max())
    assert got["ru"] == pytest.approx(1e4, rel=1e-3)
    assert got["rh"][6] == pytest.approx(RH[6], rel=0.05)
    assert got["rl"][6] == pytest.approx(RL[6], rel=0.05)
    assert got["rh"][0] == pytest.approx(RH[0], rel=0.05)
    assert np.allclose(got["w"], 2.0 ** (np.arange(7) - 7), atol=1e-6)
    assert got["fit_max_lsb"] < 1e-3


@pytest.mark.parametrize("dw3", [+0.25 / 128, -0.25 / 128])
def test_ladder_fit_planted_weight_both_signs(dw3):
    got = model_fit.fit_ladder(core_codes(dw3), irefh_max())
    assert got["w"][3] - 1 / 16 == pytest.approx(dw3, rel=0.05)
    assert got["w"][4] == pytest.approx(1 / 8, abs=2e-6)


def test_ladder_fit_fails_on_a_transfer_no_network_gives():
    lad = core_codes()
    lad[[1, 126]] += np.array([1, -1]) * 0.5 * LSB
    lad[[2, 125]] += np.array([-1, 1]) * 0.5 * LSB
    with pytest.raises(Fail):
        model_fit.fit_ladder(lad, irefh_max())


def test_ladder_fit_fails_without_current():
    with pytest.raises(Fail):
        model_fit.fit_ladder(core_codes(), 0.0)


# --- the slew fit

@pytest.mark.parametrize("up,down", [(2e6, 4e6), (4e6, 2e6)])
def test_slew_fit_known_both_orders(up, down):
    gbw = 1.5e6
    t, v = step_record(up, down, gbw)
    got = model_fit.fit_slew(t, v, gbw)
    assert got[0] == pytest.approx(up, rel=0.02)
    assert got[1] == pytest.approx(down, rel=0.02)


def test_slew_fit_fails_when_the_buffer_does_not_settle():
    t, v = step_record(3e6, 3e6, 1.5e6)
    v = np.where(t > 3e-6, np.minimum(v, 0.9), v)  # never reaches code 127
    with pytest.raises(Fail):
        model_fit.fit_slew(t, v, 1.5e6)


def test_slew_fit_fails_on_a_short_record():
    t, v = step_record(3e6, 3e6, 1.5e6)
    with pytest.raises(Fail):
        model_fit.fit_slew(t[t < 8e-6], v[t < 8e-6], 1.5e6)


# --- the buffer's offset line

@pytest.mark.parametrize("vos,kcm", [(-0.4e-3, 1e-3), (0.4e-3, -1e-3)])
def test_offset_line_known_both_signs(vos, kcm):
    offsets = {code: vos + kcm * 0.6 * (2 * code + 1) / 256 for code in (0, 64, 127)}
    got = model_fit.offset_line(offsets)
    assert got[0] == pytest.approx(vos, rel=1e-9)
    assert got[1] == pytest.approx(kcm, rel=1e-9)


def test_offset_line_needs_two_codes():
    with pytest.raises(Fail):
        model_fit.offset_line({0: 1e-3})


# --- the fit script, whole

def test_fit_script_known_answer(tmp_path):
    # slew-limited steps (2 pi gbw x step well above sr), where the peak slope fixes sr
    folder, ugf = fit_folder(tmp_path, dw3=0.1 / 128, sr=(1.5e6, 2.5e6))
    got = good(run_script(FIT, folder))
    assert got["gbw_mhz"] == pytest.approx(ugf * 1e-6, rel=0.02)
    # the offsets -1.2, -1.83457, 2.5 mV at codes 0, 64, 127 (test_stability.OFFSETS), as a line
    level = 0.6 * (2 * np.array([0, 64, 127]) + 1) / 256
    kcm, vos = np.polyfit(level, [-1.2, -1.83457, 2.5], 1)
    assert got["vos_mv"] == pytest.approx(vos, rel=1e-4)
    assert got["kcm_mv_per_v"] == pytest.approx(kcm, rel=1e-4)
    assert got["sr_up_v_per_us"] == pytest.approx(1.5, rel=0.03)
    assert got["sr_down_v_per_us"] == pytest.approx(2.5, rel=0.03)
    assert got["sr_v_per_us"] == pytest.approx(2.0, rel=0.03)
    assert got["rh6_ohm"] == pytest.approx(RH[6], rel=0.05)
    assert got["ru_kohm"] == pytest.approx(10.0, rel=1e-3)
    params = dict(line.split() for line in (folder / "params.txt").read_text().splitlines())
    assert float(params["w3"]) - 1 / 16 == pytest.approx(0.1 / 128, rel=0.05)
    card = (folder / "model.sp").read_text()
    assert card.startswith(".model ogl_va olegrayladder ") and "Ndut VDDH VDDL VSS" in card


def test_fit_script_missing_core_fails(tmp_path):
    folder, _ = fit_folder(tmp_path)
    os.remove(folder / "core" / "codes.txt")
    assert fails(run_script(FIT, folder))


def test_fit_script_garbled_core_fails(tmp_path):
    folder, _ = fit_folder(tmp_path)
    shutil.copy(os.path.join(CASES, "codes_garbled.txt"), folder / "core" / "codes.txt")
    assert fails(run_script(FIT, folder))


def test_fit_script_missing_current_fails(tmp_path):
    folder, _ = fit_folder(tmp_path)
    (folder / "core" / "run.log").write_text(LOG)
    assert fails(run_script(FIT, folder))


@pytest.mark.parametrize("run", ["core", "loop", "slew"])
def test_fit_script_simulator_error_fails(tmp_path, run):
    # a block's run whose log names an error gives no parameters
    folder, _ = fit_folder(tmp_path)
    log = folder / run / "run.log"
    log.write_text(log.read_text() + "doAnalyses: TRAN:  Timestep too small\n")
    assert fails(run_script(FIT, folder))


def test_fit_script_missing_slew_log_fails(tmp_path):
    folder, _ = fit_folder(tmp_path, slew_log=None)
    assert fails(run_script(FIT, folder))


def test_fit_script_missing_loop_fails(tmp_path):
    folder, _ = fit_folder(tmp_path)
    os.remove(folder / "loop" / "stability_64.txt")
    assert fails(run_script(FIT, folder))


# --- the comparison

def compare_folder(tmp_path, model_volts, tau=(40e-9, 60e-9), top_log=LOG, model_log=LOG):
    write_codes(tmp_path / "top" / "codes.txt", ideal())
    write_codes(tmp_path / "mdc" / "codes.txt", model_volts)
    if top_log is not None:
        (tmp_path / "top" / "run.log").write_text(top_log)
    if model_log is not None:
        (tmp_path / "mdc" / "run.log").write_text(model_log)
    for name, t in (("settle", tau[0]), ("msettle", tau[1])):
        (tmp_path / name).mkdir()
        test_settle.make(tmp_path / name, tau={(63, 64): t}, slew=(2.0, 3.0) if name == "settle" else (1.0, 3.0))
    return tmp_path


@pytest.mark.parametrize("first,second", [(3, 10), (10, 3)])
def test_agreement_worst_code_both_orders(tmp_path, first, second):
    volts = ideal()
    volts[first] += 0.25 * LSB
    volts[second] -= 0.1 * LSB
    got = good(run_script(COMPARE, compare_folder(tmp_path, volts)))
    assert got["agreement_max_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert got["agreement_code"] == first


def test_agreement_below_counts(tmp_path):
    volts = ideal()
    volts[100] -= 0.4 * LSB
    got = good(run_script(COMPARE, compare_folder(tmp_path, volts)))
    assert got["agreement_max_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert got["agreement_code"] == 100


def test_settling_pair_known(tmp_path):
    got = good(run_script(COMPARE, compare_folder(tmp_path, ideal())))
    d = test_settle.DELAY
    assert got["step_63_64_ns"] == pytest.approx((d + 40e-9 * np.log(2)) * 1e9, abs=0.5)
    assert got["model_step_63_64_ns"] == pytest.approx((d + 60e-9 * np.log(2)) * 1e9, abs=0.5)
    # 0 -> 127 at 2 V/us (transistors) and 1 V/us (model): inside 0.5 LSB after 126.5 LSB
    assert got["jump_0_127_ns"] == pytest.approx((d + 126.5 * LSB / 2e6) * 1e9, abs=0.5)
    assert got["model_jump_0_127_ns"] == pytest.approx((d + 126.5 * LSB / 1e6) * 1e9, abs=0.5)


def test_compare_missing_model_codes_fails(tmp_path):
    folder = compare_folder(tmp_path, ideal())
    os.remove(folder / "mdc" / "codes.txt")
    assert fails(run_script(COMPARE, folder))


def test_compare_garbled_codes_fails(tmp_path):
    folder = compare_folder(tmp_path, ideal())
    shutil.copy(os.path.join(CASES, "codes_garbled.txt"), folder / "mdc" / "codes.txt")
    assert fails(run_script(COMPARE, folder))


@pytest.mark.parametrize("log", [LOG + "Error: unknown subckt: ogl_va\n", LOG + "Transient op finished successfully\n",
                                 LOG + "Unknown model type olegrayladder - ignored\n"])
def test_compare_failed_run_fails(tmp_path, log):
    assert fails(run_script(COMPARE, compare_folder(tmp_path, ideal(), model_log=log)))


def test_compare_missing_log_fails(tmp_path):
    assert fails(run_script(COMPARE, compare_folder(tmp_path, ideal(), top_log=None)))


def test_compare_missing_model_settling_fails(tmp_path):
    folder = compare_folder(tmp_path, ideal())
    os.remove(folder / "msettle" / "settling.txt")
    assert fails(run_script(COMPARE, folder))
