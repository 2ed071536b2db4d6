"""What every measure's tests share: run a measure/ script on a run folder as signoff does (the
folder in SIGNOFF_DIR, from the project's root), and read the figures it printed."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_script(script, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, script], env=env, capture_output=True, text=True, cwd=ROOT)


def figures(out):
    """'name = number' lines as {name: number}; any other line on stdout is an error."""
    return {k.strip(): float(v) for k, v in (line.split("=") for line in out.splitlines())}


def good(done):
    assert done.returncode == 0, done.stderr
    return figures(done.stdout)


def fails(done):
    """A failed measure exits non-zero and prints no figure."""
    return done.returncode != 0 and done.stdout.strip() == ""
