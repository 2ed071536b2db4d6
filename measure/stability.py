"""Buffer loop stability from the stability bench (benches/stability.sp), schematic.

The deck runs the loop with the buffer's input at codes 0, 64 and 127 (502, 802 and 1098 mV behind
the ladder's 10 kOhm) and writes, for each code, stability_CODE.txt: frequency, and the real and
imaginary parts of the return ratio T of the buffer's unity-gain loop (Tian's double injection
between OUT and INN, 5 pF load), so that the closed loop is A/(1 + T) and a negative-feedback loop
has T real and positive at low frequency; and offset.txt, one line "offset_mv CODE value" a code.

Figures of one code's loop:
  pm_deg      phase margin, 180 + arg T at |T| = 1; the worst over every 0 dB crossing
  ugf_hz      the frequency of the first 0 dB crossing (the loop's unity-gain frequency)
  dc_gain_db  |T| at the lowest frequency of the sweep, in dB
  gm_db       gain margin, -|T| in dB where arg T first reaches -180 degrees above the unity-gain
              frequency (printed only when the sweep reaches that phase)
Printed: pm_deg, ugf_hz, dc_gain_db and gm_db as the worst (lowest) over the three codes (gm_db
only when every code has one), offset_mv at code 64 (OUT - INP at the operating point; with mismatch
samples, the random offset), then every code's own figures as pm_c0_deg, ugf_c127_hz, offset_c0_mv...

Fails with no figure when the log shows a transient operating point, when a table or offset.txt is
missing, short or garbled (offset.txt: a line that is not "offset_mv CODE value", a code missing,
repeated or unknown, an offset more than OFFSET_MAX_MV in size, which is no working buffer), when a
loop never rises above or never falls below 0 dB inside the sweep, or when T is not near 0 degrees
at the lowest frequency (a positive-feedback or mis-signed loop).
"""
import os

import numpy as np

from oglmeas import Fail, check_log, main, read_table

MIN_ROWS = 20
DC_PHASE_TOL_DEG = 30.0
OFFSET_MAX_MV = 100.0
CODES = (0, 64, 127)  # the input range's two ends and mid-scale
MID = 64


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


def read_offsets(path):
    """{code: offset in mV} from offset.txt: one line "offset_mv CODE value" for each of CODES."""
    if not os.path.isfile(path):
        raise Fail(f"{path} is missing")
    with open(path, errors="replace") as handle:
        lines = [line.split() for line in handle if line.strip()]
    out = {}
    for words in lines:
        if len(words) != 3 or words[0] != "offset_mv":
            raise Fail(f"{path}: expected lines 'offset_mv CODE value', got {words!r}")
        try:
            code, value = int(words[1]), float(words[2])
        except ValueError:
            raise Fail(f"{path}: '{' '.join(words[1:])}' is not a code and a number") from None
        if code not in CODES or code in out:
            raise Fail(f"{path}: code {code} unexpected or repeated (codes {CODES})")
        if not np.isfinite(value) or abs(value) > OFFSET_MAX_MV:
            raise Fail(f"{path}: offset {value} mV is not a finite value within {OFFSET_MAX_MV} mV")
        out[code] = value
    missing = [code for code in CODES if code not in out]
    if missing:
        raise Fail(f"{path}: no offset for codes {missing}")
    return out


def measure(folder):
    check_log(folder)
    offsets = read_offsets(os.path.join(folder, "offset.txt"))
    per_code = {}
    for code in CODES:
        table = read_table(os.path.join(folder, f"stability_{code}.txt"), [("frequency", "freq"), "t_re", "t_im"],
                           min_rows=MIN_ROWS)
        per_code[code] = dict(loop_figures(table["frequency"], table["t_re"] + 1j * table["t_im"]))
    worst = [("pm_deg", min(f["pm_deg"] for f in per_code.values())),
             ("ugf_hz", min(f["ugf_hz"] for f in per_code.values())),
             ("dc_gain_db", min(f["dc_gain_db"] for f in per_code.values()))]
    if all("gm_db" in f for f in per_code.values()):
        worst.append(("gm_db", min(f["gm_db"] for f in per_code.values())))
    worst.append(("offset_mv", offsets[MID]))
    each = []
    for code in CODES:
        for name, value in per_code[code].items():
            base, unit = name.rsplit("_", 1)
            each.append((f"{base}_c{code}_{unit}", value))
        each.append((f"offset_c{code}_mv", offsets[code]))
    return worst + each


if __name__ == "__main__":
    main(measure)
