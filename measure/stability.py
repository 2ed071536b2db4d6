"""Buffer loop stability from the stability bench (benches/stability.sp), schematic.

The deck writes stability.txt: frequency, and the real and imaginary parts of the return ratio T of
the buffer's unity-gain loop (Tian's double injection between OUT and INN, 5 pF load), so that the
closed loop is A/(1 + T) and a negative-feedback loop has T real and positive at low frequency.

Figures:
  pm_deg      phase margin, 180 + arg T at |T| = 1; the worst over every 0 dB crossing
  ugf_hz      the frequency of the first 0 dB crossing (the loop's unity-gain frequency)
  dc_gain_db  |T| at the lowest frequency of the sweep, in dB
  gm_db       gain margin, -|T| in dB where arg T first reaches -180 degrees above the unity-gain
              frequency (printed only when the sweep reaches that phase)
  offset_mv   the buffer's output offset in unity gain at the operating point, OUT - INP in mV, from
              offset.txt (one line "offset_mv value"); with mismatch samples, the random offset

Fails with no figure when the log shows a transient operating point, when the table or offset.txt
is missing, short or garbled (offset.txt: not exactly one line "offset_mv" and a finite number, or
more than OFFSET_MAX_MV in size, which is no working buffer), when the loop never rises above or never falls below 0 dB inside the sweep, or
when T is not near 0 degrees at the lowest frequency (a positive-feedback or mis-signed loop).
"""
import os

import numpy as np

from oglmeas import Fail, check_log, main, read_table

MIN_ROWS = 20
DC_PHASE_TOL_DEG = 30.0
OFFSET_MAX_MV = 100.0


def _interp_log(f, y, i, level, key):
    """Frequency where key (an array) passes level between samples i and i + 1, linear in log f;
    returns (frequency, y interpolated at it)."""
    k0, k1 = key[i], key[i + 1]
    frac = (level - k0) / (k1 - k0) if k1 != k0 else 0.0
    lf = np.log10(f[i]) + frac * (np.log10(f[i + 1]) - np.log10(f[i]))
    return 10.0 ** lf, y[i] + frac * (y[i + 1] - y[i])


def loop_figures(f, t):
    """Figures of a return ratio t (complex array) over the frequencies f (ascending)."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if len(f) < MIN_ROWS:
        raise Fail(f"{len(f)} frequencies, fewer than {MIN_ROWS}")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise Fail("frequencies are not positive and ascending")
    if np.any(t == 0):
        raise Fail("the return ratio is exactly 0 at some frequency")
    mag_db = 20.0 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > DC_PHASE_TOL_DEG:
        raise Fail(f"arg T = {phase[0]:.1f} deg at {f[0]:g} Hz: not a negative-feedback loop")
    if mag_db[0] <= 0:
        raise Fail(f"|T| = {mag_db[0]:.1f} dB at {f[0]:g} Hz: the loop never rises above 0 dB")
    down = np.nonzero((mag_db[:-1] > 0) & (mag_db[1:] <= 0))[0]
    if len(down) == 0:
        raise Fail(f"|T| never falls below 0 dB up to {f[-1]:g} Hz")
    up = np.nonzero((mag_db[:-1] <= 0) & (mag_db[1:] > 0))[0]
    margins = []
    for i in np.concatenate((down, up)):
        _, ph = _interp_log(f, phase, i, 0.0, mag_db)
        margins.append(180.0 + ph)
    ugf, _ = _interp_log(f, phase, down[0], 0.0, mag_db)
    out = [("pm_deg", float(min(margins))), ("ugf_hz", float(ugf)), ("dc_gain_db", float(mag_db[0]))]
    past = np.nonzero((f[:-1] >= ugf) & (phase[:-1] > -180.0) & (phase[1:] <= -180.0))[0]
    if len(past):
        _, gain = _interp_log(f, mag_db, past[0], -180.0, phase)
        out.append(("gm_db", float(-gain)))
    return out


def read_offset(path):
    """The offset in mV from offset.txt: exactly one line, "offset_mv" and a finite number."""
    if not os.path.isfile(path):
        raise Fail(f"{path} is missing")
    with open(path, errors="replace") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != 1 or len(lines[0]) != 2 or lines[0][0] != "offset_mv":
        raise Fail(f"{path}: expected one line 'offset_mv value', got {lines!r}")
    try:
        value = float(lines[0][1])
    except ValueError:
        raise Fail(f"{path}: '{lines[0][1]}' is not a number") from None
    if not np.isfinite(value) or abs(value) > OFFSET_MAX_MV:
        raise Fail(f"{path}: offset {value} mV is not a finite value within {OFFSET_MAX_MV} mV")
    return value


def measure(folder):
    check_log(folder)
    table = read_table(os.path.join(folder, "stability.txt"), [("frequency", "freq"), "t_re", "t_im"],
                       min_rows=MIN_ROWS)
    offset = read_offset(os.path.join(folder, "offset.txt"))
    return loop_figures(table["frequency"], table["t_re"] + 1j * table["t_im"]) + [("offset_mv", offset)]


if __name__ == "__main__":
    main(measure)
