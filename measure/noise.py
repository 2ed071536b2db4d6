"""Output noise of bias and buffer, an estimate from .noise (benches/noise.sp): noise.txt holds
"name value" lines f_1k, f_100k (the sweep's points 60 and 100, which must be 1 kHz and 100 kHz),
en_1k, en_100k (output noise density there, V/rtHz) and total (output noise from 1 Hz to 10 MHz,
V rms), each once.
Figures: en_1k_nv, en_100k_nv (nV/rtHz), noise_uv_rms (uV).
Fails with no figure on a missing, repeated, garbled or non-positive value, a point at another
frequency, or an operating point that fell back to a transient.
"""
import math
import os

from oglmeas import Fail, check_log, main

NAMES = ("f_1k", "f_100k", "en_1k", "en_100k", "total")
FREQ = {"f_1k": 1e3, "f_100k": 1e5}


def read_noise(path):
    if not os.path.isfile(path):
        raise Fail(f"{path} is missing")
    values = {}
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 or words[0] not in NAMES:
                raise Fail(f"{path}:{number}: unparsed line {line.strip()!r}")
            if words[0] in values:
                raise Fail(f"{path}:{number}: {words[0]} given twice")
            try:
                value = float(words[1])
            except ValueError:
                raise Fail(f"{path}:{number}: not a number: {words[1]!r}") from None
            if not (math.isfinite(value) and value > 0):
                raise Fail(f"{path}:{number}: {words[0]} = {value}: not a positive number")
            values[words[0]] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise Fail(f"{path}: no {', '.join(missing)}")
    for name, want in FREQ.items():
        if abs(values[name] / want - 1) > 1e-6:
            raise Fail(f"{path}: {name} is {values[name]:g} Hz, not {want:g} Hz")
    return values


def measure(folder):
    check_log(folder)
    v = read_noise(os.path.join(folder, "noise.txt"))
    return [("en_1k_nv", v["en_1k"] * 1e9), ("en_100k_nv", v["en_100k"] * 1e9), ("noise_uv_rms", v["total"] * 1e6)]


if __name__ == "__main__":
    main(measure)
