"""OUT with VDDH up and VDDL absent, then VDDL ramping late, from benches/vddl_late.sp (bias and
buffer as transistors, schematic; design review L2).

The deck writes vddl_late.txt: time, VDDH, VDDL, OUT, VREFL, PDH and VDDH's source current.
The hold window starts HOLD_AFTER after VDDH has reached SUPPLY_FINAL of its final value (OUT starts
at 1.0 V and the power-down clamp pulls it to VREFL) and runs to the end of the record.

Figures:
  out_dev_mv       max |OUT - VREFL| over the hold window (the row's figure)
  out_dev_late_mv  the same from the start of VDDL's ramp (its first sample above LATE_START of its
                   final value) to the end
  pdh_min_ratio    the lowest PDH / VDDH over the hold window: 1 while power-down is asserted
  idd_pd_ua        VDDH's mean current over the hold window before VDDL's ramp (bias and buffer alone)

Fails with no figure when the log shows a transient operating point, the table is missing, short or
garbled, VDDH never reaches its final value, VDDL is not late (above LATE_START of its final value
before the hold window starts) or never comes up (below 90 % of its final value at the end), or the
window before VDDL's ramp is shorter than MIN_WINDOW.
"""
import os

import numpy as np

from oglmeas import Fail, check_log, main, read_table, window_mean

SUPPLY_FINAL = 0.999
HOLD_AFTER = 1e-6    # the clamp's settling from OUT's 1.0 V start
LATE_START = 0.05    # VDDL has started to ramp once above 5 % of its final value
MIN_WINDOW = 2e-6

COLUMNS = ["time", "vddh", "vddl", "out", "vrefl", "pdh", ("i(vddh)", "vddh#branch")]


def measure_table(table):
    t = table["time"]
    vddh, vddl = table["vddh"], table["vddl"]
    up = np.nonzero(vddh >= SUPPLY_FINAL * vddh[-1])[0]
    if vddh[-1] <= 0 or len(up) == 0 or up[0] == 0:
        raise Fail("VDDH does not ramp up to its final value")
    t_hold = t[up[0]] + HOLD_AFTER
    if vddl[-1] <= 0 or vddl[-1] < 0.9 * np.max(vddl):
        raise Fail("VDDL never comes up")
    late = np.nonzero(vddl > LATE_START * vddl[-1])[0]
    t_late = t[late[0]]
    if t_late <= t_hold + MIN_WINDOW:
        raise Fail(f"VDDL starts to ramp at {t_late:g} s, not at least {MIN_WINDOW:g} s after the hold "
                   f"window opens at {t_hold:g} s: not late")
    hold = t >= t_hold
    dev = np.abs(table["out"] - table["vrefl"])
    ratio = table["pdh"][hold] / vddh[hold]
    return [
        ("out_dev_mv", 1e3 * float(np.max(dev[hold]))),
        ("out_dev_late_mv", 1e3 * float(np.max(dev[t >= t_late]))),
        ("pdh_min_ratio", float(np.min(ratio))),
        ("idd_pd_ua", -1e6 * window_mean(t, table["i(vddh)"], t_hold, t_late)),
    ]


def measure(folder):
    check_log(folder)
    return measure_table(read_table(os.path.join(folder, "vddl_late.txt"), COLUMNS, min_rows=10))


if __name__ == "__main__":
    main(measure)
