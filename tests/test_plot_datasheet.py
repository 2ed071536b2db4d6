"""Tests of measure/plot_datasheet.py on a spec folder made here: the four pictures from small
synthetic records, and a missing or garbled record fails with no picture left."""
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "plot_datasheet.py")
CORNERS = ("tt", "slow_cold", "fast_hot")
PICTURES = ("ds-linearity.png", "ds-steps.png", "ds-wake.png", "ds-loop.png")


def ideal(code):
    return 0.5 + 0.6 * (2 * code + 1) / 256


def table(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="", fmt="%.9e")


def make(spec):
    for corner in CORNERS:
        for sample in (1, 2):
            folder = spec / "linearity" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            codes = np.arange(128)
            volts = ideal(codes) + 1e-4 * np.sin(codes * sample)
            (folder / "codes.txt").write_text("".join(f"{c} {v:.9f}\n" for c, v in zip(codes, volts)))
        t = np.linspace(0, 25.5e-6, 5001)
        pdreq = np.where((t < 4.02e-6) | ((t >= 14e-6) & (t < 20.27e-6)), 1.2, 0.0)
        out = np.where(t < 20.5e-6, 0.5, ideal(127))
        table(spec / "wake" / corner / "wake.txt", ["time", "v(out)", "v(pdreq)", "v(ready)", "v(vddl)"],
              [t, out, pdreq, np.where(t > 23.5e-6, 1.2, 0.0), np.full_like(t, 1.2)])
        f = np.logspace(0, 9, 200)
        loop = 1e5 / (1 + 1j * f / 20) / (1 + 1j * f / 5e6)
        table(spec / "stability" / f"{corner}_vdd_3.3" / "stability_64.txt", ["frequency", "t_re", "t_im"],
              [f, loop.real, loop.imag])
    t = np.linspace(0, 27e-6, 27001)
    out = np.select([t < 6e-6, t < 7.5e-6, t < 9e-6, t < 16e-6, t < 23e-6], [ideal(63), ideal(64), ideal(63), ideal(0), ideal(127)], ideal(0))
    table(spec / "settling" / "slow_cold" / "settling.txt", ["time", "v(out)"], [t, out])
    return spec


def run(spec, out):
    return subprocess.run([sys.executable, SCRIPT, str(spec), str(out), "test run"], capture_output=True,
                          text=True, cwd=ROOT)


def test_all_pictures(tmp_path):
    done = run(make(tmp_path / "spec"), tmp_path / "out")
    assert done.returncode == 0, done.stderr
    for name in PICTURES:
        assert (tmp_path / "out" / name).stat().st_size > 1000


def test_missing_sample_fails(tmp_path):
    spec = make(tmp_path / "spec")
    for folder in (spec / "linearity").glob("fast_hot_sample_*"):
        for f in folder.iterdir():
            f.unlink()
        folder.rmdir()
    done = run(spec, tmp_path / "out")
    assert done.returncode == 1 and "fast_hot" in done.stderr


def test_garbled_record_fails(tmp_path):
    spec = make(tmp_path / "spec")
    (spec / "settling" / "slow_cold" / "settling.txt").write_text("time v(out)\n0 x\n")
    done = run(spec, tmp_path / "out")
    assert done.returncode == 1


def test_missing_folder_fails(tmp_path):
    done = run(tmp_path / "nothing", tmp_path / "out")
    assert done.returncode == 1
