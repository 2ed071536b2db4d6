"""Figures of the stepper's flow (flow/run.sh) from its work folder: the detailed router's log and
DRC report, and OpenSTA's slack at each corner (sta.txt, written by flow/sta.tcl).

Figures:
  route_violations        the router's last count, equal to the entries of its DRC report
  setup_slack_ns          the worst of setup_slack_slow_ns and setup_slack_fast_ns
  setup_slack_CORNER_ns   the worst group at that corner: setup, recovery and max delay
  hold_slack_ns           the worst of hold_slack_slow_ns and hold_slack_fast_ns
  hold_slack_CORNER_ns    the worst group at that corner: hold and removal
  cells, area_um2         standard cells without fill, and their area (the flow's final metrics)
  core_area_um2, die_area_um2

Fails with no figure when a file is missing, the router's count and its report disagree, a corner's
table is missing, empty, repeated or garbled, or check_setup finds more than the asynchronous ports
unconstrained.
"""
import json
import os
import re
import sys

CORNERS = ("slow", "fast")
ROUTE_LOG = "logs/ihp-sg13g2/ogl_stepper/base/5_2_route.log"
DRC_REPORT = "reports/ihp-sg13g2/ogl_stepper/base/5_route_drc.rpt"
METRICS = "logs/ihp-sg13g2/ogl_stepper/base/6_report.json"
STA = "sta.txt"
# the SDC's asynchronous ports: no input or output delay by design
ASYNC_PORTS = {"pd_req", "rst_n", "pd"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Fail(Exception):
    pass


def read(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise Fail(f"{path} is missing")
    with open(path) as f:
        return f.read()


def route_violations(log, drc):
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.M)
    if not counts:
        raise Fail("the router's log has no count of violations")
    if len(counts) != log.count("Number of violations ="):
        raise Fail("a count of violations in the router's log is garbled")
    last = int(counts[-1])
    entries = len(re.findall(r"^violation type:", drc, re.M))
    if entries != last:
        raise Fail(f"the router counts {last} violations, its DRC report lists {entries}")
    return last


def check_setup(text):
    """The lines between 'check_setup' and the first table: only the asynchronous ports may lack a
    delay."""
    m = re.search(r"^check_setup\n(.*?)(?=^setup )", text, re.M | re.S)
    if not m:
        raise Fail("sta.txt has no check_setup section before the tables")
    ports, kind = set(), None
    for line in m.group(1).splitlines():
        if not line.strip() or line.startswith("[INFO"):
            continue
        w = re.match(r"Warning: There (?:is|are) \d+ (input|output) ports? missing set_\1_delay\.$", line)
        if w:
            kind = w.group(1)
        elif kind and re.match(r"\s+\S+$", line):
            ports.add(line.strip())
        else:
            raise Fail(f"check_setup: {line.strip()}")
    extra = ports - ASYNC_PORTS
    if extra:
        raise Fail(f"check_setup: ports with no delay beyond the asynchronous ones: {sorted(extra)}")
    return ports


def table(text, check, corner):
    """Worst slack over the groups of one 'Group Slack' table, under the line 'CHECK CORNER'."""
    marks = re.findall(rf"^{check} {corner}$", text, re.M)
    if len(marks) != 1:
        raise Fail(f"sta.txt has {len(marks)} tables for {check} at {corner}, not one")
    lines = text[re.search(rf"^{check} {corner}$", text, re.M).end():].lstrip("\n").splitlines()
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or not re.fullmatch(r"-+", lines[1]):
        raise Fail(f"{check} at {corner}: no slack table")
    slacks = {}
    for line in lines[2:]:
        if not line.strip():
            break
        m = re.fullmatch(rf"(\S.*?)\s+({NUMBER})", line.strip())
        if not m:
            raise Fail(f"{check} at {corner}: garbled line {line.strip()!r}")
        slacks[m.group(1)] = float(m.group(2))
    if not slacks:
        raise Fail(f"{check} at {corner}: no path group")
    return min(slacks.values())


def metrics(text):
    try:
        m = json.loads(text)
        return {
            "cells": int(m["finish__design__instance__count__stdcell"]),
            "area_um2": float(m["finish__design__instance__area__stdcell"]),
            "core_area_um2": float(m["finish__design__core__area"]),
            "die_area_um2": float(m["finish__design__die__area"]),
        }
    except (ValueError, KeyError, TypeError) as error:
        raise Fail(f"the flow's final metrics: {error}") from None


def figures(folder):
    out = {"route_violations": route_violations(read(folder, ROUTE_LOG), read(folder, DRC_REPORT))}
    sta = read(folder, STA)
    check_setup(sta)
    for check in ("setup", "hold"):
        worst = {corner: table(sta, check, corner) for corner in CORNERS}
        out[f"{check}_slack_ns"] = min(worst.values())
        for corner in CORNERS:
            out[f"{check}_slack_{corner}_ns"] = worst[corner]
    out.update(metrics(read(folder, METRICS)))
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py FLOW_WORK_FOLDER", file=sys.stderr)
        return 1
    try:
        out = figures(argv[1])
    except Fail as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
