"""Tests of measure/datasheet_table.py on spec folders made here: known min, typ and max from
planted post.log figures, the worst corner in both orders, a missing corner or figure and a
garbled line fail, and the table lands between the datasheet's markers."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "measure"))
import datasheet_table as dt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "datasheet_table.py")


def spec_with(tmp_path, values):
    """values: {(bench, folder): {figure: value}}; every other (bench, corner) gets 1.0 for each figure."""
    spec = tmp_path / "spec"
    for name, condition, bench, figure, unit, scale, source, corners, side in dt.ROWS:
        if corners == "all":
            folders = list(dt.CORNERS)
        else:
            folders = [corners]
        for folder in folders:
            d = spec / bench / folder
            d.mkdir(parents=True, exist_ok=True)
            post = d / "post.log"
            old = post.read_text() if post.exists() else ""
            if f"{figure} =" not in old:
                post.write_text(old + f"{figure} = 1.0\n")
    for (bench, folder), figs in values.items():
        d = spec / bench / folder
        d.mkdir(parents=True, exist_ok=True)
        lines = {}
        if (d / "post.log").exists():
            for line in (d / "post.log").read_text().splitlines():
                k, v = line.split("=")
                lines[k.strip()] = v.strip()
        lines.update({k: str(v) for k, v in figs.items()})
        (d / "post.log").write_text("".join(f"{k} = {v}\n" for k, v in lines.items()))
    return spec


def row(text, name):
    for line in text.splitlines():
        if line.startswith(f"| {name} |"):
            return [c.strip() for c in line.strip("|").split("|")]
    raise AssertionError(name)


def test_known_min_typ_max(tmp_path):
    spec = spec_with(tmp_path, {("wake", "tt"): {"wake_ns": 1400}, ("wake", "slow_cold"): {"wake_ns": 2200},
                                ("wake", "fast_hot"): {"wake_ns": 700}})
    cells = row(dt.table(str(spec), "r"), "wake to 0.5 LSB, bias start included")
    assert cells[2:5] == ["700", "1400", "2200"]


@pytest.mark.parametrize("sc,fh", [(0.3, 0.1), (0.1, 0.3)])
def test_worst_both_orders(tmp_path, sc, fh):
    spec = spec_with(tmp_path, {("ramp", "slow_cold"): {"step_excursion_mv": sc}, ("ramp", "fast_hot"): {"step_excursion_mv": fh},
                                ("ramp", "tt"): {"step_excursion_mv": 0.2}})
    cells = row(dt.table(str(spec), "r"), "one-code step beyond its end values")
    assert cells[2:5] == ["0.1", "0.2", "0.3"]


def test_samples_median_and_scale(tmp_path):
    others = {r[3]: 1.0 for r in dt.ROWS if r[2] == "linearity"}
    values = {("linearity", f"tt_sample_{k}"): dict(others, dnl_max_lsb=v) for k, v in ((1, 0.1), (2, 0.3), (3, 0.2))}
    spec = spec_with(tmp_path, values)
    for corner in ("tt",):
        (spec / "linearity" / corner / "post.log").unlink()
        (spec / "linearity" / corner).rmdir()
    cells = row(dt.table(str(spec), "r"), "DNL, endpoint fit, at OUT")
    assert cells[3] == "0.2" and cells[4] == "1"
    spec2 = spec_with(tmp_path / "b", {("stability", "tt"): {"ugf_hz": 1.74e6}})
    assert row(dt.table(str(spec2), "r"), "buffer loop unity-gain frequency")[3] == "1.74"


def test_slew_in_min_column(tmp_path):
    spec = spec_with(tmp_path, {("settling", "slow_cold"): {"slew_up_v_per_us": 2.28}})
    cells = row(dt.table(str(spec), "r"), "slew rate, rising")
    assert cells[2:5] == ["2.28", "", ""]


def test_missing_corner_fails(tmp_path):
    spec = spec_with(tmp_path, {})
    (spec / "wake" / "fast_hot" / "post.log").unlink()
    with pytest.raises(dt.Fail):
        dt.table(str(spec), "r")


def test_missing_figure_and_garbled_fail(tmp_path):
    spec = spec_with(tmp_path, {})
    (spec / "power" / "tt" / "post.log").write_text("other = 1\n")
    with pytest.raises(dt.Fail):
        dt.table(str(spec), "r")
    spec = spec_with(tmp_path / "g", {})
    (spec / "power" / "tt" / "post.log").write_text("active_uw = 450\nactive_peak_uw = x\n")
    with pytest.raises(dt.Fail):
        dt.table(str(spec), "r")


def test_written_between_markers(tmp_path):
    spec = spec_with(tmp_path, {})
    doc = tmp_path / "ds.md"
    doc.write_text(f"# head\n{dt.BEGIN}\nOLDTABLE\n{dt.END}\ntail\n")
    done = subprocess.run([sys.executable, SCRIPT, str(spec), "run x", str(doc)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = doc.read_text()
    assert text.startswith("# head\n") and text.endswith("tail\n") and "OLDTABLE" not in text and "Run: run x." in text
    doc.write_text("no markers\n")
    done = subprocess.run([sys.executable, SCRIPT, str(spec), "run x", str(doc)], capture_output=True, text=True)
    assert done.returncode == 1 and doc.read_text() == "no markers\n"
