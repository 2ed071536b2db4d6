"""Active power of the whole circuit, from the power bench's power.txt (benches/power.sp).

power.txt holds "name window value" lines for each window: lo (codes ~2..10 walking up), peak
(codes 39..46 walking up, where VREFH draws the most) and carry (63 and 64 by turns each clock, bit
6's drivers, switches and compensation toggling): vddh_uw, vddl_uw, vrefh_uw (power from each
supply over the window, the synthesised stepper on VDDL included), active_uw (their sum),
edge_span_us (time from the first to the fourth edge of G0, or of G6 in carry), pd_max_v (PD's
highest level) and out_avg_v (OUT's mean).

Figures: active_uw, the worst window's sum (the row's figure); then every window's parts and sum
as vddh_lo_uw, ..., active_carry_uw.
The run fails, and prints no figure, on a missing file, line or window, a line given twice, a
non-number, a negative supply power, a sum that does not add up, a code that did not move as the
window asks (G0 toggles once per two walked steps: three toggles take 3 us; G6 toggles every clock
in carry: 1.5 us), PD above half the logic supply, a window whose OUT is not where its codes put it
(lo: below code 24; peak: between codes 34 and 50; carry: between codes 60 and 67), or an operating
point that fell back to a transient.
"""
import math
import os

from oglmeas import Fail, check_log, ideal, main

NAMES = ("vddh_uw", "vddl_uw", "vrefh_uw", "active_uw", "edge_span_us", "pd_max_v", "out_avg_v")
PARTS = NAMES[:4]
WINDOWS = ("lo", "peak", "carry")
# time of three toggles of the window's pin, us
SPAN = {"lo": (2.5, 3.5), "peak": (2.5, 3.5), "carry": (1.25, 1.75)}
VDDL_MIN = 1.08  # the lowest logic supply of the corners: PD must stay below half of it
OUT_LO_MAX = float(ideal(24))    # the lo window's codes lie below 24
OUT_PEAK = (float(ideal(34)), float(ideal(50)))  # the peak window's between 34 and 50
OUT_CARRY = (float(ideal(60)), float(ideal(67)))  # the carry window's between 60 and 67


def read_power(path):
    """{window: {name: value}}, every name of every window once, checked."""
    if not os.path.isfile(path):
        raise Fail(f"{path} is missing")
    values = {window: {} for window in WINDOWS}
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 3 or parts[0] not in NAMES or parts[1] not in WINDOWS:
                raise Fail(f"{path}:{number}: unparsed line {line.strip()!r}")
            try:
                value = float(parts[2])
            except ValueError:
                raise Fail(f"{path}:{number}: not a number: {parts[2]!r}")
            if not math.isfinite(value):
                raise Fail(f"{path}:{number}: {parts[0]} is {value}")
            if parts[0] in values[parts[1]]:
                raise Fail(f"{path}:{number}: {parts[0]} {parts[1]} given twice")
            values[parts[1]][parts[0]] = value
    for window, got in values.items():
        missing = [name for name in NAMES if name not in got]
        if missing:
            raise Fail(f"{path}: window {window} misses {', '.join(missing)}")
        for name in ("vddh_uw", "vddl_uw", "vrefh_uw"):
            if got[name] < 0:
                raise Fail(f"{name} {window} = {got[name]}: a supply that takes power back is a bench error")
        total = got["vddh_uw"] + got["vddl_uw"] + got["vrefh_uw"]
        # the deck prints six significant digits
        if abs(total - got["active_uw"]) > 1e-5 * max(1.0, abs(total)):
            raise Fail(f"active_uw {window} {got['active_uw']} is not the sum of its parts {total}")
        low, high = SPAN[window]
        if not low <= got["edge_span_us"] <= high:
            raise Fail(f"window {window}: three toggles took {got['edge_span_us']} us, not {low}..{high}: the code did not move as asked")
        if got["pd_max_v"] > VDDL_MIN / 2:
            raise Fail(f"window {window}: PD reached {got['pd_max_v']} V: the circuit was not active")
    if not 0 < values["lo"]["out_avg_v"] < OUT_LO_MAX:
        raise Fail(f"window lo: OUT averages {values['lo']['out_avg_v']} V, not below code 24's {OUT_LO_MAX:.4f} V")
    if not OUT_PEAK[0] < values["peak"]["out_avg_v"] < OUT_PEAK[1]:
        raise Fail(f"window peak: OUT averages {values['peak']['out_avg_v']} V, not between codes 34 and 50 "
                   f"({OUT_PEAK[0]:.4f}..{OUT_PEAK[1]:.4f} V)")
    if not OUT_CARRY[0] < values["carry"]["out_avg_v"] < OUT_CARRY[1]:
        raise Fail(f"window carry: OUT averages {values['carry']['out_avg_v']} V, not between codes 60 and 67 "
                   f"({OUT_CARRY[0]:.4f}..{OUT_CARRY[1]:.4f} V)")
    return values


def measure(folder):
    check_log(folder)
    values = read_power(os.path.join(folder, "power.txt"))
    out = [("active_uw", max(values[window]["active_uw"] for window in WINDOWS))]
    for window in WINDOWS:
        out += [(f"{name[:-3]}_{window}_uw", values[window][name]) for name in PARTS]
    return out


if __name__ == "__main__":
    main(measure)
