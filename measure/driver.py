"""Break-before-make and edges of one switch driver at bit 6's load, from benches/driver.sp's
driver.txt (wrdata with names: time, in/ctl/ctlb of cases c and x, ctl/ctlb of cases h and l,
vddlo). Cases: c the corner's supplies, x VDDH 3.6 V against VDDL 1.08 V, h and l VDDH up first
with VDDL ramped up later and down again (input high, input low).

  bbm_overlap_v     max over the whole run of min(CTL, CTLB), cases c and x: the lower gate at
                    the moment both are highest (design review R1: must stay below 0.8 V)
  gap_ns            the shortest non-overlap gap at 0.8 V over both edges of c and x: from the
                    falling gate passing 0.8 V down to the rising gate passing 0.8 V up
  gap_max_ns        the longest such gap (the plan's 0.3-1 ns window)
  rise_ns           the slowest turn-on edge, 1.2 V -> 2.2 V, over both gates of c and x
  order_overlap_v   max over the whole run of min(CTL, CTLB) in cases h and l (supply order)

Edges are taken from 2 us on (the supplies ramp over the first microsecond); the overlaps
cover the whole run, power-up included. Each of c and x must show both edges (CTL up and CTLB up once each at least), and each rising gate's partner
must fall through 0.8 V within 5 ns of it (before: a gap; after: a negative gap, an overlap):
otherwise the run fails.
"""
import os

import numpy as np

from oglmeas import Fail, check_log, crossings, main, read_table

LEVEL = 0.8       # a switch gate above this may conduct (design review R1)
RISE_LO, RISE_HI = 1.2, 2.2
PAIR_WINDOW = 5e-9
T_ACT = 2e-6      # the supplies are up by 1 us; edges before 2 us are the power-up ramp's


def overlap(ctl, ctlb):
    return float(np.max(np.minimum(ctl, ctlb)))


def gaps(t, ctl, ctlb):
    """Non-overlap gaps (s) for each rising 0.8 V crossing of either gate, against the other
    gate's nearest falling crossing (negative when the rising gate passed 0.8 V first). Fails when an edge direction is missing or has no
    partner within PAIR_WINDOW."""
    out = []
    for rising, falling, name in ((ctl, ctlb, "CTL"), (ctlb, ctl, "CTLB")):
        ups = crossings(t, rising, LEVEL, +1)
        ups = ups[ups >= T_ACT]
        downs = crossings(t, falling, LEVEL, -1)
        if len(ups) == 0:
            raise Fail(f"{name} never rises through {LEVEL} V")
        for up in ups:
            near = downs[np.abs(downs - up) <= PAIR_WINDOW]
            if len(near) == 0:
                raise Fail(f"{name} rose through {LEVEL} V at {up:.4g} s with the other gate not "
                           f"falling through it within {PAIR_WINDOW:g} s")
            out.append(up - near[np.argmin(np.abs(near - up))])
    return out


def rises(t, v, name):
    """1.2 -> 2.2 V times (s) of every rising edge."""
    lows = crossings(t, v, RISE_LO, +1)
    lows = lows[lows >= T_ACT]
    highs = crossings(t, v, RISE_HI, +1)
    if len(lows) == 0:
        raise Fail(f"{name} never rises through {RISE_LO} V")
    out = []
    for low in lows:
        after = highs[highs >= low]
        if len(after) == 0:
            raise Fail(f"{name} rises through {RISE_LO} V at {low:.4g} s but never reaches {RISE_HI} V")
        out.append(after[0] - low)
    return out


def measure(folder):
    check_log(folder)
    names = ["time", "inc", "ctlc", "ctlbc", "inx", "ctlx", "ctlbx", "ctlh", "ctlbh", "ctll", "ctlbl"]
    data = read_table(os.path.join(folder, "driver.txt"), names, min_rows=100)
    t = data["time"]
    overlaps, gap_list, rise_list = [], [], []
    for case in ("c", "x"):
        ctl, ctlb = data["ctl" + case], data["ctlb" + case]
        overlaps.append(overlap(ctl, ctlb))
        gap_list += gaps(t, ctl, ctlb)
        rise_list += rises(t, ctl, "ctl" + case) + rises(t, ctlb, "ctlb" + case)
    order = max(overlap(data["ctlh"], data["ctlbh"]), overlap(data["ctll"], data["ctlbl"]))
    return [
        ("bbm_overlap_v", max(overlaps)),
        ("gap_ns", min(gap_list) * 1e9),
        ("gap_max_ns", max(gap_list) * 1e9),
        ("rise_ns", max(rise_list) * 1e9),
        ("order_overlap_v", order),
    ]


if __name__ == "__main__":
    main(measure)
