"""Tests of measure/stepper.py on synthetic stepper.txt records made here by a clock-by-clock copy of
the stepper's rules (doc/stepper.md): a reset, walks, a direct load, pd_req pulses shorter and longer
than a clock, a direct load met during the hold. The clean record's checks are counted from its own
events; planted violations of each check must be counted, one each where one check fails; a
missing or garbled input fails."""
import os

import numpy as np
import pytest

from measuring import fails, good, run_script

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "stepper.py")
CASES = os.path.join(ROOT, "tests", "cases", "stepper")

VDDL = 1.2
VREFL = 0.5
LSB = 0.6 / 128
TCLK = 500e-9
DT = 2e-9
DELAY = 4e-9    # each output's delay after its cause
TAU = 40e-9     # OUT's settling
WAKE = 300e-9   # OUT held at VREFL after pd falls
END = 34e-6
STOP_LINE = f"stop_time = {END:.9g}\n"

# the AVS controller: (time, target, direct clocks); pd_req pulses (start, stop)
TARGETS = [(0.0, 5, 0), (8.0e-6, 9, 0), (11.0e-6, 40, 1), (18.0e-6, 37, 0), (24.0e-6, 38, 0),
           (28.0e-6, 100, 1)]
PULSES = [(0.0, 1.1e-6), (14.1e-6, 14.3e-6), (18.6e-6, 19.2e-6), (27.9e-6, 28.05e-6)]


def ideal(code):
    return VREFL + 0.6 * (2 * np.asarray(code, dtype=float) + 1) / 256


def stepper(plant=None, at=None):
    """The stepper's rules at each rising clock edge (250 ns + k TCLK). Returns the edge times, the code
    after each edge, ready's flop after each edge, and a count of the plant's edges.
    plant: 'away' walks one step away from target at edge index at; 'hold_move' steps during the
    hold at edge index at; 'direct_off' loads target + 1; 'short' stops one code short of the target
    held from TARGETS[at]; 'early' lets ready's flop rise on the edge that reaches the target."""
    edges = np.arange(TCLK / 2, END, TCLK)
    code, pd_q, hold, pend, wait, rdy = 0, [1, 1], 4, False, 4, False
    codes, flops, planted = [], [], 0
    prev = 0.0
    for k, te in enumerate(edges):
        pd_now = any(a <= te < b for a, b in PULSES)
        pd_between = any(a < te and b > prev for a, b in PULSES)
        if pd_between:
            pd_q = [1, 1]
        want = [v for (t0, v, _) in TARGETS if t0 <= te][-1]
        direct = any(t0 <= te < t0 + n * TCLK for (t0, _, n) in TARGETS if n)
        frozen = pd_q[1] == 1 or hold != 0
        do_direct = (direct or pend) and not frozen
        new = code
        if not frozen:
            if do_direct:
                new = want + (1 if plant == "direct_off" else 0)
            elif code != want:
                step = 1 if want > code else -1
                if plant == "away" and k == at:
                    step = -step
                    planted += 1
                new = code + step
                if plant == "short" and new == [v for (_, v, _) in TARGETS][at] and TARGETS[at][0] <= te:
                    new = code
                    planted += 1
        elif plant == "hold_move" and k == at:
            new = code + (1 if want > code else -1)
            planted += 1
        moved = new != code
        walked = moved and not do_direct
        load = 3 if (do_direct and moved) else (0 if walked else 0)
        ready_d = not frozen and not pend and wait == 0 and code == want
        if plant == "early":
            ready_d = not frozen and not pend and new == want
        # the edge
        pd_s = pd_q[1]
        pd_q = [1, 1] if pd_now else [0, pd_q[0]]
        hold = 4 if pd_s else max(hold - 1, 0)
        if direct and frozen:
            pend = True
        elif do_direct:
            pend = False
        wait = 4 if pd_s else max(load, max(wait - 1, 0))
        rdy = False if pd_now else ready_d
        code = new
        codes.append(code)
        flops.append(rdy)
        prev = te
    return edges, np.array(codes), np.array(flops), planted


def make(folder, plant=None, at=None, edge="rise", fall_late=None, bump=None, force=None, drop=None, log_extra="",
         reset_log="reset_samples = 1200\nreset_unknowns = 0\nreset test done\n", end=END, garble=False):
    """Writes stepper.txt, run.log and reset.log. Returns the expected counts of a clean record:
    {edges, rises, falls, targets} and the plant's edge count.
    edge: 'fall' moves the Gray pins on the clock's falling edges. fall_late: ('target' or 'pd', seconds)
    ready falls that much late after target moves or pd rises. bump: (time, volts) added to OUT for
    30 ns."""
    edges, codes, flops, planted = stepper(plant, at)
    t = np.arange(0, end + DT / 2, DT)
    shift = TCLK / 2 if edge == "fall" else 0.0
    idx = np.searchsorted(edges + shift + DELAY, t, side="right") - 1
    code = np.where(idx >= 0, codes[np.clip(idx, 0, None)], 0)
    idx = np.searchsorted(edges + DELAY, t, side="right") - 1
    flop = np.where(idx >= 0, flops[np.clip(idx, 0, None)], False)
    gray = code ^ (code >> 1)
    target = np.zeros_like(t, dtype=np.int64)
    direct = np.zeros_like(t)
    for t0, v, n in TARGETS:
        target[t >= t0] = v
        if n:
            direct[(t >= t0) & (t < t0 + n * TCLK)] = VDDL
    pd = np.zeros_like(t, dtype=bool)
    pd_del = np.zeros_like(t, dtype=bool)
    for a, b in PULSES:
        pd |= (t >= a) & (t < b)
        pd_del |= (t >= a + DELAY) & (t < b + DELAY)
    late_pd = fall_late[1] if fall_late and fall_late[0] == "pd" else DELAY
    late_target = fall_late[1] if fall_late and fall_late[0] == "target" else DELAY
    # ready's flop is cleared by pd until the first edge after pd falls; ready is gated by the
    # target at the pins, each after its delay
    cleared = np.zeros_like(t, dtype=bool)
    for a, b in PULSES:
        cleared |= (t >= a + late_pd) & (t < edges[edges >= b][0] + DELAY)
    seen = target[np.clip(np.searchsorted(t, t - late_target, side="right") - 1, 0, None)]
    ready = flop & ~cleared & (code == seen)
    if force:
        ready |= (t >= force[0]) & (t < force[1])
    # OUT: VREFL in power-down and WAKE after, else toward the code's ideal with TAU
    out = np.empty_like(t)
    level, held_until = VREFL, 0.0
    for i, ti in enumerate(t):
        if pd_del[i]:
            level, held_until = VREFL, ti + WAKE
        elif ti >= held_until:
            level += (ideal(code[i]) - level) * (1 - np.exp(-DT / TAU))
        out[i] = level
    if bump:
        when, volts = bump
        out[(t >= when) & (t < when + 30e-9)] += volts
    clk = np.where(((t - TCLK / 2) % TCLK) < TCLK / 2, VDDL, 0.0)
    cols = {"time": t, "v(out)": out}
    for bit in range(7):
        cols[f"v(g{bit})"] = VDDL * ((gray >> bit) & 1)
    cols["v(pd)"] = VDDL * pd_del
    cols["v(ready)"] = VDDL * ready
    cols["v(pdreq)"] = VDDL * pd
    cols["v(direct)"] = direct
    for bit in range(7):
        cols[f"v(t{bit})"] = VDDL * ((target >> bit) & 1)
    cols["v(clk)"] = clk
    cols["v(vddl)"] = np.full_like(t, VDDL)
    names = [n for n in cols if n != drop]
    rows = np.column_stack([cols[n] for n in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n"
    if garble:
        text = text.replace("\n1.0000", "\nx.0000", 1)
    (folder / "stepper.txt").write_text(text)
    (folder / "run.log").write_text("ngspice run\n" + STOP_LINE + log_extra)
    if reset_log is not None:
        (folder / "reset.log").write_text(reset_log)
    counted = edges[(edges - 50e-9 > 0) & (edges + 200e-9 < t[-1])]
    f = ready.astype(int)
    rise_times = t[1:][np.diff(f) > 0]
    falls = 0
    moves = [t0 for (t0, _, _) in TARGETS[1:]]
    for t0 in moves:
        i = np.searchsorted(t, t0) - 1
        new = [v for (s, v, _) in TARGETS if s <= t0][-1]
        falls += bool(ready[i]) and new != code[i]
    for a, _ in PULSES:
        i = np.searchsorted(t, a + DELAY) - 1
        falls += a > 0 and bool(ready[i])
    return {"edges": len(counted), "rises": len(rise_times), "falls": falls, "targets": len(TARGETS)}, planted


def run(folder):
    return run_script(SCRIPT, folder)


def total(expect):
    return expect["edges"] + 2 * expect["rises"] + expect["falls"] + expect["targets"]


def test_clean_record_known_count(tmp_path):
    expect, _ = make(tmp_path)
    got = good(run(tmp_path))
    assert got["failures"] == 0
    # the scenario's events: seven rises of ready; it falls at four new targets and two pd pulses
    assert expect["rises"] == 7 and expect["falls"] == 6
    assert got["checks"] == total(expect)
    assert got["reset_unknowns"] == 0
    assert got["reset_samples"] == 1200


def test_walk_away_from_target_counts_one(tmp_path):
    # edge 48 (24.25 us) walks 37 -> 36, away from 38: a swapped sign; 38 is still reached in time
    expect, planted = make(tmp_path, plant="away", at=48)
    assert planted == 1
    got = good(run(tmp_path))
    assert got["failures"] == 1
    assert got["checks"] == total(expect)


def test_move_during_hold_counts_one(tmp_path):
    # edge 38 (19.25 us) lies in the hold of the pulse 18.6..19.2 us
    expect, planted = make(tmp_path, plant="hold_move", at=38)
    assert planted == 1
    got = good(run(tmp_path))
    assert got["failures"] == 1


def test_direct_load_off_target_counts_one(tmp_path):
    make(tmp_path, plant="direct_off")
    got = good(run(tmp_path))
    # the load at 11.25 us and the pending one after the hold at 28 us: both land one code high
    assert got["failures"] == 2


def test_ready_before_out_settled_counts(tmp_path):
    expect, _ = make(tmp_path, plant="early")
    got = good(run(tmp_path))
    # ready's flop rises on the edge that reaches the target: OUT is still a step away at each
    # walked or loaded arrival (5, 9, 40, 37, 38); the wake's rise and the load pending through a hold
    # (100) wait for their flop as before
    assert got["failures"] == 5


def test_pins_on_falling_clock_edges_fail(tmp_path):
    make(tmp_path, edge="fall")
    got = good(run(tmp_path))
    # every move is half a clock off its rising edge: 0->5, 5->9, 9->40, 40->37, 37->38, 38->100
    # are 5 + 4 + 1 + 3 + 1 + 1 moves
    assert got["failures"] == 15


def test_ready_late_after_new_target(tmp_path):
    make(tmp_path, fall_late=("target", 100e-9))
    got = good(run(tmp_path))
    # ready high at 8.0, 18.0, 24.0 and 28.0 us when the target moves: each fails the fall check and
    # its high time's target check
    assert got["failures"] == 8


def test_ready_in_time_after_new_target(tmp_path):
    make(tmp_path, fall_late=("target", 10e-9))
    got = good(run(tmp_path))
    assert got["failures"] == 0


def test_ready_late_after_pd(tmp_path):
    make(tmp_path, fall_late=("pd", 100e-9))
    got = good(run(tmp_path))
    # ready high when pd_req rises at 14.1 and 27.9 us: each fails the fall check, and OUT, clamped at
    # once, fails its high time's OUT check
    assert got["failures"] == 4


def test_ready_high_in_power_down(tmp_path):
    # ready high 18.8..18.9 us, in the pulse 18.6..19.2 us at code 39 on the way to 37: its rise check
    # (pd high, code away from target) and its OUT check (OUT clamped at VREFL)
    make(tmp_path, force=(18.8e-6, 18.9e-6))
    got = good(run(tmp_path))
    assert got["failures"] == 2


def test_target_never_reached(tmp_path):
    # the walk to 37 (TARGETS[3]) stops at 38
    expect, planted = make(tmp_path, plant="short", at=3)
    got = good(run(tmp_path))
    # each stuck edge, the target itself
    assert got["failures"] == planted + 1


@pytest.mark.parametrize("when", [6.9e-6, 7.6e-6])
def test_out_off_while_ready_either_place(tmp_path, when):
    # ready high 6.75..8.0 us at code 5: a 0.6 LSB bump early or late in the high time
    make(tmp_path, bump=(when, 0.6 * LSB))
    got = good(run(tmp_path))
    assert got["failures"] == 1


def test_out_bump_within_band_passes(tmp_path):
    make(tmp_path, bump=(7.2e-6, 0.4 * LSB))
    assert good(run(tmp_path))["failures"] == 0


def test_reset_unknowns_reported(tmp_path):
    make(tmp_path, reset_log="UNKNOWN at 105 ns: pd = x\nreset_samples = 900\nreset_unknowns = 3\nreset test done\n")
    got = good(run(tmp_path))
    assert got["reset_unknowns"] == 3


@pytest.mark.parametrize("log", [None, "reset_samples = 900\nreset_unknowns = 0\n",
                                 "reset_samples = 900\nreset_unknowns = x\nreset test done\n",
                                 "reset_samples = 0\nreset_unknowns = 0\nreset test done\n",
                                 "reset_samples = 900\nreset_unknowns = 0\nreset_unknowns = 0\nreset test done\n"])
def test_reset_log_missing_or_garbled_fails(tmp_path, log):
    make(tmp_path, reset_log=log)
    assert fails(run(tmp_path))


def test_missing_record_fails(tmp_path):
    make(tmp_path)
    os.remove(tmp_path / "stepper.txt")
    assert fails(run(tmp_path))


@pytest.mark.parametrize("column", ["v(ready)", "v(g3)", "v(clk)", "v(t0)"])
def test_missing_column_fails(tmp_path, column):
    make(tmp_path, drop=column)
    assert fails(run(tmp_path))


def test_garbled_value_fails(tmp_path):
    make(tmp_path, garble=True)
    assert fails(run(tmp_path))


def test_short_record_fails(tmp_path):
    make(tmp_path, end=20e-6)
    assert fails(run(tmp_path))


@pytest.mark.parametrize("extra", ["$root/build/rtl/ogl_stepper.vvp: Unable to open input file.\n",
                                   "Instance: astep   Message: Warning: mismatched XSPICE/co-simulator input counts: 11/0.\n",
                                   "Error: timestep too small\n", "Transient op finished\n", "stop_time = 1e-6\n"])
def test_bad_log_fails(tmp_path, extra):
    make(tmp_path, log_extra=extra)
    assert fails(run(tmp_path))


def test_missing_log_fails(tmp_path):
    make(tmp_path)
    os.remove(tmp_path / "run.log")
    assert fails(run(tmp_path))


def test_case_record(tmp_path):
    """tests/cases/stepper/walk_2bit.txt: a typed record where the walk 1 -> 3 moves two Gray bits."""
    src = os.path.join(CASES, "walk_2bit.txt")
    (tmp_path / "stepper.txt").write_text(open(src).read())
    (tmp_path / "run.log").write_text("ngspice run\nstop_time = 3.4e-06\n")
    (tmp_path / "reset.log").write_text("reset_samples = 10\nreset_unknowns = 0\nreset test done\n")
    got = good(run(tmp_path))
    assert got["failures"] == 1
    assert got["checks"] == 9
