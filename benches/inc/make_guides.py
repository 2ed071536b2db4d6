"""Types out benches/inc/core_guides.inc and top_guides.inc: the guides of inc/dc_sweep.inc on the
seven switch drivers of ogl_core and on its rails, for the core alone (Xcore) and in the top
(Xdut.Xcore). Run from the project's root: python3 benches/inc/make_guides.py"""

HEADER = """* Guides (inc/dc_sweep.inc) on {what}:
* each driver's latches from its Gray pin, each DPDT's rails from the code's binary bits.
* Written by benches/inc/make_guides.py from the driver's node names (x y na nb ia ib inb, ctl,
* ctlb) and the core's rails (p, q). A driver's nodes are guided under both names: xdrv0.x in the
* schematic, xdrv0_x in the extracted core (the other name's guides then hold only themselves).
"""
NODES = ("x", "y", "na", "nb", "ia", "ib")


def lines(core):
    out = []
    for i in range(7):
        for tag, sep in (("S", "."), ("E", "_")):
            drv = f"{core}.xdrv{i}{sep}"
            nodes = " ".join(f"{drv}{node}" for node in NODES)
            out.append(f"XGD{tag}{i} gs{i} s {nodes} {core}.ctl{i} {core}.ctlb{i} {drv}inb dcguide_drv")
    for i in range(7):
        out.append(f"XGR{i} {core}.p{i} {core}.q{i} s c dcguide_rail w={1 << i}")
    return out


for name, what, core in (("core_guides.inc", "the core alone (Xcore)", "xcore"),
                         ("top_guides.inc", "the core in the top (Xdut.Xcore)", "xdut.xcore")):
    with open(f"benches/inc/{name}", "w") as handle:
        handle.write(HEADER.format(what=what) + "\n".join(lines(core)) + "\n")
