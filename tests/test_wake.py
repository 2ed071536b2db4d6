"""Tests of measure/wake.py on synthetic wake.txt records made here, in the deck's format: a wake at
code 0 after reset (OUT from the clamp at VREFL, with a planted bump) and a wake at code 127 after
a direct load (a delay for the bias, then a slew), with known times; the worst picked in both orders;
the live-bias, 10 LSB and 2 LSB rules; ready's margin and its sign; missing or garbled input fails."""
import os

import numpy as np
import pytest

from measuring import figures, good, fails, run_script

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "wake.py")


def run(folder):
    return run_script(SCRIPT, folder)


LSB = 0.6 / 128
TOL = 0.5 * LSB
VDDL = 1.2
VREFL = 0.5
# the deck's sequence
T_WAKE0 = 4.02e-6    # pd_req falls: wake at code 0
T_LOAD = 9.25e-6     # direct load: code 0 -> 127
T_PD = 14.0e-6       # pd_req rises
T_WAKE127 = 20.27e-6  # pd_req falls: wake at code 127
T_END = 25.5e-6


def ideal(code):
    return 0.5 + 0.6 * (2 * code + 1) / 256


def make(folder, bump=(5e-3, 1.2e-6, 100e-9), delay=1.0e-6, slew=2.0, ready=(3.6e-6, 3.4e-6),
         live=True, clamp=True, offset127=0.0, end=T_END, log="ngspice run\n", drop=None, over=None):
    """bump: (amplitude V, time after T_WAKE0, sigma) added to OUT in the wake at code 0.
    delay, slew: the wake at 127 stays at VREFL for delay after T_WAKE127, then rises at slew V/us.
    ready: ready's rise after each pd_req fall (None: never). live: VDDH draws 60 uA once awake.
    clamp: OUT at VREFL in power-down (else it stays at its code's level)."""
    t = np.unique(np.concatenate([np.arange(0, end, 2e-9), [end]]))
    code = np.where(t >= T_LOAD, 127, 0)
    out = np.full_like(t, ideal(0))
    # wake at 0: from VREFL to ideal(0), tau 50 ns, plus a bump
    pd0 = t < T_WAKE0
    out[pd0] = VREFL
    w0 = (t >= T_WAKE0) & (t < T_LOAD)
    out[w0] = ideal(0) + (VREFL - ideal(0)) * np.exp(-(t[w0] - T_WAKE0) / 50e-9)
    amp, at, sigma = bump
    out[w0] += amp * np.exp(-0.5 * ((t[w0] - T_WAKE0 - at) / sigma) ** 2)
    # the direct load: to ideal(127) with tau 200 ns
    w1 = (t >= T_LOAD) & (t < T_PD)
    out[w1] = ideal(127) + (ideal(0) - ideal(127)) * np.exp(-(t[w1] - T_LOAD) / 200e-9)
    # power-down: clamped to VREFL
    pd1 = (t >= T_PD) & (t < T_WAKE127)
    out[pd1] = VREFL if clamp else ideal(127)
    final = ideal(127) + offset127
    w2 = t >= T_WAKE127
    start = VREFL if clamp else ideal(127)
    rise = np.clip(t[w2] - T_WAKE127 - delay, 0, None) * slew * 1e6
    out[w2] = np.minimum(start + rise, final) if final >= start else final
    if over is not None:
        # a bump above the final value (amplitude V, time after T_WAKE127, sigma)
        o_amp, o_at, o_sigma = over
        out[w2] += o_amp * np.exp(-0.5 * ((t[w2] - T_WAKE127 - o_at) / o_sigma) ** 2)
    pdreq = np.where(pd0 | pd1, VDDL, 0.0)
    awake = ((t >= T_WAKE0 + 0.5e-6) & (t < T_PD)) | (t >= T_WAKE127 + 0.5e-6)
    ivddh = np.where(awake & live, -60e-6, -1e-9)
    rdy = np.zeros_like(t)
    for tf, after in ((T_WAKE0, ready[0]), (T_WAKE127, ready[1])):
        if after is not None:
            rdy[(t >= tf + after) & ((t < T_LOAD) if tf == T_WAKE0 else (t <= end))] = VDDL
    data = {"time": t, "v(out)": out, "v(pdreq)": pdreq}
    gray = code ^ (code >> 1)
    for bit in range(7):
        data[f"v(g{bit})"] = VDDL * ((gray >> bit) & 1)
    data["v(vddl)"] = np.full_like(t, VDDL)
    data["i(vddh)"] = ivddh
    data["v(ready)"] = rdy
    names = [n for n in data if n != drop]
    np.savetxt(folder / "wake.txt", np.column_stack([data[n] for n in names]), header=" ".join(names),
               comments="", fmt="%.12e")
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def bump_time(amp, at, sigma):
    """When the bump last leaves +-TOL, after pd_req's fall."""
    return at + sigma * np.sqrt(2 * np.log(amp / TOL))


def slew_time(delay, slew):
    return delay + (ideal(127) - TOL - VREFL) / (slew * 1e6)


def test_known_answers(tmp_path):
    got = good(run(make(tmp_path)))
    w0 = bump_time(5e-3, 1.2e-6, 100e-9)
    w127 = slew_time(1.0e-6, 2.0)
    assert got["wake_0_ns"] == pytest.approx(w0 * 1e9, abs=3)
    assert got["wake_127_ns"] == pytest.approx(w127 * 1e9, abs=3)
    assert got["wake_ns"] == pytest.approx(max(w0, w127) * 1e9, abs=3)
    assert got["wake_0_peak_mv"] == pytest.approx(5.0, abs=0.05)
    assert got["wake_overshoot_mv"] == pytest.approx(5.0, abs=0.05)
    assert got["ready_low_after_wake_ns"] == pytest.approx(3400, abs=3)
    assert got["ready_margin_ns"] == pytest.approx(min(3.6e-6 - w0, 3.4e-6 - w127) * 1e9, abs=3)


@pytest.mark.parametrize("at0,delay", [(2.2e-6, 0.3e-6), (0.5e-6, 1.5e-6)])
def test_worst_wake_both_orders(tmp_path, at0, delay):
    got = good(run(make(tmp_path, bump=(5e-3, at0, 100e-9), delay=delay)))
    w0, w127 = bump_time(5e-3, at0, 100e-9), slew_time(delay, 2.0)
    assert (w0 > w127) == (at0 > 1e-6)
    assert got["wake_ns"] == pytest.approx(max(w0, w127) * 1e9, abs=3)


@pytest.mark.parametrize("r0,r127", [(3.0e-6, 3.8e-6), (3.8e-6, 3.0e-6)])
def test_ready_least_both_orders(tmp_path, r0, r127):
    got = good(run(make(tmp_path, ready=(r0, r127))))
    assert got["ready_low_after_wake_ns"] == pytest.approx(3000, abs=3)


def test_ready_before_settled_is_negative(tmp_path):
    # the wake at 127 settles 1.30 us after pd_req; ready rises at 1.0 us
    got = good(run(make(tmp_path, ready=(3.6e-6, 1.0e-6))))
    assert got["ready_margin_ns"] == pytest.approx((1.0e-6 - slew_time(1.0e-6, 2.0)) * 1e9, abs=3)
    assert got["ready_margin_ns"] < 0


def test_bias_not_live_fails(tmp_path):
    assert fails(run(make(tmp_path, live=False)))


def test_wake_at_127_inside_band_fails(tmp_path):
    # OUT not clamped in power-down: the wake at 127 would start settled
    assert fails(run(make(tmp_path, clamp=False)))


def test_settled_far_from_ideal_fails(tmp_path):
    assert fails(run(make(tmp_path, offset127=2.5 * LSB)))


def test_missing_wake_fails(tmp_path):
    # cut before pd_req's second fall: no wake at 127
    assert fails(run(make(tmp_path, end=19e-6)))


def test_logic_supply_never_up_fails(tmp_path):
    folder = make(tmp_path)
    lines = (folder / "wake.txt").read_text().splitlines()
    column = lines[0].split().index("v(vddl)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0.0"
    (folder / "wake.txt").write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    assert fails(run(folder))


def test_ready_never_rises_fails(tmp_path):
    assert fails(run(make(tmp_path, ready=(3.6e-6, None))))


def test_missing_inputs_fail(tmp_path):
    (tmp_path / "run.log").write_text("ngspice run\n")
    assert fails(run(tmp_path))
    assert fails(run(make(tmp_path, drop="v(ready)")))
    assert fails(run(make(tmp_path, log="Transient op finished\n")))
    make(tmp_path, log=None)
    (tmp_path / "run.log").unlink()
    assert fails(run(tmp_path))


def test_garbled_fails(tmp_path):
    make(tmp_path)
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    assert fails(run(tmp_path))


@pytest.mark.parametrize("b0,o127", [(20e-3, 8e-3), (4e-3, 30e-3)])
def test_overshoot_worst_both_orders(tmp_path, b0, o127):
    # a rise above the settled value in each wake; the larger is the figure
    got = good(run(make(tmp_path, bump=(b0, 1.2e-6, 100e-9), over=(o127, 2.0e-6, 50e-9))))
    assert got["wake_overshoot_mv"] == pytest.approx(max(b0, o127) * 1e3, abs=0.05)


def test_dip_is_no_overshoot(tmp_path):
    # a dip below the settled value at code 0 is its peak, not an overshoot
    got = good(run(make(tmp_path, bump=(-6e-3, 1.2e-6, 100e-9))))
    assert got["wake_0_peak_mv"] == pytest.approx(6.0, abs=0.05)
    assert got["wake_overshoot_mv"] < 0.05
