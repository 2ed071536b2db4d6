"""The worst one-code steps of the walk (benches/carry.sp): carry.txt with the columns time out
g0..g6 vddl (others are left alone).

Codes, settled values and step excursions are measured as by measure/ramp.py (held codes of at
least 100 ns from pin edge to pin edge, settled value the mean of the last 20 ns, excursion beyond
the window of the two settled values from the new code's pin edge to the next edge). Jumps between
codes more than one apart are left out.
  step_A_B_mv: the excursion of each step below (all eight must be present);
  carry_excursion_mv: the worst of them;
  carry_b6_up_mv ... carry_b4_down_mv: the worst by toggled Gray bit, walking up and down.
"""
import os

from oglmeas import Fail, check_log, main, powered, read_table
from ramp import by_bit, held_codes, step_excursions

STEPS = [(63, 64), (64, 63), (32, 31), (31, 32), (96, 95), (95, 96), (16, 15), (15, 16)]


def analyse(data):
    data = powered(data)
    t, out, vddl = data["time"], data["out"], data["vddl"]
    pins = [data[f"g{bit}"] for bit in range(7)]
    held, settled = held_codes(t, out, pins, vddl)
    steps = step_excursions(t, out, held, settled)
    missing = [key for key in STEPS if key not in steps]
    if missing:
        raise Fail(f"steps {missing} are missing from the run")
    steps = {key: steps[key] for key in STEPS}
    pairs = [(f"step_{a}_{b}_mv", steps[(a, b)] * 1e3) for a, b in STEPS]
    pairs.append(("carry_excursion_mv", max(steps.values()) * 1e3))
    worst = by_bit(steps)
    for bit in (6, 5, 4):
        for way in ("up", "down"):
            pairs.append((f"carry_b{bit}_{way}_mv", worst[(bit, way)] * 1e3))
    return pairs


def measure(folder):
    check_log(folder)
    need = ["time", "out"] + [f"g{bit}" for bit in range(7)] + ["vddl"]
    return analyse(read_table(os.path.join(folder, "carry.txt"), need))


if __name__ == "__main__":
    main(measure)
