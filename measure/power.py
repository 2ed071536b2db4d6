"""Active power of the whole circuit, from the power bench's power.txt (benches/power.sp).

power.txt holds "name value" lines: vddh_uw, vddl_uw, vrefh_uw (power from each supply over the
stepping window, the synthesised stepper on VDDL included), active_uw (their sum), g0_span_us (time from G0's first to
its fourth edge in the window) and pd_max_v (PD's highest level in the window).
The run fails, and prints no figure, on a missing file or line, a non-number, a negative supply
power, a sum that does not add up, a stepper that did not walk (G0 toggles once per two steps at
2 MHz: three toggles take 3 us; outside 2.5..3.5 us the window was not stepping), PD above half the
logic supply (the circuit was powered down), or an operating point that fell back to a transient.
"""
import math
import os

from oglmeas import Fail, check_log, main

NAMES = ("vddh_uw", "vddl_uw", "vrefh_uw", "active_uw", "g0_span_us", "pd_max_v")
PRINTED = NAMES[:4]
VDDL_MIN = 1.08  # the lowest logic supply of the corners: PD must stay below half of it


def read_power(path):
    if not os.path.isfile(path):
        raise Fail(f"{path} is missing")
    values = {}
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 2 or parts[0] not in NAMES:
                raise Fail(f"{path}:{number}: unparsed line {line.strip()!r}")
            try:
                value = float(parts[1])
            except ValueError:
                raise Fail(f"{path}:{number}: not a number: {parts[1]!r}")
            if not math.isfinite(value):
                raise Fail(f"{path}:{number}: {parts[0]} is {value}")
            if parts[0] in values:
                raise Fail(f"{path}:{number}: {parts[0]} given twice")
            values[parts[0]] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise Fail(f"{path}: missing {', '.join(missing)}")
    for name in ("vddh_uw", "vddl_uw", "vrefh_uw"):
        if values[name] < 0:
            raise Fail(f"{name} = {values[name]}: a supply that takes power back is a bench error")
    total = values["vddh_uw"] + values["vddl_uw"] + values["vrefh_uw"]
    if abs(total - values["active_uw"]) > 1e-6 * max(1.0, abs(total)):
        raise Fail(f"active_uw {values['active_uw']} is not the sum of its parts {total}")
    if not 2.5 <= values["g0_span_us"] <= 3.5:
        raise Fail(f"G0's three toggles took {values['g0_span_us']} us, not about 3: the code did not walk")
    if values["pd_max_v"] > VDDL_MIN / 2:
        raise Fail(f"PD reached {values['pd_max_v']} V in the window: the circuit was not active")
    return values


def measure(folder):
    check_log(folder)
    values = read_power(os.path.join(folder, "power.txt"))
    return [(name, values[name]) for name in PRINTED]


if __name__ == "__main__":
    main(measure)
