"""Merge the parallel fingers of each MOS in a flat extracted netlist into one card.

    python3 layout/merge_fingers.py build/extracted/ogl_core.spice build/pex/ogl_core.spice

Magic writes one card per finger. Fingers of one device (same model, same gate and bulk, the same
two source/drain nets in either order, same l) become one card with ng = the number of fingers,
w = the sum of their widths and as, ad, ps, pd the sums of their drawn values; a finger written
with source and drain the other way round brings its as/ps to the merged ad/pd side and back.
A device whose source and drain are one net (a compensation dummy) is written without junction
values: Magic puts that net's whole diffusion (hundreds of um2, millimetres of edge) on one of its
fingers, so the kit's own estimate from w and ng stands in.
The kit's sg13_hv_nmos and _pmos take as, ad, ps, pd as given when as is not 0, and ng as the
finger count with w the total width. Every other card (capacitors, resistors, the MIM caps, the
floating-net resistors, .subckt and .ends) is kept as written, in its place.
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
KNOWN = {"w", "l", "ng", "as", "ad", "ps", "pd", "pre_layout"}


class Garbled(ValueError):
    pass


def value(text):
    m = NUMBER.match(text.strip())
    if not m:
        raise Garbled(f"not a number: {text!r}")
    return float(m[1]) * SCALE.get((m[2] or "").lower(), 1.0)


def cards(lines):
    """Logical cards: continuation lines (+) joined to the card before."""
    out = []
    for line in lines:
        if line.startswith("+"):
            if not out:
                raise Garbled("a continuation line before any card")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def parse_mos(card):
    """(name, d, g, s, b, model, params) of a MOS card, or None for any other card."""
    tokens = card.split()
    if len(tokens) < 6 or not tokens[0][:1].upper() == "X":
        return None
    model = tokens[5]
    if not MOS.match(model):
        return None
    params = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise Garbled(f"{tokens[0]}: a parameter without a value: {token!r}")
        key, val = token.split("=", 1)
        key = key.lower()
        if key not in KNOWN:
            raise Garbled(f"{tokens[0]}: parameter {key} is not merged by this script")
        params[key] = val
    for key in ("w", "l"):
        if key not in params:
            raise Garbled(f"{tokens[0]}: no {key}")
    return tokens[0], tokens[1], tokens[2], tokens[3], tokens[4], model, params


def length(v):
    return f"{v * 1e6:.6g}u"


def area(v):
    return f"{v * 1e12:.6g}p"


def merge(text):
    """The merged netlist text, and (fingers in, cards out)."""
    lines = cards(text.splitlines())
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise Garbled("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise Garbled("no .ends in the netlist")
    groups, order, out = {}, [], []
    fingers = 0
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        fingers += 1
        name, d, g, s, b, model, p = mos
        sd = {"as": p.get("as"), "ad": p.get("ad"), "ps": p.get("ps"), "pd": p.get("pd")}
        if (sd["as"] is None) != (sd["ad"] is None) or (sd["ps"] is None) != (sd["pd"] is None):
            raise Garbled(f"{name}: source and drain junctions given apart")
        if d > s:
            d, s = s, d
            sd = {"as": sd["ad"], "ad": sd["as"], "ps": sd["pd"], "pd": sd["ps"]}
        key = (model, d, g, s, b, value(p["l"]))
        if key not in groups:
            groups[key] = dict(name=name, l=p["l"], w=0.0, ng=0, junctions=None, pre=p.get("pre_layout"),
                               sums={"as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0})
            order.append(key)
            out.append(key)
        grp = groups[key]
        has = sd["as"] is not None
        if grp["junctions"] is None:
            grp["junctions"] = has
        elif grp["junctions"] != has:
            raise Garbled(f"{name}: some fingers of {grp['name']} carry junctions and some do not")
        grp["w"] += value(p["w"])
        grp["ng"] += int(round(value(p.get("ng", "1"))))
        if has:
            for k in grp["sums"]:
                grp["sums"][k] += value(sd[k])
    text_out = []
    for item in out:
        if isinstance(item, tuple):
            model, d, g, s, b, _ = item
            grp = groups[item]
            fields = [grp["name"], d, g, s, b, model, f"w={length(grp['w'])}", f"l={grp['l']}", f"ng={grp['ng']}"]
            if grp["junctions"] and d != s:
                fields += [f"as={area(grp['sums']['as'])}", f"ad={area(grp['sums']['ad'])}",
                           f"ps={length(grp['sums']['ps'])}", f"pd={length(grp['sums']['pd'])}"]
            if grp["pre"] is not None:
                fields.append(f"pre_layout={grp['pre']}")
            text_out.append(" ".join(fields))
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n", (fingers, len(order))


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, (fingers, merged) = merge(source.read_text())
    except FileNotFoundError:
        print(f"merge_fingers: no netlist {source}", file=sys.stderr)
        return 1
    except Garbled as e:
        print(f"merge_fingers: {source}: {e}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"merge_fingers: {source} holds no MOS card", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merge_fingers: {fingers} fingers -> {merged} MOS cards, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
