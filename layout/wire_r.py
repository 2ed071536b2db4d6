"""Wire resistance of ogl_core's critical paths, from the drawn plan (layout/ogl_core.py).

    python3 layout/wire_r.py                       the table
    python3 layout/wire_r.py --core OUT.sp SRC.sp  also a copy of ogl_core (SRC.sp) with those
                                                   resistances in series, for a core_dc run

Each path is squares (length / width) times the layer's sheet resistance, plus its cuts (count in
parallel times the resistance of one). Sheet and cut resistances are the kit's typical values
(SG13G2 interconnect description of the typical corner: Metal1 0.110, Metal2-5 0.088, TopMetal1
0.018, TopMetal2 0.011 Ohm/sq; Via1-4 9, TopVia1 2.2, TopVia2 1.1 Ohm per cut).
A rail is a line along x: the switch blocks that feed it and draw from it sit at their centres,
each behind its columns (Metal3, its cuts to the rail and to the unit rows' bands).
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ogl_core as L  # noqa: E402

SHEET = {"M1": 0.110, "M2": 0.088, "M3": 0.088, "M4": 0.088, "M5": 0.088, "TM1": 0.018, "TM2": 0.011}
CUT_R = {"V1": 9.0, "V2": 9.0, "V3": 9.0, "V4": 9.0, "TV1": 2.2, "TV2": 1.1}


def wire(layer, length, width):
    return SHEET[layer] * abs(length) / width


def cuts(cut, n):
    if n < 1:
        raise ValueError(f"a path through no {cut}")
    return CUT_R[cut] / n


def count(size, pitch, span):
    """Cuts of an array in one direction over a span (as Plan.cuts lays them)."""
    return int((span - size) / pitch + 1e-6) + 1


def rail_per_um(net, info, strap=True):
    """Ohm per um along a gap rail: Metal4, Metal5 and TopMetal1 in parallel, and TopMetal2 away
    from the runs that come down through the gaps (strap=False: beside them)."""
    x0, y0, x1, y1 = info["rails"][net]
    h = y1 - y0
    g = h / SHEET["M4"] + h / SHEET["M5"] + (h - 1.0) / SHEET["TM1"] + strap * (h - 3.0) / SHEET["TM2"]
    return 1.0 / g


def rail_r(net, info, xa, xb):
    """Along the rail from xa to xb."""
    lo, hi = sorted((xa, xb))
    b0, b1 = info["bundle_span"]
    b0, b1 = b0 - 5.0, b1 + 5.0
    inside = max(0.0, min(hi, b1) - max(lo, b0))
    return inside * rail_per_um(net, info, False) + (hi - lo - inside) * rail_per_um(net, info, True)


def column_r(block, rail, info, ylist):
    """A block's columns to its rail, all in parallel: the cuts at the rail, the Metal3 run to the
    middle unit row, and each unit row's cuts to its band and strips."""
    x0, y0, x1, y1 = info["rails"][rail]
    size, pitch = L.CUT[ "V3"][0], L.CUT["V3"][1]
    n3 = count(size, pitch, L.COL_W - 0.1) * count(size, pitch, (y1 - y0) - 0.4 - 0.1)
    ys = ylist[:block["rows"]]
    ymid = sum(ys) / len(ys) + L.WF / 2
    run = min(abs(ymid - y0), abs(ymid - y1))
    band = L.WF / 2 - 0.35 if block["source"] else L.WF - 0.2
    n2 = count(size, pitch, L.COL_W - 0.1) * count(size, pitch, band - 0.1)
    strips = 2 if (block["source"] == rail or not block["source"]) else 1
    n1 = count(size, pitch, band - 0.1)
    per_row = cuts("V2", n2) + cuts("V1", n1 * strips)
    # Metal3 with its Metal4 copy over the row; Metal3 alone through the gap to the far rail
    in_gap = abs(y1 - y0) + 1.0 if run > 0 else 0.0
    two = 1.0 / (1.0 / wire("M3", run - in_gap, L.COL_W) + 1.0 / wire("M4", run - in_gap, L.COL_W))
    col = cuts("V3", n3) + two + wire("M3", in_gap, L.COL_W) + per_row / block["rows"]
    return col / block["cols"]


def rail_paths(info):
    """For each rail: its attachments (x, what, R to the rail) and its Ohm per um."""
    out = {}
    for i in range(8):
        for net in L.rail_nets(i):
            att = []
            if i <= 6:
                for b in info["sw"][i]["blocks"]:
                    if b["drain"] == net:
                        att.append(((b["x0"] + b["x1"]) / 2, b["name"], column_r(b, net, info, info["sw"][i]["ys"])))
            if i >= 1:
                for b in info["sw"][i - 1]["blocks"]:
                    if b["source"] == net:
                        att.append(((b["x0"] + b["x1"]) / 2, b["name"] + " source",
                                    column_r(b, net, info, info["sw"][i - 1]["ys"])))
            if net in info["bundle"]:
                att.append((info["bundle"][net], "tap", 0.0))
            out[net] = dict(att=sorted(att), per_um=rail_per_um(net, info))
    return out


def leg_r(net, info):
    """From the rail's tap to the head of the leg's unit: TopVia2 at the rail, the TopMetal2 run, the
    stack to the Metal3 track, the track to the head, the head's stub and cuts."""
    res = info["res"]
    x = info["bundle"][net]
    rail = info["rails"][net]
    ty = res["tracks_top"][net]
    n_tv2 = count(0.9, 1.96, L.RUN_W - 1.0) * count(0.9, 1.96, (rail[3] - rail[1]) - 2.0)
    rows = count(0.19, 0.48, L.RT_W - 0.1)
    run = (rail[1] + rail[3]) / 2 - ty
    stack = (cuts("TV2", count(0.9, 1.96, L.RUN_W - 1.0) * count(0.9, 1.96, 1.0))
             + cuts("TV1", count(0.42, 0.84, L.RUN_W - 0.84) * count(0.42, 0.84, 2.0 - 0.84))
             + cuts("V4", count(0.19, 0.48, L.RUN_W - 0.1) * count(0.19, 0.48, 2.0 - 0.1))
             + cuts("V3", count(0.19, 0.48, L.RUN_W - 0.1) * rows))
    unit = next(k for k, (name, nt, nb) in enumerate(L.RROW) if nt == net)
    xh = res["xr0"] + unit * L.RPITCH + 1.0
    track = wire("M3", xh - x, L.RT_W)
    stub = cuts("V2", count(0.19, 0.48, 1.8 - 0.1) * rows) + wire("M2", 1.6, 1.8) + cuts("V1", count(0.19, 0.48, 1.7))
    return dict(tv2=cuts("TV2", n_tv2), run=wire("TM2", run, L.RUN_W), stack=stack, track=track, stub=stub)


def feed_r(net, info):
    """A reference pad's TopVia2 onto its rail (the port's feed)."""
    rail = info["rails"][net]
    x0p, x1p = (info["bundle"]["VREFL"] - L.RUN_W / 2, info["xc"] + 12.0) if net == "VREFL" else \
        (info["xc"] - 12.0, info["bundle"]["VREFH"] + L.RUN_W / 2)
    n = count(0.9, 1.96, (x1p - x0p) - 1.0) * count(0.9, 1.96, (rail[3] - rail[1]) - 2.0)
    return cuts("TV2", n), ((x0p + x1p) / 2)


def lad_r(info):
    res = info["res"]
    lo, hi = res["spans"]["top"]["LAD"]
    xs = [res["xr0"] + k * L.RPITCH + 1.0 for k, (name, nt, nb) in enumerate(L.RROW) if nt == "LAD"]
    label = (lo + hi) / 2
    rows = count(0.19, 0.48, L.RT_W - 0.1)
    stub = cuts("V2", count(0.19, 0.48, 1.7) * rows) + wire("M2", 1.6, 1.8) + cuts("V1", count(0.19, 0.48, 1.7))
    return stub + max(wire("M3", x - label, L.RT_W) for x in xs)





def table(info):
    rails = rail_paths(info)
    rows = []
    for net in ("VREFH", "VREFL"):
        tv2, xf = feed_r(net, info)
        r = rails[net]
        worst = max(att for att in r["att"] if att[1] != "tap")
        far = max((rail_r(net, info, x, xf) + rc, name) for x, name, rc in r["att"] if name != "tap")
        rows.append((f"{net} feed", "pad TopVia2 onto the rail", tv2))
        rows.append((f"{net} rail", f"pad to the farthest block ({far[1]}), with its columns", far[0]))
    for i in (6, 5, 4, 3, 2, 1, 0):
        for net in L.rail_nets(i):
            r = rails[net]
            # the compensation dummies carry no current
            drains = [a for a in r["att"] if not a[1].endswith("source") and a[1] != "tap" and "xcmp" not in a[1]]
            sources = [a for a in r["att"] if a[1].endswith("source")]
            if not drains:
                continue
            worst = 0.0
            pair = ("", "")
            for xd, nd, rd in drains:
                for xs, ns, rs in (sources or [(xd, "-", 0.0)]):
                    v = rd + rs + rail_r(net, info, xd, xs)
                    if v > worst:
                        worst, pair = v, (nd, ns)
            rows.append((f"{net} rail", f"worst drain block to source block ({pair[0]} -> {pair[1]})", worst))
    for i in (6, 5, 4, 3, 2, 1, 0):
        net = f"p{i}"
        parts = leg_r(net, info)
        rows.append((f"leg {i}", "rail tap to the leg's head: " + ", ".join(f"{k} {v:.3f}" for k, v in parts.items()),
                     sum(parts.values())))
    rows.append(("LAD", "ladder heads to the port label", lad_r(info)))
    return rows, rails


# ---------------------------------------------------------------------------------------------
# a copy of the core with the resistances in series: each DPDT written out as its four devices,
# each device on its own rail node; the rails as chains of resistors through their attachments

def core_copy(src, info):
    text = Path(src).read_text()
    rails = rail_paths(info)
    sw = {}
    for m in re.finditer(r"^XSW(\d) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) ogl_dpdt w=(\S+) l=(\S+) ng=(\S+)$", text, re.M):
        sw[int(m[1])] = m
    if len(sw) != 7:
        raise SystemExit(f"wire_r: {src} has {len(sw)} ogl_dpdt lines, not 7")
    out, extra = [], []
    node = {}

    def rail_node(net, name):
        return node[(net, name)]

    # rails: chains through the attachments in x order; each attachment its own node behind its R
    for net, r in rails.items():
        prev = None
        for k, (x, name, rc) in enumerate(r["att"]):
            tap = f"{net}_w{k}"
            if prev is not None:
                extra.append(f"RW{net}_{k} {prev[0]} {tap} {max(1e-3, rail_r(net, info, prev[1], x)):.6g}")
            if name == "tap":
                node[(net, "tap")] = tap
            else:
                dev = f"{net}_d{k}"
                extra.append(f"RW{net}_c{k} {tap} {dev} {max(1e-3, rc):.6g}")
                node[(net, name)] = dev
            prev = (tap, x)
        # the rail's own name (the compensation's tap, no current) on its first node; the
        # references' names are their ports, fed below
        if net not in ("VREFH", "VREFL"):
            extra.append(f"RW{net}_name {net} {net}_w0 1e-3")
    # reference feeds: the pad onto the rail's nearest node
    for net in ("VREFH", "VREFL"):
        tv2, xf = feed_r(net, info)
        near = min(range(len(rails[net]["att"])), key=lambda k: abs(rails[net]["att"][k][0] - xf))
        extra.append(f"RW{net}_feed {net} {net}_w{near} {tv2:.6g}")
    # the switches, device by device
    for bit, m in sw.items():
        a, b, ctl, ctlb, p, q = m[2], m[3], m[4], m[5], m[6], m[7]
        w, l, ng = m[9], m[10], m[11]
        devs = {"XMAP": (p, ctlb, a), "XMBQ": (q, ctlb, b), "XMBP": (p, ctl, b), "XMAQ": (q, ctl, a)}
        for name, (d, g, s) in devs.items():
            bname = f"xsw{bit}_{name}"
            dn = rail_node(d, bname)
            sn = rail_node(s, bname + " source")
            out.append(f"XSW{bit}{name[1:]} {dn} {g} {sn} VSS sg13_hv_nmos w={w} l={l} ng={ng}")
    text = re.sub(r"^XSW\d .*ogl_dpdt.*$\n", "", text, flags=re.M)
    # the legs: the p end of each leg unit behind its path from the rail's tap
    for i in range(7):
        parts = leg_r(f"p{i}", info)
        extra.append(f"RWleg{i} {node[(f'p{i}', 'tap')]} p{i}_leg {sum(parts.values()):.6g}")
        text = re.sub(rf"^(XRL{i}B m{i}) p{i} ", rf"\1 p{i}_leg ", text, flags=re.M)
    # the termination's reference ends, and LAD
    extra.append(f"RWlad LAD_in LAD {lad_r(info):.6g}")
    text = re.sub(r"^(XRS6) LAD ", r"\1 LAD_in ", text, flags=re.M)
    text = re.sub(r"^(XRL6A) LAD ", r"\1 LAD_in ", text, flags=re.M)
    body = "* wire resistance of the drawn core (layout/wire_r.py), in series\n" + "\n".join(out + extra) + "\n"
    return re.sub(r"^\.ends ogl_core", body + ".ends ogl_core", text, flags=re.M)


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("--core", nargs=2, metavar=("OUT", "SRC"))
    args = ap.parse_args(argv)
    plan, info = L.build()
    rows, rails = table(info)
    print(f"{'path':<12} {'R (Ohm)':>9}  how")
    for name, how, r in rows:
        print(f"{name:<12} {r:9.4f}  {how}")
    for net in ("VREFH", "VREFL", "p6", "q6", "p5", "q5"):
        print(f"rail {net}: {rails[net]['per_um'] * 1000:.3f} mOhm/um")
    if args.core:
        out, src = args.core
        Path(out).write_text(core_copy(src, info))
        print(f"wire_r: core with wire resistance -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
