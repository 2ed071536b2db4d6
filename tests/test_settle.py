"""Tests of measure/settle.py on synthetic settling.txt records made here: known settling times
(exponential steps after a delay, slew-limited jumps), the worst picked in both orders, the 0.9 LSB
and 2 LSB rules, and missing or garbled input, which must fail with no figures."""
import os

import numpy as np
import pytest

from measuring import figures, good, fails, run_script

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "settle.py")


def run(folder):
    return run_script(SCRIPT, folder)


LSB = 0.6 / 128
VDDL = 1.2
DELAY = 20e-9
# the deck's order: code, time held
PLAN = [(63, 3e-6), (64, 1.5e-6), (63, 1.5e-6), (0, 4e-6), (1, 1.5e-6), (0, 1.5e-6),
        (127, 4e-6), (126, 1.5e-6), (127, 1.5e-6), (0, 4e-6)]


def ideal(code):
    return 0.5 + 0.6 * (2 * code + 1) / 256


def make(folder, tau=None, slew=(2.0, 2.0), offset=None, log="ngspice run\n", plan=PLAN, drop=None,
         rampup=False):
    """tau: {(from, to): time constant} (default 50 ns); slew: V/us up, down for the jumps;
    offset: {code: volts} added to a code's settled value.
    rampup: VDDL ramps from 0 over the first 300 ns, G6 floats at 0.6 VDDL for 200 ns of it and OUT
    is 0 V until 300 ns."""
    tau, offset = tau or {}, offset or {}
    starts = np.cumsum([0] + [d for _, d in plan])
    t = np.unique(np.concatenate([s + np.concatenate((np.arange(0, 600e-9, 0.5e-9), np.arange(600e-9, d, 5e-9)))
                                  for s, (_, d) in zip(starts, plan)] + [[starts[-1]]]))
    level = [ideal(c) + offset.get(c, 0.0) for c, _ in plan]
    out = np.full_like(t, level[0])
    for k in range(1, len(plan)):
        here = (t >= starts[k]) & (t <= starts[k + 1])
        dt = np.clip(t[here] - starts[k] - DELAY, 0, None)
        v0, v1 = level[k - 1], level[k]
        key = (plan[k - 1][0], plan[k][0])
        if key in [(0, 127), (127, 0), (63, 0)]:
            rate = (slew[0] if v1 > v0 else slew[1]) * 1e6
            out[here] = v0 + np.sign(v1 - v0) * np.minimum(rate * dt, abs(v1 - v0))
        else:
            out[here] = v1 + (v0 - v1) * np.exp(-dt / tau.get(key, 50e-9))
    data = {"time": t, "v(out)": out}
    gray = [c ^ (c >> 1) for c, _ in plan]
    for bit in range(7):
        xp, fp = [0.0], [VDDL * ((gray[0] >> bit) & 1)]
        for k in range(1, len(plan)):
            before, after = VDDL * ((gray[k - 1] >> bit) & 1), VDDL * ((gray[k] >> bit) & 1)
            if before != after:
                xp += [starts[k] - 0.5e-9, starts[k] + 0.5e-9]
                fp += [before, after]
        xp.append(starts[-1] + 1)
        fp.append(fp[-1])
        data[f"v(g{bit})"] = np.interp(t, xp, fp)
    data["vddl"] = np.full_like(t, VDDL)
    if rampup:
        data["vddl"] = VDDL * np.clip(t / 300e-9, 0, 1)
        data["v(g6)"] = np.where(t < 200e-9, 0.6 * data["vddl"], data["v(g6)"])
        data["v(out)"] = np.where(t < 300e-9, 0.0, data["v(out)"])
    names = [n for n in data if n != drop]
    np.savetxt(folder / "settling.txt", np.column_stack([data[n] for n in names]), header=" ".join(names),
               comments="", fmt="%.12e")
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def test_known_times(tmp_path):
    got = good(run(make(tmp_path)))
    # 1 LSB step, tau 50 ns: 0.5 LSB after DELAY + tau ln 2
    assert got["step_settle_ns"] == pytest.approx((DELAY + 50e-9 * np.log(2)) * 1e9, abs=0.5)
    # 127 codes at 2 V/us: inside 0.5 LSB after DELAY + (127 - 0.5) LSB / slew
    assert got["jump_settle_ns"] == pytest.approx((DELAY + 126.5 * LSB / 2e6) * 1e9, abs=0.5)
    assert got["slew_up_v_per_us"] == pytest.approx(2.0, rel=0.01)
    assert got["slew_down_v_per_us"] == pytest.approx(2.0, rel=0.01)
    assert got["steps_timed"] == 6


@pytest.mark.parametrize("first,second", [(100e-9, 40e-9), (40e-9, 100e-9)])
def test_worst_step_both_orders(tmp_path, first, second):
    got = good(run(make(tmp_path, tau={(63, 64): first, (127, 126): second})))
    assert got["step_settle_ns"] == pytest.approx((DELAY + 100e-9 * np.log(2)) * 1e9, abs=0.5)
    # 64 -> 63 keeps the default 50 ns
    assert got["step_settle_63_64_ns"] == pytest.approx((DELAY + max(first, 50e-9) * np.log(2)) * 1e9, abs=0.5)


@pytest.mark.parametrize("up,down", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_jump_and_slew_signs(tmp_path, up, down):
    got = good(run(make(tmp_path, slew=(up, down))))
    assert got["slew_up_v_per_us"] == pytest.approx(up, rel=0.01)
    assert got["slew_down_v_per_us"] == pytest.approx(down, rel=0.01)
    assert got["jump_settle_ns"] == pytest.approx((DELAY + 126.5 * LSB / 1e6) * 1e9, abs=1)


def test_supply_ramp_is_left_out(tmp_path):
    # while VDDL ramps up, G6 floats above half of it: a step 64 -> 63 from 0 V would be read there
    got = good(run(make(tmp_path, rampup=True, tau={(64, 63): 80e-9})))
    assert got["step_settle_ns"] == pytest.approx((DELAY + 80e-9 * np.log(2)) * 1e9, abs=0.5)
    assert got["steps_timed"] == 6


def test_settled_far_from_ideal_fails(tmp_path):
    assert fails(run(make(tmp_path, offset={127: 2.5 * LSB})))


def test_small_step_is_left_out(tmp_path):
    # code 1 sits 0.85 LSB low: the steps 0 <-> 1 move 0.15 LSB and are not timed
    got = good(run(make(tmp_path, offset={1: -0.85 * LSB}, tau={(63, 64): 60e-9})))
    assert got["steps_timed"] == 4
    assert got["step_settle_ns"] == pytest.approx((DELAY + 60e-9 * np.log(2)) * 1e9, abs=0.5)


def test_missing_transition_fails(tmp_path):
    assert fails(run(make(tmp_path, plan=PLAN[:8])))


def test_missing_inputs_fail(tmp_path):
    (tmp_path / "run.log").write_text("ngspice run\n")
    assert fails(run(tmp_path))
    assert fails(run(make(tmp_path, drop="v(g6)")))
    assert fails(run(make(tmp_path, log="Transient op finished\n")))
    make(tmp_path)
    (tmp_path / "run.log").unlink()
    assert fails(run(tmp_path))


def test_garbled_fails(tmp_path):
    make(tmp_path)
    lines = (tmp_path / "settling.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "settling.txt").write_text("\n".join(lines) + "\n")
    assert fails(run(tmp_path))
    make(tmp_path)
    lines = (tmp_path / "settling.txt").read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:-1])
    (tmp_path / "settling.txt").write_text("\n".join(lines) + "\n")
    assert fails(run(tmp_path))
