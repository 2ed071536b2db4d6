"""Two of the kit's layout rules, measured on a drawn GDS (IHP SG13G2 layers).

  python3 measure/rules.py LAYOUT.gds [TOP]

Exit status 1 when the layout can't be measured, 2 when it breaks either rule (figures printed).

LU.b: every part of an N+ area outside a well (Activ without pSD or nSD:block, outside NWell and
PWell:block) lies within 20 um of a substrate tie (Activ with pSD outside NWell).
  lub_max_um: the largest distance from any point of such an N+ area to the nearest tie. The N+
  areas are sampled on a SAMPLE_UM grid and along their edges, the ties' outlines every SAMPLE_UM,
  so the figure is exact to about SAMPLE_UM (0.25 um).

Wide-line spacing: the space beside a line wider than W, over a parallel run longer than RUN, is at
least SPACE (the rules below). A wide part is what survives shrinking the layer by W/2 and growing it
back; its space is measured to every other shape of the layer, facing it over more than RUN.
  <rule>_space_um: the smallest such space on that layer (SEARCH_UM when none lies within SEARCH_UM);
  wide_space_margin_um: the smallest of (space - SPACE) over all the rules.
"""
import sys

import numpy as np

from oglmeas import Fail, figures

SAMPLE_UM = 0.25
SEARCH_UM = 20.0
LUB_UM = 20.0

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)

# name, layer, wider than (um), run longer than (um), least space (um)
RULES = [
    ("m1_e", (8, 0), 0.3, 1.0, 0.22),
    ("m1_f", (8, 0), 10.0, 10.0, 0.6),
    ("m2_e", (10, 0), 0.39, 1.0, 0.24),
    ("m2_f", (10, 0), 10.0, 10.0, 0.6),
    ("m3_e", (30, 0), 0.39, 1.0, 0.24),
    ("m3_f", (30, 0), 10.0, 10.0, 0.6),
    ("m4_e", (50, 0), 0.39, 1.0, 0.24),
    ("m4_f", (50, 0), 10.0, 10.0, 0.6),
    ("m5_e", (67, 0), 0.39, 1.0, 0.24),
    ("m5_f", (67, 0), 10.0, 10.0, 0.6),
    ("tm2_bR", (134, 0), 5.0, 50.0, 5.0),
]


def load(path, top=None):
    """(layout, flat top cell) of a GDS file; the top cell by name, else the only top cell."""
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Fail(f"{path}: not a readable layout: {error}") from None
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Fail(f"{path}: {len(tops)} top cells; name the one to measure")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise Fail(f"{path}: no cell {top}")
    cell.flatten(True)
    return layout, cell


def region(layout, cell, layer):
    import klayout.db as db
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def _points_inside(poly_region, step_dbu):
    """Points (dbu) covering the region: a grid of step_dbu in each of its trapezoids, with their
    corners, and points along every edge of the region."""
    points = []
    for trapezoid in poly_region.decompose_trapezoids_to_region().each():
        box = trapezoid.bbox()
        xs = np.append(np.arange(box.left, box.right, step_dbu), box.right)
        ys = np.append(np.arange(box.bottom, box.top, step_dbu), box.top)
        gx, gy = np.meshgrid(xs, ys)
        grid = np.column_stack((gx.ravel(), gy.ravel()))
        if not trapezoid.is_box():
            grid = np.array([xy for xy in grid if trapezoid.inside(_point(*xy))]).reshape(-1, 2)
        points.append(grid)
    points.append(np.array(_outline(poly_region, step_dbu), dtype=float).reshape(-1, 2))
    return np.concatenate(points)


def _point(x, y):
    import klayout.db as db
    return db.Point(int(x), int(y))


def _outline(poly_region, step_dbu):
    points = []
    for edge in poly_region.edges().each():
        length = max(edge.length(), 1)
        count = int(np.ceil(length / step_dbu))
        for k in range(count + 1):
            f = k / count
            points.append((edge.p1.x + f * (edge.p2.x - edge.p1.x), edge.p1.y + f * (edge.p2.y - edge.p1.y)))
    return points


def lub_max_um(layout, cell):
    """Largest distance (um) from any point of N+ Activ outside a well to the nearest substrate tie."""
    from scipy.spatial import cKDTree
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise Fail("the layout has no Activ: nothing to measure for LU.b")
    wells = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    psd = region(layout, cell, PSD)
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) - wells
    ties = (activ & psd) - wells
    if nplus.is_empty():
        raise Fail("the layout has no N+ Activ outside a well: nothing to measure for LU.b")
    if ties.is_empty():
        raise Fail("the layout has N+ Activ outside a well but no substrate tie")
    step = max(1, int(round(SAMPLE_UM / dbu)))
    # N+ that overlaps a tie is at distance 0 there; only the rest is sampled
    far = nplus - ties
    if far.is_empty():
        return 0.0
    samples = _points_inside(far, step)
    outline = np.array(_outline(ties, step), dtype=float)
    distance, _ = cKDTree(outline).query(samples)
    return float(np.max(distance)) * dbu


def wide_space_um(layout, cell, layer, wider, run):
    """Smallest space (um) between a part of the layer wider than `wider` and any other shape of it,
    over a parallel run longer than `run`; SEARCH_UM if none lies within SEARCH_UM."""
    import klayout.db as db
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return SEARCH_UM
    half = int(np.floor(wider / 2 / dbu))
    wide = metal.sized(-half).sized(half)
    wide.merge()
    if wide.is_empty():
        return SEARCH_UM
    # not shielded: a wide line must not hide its wide neighbour from the check
    pairs = metal.separation_check(wide, int(round(SEARCH_UM / dbu)), False, db.Region.Euclidian, None,
                                   int(round(run / dbu)) + 1, None, False)
    best = SEARCH_UM
    for pair in pairs.each():
        best = min(best, pair.distance() * dbu)
    return float(best)


def measure(path, top=None):
    layout, cell = load(path, top)
    pairs = [("lub_max_um", lub_max_um(layout, cell))]
    margin = None
    for name, layer, wider, run, space in RULES:
        found = wide_space_um(layout, cell, layer, wider, run)
        pairs.append((f"{name}_space_um", found))
        margin = found - space if margin is None else min(margin, found - space)
    pairs.append(("wide_space_margin_um", margin))
    return pairs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if not 1 <= len(argv) <= 2:
            raise Fail("usage: rules.py LAYOUT.gds [TOP]")
        import os
        if not os.path.isfile(argv[0]):
            raise Fail(f"{argv[0]} is missing")
        pairs = measure(*argv)
        figures(pairs)
    except Fail as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    found = dict(pairs)
    if found["lub_max_um"] > LUB_UM or found["wide_space_margin_um"] < 0:
        print(f"error: a rule is broken (LU.b {LUB_UM:g} um, or a wide line's space)", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
