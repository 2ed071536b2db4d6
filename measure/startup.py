"""Bias start-up from the startup bench (benches/startup.sp), transistors (schematic).

The deck runs four copies of the bias loaded by the buffer and writes startup.txt: time; the
supplies of case 1 (1 us ramp) and case 2 (100 us ramp); PD of case 3 (released from power-down
with the buffer's input at code 0's level); the voltage on each copy's rhigh resistor, v(xb1.nr),
v(xb2.nr), v(xb3.nr), v(xbr.nr), which is the reference-branch current times the same resistor;
OUT and INP of case 3; and the supply currents of the reference copy's bias (i(vddr)) and buffer
(i(vddrb)). The reference copy R starts from an operating point forced live by .nodeset.

Figures:
  start_ns       the worst of the three cases below (the row's figure)
  start_fast_ns  case 1: from VDDH reaching its final value to the reference current entering, and
  start_slow_ns  case 2:  staying within, 2 % of that case's final current (its mean over the
  start_pd_ns    case 3:  last microsecond); case 3 is timed from PD's falling edge (half of its
                 high level); 0 when the current is already within the band at that time
  wake0_peak_mv  case 3: OUT's largest departure from its settled value after PD's release
  wake0_settle_ns case 3: from PD's falling edge to OUT within 0.5 LSB of its settled value
  live_ratio_min the least of the three cases' final currents against the reference's
  bias_ua        the reference copy's bias current from VDDH (start-up and PD shifter included)
  buffer_ua      the reference copy's buffer current from VDDH

A case whose final current is below 90 % of the reference's did not start: then live_ratio_min
alone is printed, and no time (review R6).
Fails with no figure when: the log shows a transient operating point; the table is
missing, short or garbled; the reference copy is not live (its rhigh voltage below REF_MIN_V, or
not within 10 % of its final from the first sample); a case has no supply reaching its final value or no PD falling edge; a current or
case 3's OUT is still outside its band at the end; case 3's OUT settles more than 2 LSB from its
input; a supply current is not positive.
"""
import os

import numpy as np

from oglmeas import LSB, Fail, check_log, crossings, main, read_table, settle_time, window_mean

BAND = 0.02          # "within 98 % of its final": +-2 % of the final current
LIVE_RATIO = 0.90    # each case's final current against the forced-live reference's
REF_MIN_V = 0.02     # the reference's rhigh voltage: ~0.26 V at typical, nV when the loop is dead
FINAL_WINDOW = 1e-6  # the final values are means over the run's last microsecond
SUPPLY_FINAL = 0.999  # a ramp has reached its final value at 99.9 % of it

COLUMNS = ["time", "vdd1", "vdd2", "pd3", "xb1.nr", "xb2.nr", "xb3.nr", "xbr.nr", "out3", "inp3",
           ("i(vddr)", "vddr#branch"), ("i(vddrb)", "vddrb#branch")]


def final_value(t, v):
    return window_mean(t, v, t[-1] - FINAL_WINDOW, t[-1])


def supply_final_time(t, v, name):
    """First time the ramp reaches SUPPLY_FINAL of its final value."""
    final = final_value(t, v)
    if final <= 0:
        raise Fail(f"{name} ends at {final:g} V")
    up = np.nonzero(v >= SUPPLY_FINAL * final)[0]
    if len(up) == 0 or up[0] == 0:
        raise Fail(f"{name} does not ramp up to its final value")
    return float(np.interp(SUPPLY_FINAL * final, [v[up[0] - 1], v[up[0]]], [t[up[0] - 1], t[up[0]]]))


def pd_release_time(t, pd):
    high = float(np.max(pd))
    if high <= 0 or pd[0] < 0.5 * high:
        raise Fail("case 3 does not start powered down (PD low at the start)")
    falls = crossings(t, pd, 0.5 * high, -1)
    if len(falls) != 1:
        raise Fail(f"case 3's PD falls {len(falls)} times, not once")
    if pd[-1] > 0.5 * high:
        raise Fail("case 3's PD is high at the end")
    return float(falls[0])


def measure_table(table):
    t = table["time"]
    ref = table["xbr.nr"]
    ref_final = final_value(t, ref)
    if ref_final < REF_MIN_V:
        raise Fail(f"the forced-live reference's rhigh voltage is {ref_final:g} V: it is not live")
    if abs(ref[0] - ref_final) > 0.1 * ref_final:
        raise Fail(f"the reference starts at {ref[0]:g} V against its final {ref_final:g} V: "
                   "its operating point was not the live one")

    starts = {
        "start_fast_ns": (supply_final_time(t, table["vdd1"], "case 1's supply"), "xb1.nr"),
        "start_slow_ns": (supply_final_time(t, table["vdd2"], "case 2's supply"), "xb2.nr"),
        "start_pd_ns": (pd_release_time(t, table["pd3"]), "xb3.nr"),
    }
    finals = {name: final_value(t, table[column]) for name, (t0, column) in starts.items()}
    live = min(finals.values()) / ref_final
    if live < LIVE_RATIO:
        # a bias that did not start: its live ratio alone, and no time (review R6)
        return [("live_ratio_min", live)]
    times = {}
    for name, (t0, column) in starts.items():
        final = finals[name]
        times[name] = 1e9 * settle_time(t, table[column], t0, t[-1], final, BAND * final)

    t_pd = starts["start_pd_ns"][0]
    out = table["out3"]
    out_final = final_value(t, out)
    target = final_value(t, table["inp3"])
    if abs(out_final - target) > 2 * LSB:
        raise Fail(f"case 3's OUT settles at {out_final:.5f} V, more than 2 LSB from its input "
                   f"{target:.5f} V")
    after = t >= t_pd
    peak = float(np.max(np.abs(out[after] - out_final)))
    wake0 = 1e9 * settle_time(t, out, t_pd, t[-1], out_final, 0.5 * LSB)

    bias_ua = -1e6 * final_value(t, table["i(vddr)"])
    buffer_ua = -1e6 * final_value(t, table["i(vddrb)"])
    if bias_ua <= 0 or buffer_ua <= 0:
        raise Fail(f"supply currents {bias_ua:g} uA (bias) and {buffer_ua:g} uA (buffer): not drawn")

    return [("start_ns", max(times.values()))] + list(times.items()) + [("live_ratio_min", live),
        ("wake0_peak_mv", 1e3 * peak), ("wake0_settle_ns", wake0),
        ("bias_ua", bias_ua), ("buffer_ua", buffer_ua)]


def measure(folder):
    check_log(folder)
    return measure_table(read_table(os.path.join(folder, "startup.txt"), COLUMNS, min_rows=10))


if __name__ == "__main__":
    main(measure)
