"""Static linearity from 128 DC operating points: codes.txt holds "B vout" rows (B the binary
code, vout in volts) for B = 0..127, each exactly once. Written by benches/linearity.sp (buffer
output) and benches/core_dc.sp (ladder output).

Endpoint fit: the LSB is (v127 - v0)/127, the line runs through codes 0 and 127.
  DNL(B) = (v(B) - v(B-1))/LSB_fit - 1,  B = 1..127
  INL(B) = (v(B) - v0)/LSB_fit - B
Figures: dnl_max_lsb = max |DNL|, inl_max_lsb = max |INL|, offset_mv = v0 - ideal(0) (502.34 mV),
gain_error_lsb = ((v127 - v0) - 127 LSB)/LSB with the ideal LSB (VREFH-VREFL)/128.

Superposition (design review R4): the single-bit weights W(i) = v(2^i) - v(0) predict
  v_sup(B) = v(0) + sum over the binary bits b(i) of B of b(i) W(i);
superposition_max_lsb = max |v(B) - v_sup(B)| / LSB (ideal LSB), what a model of per-bit weights
can't represent (zero at codes 0 and 2^i by construction).
"""
import os

import numpy as np

from oglmeas import LSB, NCODES, Fail, check_log, ideal, main


def read_codes(path):
    """{code: volts} from 'B vout' rows; exactly the codes 0..127, each once."""
    if not os.path.isfile(path):
        raise Fail(f"{path} is missing")
    rows = []
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise Fail(f"{path}:{number}: expected 'B vout', got {line.strip()!r}")
            try:
                code, volts = float(words[0]), float(words[1])
            except ValueError:
                raise Fail(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not (np.isfinite(code) and np.isfinite(volts)) or code != int(code):
                raise Fail(f"{path}:{number}: bad row {line.strip()!r}")
            rows.append((int(code), volts))
    codes = [code for code, _ in rows]
    if sorted(codes) != list(range(NCODES)):
        missing = sorted(set(range(NCODES)) - set(codes))
        extra = sorted(code for code in set(codes) if codes.count(code) > 1 or not 0 <= code < NCODES)
        raise Fail(f"{path}: codes must be 0..{NCODES - 1} once each (missing {missing[:8]}, repeated or out of range {extra[:8]})")
    volts = np.zeros(NCODES)
    for code, value in rows:
        volts[code] = value
    return volts


def linearity(volts):
    """(dnl[1..127], inl[0..127], lsb_fit) from the endpoint fit."""
    volts = np.asarray(volts, dtype=float)
    lsb_fit = (volts[-1] - volts[0]) / (len(volts) - 1)
    if not lsb_fit > 0:
        raise Fail(f"the transfer is not rising: code 127 at {volts[-1]:.6g} V, code 0 at {volts[0]:.6g} V")
    dnl = np.diff(volts) / lsb_fit - 1
    inl = (volts - volts[0]) / lsb_fit - np.arange(len(volts))
    return dnl, inl, lsb_fit


def superposition(volts):
    """|v(B) - v_sup(B)| in volts at every code, v_sup from the single-bit weights."""
    volts = np.asarray(volts, dtype=float)
    codes = np.arange(len(volts))
    predicted = np.full(len(volts), volts[0])
    bit = 0
    while (1 << bit) < len(volts):
        predicted += ((codes >> bit) & 1) * (volts[1 << bit] - volts[0])
        bit += 1
    return np.abs(volts - predicted)


def check_ops(folder):
    """Every operating point of the sweep converged by itself: no transient fallback was even
    started (a failed fallback leaves no 'finished' line but a plot of garbage), none failed."""
    text = check_log(folder)
    for sign in ("Transient op started", "operating point could not be simulated", "Transient op failed"):
        if sign in text:
            raise Fail(f"run.log: '{sign}': an operating point of the sweep did not converge by itself")
    return text


def measure(folder):
    check_ops(folder)
    volts = read_codes(os.path.join(folder, "codes.txt"))
    dnl, inl, _ = linearity(volts)
    return [
        ("dnl_max_lsb", float(np.max(np.abs(dnl)))),
        ("inl_max_lsb", float(np.max(np.abs(inl)))),
        ("offset_mv", float((volts[0] - ideal(0)) * 1e3)),
        ("gain_error_lsb", float(((volts[-1] - volts[0]) - (NCODES - 1) * LSB) / LSB)),
        ("superposition_max_lsb", float(np.max(superposition(volts)) / LSB)),
    ]


if __name__ == "__main__":
    main(measure)
