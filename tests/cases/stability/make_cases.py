"""Types out the stability measure's test loops (written once; the .txt files beside it are its
output). Each file is what benches/stability.sp writes: frequency, t_re, t_im of a return ratio T.

two_pole_pm45.txt, two_pole_pm76.txt: T = A0 / ((1 + s/p1)(1 + s/p2)), A0 = 1e4, p1 = 2 pi 100 Hz,
  p2 = 2 pi 707 kHz and 2 pi 4.0 MHz: the exact phase margins are 45.0 and 76.4 degrees,
  unity-gain frequencies 707 kHz and 972 kHz (tests/test_stability.py recomputes them exactly).
three_pole_gm12.txt: T = 2 / (1 + s/p)^3, p = 2 pi 1 MHz: arg T = -180 deg at sqrt(3) p, where
  |T| = 2/8, a gain margin of 20 log10(4) = 12.04 dB.
three_cross_low_first.txt, three_cross_low_last.txt: |T| piecewise linear in log f through
  (1 Hz, 60 dB), (1 kHz, 0 dB), (2 kHz, -6 dB), (4 kHz, +6 dB), (8 kHz, 0 dB), (1 MHz, -40 dB), so
  |T| crosses 0 dB at 1 kHz (down), 3 kHz (up) and 8 kHz (down); arg T piecewise linear in log f
  with -120 deg at 1 kHz and -140 deg at 8 kHz (low first: margins 60 then 40) or -140 and -120
  (low last: 40 then 60); -130 deg at 3 kHz in both. The worst margin is 40 degrees either way.
"""
import numpy as np

F = np.logspace(0, 9, 9 * 20 + 1)  # 1 Hz to 1 GHz, 20 points a decade (as the bench, coarser)


def write(name, f, t):
    with open(name, "w") as out:
        out.write(" frequency      t_re           t_im\n")
        for fi, ti in zip(f, t):
            out.write(f" {fi:.7e}  {ti.real:.7e}  {ti.imag:.7e}\n")


def two_pole(p2_hz):
    s = 2j * np.pi * F
    return 1e4 / ((1 + s / (2 * np.pi * 100.0)) * (1 + s / (2 * np.pi * p2_hz)))


def three_cross(ph1, ph3):
    knots_f = np.array([1.0, 1e3, 2e3, 3e3, 4e3, 8e3, 1e6])
    knots_db = np.array([60.0, 0.0, -6.0, 0.0, 6.0, 0.0, -40.0])
    knots_ph = np.array([0.0, ph1, -125.0, -130.0, -135.0, ph3, -170.0])
    f = np.unique(np.concatenate((np.logspace(0, 6, 6 * 20 + 1), knots_f)))
    db = np.interp(np.log10(f), np.log10(knots_f), knots_db)
    ph = np.interp(np.log10(f), np.log10(knots_f), knots_ph)
    return f, 10 ** (db / 20) * np.exp(1j * np.radians(ph))


if __name__ == "__main__":
    write("two_pole_pm45.txt", F, two_pole(7.07e5))
    write("two_pole_pm76.txt", F, two_pole(4.0e6))
    write("three_pole_gm12.txt", F, 2.0 / (1 + 1j * F / 1e6) ** 3)
    write("three_cross_low_first.txt", *three_cross(-120.0, -140.0))
    write("three_cross_low_last.txt", *three_cross(-140.0, -120.0))
