"""Tests of rtl/cells_to_spice.py, the writer of the synthesised stepper as kit cells in SPICE.
The kit's own cell SPICE (under PDK_ROOT) gives the pin orders; the netlists are tests/cases/."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "cells_to_spice", "small.v")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref",
                   "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def run(netlist, tmp_path, kit=KIT):
    out = tmp_path / "out.sp"
    r = subprocess.run([sys.executable, os.path.join(ROOT, "rtl", "cells_to_spice.py"),
                        str(netlist), kit, str(out)], capture_output=True, text=True)
    return r, (out.read_text() if out.exists() else "")


def cell_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_pins_follow_the_kit_order(tmp_path):
    if not os.path.isfile(KIT):
        pytest.fail(f"the kit's cell SPICE is missing: {KIT}")
    r, text = run(CASE, tmp_path)
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "cells = 2"
    head = [l for l in text.splitlines() if l.startswith(".subckt")][0].split()
    # ports: a MSB first, then b, q, then the supplies
    assert head[1:] == ["ogl_stepper_cells", "a_1", "a_0", "b", "q", "VDD", "VSS"]
    nand, buf = cell_lines(text)
    # the kit writes nand2_1 as Y A B VDD VSS; the netlist gave B first: the order must be the kit's.
    # Yosys's _000_ gets a letter in front, so it can't be read as a number or ground.
    assert nand == ["Xn2", "n000", "a_1", "b", "VDD", "VSS", "sg13g2_nand2_1"]
    # the buffer's output is aliased to the port q: one node, named for the port
    assert buf == ["Xn3", "q", "n000", "VDD", "VSS", "sg13g2_buf_2"]


def test_an_unconnected_pin_fails(tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text(open(CASE).read().replace("    .B(b),\n", ""))
    r, _ = run(bad, tmp_path)
    assert r.returncode == 1 and "pin B unconnected" in r.stderr


def test_a_cell_the_kit_lacks_fails(tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text(open(CASE).read().replace("sg13g2_buf_2", "sg13g2_buf_99"))
    r, _ = run(bad, tmp_path)
    assert r.returncode == 1 and "not in the kit" in r.stderr


def test_a_garbled_line_fails(tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text(open(CASE).read().replace("assign q = _001_;", "assign q = ~_001_ & b;"))
    r, _ = run(bad, tmp_path)
    assert r.returncode == 1 and "not understood" in r.stderr


def test_a_missing_kit_file_fails(tmp_path):
    r, _ = run(CASE, tmp_path, kit=str(tmp_path / "none.spice"))
    assert r.returncode == 1
