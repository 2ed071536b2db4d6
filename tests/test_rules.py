"""measure/rules.py on small layouts that each test draws."""
import os
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "measure"))

import rules  # noqa: E402
from oglmeas import Fail  # noqa: E402

ACTIV, PSD, NWELL, M1, M2, TM2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0), (134, 0)


def draw(tmp_path, shapes, name="t.gds"):
    """shapes: [(layer, x1, y1, x2, y2) in um]; one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = str(tmp_path / name)
    layout.write(path)
    return path


# a small N+ area beside its tie, far from the metal under test: every layout needs both for LU.b
BASE = [(ACTIV, 100, 100, 101, 101), (ACTIV, 98, 100, 99, 101), (PSD, 97.8, 99.8, 99.2, 101.2)]


def figure(path, name):
    return dict(rules.measure(path))[name]


# a substrate tie: Activ under pSD
def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def test_lub_far_end_of_a_long_nplus(tmp_path):
    # N+ from x=0 to 30 um, tie 1 um to its left: the far end is 31 um from the tie
    path = draw(tmp_path, [(ACTIV, 0, 0, 30, 1)] + tie(-2, 0, -1, 1))
    assert figure(path, "lub_max_um") == pytest.approx(31.0, abs=0.3)


def test_lub_inside_the_rule_and_the_nearer_tie_counts(tmp_path):
    # ties at both ends of a 30 um N+ strip: the middle is 16 um from either, in both orders
    for order in (0, 1):
        ties = tie(-2, 0, -1, 1) + tie(31, 0, 32, 1)
        if order:
            ties = ties[2:] + ties[:2]
        path = draw(tmp_path, [(ACTIV, 0, 0, 30, 1)] + ties, f"t{order}.gds")
        assert figure(path, "lub_max_um") == pytest.approx(16.0, abs=0.3)


def test_lub_far_point_inside_a_wide_area(tmp_path):
    # a 40 x 40 um N+ square with a tie at one corner only: the far corner is ~ (40+1) * sqrt(2) away
    path = draw(tmp_path, [(ACTIV, 0, 0, 40, 40)] + tie(-2, -2, -1, -1))
    assert figure(path, "lub_max_um") == pytest.approx(41 * 2 ** 0.5, abs=0.3)


def test_lub_nplus_in_a_well_is_not_counted(tmp_path):
    # the far N+ lies in an NWell (an n tap): only the near N+ is measured
    path = draw(tmp_path, [(ACTIV, 0, 0, 5, 1), (ACTIV, 100, 0, 101, 1), (NWELL, 99, -1, 102, 2)] + tie(-2, 0, -1, 1))
    assert figure(path, "lub_max_um") == pytest.approx(6.0, abs=0.3)


def test_lub_without_ties_fails(tmp_path):
    path = draw(tmp_path, [(ACTIV, 0, 0, 5, 1), (M1, 0, 0, 1, 1)])
    with pytest.raises(Fail):
        rules.measure(path)


def test_space_beside_a_wide_line(tmp_path):
    # a 0.5 um Metal2 line and a 0.2 um one 0.25 um away over 5 um: inside the 0.24 um rule
    path = draw(tmp_path, BASE + [(M2, 0, 0, 5, 0.5), (M2, 0, 0.75, 5, 0.95)])
    assert figure(path, "m2_e_space_um") == pytest.approx(0.25, abs=1e-6)
    assert figure(path, "wide_space_margin_um") == pytest.approx(0.01, abs=1e-6)


def test_space_beside_a_wide_line_outside_the_rule(tmp_path):
    path = draw(tmp_path, BASE + [(M2, 0, 0, 5, 0.5), (M2, 0, 0.7, 5, 0.9)])
    assert figure(path, "m2_e_space_um") == pytest.approx(0.20, abs=1e-6)
    assert figure(path, "wide_space_margin_um") == pytest.approx(-0.04, abs=1e-6)


def test_space_smallest_of_two_neighbours_in_both_orders(tmp_path):
    below = (M2, 0, -0.5, 5, -0.3)   # 0.30 um below the wide line
    above = (M2, 0, 0.75, 5, 0.95)   # 0.25 um above it
    for shapes in ([below, above], [above, below]):
        path = draw(tmp_path, BASE + [(M2, 0, 0, 5, 0.5)] + shapes)
        assert figure(path, "m2_e_space_um") == pytest.approx(0.25, abs=1e-6)


def test_space_between_two_wide_lines(tmp_path):
    # both lines wide (0.5 um), 0.3 um apart, and a third 0.3 um below: each pair is seen
    path = draw(tmp_path, BASE + [(M2, 0, 0, 5, 0.5), (M2, 0, 0.8, 5, 1.3), (M2, 0, -0.8, 5, -0.3)])
    assert figure(path, "m2_e_space_um") == pytest.approx(0.30, abs=1e-6)
    path = draw(tmp_path, BASE + [(M2, 0, 0, 5, 0.5), (M2, 0, 0.72, 5, 1.3)], "t2.gds")
    assert figure(path, "m2_e_space_um") == pytest.approx(0.22, abs=1e-6)


def test_space_short_run_and_narrow_lines_are_not_wide_rules(tmp_path):
    # a run of 0.8 um does not count; two 0.3 um Metal1 lines are not wider than 0.3 um
    path = draw(tmp_path, BASE + [(M2, 0, 0, 5, 0.5), (M2, 1, 0.7, 1.8, 0.9), (M1, 0, 0, 5, 0.3), (M1, 0, 0.5, 5, 0.8)])
    assert figure(path, "m2_e_space_um") == rules.SEARCH_UM
    assert figure(path, "m1_e_space_um") == rules.SEARCH_UM


def test_space_metal1_and_top_metal(tmp_path):
    path = draw(tmp_path, BASE + [(M1, 0, 0, 5, 0.4), (M1, 0, 0.61, 5, 0.8), (TM2, 0, 10, 60, 16), (TM2, 0, 20, 60, 23)])
    assert figure(path, "m1_e_space_um") == pytest.approx(0.21, abs=1e-6)
    assert figure(path, "tm2_bR_space_um") == pytest.approx(4.0, abs=1e-6)
    # the worst margin is TopMetal2's: 4 um against 5 um
    assert figure(path, "wide_space_margin_um") == pytest.approx(-1.0, abs=1e-6)


def run(*argv):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "measure", "rules.py"), *argv],
                          capture_output=True, text=True)


def test_missing_and_garbled_layouts_fail(tmp_path):
    assert run(str(tmp_path / "none.gds")).returncode == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    done = run(str(garbled))
    assert done.returncode == 1 and "error" in done.stderr
    assert run().returncode == 1


def test_prints_every_figure(tmp_path):
    path = draw(tmp_path, [(ACTIV, 0, 0, 10, 1), (M2, 0, 0, 5, 0.5), (M2, 0, 0.75, 5, 0.95)] + tie(-2, 0, -1, 1))
    done = run(path)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["lub_max_um"] + [f"{rule[0]}_space_um" for rule in rules.RULES] + ["wide_space_margin_um"]


def test_a_broken_rule_exits_2(tmp_path):
    far = draw(tmp_path, [(ACTIV, 0, 0, 30, 1)] + tie(-2, 0, -1, 1), "far.gds")
    close = draw(tmp_path, BASE + [(M2, 0, 0, 5, 0.5), (M2, 0, 0.7, 5, 0.9)], "close.gds")
    near = draw(tmp_path, BASE + [(M2, 0, 0, 5, 0.5), (M2, 0, 0.75, 5, 0.95)], "near.gds")
    assert run(far).returncode == 2
    assert run(close).returncode == 2
    assert run(near).returncode == 0
