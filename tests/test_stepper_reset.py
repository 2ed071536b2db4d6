"""The reset test (tb/ogl_stepper_reset.sv) in Icarus on the stepper and on two copies with a reset
slip written here: the code register reset only on a clock edge, and pd that no longer covers the
reset. The stepper gives no unknown output; each slip must give some."""
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TB = os.path.join(ROOT, "tb", "ogl_stepper_reset.sv")
RTL = os.path.join(ROOT, "rtl", "ogl_stepper.sv")

SLIPS = {
    "sync_code_reset": ("  always_ff @(posedge clk or negedge rst_ni)\n    if (!rst_ni) begin\n      bin  <= 7'd0;",
                        "  always_ff @(posedge clk)\n    if (!rst_ni) begin\n      bin  <= 7'd0;"),
    "pd_without_reset": ("  assign pd = pd_req | in_reset;", "  assign pd = pd_req;"),
}


def reset_test(folder, rtl):
    vvp = os.path.join(folder, "reset.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, TB, rtl], check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", vvp], check=True, capture_output=True, text=True).stdout
    assert re.search(r"^reset test done$", out, re.M)
    samples = int(re.search(r"^reset_samples = (\d+)$", out, re.M).group(1))
    unknowns = int(re.search(r"^reset_unknowns = (\d+)$", out, re.M).group(1))
    assert samples > 10000
    return unknowns


def test_stepper_has_no_unknown_output(tmp_path):
    assert reset_test(tmp_path, RTL) == 0


@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_reset_slip_gives_unknowns(tmp_path, slip):
    old, new = SLIPS[slip]
    with open(RTL) as handle:
        text = handle.read()
    assert text.count(old) == 1
    rtl = tmp_path / "ogl_stepper.sv"
    rtl.write_text(text.replace(old, new))
    assert reset_test(tmp_path, str(rtl)) > 0
