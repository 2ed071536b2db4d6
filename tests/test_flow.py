"""Tests of flow/figures.py: a work folder cut from a flow run (tests/cases/flow/), with its
slack tables edited for known answers, the worst corner in both orders, and inputs that must fail."""
import os
import shutil
import subprocess
import sys

import pytest

from measuring import figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "figures.py")
CASE = os.path.join(ROOT, "tests", "cases", "flow")
BASE = "ihp-sg13g2/ogl_stepper/base"
ROUTE_LOG = f"logs/{BASE}/5_2_route.log"
DRC = f"reports/{BASE}/5_route_drc.rpt"


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True, cwd=ROOT)


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(CASE, folder)
    return folder


def edit(folder, name, old, new, count=1):
    path = folder / name
    text = path.read_text()
    assert text.count(old) == count, (name, old)
    path.write_text(text.replace(old, new))


def good(folder):
    done = run(folder)
    assert done.returncode == 0, done.stderr
    return figures(done.stdout)


def fails(folder, why):
    done = run(folder)
    assert done.returncode != 0
    assert done.stdout.strip() == ""
    assert why in done.stderr, done.stderr


# known answers
def test_known_answer(work):
    f = good(work)
    assert f["route_violations"] == 0
    assert f["setup_slack_ns"] == pytest.approx(3.6644, abs=1e-4)
    assert f["setup_slack_slow_ns"] == pytest.approx(3.6644, abs=1e-4)
    assert f["setup_slack_fast_ns"] == pytest.approx(4.4376, abs=1e-4)
    assert f["hold_slack_ns"] == pytest.approx(0.1181, abs=1e-4)
    assert f["hold_slack_slow_ns"] == pytest.approx(0.2813, abs=1e-4)
    assert f["cells"] == 196
    assert f["area_um2"] == pytest.approx(2928.44)


def test_negative_slack_keeps_its_sign(work):
    edit(work, "sta.txt", "clk                                     0.1181",
         "clk                                    -0.0590")
    edit(work, "sta.txt", "clk                                    98.0312",
         "clk                                    -1.2500")
    f = good(work)
    assert f["hold_slack_ns"] == pytest.approx(-0.059, abs=1e-4)
    assert f["setup_slack_ns"] == pytest.approx(-1.25, abs=1e-4)


def test_route_violations_counted(work):
    edit(work, ROUTE_LOG, "Number of violations = 0.", "Number of violations = 2.")
    (work / DRC).write_text("violation type: Metal Spacing\n\tsrcs: net:VDD net:clk\n"
                            "violation type: Short\n\tsrcs: net:a net:b\n")
    assert good(work)["route_violations"] == 2


# the worst of unequal values, in both orders
@pytest.mark.parametrize("slow, fast", [("0.0500", "0.2000"), ("0.2000", "0.0500")])
def test_worst_hold_either_corner(work, slow, fast):
    edit(work, "sta.txt", "clk                                     0.2813",
         f"clk                                     {slow}")
    edit(work, "sta.txt", "clk                                     0.1181",
         f"clk                                     {fast}")
    f = good(work)
    assert f["hold_slack_ns"] == pytest.approx(0.05, abs=1e-4)
    assert f["hold_slack_slow_ns"] == pytest.approx(float(slow), abs=1e-4)
    assert f["hold_slack_fast_ns"] == pytest.approx(float(fast), abs=1e-4)


@pytest.mark.parametrize("slow, fast", [("2.0000", "7.0000"), ("7.0000", "2.0000")])
def test_worst_setup_either_corner(work, slow, fast):
    edit(work, "sta.txt", "path delay                              3.6644",
         f"path delay                              {slow}")
    edit(work, "sta.txt", "path delay                              4.4376",
         f"path delay                              {fast}")
    assert good(work)["setup_slack_ns"] == pytest.approx(2.0, abs=1e-4)


def test_worst_group_either_order(work):
    edit(work, "sta.txt", "asynchronous                            0.2790\nclk                                     0.1181",
         "clk                                     0.1181\nasynchronous                            0.0300")
    assert good(work)["hold_slack_ns"] == pytest.approx(0.03, abs=1e-4)


# inputs that must fail
@pytest.mark.parametrize("name", ["sta.txt", ROUTE_LOG, DRC, f"logs/{BASE}/6_report.json"])
def test_missing_file(work, name):
    os.remove(work / name)
    fails(work, "is missing")


def test_route_report_disagrees(work):
    (work / DRC).write_text("violation type: Metal Spacing\n\tsrcs: net:VDD net:clk\n")
    fails(work, "DRC report lists 1")


def test_route_log_without_count(work):
    (work / ROUTE_LOG).write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    fails(work, "no count of violations")


def test_route_count_garbled(work):
    edit(work, ROUTE_LOG, "Number of violations = 0.", "Number of violations = ?.")
    fails(work, "garbled")


def test_corner_missing(work):
    edit(work, "sta.txt", "hold fast\n", "")
    fails(work, "0 tables for hold at fast")


def test_table_empty(work):
    text = (work / "sta.txt").read_text()
    start = text.index("setup fast\n") + len("setup fast\n")
    end = text.index("hold fast\n")
    (work / "sta.txt").write_text(text[:start] + "No paths found.\n\n" + text[end:])
    fails(work, "no slack table")


def test_slack_garbled(work):
    edit(work, "sta.txt", "clk                                     0.2813",
         "clk                                     0.28.13")
    fails(work, "garbled line")


def test_unconstrained_endpoint(work):
    edit(work, "sta.txt", "  pd\nsetup slow", "  pd\nWarning: There are 3 unconstrained endpoints.\nsetup slow")
    fails(work, "unconstrained endpoints")


def test_synchronous_port_without_delay(work):
    edit(work, "sta.txt", "  pd\nsetup slow", "  pd\n  ready\nsetup slow")
    fails(work, "['ready']")
