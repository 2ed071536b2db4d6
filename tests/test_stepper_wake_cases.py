"""Runs the stepper's directed wake and ready cases (tb/ogl_stepper_wake_cases.sv) in Icarus."""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_wake_and_ready_cases(tmp_path):
    vvp = tmp_path / "cases.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp),
                    os.path.join(ROOT, "tb", "ogl_stepper_wake_cases.sv"),
                    os.path.join(ROOT, "rtl", "ogl_stepper.sv")], check=True)
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    checks = re.search(r"^checks = (\d+)$", r.stdout, re.M)
    failures = re.search(r"^failures = (\d+)$", r.stdout, re.M)
    assert checks and failures, r.stdout
    assert int(checks.group(1)) >= 20
    assert int(failures.group(1)) == 0, r.stdout
