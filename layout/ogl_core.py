# ogl_core drawn by script: the kit's parameterised cells (SG13_dev), placed one at a time, and
# straight runs on a grid between them (no router). Run under KLayout:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ogl_core.py \
#       -rd gds=build/gds/ogl_core.gds [-rd png=doc/layout-ogl_core.png]
# Imported without KLayout (layout/wire_r.py), it gives the same plan: every drawn box with its net.
# The drawing is described in doc/layout.md.

import math

# ---------------------------------------------------------------------------------------------
# sizes: every device of ip/ogl_core.sp, ip/ogl_dpdt.sp, ip/ogl_driver.sp and ip/ogl_comp.sp (um).
# A change of the schematic's sizes is an edit here.

# switch unit: one sg13_hv_nmos; each of a bit's four switch devices is a whole number of units
UNIT = dict(w=20.0, l=0.6, ng=2)
UNITS = {6: 48, 5: 48, 4: 24, 3: 12, 2: 6, 1: 4, 0: 2}
# drawing only: unit rows of each switch device's block (its columns are UNITS / ROWS)
ROWS = {6: 4, 5: 4, 4: 2, 3: 2, 2: 1, 1: 1, 0: 1}

# ladder unit: rppd w x l, every R one unit, 2R two, 4R four
RPPD = dict(w=2.0, l=77.0)
# leg delay capacitors (cap_cmim w x l, top plate on the leg's midpoint, bottom plate on VSS)
LEG_CAPS = {"XCM6": ("m6", 10.0, 10.0), "XCM5": ("m5", 7.2, 7.2)}

# driver devices common to every bit: kind, w, l, ng, drain, gate, source
DRIVER = {
    "XMLP": ("plv", 1.0, 0.13, 1, "inb", "IN", "VDDL"),
    "XMLN": ("nlv", 0.5, 0.13, 1, "inb", "IN", "VSS"),
    "XMS1": ("nhv", 8.0, 0.45, 2, "x", "IN", "VSS"),
    "XMS2": ("nhv", 8.0, 0.45, 2, "y", "inb", "VSS"),
    "XMSP1": ("phv", 0.6, 1.5, 1, "x", "y", "sx"),
    "XMSP2": ("phv", 0.6, 1.5, 1, "y", "x", "sy"),
    "XMSL1": ("phv", 1.0, 0.5, 1, "sx", "VSS", "VDDH"),
    "XMSL2": ("phv", 1.0, 0.5, 1, "sy", "VSS", "VDDH"),
    "XMNA1": ("nhv", 2.0, 0.6, 1, "na", "x", "VSS"),
    "XMNA2": ("nhv", 4.0, 0.6, 1, "na", "CTLB", "VSS"),
    "XMPA1": ("phv", 12.0, 0.5, 2, "pa", "x", "VDDH"),
    "XMPA2": ("phv", 12.0, 0.5, 2, "na", "CTLB", "pa"),
    "XMNB1": ("nhv", 2.0, 0.6, 1, "nb", "y", "VSS"),
    "XMNB2": ("nhv", 4.0, 0.6, 1, "nb", "CTL", "VSS"),
    "XMPB1": ("phv", 12.0, 0.5, 2, "pb", "y", "VDDH"),
    "XMPB2": ("phv", 12.0, 0.5, 2, "nb", "CTL", "pb"),
}
# driver output inverters per bit: first stage pMOS, nMOS, second stage pMOS, nMOS widths
# (lengths 0.5 / 0.6 um); the first stage drives ia/ib, the second CTL/CTLB
DRIVER_OUT = {
    6: (42.0, 18.0, 336.0, 144.0),
    5: (42.0, 18.0, 336.0, 144.0),
    4: (21.0, 9.0, 168.0, 72.0),
    3: (10.5, 4.5, 84.0, 36.0),
    2: (5.25, 2.25, 42.0, 18.0),
    1: (3.5, 1.5, 28.0, 12.0),
    0: (1.75, 0.75, 14.0, 6.0),
}
# charge compensation (ogl_comp) of bits 6 and 5: two inverters beside the driver, and four
# dummy blocks of units (source = drain = the rail) in the switch row
COMP_BITS = [6, 5]
COMP = {
    "XMNBP": ("phv", 60.0, 0.5, 4, "ctlbn", "CTLB", "VDDH"), "XMNBN": ("nhv", 24.0, 0.6, 2, "ctlbn", "CTLB", "VSS"),
    "XMNCP": ("phv", 60.0, 0.5, 4, "ctln", "CTL", "VDDH"), "XMNCN": ("nhv", 24.0, 0.6, 2, "ctln", "CTL", "VSS"),
}
COMP_DUMMY = {"XDPB": ("P", "ctlbn"), "XDPC": ("P", "ctln"), "XDQB": ("Q", "ctlbn"), "XDQC": ("Q", "ctln")}
COMP_UNITS, COMP_ROWS = 12, 2
BITS = [6, 5, 4, 3, 2, 1, 0]

# ---------------------------------------------------------------------------------------------
# the kit's layers (GDS layer, datatype) and the rules used below (SG13G2 layout rules)

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "TGO": (44, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
    "TV2": (133, 0), "TM2": (134, 0),
}
TEXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25), "M5": (67, 25),
        "TM1": (126, 25), "TM2": (134, 25)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
# cut: size, pitch in arrays, enclosure by the metal below, by the metal above
CUT = {"V1": (0.19, 0.48, 0.05, 0.05), "V2": (0.19, 0.48, 0.05, 0.05), "V3": (0.19, 0.48, 0.05, 0.05),
       "V4": (0.19, 0.48, 0.05, 0.05), "TV1": (0.42, 0.84, 0.10, 0.42), "TV2": (0.9, 1.96, 0.5, 0.5)}
VIA_ABOVE = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4", "M5": "TV1", "TM1": "TV2"}
GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


class Plan:
    """Boxes (layer, x0, y0, x1, y1, net), the kit's cells (name, params, x, y) and labels."""

    def __init__(self):
        self.boxes, self.cells, self.texts = [], [], []
        self.notes = {}

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            raise ValueError(f"empty {layer} box at ({x0}, {y0})")
        self.boxes.append((layer, x0, y0, x1, y1, net))

    def cell(self, name, x, y, **params):
        self.cells.append((name, {k: (f"{v:g}u" if isinstance(v, float) else str(v)) for k, v in params.items()},
                           snap(x), snap(y)))

    def text(self, layer, s, x, y):
        self.texts.append((layer, s, snap(x), snap(y)))

    def cuts(self, cut, x0, y0, x1, y1, net=None):
        """An array of cuts filling the rectangle (already inside both metals' enclosure)."""
        size, pitch = CUT[cut][0], CUT[cut][1]
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        nx, ny = int((x1 - x0 - size) / pitch + 1e-6) + 1, int((y1 - y0 - size) / pitch + 1e-6) + 1
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            raise ValueError(f"no room for {cut} in ({x0:.3f},{y0:.3f};{x1:.3f},{y1:.3f})")
        ox = snap(x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2)
        oy = snap(y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(cut, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size, net)

    def via(self, lower, x0, y0, x1, y1, net=None):
        """Cuts between metal `lower` and the one above, both covering the rectangle."""
        cut = VIA_ABOVE[lower]
        e = max(CUT[cut][2], CUT[cut][3])
        self.cuts(cut, x0 + e, y0 + e, x1 - e, y1 - e, net)

    def stack(self, lo, hi, x0, y0, x1, y1, net=None, pads=True):
        """Metal pads from lo to hi over the rectangle, with cuts between each pair."""
        i, j = METALS.index(lo), METALS.index(hi)
        for k in range(i, j + 1):
            if pads or k not in (i, j):
                self.box(METALS[k], x0, y0, x1, y1, net)
        for k in range(i, j):
            self.via(METALS[k], x0, y0, x1, y1, net)


# ---------------------------------------------------------------------------------------------
# a MOS device of the kit: one PCell of nf fingers, a gate bar on the channel side, S strips to
# the rail side, a Metal2 drain band over the active area.

PCELL = {"nhv": "nmosHV", "phv": "pmosHV", "nlv": "nmos", "plv": "pmos"}


def fingers(w, ng, hmax):
    """Fingers of a device: a multiple of the schematic's ng with each finger at most hmax
    (and at least 0.5 um so a drain band and its cuts fit)."""
    nf = ng * max(1, math.ceil(w / ng / hmax - 1e-9))
    while nf > 1 and w / nf < 0.5:
        nf -= 1
    wf = snap(w / nf)
    return nf, wf


class Mos:
    """Geometry of one PCell MOS at (x, y) (its active area's lower left corner)."""

    def __init__(self, kind, x, y, wf, nf, l):
        self.kind, self.x, self.y, self.wf, self.nf, self.l = kind, snap(x), snap(y), wf, nf, l
        self.fp = l + 0.38
        self.width = nf * self.fp + 0.30

    def strip(self, k):
        """Centre x of the k-th source/drain strip (even: source, odd: drain)."""
        return self.x + 0.15 + k * self.fp

    def gate(self, k):
        return self.x + 0.34 + k * self.fp


def draw_mos(plan, kind, x, y, wf, nf, l, d, g, s, up, rail_edge=None, g_x=None, d_w=0.3,
             s_bar_x=None, d_riser=True):
    """A device with its channel side up (nMOS below a channel) or down (pMOS above one).
    Returns the Mos and its riser points {net: [(x, y_from)]}. rail_edge: the y of the source
    rail's near edge (sources run straight to it); else s_bar_x gives the x of the side riser
    of a source bar."""
    m = Mos(kind, x, y, wf, nf, l)
    plan.cell(PCELL[kind], m.x, m.y, w=snap(wf * nf), l=l, ng=nf)
    top, bot = m.y + wf, m.y
    sgn = 1 if up else -1
    edge = top if up else bot            # the channel-side edge of the active area
    far = bot if up else top             # the rail-side edge
    risers = {}
    # strips (net-tagged copies of the PCell's own Metal1)
    for k in range(nf + 1):
        plan.box("M1", m.strip(k) - 0.08, bot, m.strip(k) + 0.08, top, s if k % 2 == 0 else d)
    # gate bar: poly, contacts over every finger, Metal1 out to the gate riser at the left
    gx0, gx1 = m.gate(0) - 0.1, m.gate(nf - 1) + l + 0.1
    py0, py1 = edge + sgn * 0.11, edge + sgn * 0.46
    plan.box("GatPoly", gx0, py0, gx1, py1)
    cy0, cy1 = edge + sgn * 0.23, edge + sgn * 0.39
    for k in range(nf):
        cx = m.gate(k) + l / 2
        plan.box("Cont", cx - 0.08, cy0, cx + 0.08, cy1)
    gx = m.x - 0.40 if g_x is None else g_x
    my0, my1 = edge + sgn * 0.18, edge + sgn * 0.44
    plan.box("M1", min(gx - 0.15, gx0), my0, max(gx1, gx + 0.15), my1, g)
    # the gate riser's cut sits on a pad of the bar
    plan.box("M1", gx - 0.15, edge + sgn * 0.165, gx + 0.15, edge + sgn * 0.455, g)
    plan.box("V1", gx - 0.095, (my0 + my1) / 2 - 0.095, gx + 0.095, (my0 + my1) / 2 + 0.095, g)
    risers.setdefault(g, []).append((gx, (my0 + my1) / 2, 0.3))
    # drain band over the active area, cuts on every drain strip
    dks = [k for k in range(1, nf + 1, 2)]
    by0, by1 = bot + 0.1, top - 0.1
    bx0, bx1 = m.strip(dks[0]) - 0.15, m.strip(dks[-1]) + 0.15
    plan.box("M2", bx0, by0, bx1, by1, d)
    for k in dks:
        xs = m.strip(k)
        plan.box("M1", xs - 0.145, by0, xs + 0.145, by1, d)
        plan.cuts("V1", xs - 0.095, by0 + 0.05, xs + 0.095, by1 - 0.05, d)
    if d_riser:
        risers.setdefault(d, []).append((m.strip(dks[0]), edge - sgn * 0.2, d_w))
    # sources
    sks = [k for k in range(0, nf + 1, 2)]
    if rail_edge is not None:
        for k in sks:
            xs = m.strip(k)
            plan.box("M1", xs - 0.15, far, xs + 0.15, rail_edge, s)
    else:
        # source bar beyond the rail-side edge, and its side riser at s_bar_x
        b0, b1 = far - sgn * 0.6, far - sgn * 0.9
        for k in sks:
            xs = m.strip(k)
            plan.box("M1", xs - 0.15, far, xs + 0.15, b1, s)
        plan.box("M1", s_bar_x - 0.15, b0, m.strip(sks[-1]) + 0.15, b1, s)
        plan.box("M1", s_bar_x - 0.15, b0, s_bar_x + 0.15, b1, s)
        plan.box("V1", s_bar_x - 0.095, (b0 + b1) / 2 - 0.095, s_bar_x + 0.095, (b0 + b1) / 2 + 0.095, s)
        risers.setdefault(s, []).append((s_bar_x, (b0 + b1) / 2, 0.3))
    return m, risers


# ---------------------------------------------------------------------------------------------
# the driver of one bit: a row of slots, pMOS above a channel of Metal3 tracks, nMOS below;
# Metal2 risers from each terminal to its net's track.

HN, HP = 10.0, 12.0          # largest finger of the nMOS and pMOS halves
TRACK = 0.7                  # channel track pitch (0.3 um Metal3, 0.4 um space)


def driver_devices(bit):
    wp1, wn1, wp, wn = DRIVER_OUT[bit]
    devs = dict(DRIVER)
    devs.update({
        "XMIA1P": ("phv", wp1, 0.5, 2, "ia", "na", "VDDH"), "XMIA1N": ("nhv", wn1, 0.6, 2, "ia", "na", "VSS"),
        "XMIA2P": ("phv", wp, 0.5, 8, "CTL", "ia", "VDDH"), "XMIA2N": ("nhv", wn, 0.6, 4, "CTL", "ia", "VSS"),
        "XMIB1P": ("phv", wp1, 0.5, 2, "ib", "nb", "VDDH"), "XMIB1N": ("nhv", wn1, 0.6, 2, "ib", "nb", "VSS"),
        "XMIB2P": ("phv", wp, 0.5, 8, "CTLB", "ib", "VDDH"), "XMIB2N": ("nhv", wn, 0.6, 4, "CTLB", "ib", "VSS"),
    })
    if bit in COMP_BITS:
        devs.update(COMP)
    return devs


def driver_slots(bit):
    return SLOTS + (COMP_SLOTS if bit in COMP_BITS else [])


# slots left to right: one device, or a pMOS over an nMOS with the same drain and gate
SLOTS = [("XMLP", "XMLN"), (None, "XMS1"), (None, "XMS2"), ("XMSL1", None), ("XMSP1", None), ("XMSP2", None),
         ("XMSL2", None), ("XMPA1", None), (None, "XMNA1"), ("XMPA2", None), (None, "XMNA2"), ("XMPB1", None),
         (None, "XMNB1"), ("XMPB2", None), (None, "XMNB2"),
         ("XMIA1P", "XMIA1N"), ("XMIB1P", "XMIB1N"), ("XMIA2P", "XMIA2N"), ("XMIB2P", "XMIB2N")]
COMP_SLOTS = [("XMNBP", "XMNBN"), ("XMNCP", "XMNCN")]
STACKED_SAME = {("XMLP", "XMLN"), ("XMIA1P", "XMIA1N"), ("XMIB1P", "XMIB1N"), ("XMIA2P", "XMIA2N"),
                ("XMIB2P", "XMIB2N"), ("XMNBP", "XMNBN"), ("XMNCP", "XMNCN")}


def driver_height():
    return DRV_Y["top"]


# vertical plan of a driver stripe (local y)
DRV_Y = {}


def _driver_y(ntracks):
    y = {}
    y["vss0"], y["vss1"] = 0.0, 1.4            # VSS rail (Metal1 + Metal2), tie below it
    y["n0"] = 2.4                              # nMOS active bottom
    y["chan0"] = y["n0"] + HN + 1.2            # channel
    y["chan1"] = y["chan0"] + ntracks * TRACK + 0.5
    y["p0"] = y["chan1"] + 1.2                 # pMOS active bottom
    y["vdd0"] = y["p0"] + HP + 1.9             # VDDH rail
    y["vdd1"] = y["vdd0"] + 1.4
    y["top"] = y["vdd1"] + 0.6
    return y


NTRACKS = 15
DRV_Y.update(_driver_y(NTRACKS))


def driver_net(bit, net):
    """The core's name of a driver's net."""
    if net in ("VSS", "VDDH", "VDDL"):
        return net
    if net == "IN":
        return f"G{bit}"
    if net in ("CTL", "CTLB"):
        return net.lower() + str(bit)
    if net in ("ctln", "ctlbn"):
        return f"xcmp{bit}_{net}"
    return f"xdrv{bit}_{net}"


def draw_driver(plan, bit, x0, y0):
    """One driver at (x0, y0). Returns its right edge and where its CTL, CTLB drain bands are."""
    start = len(plan.boxes)
    info = _draw_driver(plan, bit, x0, y0)
    for i in range(start, len(plan.boxes)):
        layer, a, b, c, d, net = plan.boxes[i]
        if net is not None:
            plan.boxes[i] = (layer, a, b, c, d, driver_net(bit, net))
    return info


def _draw_driver(plan, bit, x0, y0):
    devs = driver_devices(bit)
    Y = {k: y0 + v for k, v in DRV_Y.items()}
    nets_of = {}      # net: list of (x, y_from, width)
    x = x0 + 1.0
    lv_end = None
    out = {}
    slot_spans = []
    for pname, nname in driver_slots(bit):
        names = [n for n in (pname, nname) if n]
        stacked = (pname, nname) in STACKED_SAME
        geo = {}
        for name in names:
            kind, w, l, ng, d, g, s = devs[name]
            nf, wf = fingers(w, ng, HP if kind[0] == "p" else HN)
            geo[name] = (kind, nf, wf, l, d, g, s)
        side = any(devs[n][6] not in ("VSS", "VDDH") for n in names)
        dx = x + (1.5 if side else 0.6)
        width = max(Mos(geo[n][0], 0, 0, geo[n][2], geo[n][1], geo[n][3]).width for n in names)
        big = stacked and width > 6.0
        for name in names:
            kind, nf, wf, l, d, g, s = geo[name]
            up = kind[0] == "n"
            ya = Y["n0"] if up else Y["p0"]
            rail = None
            if s == "VSS":
                rail = Y["vss1"]
            elif s == "VDDH":
                rail = Y["vdd0"]
            m, r = draw_mos(plan, kind, dx, ya, wf, nf, l, d, g, s, up, rail_edge=rail,
                            s_bar_x=x + 0.3 if rail is None else None, d_riser=not big)
            for net, pts in r.items():
                nets_of.setdefault(net, []).extend(pts)
            if big:
                out.setdefault(driver_net(bit, d), {})[kind[0]] = (m.strip(1) - 0.15, m.y + 0.1, m.strip(m.nf - (m.nf % 2 == 0)) + 0.15,
                                                 m.y + m.wf - 0.1)
        if big:
            # output stage: a wide drain riser joins the pMOS and nMOS drain bands across the channel
            dn = driver_net(bit, d)
            (px0, py0, px1, py1), (nx0, ny0, nx1, ny1) = out[dn]["p"], out[dn]["n"]
            rx0, rx1 = max(px0, nx0), min(px1, nx1)
            rx0, rx1 = rx1 - min(3.0, rx1 - rx0), rx1
            plan.box("M2", rx0, ny0, rx1, py1, d)
            nets_of.setdefault(d, []).append(((rx0 + rx1) / 2, Y["chan0"], rx1 - rx0))
            out[dn]["riser"] = (rx0, rx1)
        x_end = dx + width + 0.6
        slot_spans.append((x, x_end, names))
        if "XMLP" in names:
            lv_end = x_end
            lv = dict(x=dx, width=width)
        x = x_end + 0.7
    x1 = x
    # tracks: left-edge packing of every net's span (the limiters' VSS gates take no track: their
    # risers run down to the VSS rail)
    spans = {}
    for net, pts in nets_of.items():
        if net in ("VSS", "VDDH"):
            continue
        xs = [p[0] for p in pts]
        lo, hi = min(xs) - 0.4, max(xs) + 0.4
        if net == "IN":
            lo = x0 - 30.0
        if net == "VDDL":
            lo = x0 - 3.0
        spans[net] = (lo, hi)
    order = sorted(spans, key=lambda n: spans[n][0])
    tracks = []       # list of [end_x, [nets]]
    track_of = {}
    for net in order:
        lo, hi = spans[net]
        for t, tr in enumerate(tracks):
            if tr[0] + 0.5 < lo:
                tr[0] = hi
                tr[1].append(net)
                track_of[net] = t
                break
        else:
            tracks.append([hi, [net]])
            track_of[net] = len(tracks) - 1
    if len(tracks) > NTRACKS:
        raise ValueError(f"driver {bit}: {len(tracks)} tracks, room for {NTRACKS}")
    ty = {net: Y["chan0"] + 0.25 + t * TRACK + 0.15 for net, t in track_of.items()}
    for net, (lo, hi) in spans.items():
        plan.box("M3", lo, ty[net] - 0.15, hi, ty[net] + 0.15, net)
    # risers
    for net, pts in nets_of.items():
        done = []
        for (rx, ry, rw) in pts:
            if net == "VSS":
                # a VSS gate: straight down to the VSS rail
                plan.box("M2", rx - rw / 2, Y["vss1"] - 0.5, rx + rw / 2, ry + 0.2, net)
                continue
            yt = ty[net]
            plan.box("M2", rx - rw / 2, min(ry - 0.15, yt - 0.2), rx + rw / 2, max(ry + 0.15, yt + 0.2), net)
            if all(abs(rx - q) > 0.6 for q in done):
                plan.cuts("V2", rx - 0.095, yt - 0.095, rx + 0.095, yt + 0.095, net)
                done.append(rx)
    # rails: VSS at the bottom, VDDH at the top (Metal1 and Metal2), ties under them
    xl = x0 - 17.5
    hv0 = lv_end + 3.0          # the HV region starts here: the LV well and its tie stay apart
    plan.box("M1", x0, Y["vss0"] + 0.2, x1, Y["vss1"], "VSS")
    plan.box("M2", xl, Y["vss0"] + 0.2, x1, Y["vss1"], "VSS")
    plan.cuts("V1", x0 + 0.3, Y["vss0"] + 0.3, x1 - 0.3, Y["vss1"] - 0.1, "VSS")
    plan.cell("ptap1", x0 + 0.3, Y["vss0"] + 0.35, w=snap(lv_end - x0 - 0.6), l=0.5)
    plan.cell("ptap1", hv0 + 0.3, Y["vss0"] + 0.35, w=snap(x1 - hv0 - 0.6), l=0.5)
    plan.box("M2", xl, Y["vdd0"], x1, Y["vdd1"], "VDDH")
    plan.box("M1", hv0, Y["vdd0"], x1, Y["vdd1"], "VDDH")
    plan.cuts("V1", hv0 + 0.3, Y["vdd0"] + 0.1, x1 - 0.3, Y["vdd1"] - 0.1, "VDDH")
    plan.cell("ntap1", hv0 + 0.3, Y["vdd0"] + 0.2, w=snap(x1 - hv0 - 0.6), l=1.0)
    # wells: the HV pMOS well on VDDH; the LV pMOS well on VDDL with its own tie
    plan.box("NWell", hv0 - 0.6, Y["p0"] - 0.9, x1 + 0.6, Y["vdd1"] + 0.8, "VDDH")
    lx, lw = lv["x"], lv["width"]
    plan.cell("ntap1", lx, Y["p0"] + 2.4, w=1.0, l=1.0)
    plan.box("M1", lx + 0.08, Y["p0"] + 1.6, lx + 0.38, Y["p0"] + 3.2, "VDDL")
    plan.box("NWell", lx - 0.4, Y["p0"] - 0.4, lx + max(lw, 1.0) + 0.4, Y["p0"] + 3.7, "VDDL")
    return dict(x1=x1, Y=Y, out=out, tracks=ty, lv_end=lv_end, slots=slot_spans)


# ---------------------------------------------------------------------------------------------
# the switch rows: for each bit a row of blocks (the four switch devices, and on bits 6 and 5 the
# compensation dummies), each block columns x rows of units; Metal2 source and drain bands per unit row, Metal3 columns over the block to
# the rails in the gaps above (sources) and below (drains).

def unit_geometry():
    wf = UNIT["w"] / UNIT["ng"]
    fp = UNIT["l"] + 0.38
    aw = UNIT["ng"] * fp + 0.30
    pitch = 2 * math.ceil((aw + 0.70) / 2 / 0.01) * 0.01 + 0.0
    pitch = snap(pitch)
    return wf, fp, aw, pitch


WF, FP, AW, P = unit_geometry()
COL_A, COL_W = 0.25, 1.1                     # source column offset and width; drains at + P/2
ROW_PITCH = WF + 0.9                         # unit rows
TIE_EVERY = 2                                # a substrate tie row after this many unit rows
SPACER = 2 * P                               # between blocks: the two gate spines
# left to right: each pair of neighbours shares a rail (P, A, Q), so the current from a drain block
# of one row to a source block of the row below crosses at most two blocks of rail
SWITCH_BLOCKS = [("XMBP", "B", "P", "ctl"), ("XMAP", "A", "P", "ctlb"), ("XMAQ", "A", "Q", "ctl"),
                 ("XMBQ", "B", "Q", "ctlb")]


def blocks(bit):
    """The blocks of a switch row, left to right: (name, source pole or None for a dummy, drain
    pole, gate net, columns, rows)."""
    r = ROWS[bit]
    c = UNITS[bit] // r
    if c * r != UNITS[bit]:
        raise ValueError(f"bit {bit}: {UNITS[bit]} units do not fill {r} rows")
    sw = [(f"xsw{bit}_{n}", sp, dp, g + str(bit), c, r) for n, sp, dp, g in SWITCH_BLOCKS]
    if bit not in COMP_BITS:
        return sw
    cd = COMP_UNITS // COMP_ROWS
    if cd * COMP_ROWS != COMP_UNITS:
        raise ValueError(f"{COMP_UNITS} dummy units do not fill {COMP_ROWS} rows")
    dm = [(f"xcmp{bit}_{n}", None, pole, f"xcmp{bit}_{g}", cd, COMP_ROWS) for n, (pole, g) in COMP_DUMMY.items()]
    # the P dummies at the P end, the Q dummies at the Q end
    return [d for d in dm if d[2] == "P"] + sw + [d for d in dm if d[2] == "Q"]


def row_width(bit):
    bl = blocks(bit)
    return sum(b[4] for b in bl) * P + (len(bl) + 1) * SPACER


def row_lines(bit):
    return [f"ctl{bit}", f"ctlb{bit}"] + ([f"xcmp{bit}_ctln", f"xcmp{bit}_ctlbn"] if bit in COMP_BITS else [])


def block_height(bit):
    """Height of a switch row's unit rows with their ties (from the bottom tie's bottom)."""
    r = max(b[5] for b in blocks(bit))
    ties = 1 + (r - 1) // TIE_EVERY + 1
    return 1.0 + r * ROW_PITCH + (ties - 2) * 1.1 + 1.3


def rail_nets(i):
    """The rails in the gap below switch row i: (upper, lower)."""
    if i == 7:
        return ("VREFL", "VREFH")
    return (f"p{i}", f"q{i}")


def draw_switch_row(plan, bit, x0, y0, lines):
    """Switch row of a bit: blocks from x0 (on the P grid), unit rows from y0. lines: {net: (y0, y1)}
    of the gate lines. Returns the columns (x, net, going, pole) and the tie strips' y."""
    up_a, up_b = rail_nets(bit + 1)
    dn_p, dn_q = rail_nets(bit)
    net = {"A": up_a, "B": up_b, "P": dn_p, "Q": dn_q}
    bl = blocks(bit)
    rmax = max(b[5] for b in bl)
    # unit rows and ties
    ys, ties = [], []
    y = y0
    ties.append(y)
    y += 1.0
    for r in range(rmax):
        if r and r % TIE_EVERY == 0:
            ties.append(y - 0.9 + 0.75)
            y += 1.1
        ys.append(y)
        y += ROW_PITCH
    ties.append(y - 0.9 + 0.75)
    columns, spines, placed = [], [], []
    bx = x0 + SPACER
    for name, sp, dp, g, c, rows in bl:
        placed.append(dict(name=name, x0=bx, x1=bx + c * P, source=net[sp] if sp else None, drain=net[dp],
                           gate=g, cols=c, rows=rows))
        d = net[dp]
        s = net[sp] if sp else d
        for yr in ys[:rows]:
            for k in range(c):
                ux = bx + k * P
                plan.cell("nmosHV", ux, yr, w=UNIT["w"], l=UNIT["l"], ng=UNIT["ng"])
                for j in range(UNIT["ng"] + 1):
                    xs = ux + 0.15 + j * FP
                    plan.box("M1", xs - 0.08, yr, xs + 0.08, yr + WF, s if j % 2 == 0 else d)
            # Metal2 bands: source and drain (one band on a dummy, whose strips are all the rail)
            xe = bx + (c - 1) * P + max(AW, COL_A + P / 2 + COL_W + 0.05)
            if sp:
                sb, db = (yr + 0.1, yr + WF / 2 - 0.25), (yr + WF / 2 + 0.25, yr + WF - 0.1)
                plan.box("M2", bx, sb[0], xe, sb[1], s)
            else:
                sb = db = (yr + 0.1, yr + WF - 0.1)
            plan.box("M2", bx, db[0], xe, db[1], d)
            for k in range(c):
                ux = bx + k * P
                for j in range(UNIT["ng"] + 1):
                    xs = ux + 0.15 + j * FP
                    band, n = (sb, s) if j % 2 == 0 else (db, d)
                    plan.box("M1", xs - 0.145, band[0], xs + 0.145, band[1], n)
                    plan.cuts("V1", xs - 0.095, band[0] + 0.05, xs + 0.095, band[1] - 0.05, n)
                if sp:
                    plan.via("M2", ux + COL_A, sb[0], ux + COL_A + COL_W, sb[1], s)
                plan.via("M2", ux + COL_A + P / 2, db[0], ux + COL_A + P / 2 + COL_W, db[1], d)
            # gate bar: poly over every unit's fingers, contacts, Metal1 to both spines
            gy = yr + WF
            plan.box("GatPoly", bx + 0.34, gy + 0.11, bx + (c - 1) * P + 0.34 + (UNIT["ng"] - 1) * FP + UNIT["l"],
                     gy + 0.46)
            for k in range(c):
                for j in range(UNIT["ng"]):
                    cx = bx + k * P + 0.34 + j * FP + UNIT["l"] / 2
                    plan.box("Cont", cx - 0.08, gy + 0.23, cx + 0.08, gy + 0.39)
            plan.box("M1", bx - 1.6, gy + 0.18, bx + c * P + 0.9, gy + 0.44, g)
            for sx in (bx - 1.3, bx + c * P + 0.6):
                plan.box("M1", sx - 0.2, gy + 0.165, sx + 0.2, gy + 0.455, g)
                plan.box("V1", sx - 0.095, gy + 0.31 - 0.095, sx + 0.095, gy + 0.31 + 0.095, g)
        # spines at both sides, to the block's gate line
        ly0, ly1 = lines[g]
        for sx in (bx - 1.3, bx + c * P + 0.6):
            plan.box("M2", sx - 0.3, min(ys[0] + WF + 0.1, ly0), sx + 0.3, max(ly1, ys[rows - 1] + WF + 0.5), g)
            plan.stack("M2", "M5", sx - 0.3, ly0, sx + 0.3, ly1, g, pads=False)
            plan.box("M3", sx - 0.3, ly0, sx + 0.3, ly1, g)
            plan.box("M4", sx - 0.3, ly0, sx + 0.3, ly1, g)
            spines.append(sx)
        for k in range(c):
            ux = bx + k * P
            if sp:
                columns.append((ux + COL_A, s, "up", sp, ys[0], ys[rows - 1]))
            columns.append((ux + COL_A + P / 2, d, "down", dp, ys[0], ys[rows - 1]))
        bx += c * P + SPACER
    return dict(columns=columns, ties=ties, ys=ys, x1=x0 + row_width(bit), blocks=placed)


# ---------------------------------------------------------------------------------------------
# the resistor row: every rppd unit its own cell, in one row with a dummy at each end; each
# 2R leg, the 4R terminations and the series units paired about the row's centre.

# (instance, net at the top head, net at the bottom head), left to right
RROW = [
    ("XRDUM1", "VSS", "VSS"),
    ("XRTL4", "VREFL", "tl3"), ("XRTH4", "VREFH", "th3"), ("XRTL2", "tl2", "tl1"), ("XRTH2", "th2", "th1"),
    ("XRL0A", "n0", "m0"), ("XRL1A", "n1", "m1"), ("XRL2A", "n2", "m2"), ("XRL3A", "n3", "m3"),
    ("XRL4A", "n4", "m4"), ("XRL5A", "n5", "m5"), ("XRL6A", "LAD", "m6"),
    ("XRS6", "LAD", "n5"), ("XRS4", "n4", "n3"), ("XRS2", "n2", "n1"),
    ("XRS1", "n1", "n0"), ("XRS3", "n3", "n2"), ("XRS5", "n5", "n4"),
    ("XRL6B", "p6", "m6"), ("XRL5B", "p5", "m5"), ("XRL4B", "p4", "m4"), ("XRL3B", "p3", "m3"),
    ("XRL2B", "p2", "m2"), ("XRL1B", "p1", "m1"), ("XRL0B", "p0", "m0"),
    ("XRTH1", "n0", "th1"), ("XRTL1", "n0", "tl1"), ("XRTH3", "th2", "th3"), ("XRTL3", "tl2", "tl3"),
    ("XRDUM2", "VSS", "VSS"),
]
RPITCH = 3.2
RTRACK = 1.3                 # channel track pitch
RT_W = 0.8                   # channel track width (Metal3): two rows of cuts


def pack(spans, gap=0.6):
    """Left-edge packing: {net: (lo, hi)} -> {net: track index}."""
    tracks, of = [], {}
    for net in sorted(spans, key=lambda n: spans[n][0]):
        lo, hi = spans[net]
        for t, end in enumerate(tracks):
            if end + gap < lo:
                tracks[t] = hi
                of[net] = t
                break
        else:
            tracks.append(hi)
            of[net] = len(tracks) - 1
    return of, len(tracks)


def draw_resistors(plan, xc, ytop, bundle, keep_out, guard):
    """The resistor row and its two channels, from ytop down. bundle: {net: x} of the runs that
    come down from the switch rows. Returns its bottom and the tracks."""
    n = len(RROW)
    xr0 = snap(xc - (n * RPITCH - 1.2) / 2)
    heads = {"top": {}, "bot": {}}
    for k, (name, nt, nb) in enumerate(RROW):
        x = xr0 + k * RPITCH
        heads["top"].setdefault(nt, []).append(x + 1.0)
        heads["bot"].setdefault(nb, []).append(x + 1.0)
    # tracks: each channel's nets, VSS outermost
    spans = {}
    for side in ("top", "bot"):
        sp = {}
        for net, xs in heads[side].items():
            if net == "VSS":
                continue
            lo, hi = min(xs) - 1.0, max(xs) + 1.0
            if side == "top" and net in bundle:
                lo, hi = min(lo, bundle[net] - 1.5), max(hi, bundle[net] + 1.5)
            sp[net] = (lo, hi)
        spans[side] = sp
    both = sorted(set(spans["top"]) & set(spans["bot"]))
    # verticals for nets in both channels, at free x outside the keep-out (bundle) range
    free = []
    xv = xr0 + 0.2
    while len(free) < len(both) + 8 and xv < xr0 + n * RPITCH:
        if not (keep_out[0] - 1.0 < xv < keep_out[1] + 1.0):
            free.append(xv)
        xv += 1.6
    vert = {}
    for net in both:
        # the free x nearest the middle of the net's pins
        xs = heads["top"][net] + heads["bot"][net]
        mid = sum(xs) / len(xs)
        best = min(free, key=lambda v: abs(v - mid))
        free.remove(best)
        vert[net] = best
        for side in ("top", "bot"):
            lo, hi = spans[side][net]
            spans[side][net] = (min(lo, best - 0.5), max(hi, best + 0.5))
    top_of, ntop = pack(spans["top"])
    bot_of, nbot = pack(spans["bot"])
    # y plan, from the top down: VSS shield track, top tracks, heads, bodies, bottom tracks, VSS
    y = ytop
    y_vss_top = y - 0.5
    ty = {net: y_vss_top - (t + 1) * RTRACK for net, t in top_of.items()}
    y = y_vss_top - ntop * RTRACK - 1.6               # top heads' top edge
    yb1 = snap(y - 0.43)                              # bodies' top
    yb0 = yb1 - RPPD["l"]
    yh = yb0 - 0.43                                   # bottom heads' bottom edge
    by = {net: yh - 1.6 - t * RTRACK for net, t in bot_of.items()}
    y_vss_bot = yh - 1.6 - nbot * RTRACK
    xa, xb = xr0 - 1.0, xr0 + n * RPITCH
    for k, (name, nt, nb) in enumerate(RROW):
        x = xr0 + k * RPITCH
        plan.cell("rppd", x, yb0, w=RPPD["w"], l=RPPD["l"])
        plan.notes.setdefault("rppd", []).append((name, x, yb0))
        for net, hy0, hy1, tyy in ((nt, yb1 + 0.13, yb1 + 0.43, ty.get(nt, y_vss_top)),
                                   (nb, yb0 - 0.43, yb0 - 0.13, by.get(nb, y_vss_bot))):
            plan.box("M1", x + 0.02, hy0, x + 1.98, hy1, net)
            plan.cuts("V1", x + 0.1, hy0 + 0.055, x + 1.9, hy1 - 0.055, net)
            plan.box("M2", x + 0.1, min(hy0, tyy - RT_W / 2) - 0.0, x + 1.9, max(hy1, tyy + RT_W / 2), net)
            plan.via("M2", x + 0.1, tyy - RT_W / 2, x + 1.9, tyy + RT_W / 2, net)
    for side, of, yy in (("top", ty, ty), ("bot", by, by)):
        for net, (lo, hi) in spans[side].items():
            plan.box("M3", lo, yy[net] - RT_W / 2, hi, yy[net] + RT_W / 2, net)
    for yv in (y_vss_top, y_vss_bot):
        plan.box("M3", xa - 1.2, yv - RT_W / 2, xb + 1.2, yv + RT_W / 2, "VSS")
    # both VSS tracks up to the guard's Metal2 at the row's ends
    for x in (xa - 1.2, xb + 0.6):
        plan.box("M3", x, y_vss_bot - RT_W / 2, x + 0.6, guard[1], "VSS")
        plan.via("M2", x, guard[0], x + 0.6, guard[1], "VSS")
    for net, xv in vert.items():
        plan.box("M4", xv - 0.3, by[net] - RT_W / 2, xv + 0.3, ty[net] + RT_W / 2, net)
        plan.via("M3", xv - 0.3, ty[net] - RT_W / 2, xv + 0.3, ty[net] + RT_W / 2, net)
        plan.via("M3", xv - 0.3, by[net] - RT_W / 2, xv + 0.3, by[net] + RT_W / 2, net)
    # leg delay capacitors over the row's bodies: top plate (TopMetal1) down to its leg midpoint's
    # bottom track, bottom plate (Metal5) down to the VSS track
    caps = {}
    for k, (name, (net, w, l)) in enumerate(sorted(LEG_CAPS.items())):
        cx0 = snap(xc - 3.0 - w) if k == 0 else snap(xc + 3.0)
        cy0 = snap(yb0 + 5.0)
        plan.cell("cmim", cx0, cy0, w=w, l=l)
        caps[name] = (cx0, cy0, w, l)
        xt = cx0 + w - 1.0                       # the top plate's tap, at the plate's right
        plan.box("TM1", xt - 1.0, by[net] - 1.0, xt + 1.0, cy0 + 1.0, net)
        plan.stack("M4", "TM1", xt - 1.0, by[net] - 1.0, xt + 1.0, by[net] + 1.0, net)
        plan.box("M3", xt - 1.0, by[net] - RT_W / 2, xt + 1.0, by[net] + RT_W / 2, net)
        plan.via("M3", xt - 1.0, by[net] - RT_W / 2, xt + 1.0, by[net] + RT_W / 2, net)
        lo, hi = spans["bot"][net]
        if not lo <= xt - 1.0 < xt + 1.0 <= hi:
            plan.box("M3", min(lo, xt - 1.0), by[net] - RT_W / 2, max(hi, xt + 1.0), by[net] + RT_W / 2, net)
        xv = cx0 + 0.4                           # the bottom plate's strap, at the plate's left
        plan.box("M5", xv - 0.6, y_vss_bot - 1.0, xv + 0.6, cy0, "VSS")
        plan.stack("M3", "M5", xv - 0.6, y_vss_bot - RT_W / 2, xv + 0.6, y_vss_bot + RT_W / 2, "VSS", pads=False)
        plan.box("M4", xv - 0.6, y_vss_bot - 1.0, xv + 0.6, y_vss_bot + 1.0, "VSS")
    return dict(bottom=y_vss_bot - 1.5, tracks_top=ty, spans=spans, caps=caps, tracks_bot=by, x0=xa, x1=xb, yvss=(y_vss_top, y_vss_bot),
                vert=vert, xr0=xr0, body=(yb0, yb1))


# ---------------------------------------------------------------------------------------------
# the whole core: left trunks, drivers, switch rows with the rail gaps between them, a VSS guard,
# the resistor row below; TopMetal2 runs from the middle of each rail down to the resistor row.

GAP_RAIL = 8.0               # rail height in a gap (Metal4, Metal5, TopMetal1; TopMetal2 beside the runs)
GAP = 2 * GAP_RAIL + 3.0     # gap: margin, upper rail, space, lower rail, margin
LINE_H = 2.5                 # gate lines (Metal5 + TopMetal1)
BUNDLE = ["VREFL", "p6", "p5", "p4", "p3", "p2", "p1", "p0", "VREFH"]
RUN_W, RUN_PITCH = 3.0, 5.0  # TopMetal2 runs down to the resistor row
DRV_X0 = 20.0
TRUNK = {"VDDH": (3.0, 9.0), "VSS": (11.0, 14.0), "VDDL": (16.0, 18.0)}


def build():
    plan = Plan()
    drv_w = max(_draw_driver(Plan(), b, 0.0, 0.0)["x1"] for b in BITS)
    wmax = max(row_width(b) for b in BITS)
    xs0 = snap(math.ceil((DRV_X0 + drv_w + 8.0) / P) * P)        # left edge of the widest row
    xc = snap(xs0 + wmax / 2)
    heights = {b: max(driver_height(), block_height(b) + 2.0) for b in BITS}
    ytop = sum(heights.values()) + (len(BITS) + 1) * GAP
    rows, gaps = {}, {7: (ytop - GAP, ytop)}
    y = ytop - GAP
    for b in BITS:
        rows[b] = (y - heights[b], y)
        y -= heights[b]
        gaps[b] = (y - GAP, y)
        y -= GAP
    info = dict(rows=rows, gaps=gaps, xc=xc, drv={}, sw={}, lines={}, xrow={})
    xright = xs0 + wmax + 3.0                                     # the VSS trunk on the right
    for b in BITS:
        r0, r1 = rows[b]
        d = draw_driver(plan, b, DRV_X0, r0)
        info["drv"][b] = d
        yl, yn = d["Y"]["p0"] + 0.5, d["Y"]["n0"] + 0.5
        names = row_lines(b)
        lines = {names[0]: (yl, yl + LINE_H), names[1]: (yl + LINE_H + 2.0, yl + 2 * LINE_H + 2.0)}
        if len(names) > 2:
            lines.update({names[2]: (yn, yn + LINE_H), names[3]: (yn + LINE_H + 2.0, yn + 2 * LINE_H + 2.0)})
        info["lines"][b] = lines
        xrow = snap(xs0 + round((wmax - row_width(b)) / 2 / P) * P)
        info["xrow"][b] = xrow
        sw = draw_switch_row(plan, b, xrow, r0 + 1.0, lines)
        info["sw"][b] = sw
        for g, (ly0, ly1) in lines.items():
            rx0, rx1 = d["out"][g]["riser"]
            lx1 = sw["x1"] - SPACER + 1.5
            plan.box("M5", rx0, ly0, lx1, ly1, g)
            plan.box("TM1", rx0, ly0, lx1, ly1, g)
            plan.cuts("TV1", rx0 + 0.42, ly0 + 0.42, lx1 - 0.42, ly1 - 0.42, g)
            plan.box("M2", rx0, d["out"][g]["p"][1], rx1, max(ly1, d["out"][g]["p"][3]), g)
            plan.stack("M2", "M5", rx0, ly0, rx1, ly1, g, pads=False)
            plan.box("M3", rx0, ly0, rx1, ly1, g)
            plan.box("M4", rx0, ly0, rx1, ly1, g)
        # substrate ties of the row run right to the VSS trunk
        for ty in sw["ties"]:
            plan.cell("ptap1", xrow + 0.5, ty, w=snap(xright - xrow - 0.5), l=0.5)
            plan.box("M1", xrow + 0.63, ty + 0.12, xright + 2.0, ty + 0.38, "VSS")
            plan.box("M1", xright, ty + 0.02, xright + 2.0, ty + 0.48, "VSS")
            plan.cuts("V1", xright + 0.1, ty + 0.15, xright + 1.9, ty + 0.35, "VSS")
    # rails in the gaps, and the columns of the rows above and below landing on them
    bundle = {net: snap(xc - (len(BUNDLE) - 1) * RUN_PITCH / 2 + k * RUN_PITCH) for k, net in enumerate(BUNDLE)}
    bundle_x0, bundle_x1 = min(bundle.values()) - RUN_W / 2, max(bundle.values()) + RUN_W / 2
    bundle_x0, bundle_x1 = min(bundle_x0, xc - 12.0), max(bundle_x1, xc + 12.0)
    for i in range(8):
        g0, g1 = gaps[i]
        up_net, lo_net = rail_nets(i)
        ru = (g1 - 1.0 - GAP_RAIL, g1 - 1.0)
        rl = (g0 + 1.0, g0 + 1.0 + GAP_RAIL)
        xs = []
        if i <= 6:
            xs += [info["xrow"][i], info["sw"][i]["x1"]]
        if i >= 1:
            xs += [info["xrow"][i - 1], info["sw"][i - 1]["x1"]]
        rx0, rx1 = min(xs) + 1.0, max(xs) - 1.0
        info.setdefault("rails", {})[up_net] = (rx0, ru[0], rx1, ru[1])
        info["rails"][lo_net] = (rx0, rl[0], rx1, rl[1])
        for net, (a, b_) in ((up_net, ru), (lo_net, rl)):
            plan.box("M4", rx0, a, rx1, b_, net)
            plan.box("M5", rx0, a, rx1, b_, net)
            plan.box("TM1", rx0 + 0.5, a + 0.5, rx1 - 0.5, b_ - 0.5, net)
            plan.cuts("V4", rx0 + 0.1, a + 0.1, rx1 - 0.1, b_ - 0.1, net)
            plan.cuts("TV1", rx0 + 0.92, a + 0.92, rx1 - 0.92, b_ - 0.92, net)
            # TopMetal2 over the rail on both sides of the runs (at most 5 um wide: 2 um spaces)
            for s0, s1 in ((rx0 + 1.0, bundle_x0 - 5.0), (bundle_x1 + 5.0, rx1 - 1.0)):
                if s1 - s0 > 4.0:
                    plan.box("TM2", s0, a + 1.5, s1, b_ - 1.5, net)
                    plan.cuts("TV2", s0 + 0.5, a + 2.0, s1 - 0.5, b_ - 2.0, net)
        # drains of row i (above) and sources of row i-1 (below)
        if i <= 6:
            sw = info["sw"][i]
            for (cx, net, going, pole, yfirst, ylast) in sw["columns"]:
                if going != "down":
                    continue
                a, b_ = ru if pole == "P" else rl
                plan.box("M3", cx, a + 0.2, cx + COL_W, ylast + WF - 0.1, net)
                plan.box("M4", cx, g1 + 0.2, cx + COL_W, ylast + WF - 0.1, net)
                plan.via("M3", cx, g1 + 0.2, cx + COL_W, ylast + WF - 0.1, net)
                plan.via("M3", cx, a + 0.2, cx + COL_W, b_ - 0.2, net)
        if i >= 1:
            sw = info["sw"][i - 1]
            for (cx, net, going, pole, yfirst, ylast) in sw["columns"]:
                if going != "up":
                    continue
                a, b_ = ru if pole == "A" else rl
                plan.box("M3", cx, yfirst + 0.1, cx + COL_W, b_ - 0.2, net)
                plan.box("M4", cx, yfirst + 0.1, cx + COL_W, g0 - 0.2, net)
                plan.via("M3", cx, yfirst + 0.1, cx + COL_W, g0 - 0.2, net)
                plan.via("M3", cx, a + 0.2, cx + COL_W, b_ - 0.2, net)
    # the VSS guard under the last gap, and the trunks
    gy1 = gaps[0][0] - 0.5
    gy0 = gy1 - 2.0
    xl = TRUNK["VDDH"][0] - 0.5
    plan.cell("ptap1", DRV_X0, gy0 + 0.75, w=snap(xright - DRV_X0), l=0.5)
    plan.box("M1", DRV_X0, gy0 + 0.3, xright + 2.0, gy1 - 0.3, "VSS")
    plan.box("M2", xl, gy0 + 0.3, xright + 2.0, gy1 - 0.3, "VSS")
    plan.cuts("V1", DRV_X0 + 0.3, gy0 + 0.4, xright + 1.7, gy1 - 0.4, "VSS")
    plan.stack("M2", "M4", TRUNK["VSS"][0], gy0 + 0.3, TRUNK["VSS"][1], gy1 - 0.3, "VSS", pads=False)
    plan.box("M3", TRUNK["VSS"][0], gy0 + 0.3, TRUNK["VSS"][1], gy1 - 0.3, "VSS")
    plan.box("M2", xright, gy0 + 0.3, xright + 2.0, ytop - 1.0, "VSS")
    plan.box("M3", xright, gy0 + 0.3, xright + 2.0, ytop - 1.0, "VSS")
    plan.via("M2", xright, gy0 + 0.3, xright + 2.0, ytop - 1.0, "VSS")
    ytr0, ytr1 = gy0 + 0.3, rows[6][1] + 0.5
    plan.box("M5", TRUNK["VDDH"][0], ytr0, TRUNK["VDDH"][1], ytr1, "VDDH")
    plan.box("TM1", TRUNK["VDDH"][0], ytr0, TRUNK["VDDH"][1], ytr1, "VDDH")
    plan.cuts("TV1", TRUNK["VDDH"][0] + 0.42, ytr0 + 0.42, TRUNK["VDDH"][1] - 0.42, ytr1 - 0.42, "VDDH")
    plan.box("M4", TRUNK["VSS"][0], ytr0, TRUNK["VSS"][1], ytr1, "VSS")
    plan.box("M4", TRUNK["VDDL"][0], ytr0, TRUNK["VDDL"][1], ytr1, "VDDL")
    for b in BITS:
        Y = info["drv"][b]["Y"]
        plan.stack("M2", "M5", TRUNK["VDDH"][0], Y["vdd0"], TRUNK["VDDH"][1], Y["vdd1"], "VDDH", pads=False)
        for m in ("M3", "M4"):
            plan.box(m, TRUNK["VDDH"][0], Y["vdd0"], TRUNK["VDDH"][1], Y["vdd1"], "VDDH")
        plan.stack("M2", "M4", TRUNK["VSS"][0], Y["vss0"] + 0.2, TRUNK["VSS"][1], Y["vss1"], "VSS", pads=False)
        plan.box("M3", TRUNK["VSS"][0], Y["vss0"] + 0.2, TRUNK["VSS"][1], Y["vss1"], "VSS")
        t = info["drv"][b]["tracks"]
        ty = t["VDDL"]
        plan.box("M3", TRUNK["VDDL"][0], ty - 0.25, TRUNK["VDDL"][1], ty + 0.25, "VDDL")
        plan.cuts("V3", TRUNK["VDDL"][0] + 0.1, ty - 0.095, TRUNK["VDDL"][1] - 0.1, ty + 0.095, "VDDL")
        plan.text("M3", f"G{b}", DRV_X0 - 29.5, t["IN"])
    # the resistor row under the guard, fed by TopMetal2 runs from the middle of each rail
    keep = (min(bundle.values()) - RUN_W, max(bundle.values()) + RUN_W)
    res = draw_resistors(plan, xc, gy0 - 1.0, bundle, keep, (gy0 + 0.3, gy1 - 0.3))
    info["res"], info["bundle"], info["bundle_span"] = res, bundle, (bundle_x0, bundle_x1)
    for net, x in bundle.items():
        ty = res["tracks_top"][net]
        rail = info["rails"][net]
        y1 = rail[3] - 0.5
        plan.box("TM2", x - RUN_W / 2, ty - 1.0, x + RUN_W / 2, y1, net)
        if net not in ("VREFH", "VREFL"):
            plan.cuts("TV2", x - RUN_W / 2 + 0.5, rail[1] + 1.0, x + RUN_W / 2 - 0.5, rail[3] - 1.0, net)
        plan.stack("M4", "TM2", x - RUN_W / 2, ty - 1.0, x + RUN_W / 2, ty + 1.0, net, pads=False)
        for m in ("M4", "M5", "TM1"):
            plan.box(m, x - RUN_W / 2, ty - 1.0, x + RUN_W / 2, ty + 1.0, net)
        plan.box("M3", x - RUN_W / 2, ty - RT_W / 2, x + RUN_W / 2, ty + RT_W / 2, net)
        plan.via("M3", x - RUN_W / 2, ty - RT_W / 2, x + RUN_W / 2, ty + RT_W / 2, net)
    # reference pads on the top gap's middle, the references' port labels on them
    for net, (x0p, x1p) in (("VREFL", (bundle["VREFL"] - RUN_W / 2, xc + 12.0)),
                            ("VREFH", (xc - 12.0, bundle["VREFH"] + RUN_W / 2))):
        rail = info["rails"][net]
        plan.box("TM2", x0p, rail[1] + 0.5, x1p, rail[3] - 0.5, net)
        plan.cuts("TV2", x0p + 0.5, rail[1] + 1.0, x1p - 0.5, rail[3] - 1.0, net)
        plan.text("TM2", net, (x0p + x1p) / 2, (rail[1] + rail[3]) / 2)
    plan.text("TM1", "VDDH", sum(TRUNK["VDDH"]) / 2, ytr1 - 2.0)
    plan.text("M4", "VSS", sum(TRUNK["VSS"]) / 2, ytr1 - 2.0)
    plan.text("M4", "VDDL", sum(TRUNK["VDDL"]) / 2, ytr1 - 2.0)
    lad = res["tracks_top"]["LAD"]
    plan.text("M3", "LAD", sum(res["spans"]["top"]["LAD"]) / 2, lad)
    # thick gate oxide over every HV device: one box from the first HV slot to the right trunk
    tgo0 = DRV_X0 + min(d["lv_end"] for d in info["drv"].values()) - DRV_X0 + 0.6
    plan.box("TGO", tgo0, gaps[0][0], xright - 0.5, gaps[7][1])
    info["size"] = (xl, res["bottom"], xright + 2.5, ytop)
    return plan, info


# ---------------------------------------------------------------------------------------------
# KLayout: the GDS, a check of the plan's own nets (no two nets touch or come closer than the
# layer's space), and a picture

SPACE = {"M1": 0.18, "M2": 0.21, "M3": 0.21, "M4": 0.21, "M5": 0.21, "TM1": 1.64, "TM2": 2.0,
         "V1": 0.22, "V2": 0.22, "V3": 0.22, "V4": 0.22, "TV1": 0.42, "TV2": 1.06}


def write(plan, gds, png=None):
    import pya
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    top = ly.create_cell("ogl_core")
    made = {}
    for name, params, x, y in plan.cells:
        key = (name, tuple(sorted(params.items())))
        if key not in made:
            made[key] = ly.create_cell(name, "SG13_dev", params)
            if made[key] is None:
                raise RuntimeError(f"the kit has no PCell {name}")
        top.insert(pya.DCellInstArray(made[key].cell_index(), pya.DTrans(pya.DVector(x, y))))
    idx = {name: ly.layer(*ld) for name, ld in LAYER.items()}
    for layer, x0, y0, x1, y1, net in plan.boxes:
        top.shapes(idx[layer]).insert(pya.DBox(x0, y0, x1, y1))
    for layer, s, x, y in plan.texts:
        top.shapes(ly.layer(*TEXT[layer])).insert(pya.DText(s, x, y))
    for layer in ("M1", "M2", "M3", "M4", "M5", "TM1", "TM2", "NWell", "TGO", "GatPoly", "Activ", "pSD"):
        region = pya.Region(top.shapes(idx[layer]))
        top.shapes(idx[layer]).clear()
        top.shapes(idx[layer]).insert(region.merged())
    ly.write(gds)
    if png:
        picture(gds, png)
    return ly


def check_nets(plan):
    """Shorts and near misses between the plan's own nets, layer by layer."""
    import pya
    trouble = []
    by = {}
    for layer, x0, y0, x1, y1, net in plan.boxes:
        if net is None:
            continue
        by.setdefault(layer, {}).setdefault(net, []).append(pya.Box(round(x0 * 1000), round(y0 * 1000),
                                                                   round(x1 * 1000), round(y1 * 1000)))
    for layer, nets in by.items():
        space = round(SPACE.get(layer, 0.2) * 1000)
        union = pya.Region()
        for net in sorted(nets):
            r = pya.Region()
            for b in nets[net]:
                r.insert(b)
            r.merge()
            if not union.is_empty():
                hit = r & union
                if not hit.is_empty():
                    trouble.append(f"{layer}: {net} overlaps another net at {hit.bbox().to_dtype(0.001)}")
                else:
                    near = r.separation_check(union, space)
                    if not near.is_empty():
                        e = near[0]
                        trouble.append(f"{layer}: {net} closer than {space / 1000} um to another net near "
                                       f"{e.first.bbox().to_dtype(0.001)}")
            union += r
            union.merge()
    return trouble


def picture(gds, png, size=(900, 1200)):
    """The layout with the kit's layer colours, cells shown flat, as a PNG."""
    import os
    import pya
    view = pya.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                       "sg13g2.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, *size)


if __name__ == "__main__" or "gds" in globals():
    import sys
    plan, info = build()
    problems = check_nets(plan)
    for p in problems[:40]:
        print("net check:", p)
    if problems:
        print(f"ogl_core: {len(problems)} places where two nets of the plan touch or come too close")
        sys.exit(1)
    target = globals().get("gds", "build/gds/ogl_core.gds")
    write(plan, target, globals().get("png"))
    x0, y0, x1, y1 = info["size"]
    print(f"ogl_core: {x1 - x0:.1f} um x {y1 - y0:.1f} um, {len(plan.cells)} cells, {len(plan.boxes)} boxes "
          f"-> {target}")
