import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases" / "layout"


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_known_answer(tmp_path):
    out = tmp_path / "merged.spice"
    r = run(CASES / "fingers.spice", out)
    assert r.returncode == 0, r.stderr
    assert out.read_text() == (CASES / "fingers_merged.spice").read_text()
    assert "9 fingers -> 4 MOS cards" in r.stdout


def test_sums_both_orders():
    text, _ = merge_fingers.merge((CASES / "fingers.spice").read_text())
    card = next(line for line in text.splitlines() if line.startswith("X954"))
    p = dict(t.split("=") for t in card.split()[6:])
    # four 10 um fingers; the p2 side holds the two outer regions of each unit (3.4 pm2 each),
    # whichever way round Magic wrote the finger
    assert merge_fingers.value(p["w"]) == pytest.approx(40e-6)
    assert p["ng"] == "4"
    assert merge_fingers.value(p["as"]) == pytest.approx(13.6e-12)
    assert merge_fingers.value(p["ad"]) == pytest.approx(7.6e-12)
    assert merge_fingers.value(p["ps"]) == pytest.approx(82.72e-6)
    assert merge_fingers.value(p["pd"]) == pytest.approx(41.52e-6)
    assert card.split()[1:4] == ["p1", "ctlb1", "p2"]


def test_other_cards_kept():
    text, (fingers, cards) = merge_fingers.merge((CASES / "fingers.spice").read_text())
    assert (fingers, cards) == (9, 4)
    for line in ("X7 p1 m6 VSS rppd l=77u w=2u b=0", "X8 m6 VSS cap_cmim l=10u w=10u",
                 "Cw0 p1 VSS 1.25e-15", "Cw1 p1 ctlb1 2.5e-16", "Rfloat0 net_5_0 0 1e15"):
        assert line in text.splitlines()


def test_missing_input_fails(tmp_path):
    r = run(tmp_path / "none.spice", tmp_path / "out.spice")
    assert r.returncode != 0
    assert "no netlist" in r.stderr
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("bad, says", [
    ("X1 d g s b sg13_hv_nmos l=0.6u ad=1p as=1p pd=1u ps=1u\n", "no w"),
    ("X1 d g s b sg13_hv_nmos w=ten l=0.6u\n", "not a number"),
    ("X1 d g s b sg13_hv_nmos w=1u l=0.6u m=2\n", "not merged"),
    ("X1 d g s b sg13_hv_nmos w=1u l=0.6u ad=1p pd=1u\n", "apart"),
])
def test_garbled_card_fails(tmp_path, bad, says):
    src = tmp_path / "bad.spice"
    src.write_text(".subckt c d g s b\n" + bad + ".ends c\n")
    r = run(src, tmp_path / "out.spice")
    assert r.returncode != 0
    assert says in r.stderr


def test_not_a_netlist_fails(tmp_path):
    src = tmp_path / "bad.spice"
    src.write_text("X1 d g s b sg13_hv_nmos w=1u l=0.6u\n")
    assert run(src, tmp_path / "out.spice").returncode != 0
    src.write_text(".subckt c a b\nR1 a b 1k\n.ends c\n")
    r = run(src, tmp_path / "out.spice")
    assert r.returncode != 0 and "no MOS" in r.stderr


# The merged card against its fingers in ngspice, with the kit's models: the on current of the
# switch and the capacitance seen at each of its terminals.
DECK = """* merged card against its fingers
.lib {pdk}/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib {pdk}/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib {pdk}/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include {netlist}
Xa d1 d2 g 0 0 0 0 0 0 0 piece
Vd d1 0 dc 0.6 ac 1
Vs d2 0 dc 0.5
Vg g 0 dc 3.3
.control
set num_threads=1
op
print -i(vd)
ac lin 1 1meg 1meg
let cd = imag(-i(vd)) / (2*pi*1e6)
print cd
.endc
.end
"""


def simulate(tmp_path, netlist):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    deck = tmp_path / f"{netlist.stem}.sp"
    deck.write_text(DECK.format(pdk=pdk, netlist=netlist))
    osdi = pdk / "libs.tech" / "ngspice" / "osdi"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120,
                       env=env)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    current = float(re.search(r"^-i\(vd\)\s*=\s*(\S+)", r.stdout, re.M)[1])
    cap = float(re.search(r"^cd\s*=\s*(\S+)", r.stdout, re.M)[1].split(",")[0])
    return current, cap


def test_merged_simulates_like_fingers(tmp_path):
    i_f, c_f = simulate(tmp_path, CASES / "fingers.spice")
    i_m, c_m = simulate(tmp_path, CASES / "fingers_merged.spice")
    # 40 um and 10 um (l = 1.2 um) switches at 3.3 V gate with 0.1 V across
    assert 1e-3 < i_f < 4e-3          # about 2.1 mA: 48 Ohm across
    assert i_m == pytest.approx(i_f, rel=1e-3)
    assert 40e-15 < c_f < 200e-15     # about 87 fF at the drain
    assert c_m == pytest.approx(c_f, rel=0.05)
