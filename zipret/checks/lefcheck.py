"""LEF against layout: every LEF pin rectangle must lie on the layout's pin shape of that pin, or,
for the metal a signal pin's PORT adds above its labelled shape (its own-net met1-met3), on drawn
metal of that layer that the layout connects to the labelled pin shape (through li1, mcon, met1,
via, met2, via2, met3). The LEF's pins are the layout's labelled pins and the recipe's ports, no
more and no fewer, each with the DIRECTION and USE the recipe gives it."""
import re
from pathlib import Path

import gdstk

from ..cells.recipes import RECIPES, ports
from ..tech import layers as L

LEF_LAYER = {"li1": L.LI1_PIN, "met1": L.MET1_PIN, "met2": L.MET2_PIN, "met3": L.MET3_PIN, "nwell": L.NWELL_PIN,
             "pwell": L.PWELL_PIN}
DRAWN = {"li1": L.LI1, "met1": L.MET1, "met2": L.MET2, "met3": L.MET3}
# the conducting stack bottom to top: metal, cut, metal, ...
STACK = (L.LI1, L.MCON, L.MET1, L.VIA, L.MET2, L.VIA2, L.MET3)
CUT_OF = {L.MCON: (L.LI1, L.MET1), L.VIA: (L.MET1, L.MET2), L.VIA2: (L.MET2, L.MET3)}
# what a supply pin is used for, written here from the cells' rails and wells (VPB is the pfets'
# n-well bias, VNB the nfets' p-well, KAGND the always-on ground) and not taken from the LEF
# writer's table, so that a mistake there shows
SUPPLY_USE = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND", "KAGND": "GROUND"}


def expected_pins(key: str) -> dict[str, tuple[str, str]]:
    """{pin: (DIRECTION, USE)} the recipe gives the cell: its inputs INPUT, its outputs OUTPUT, its
    supplies INOUT with their SUPPLY_USE."""
    r = RECIPES[key]
    out = {}
    for p in ports(key):
        if p in r.get("inputs", []):
            out[p] = ("INPUT", "SIGNAL")
        elif p in r.get("outputs", []):
            out[p] = ("OUTPUT", "SIGNAL")
        elif p in SUPPLY_USE:
            out[p] = ("INOUT", SUPPLY_USE[p])
        else:
            raise ValueError(f"{key}/{p}: a port that is neither input, output nor supply")
    return out


def _pin_blocks(lef_text: str, macro: str) -> dict[str, str]:
    m = re.search(rf"^MACRO {re.escape(macro)}\n(.*?)^END {re.escape(macro)}$", lef_text, re.S | re.M)
    if not m:
        raise ValueError(f"no MACRO {macro} in LEF")
    return {pm.group(1): pm.group(2) for pm in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", m.group(1), re.S | re.M)}


def lef_pins(lef_text: str, macro: str) -> dict:
    pins = {}
    for pin, body in _pin_blocks(lef_text, macro).items():
        layer, rects = None, []
        for line in body.splitlines():
            t = line.split()
            if t[:1] == ["LAYER"]:
                layer = t[1]
            elif t[:1] == ["RECT"]:
                rects.append((layer, tuple(float(v) for v in t[1:5])))
        pins[pin] = rects
    return pins


def lef_pin_kinds(lef_text: str, macro: str) -> dict[str, tuple[str | None, str | None]]:
    """{pin: (DIRECTION, USE)} as the LEF states them (None where a statement is missing)."""
    out = {}
    for pin, body in _pin_blocks(lef_text, macro).items():
        d = re.search(r"^\s*DIRECTION (\S+) ;", body, re.M)
        u = re.search(r"^\s*USE (\S+) ;", body, re.M)
        out[pin] = (d.group(1) if d else None, u.group(1) if u else None)
    return out


def _cell(gds: Path, cell: str) -> gdstk.Cell:
    lib = gdstk.read_gds(str(gds))
    return {x.name: x for x in lib.cells}[cell]


def gds_pins(gds: Path, cell: str) -> dict:
    c = _cell(gds, cell)
    out = {}
    for lab in c.labels:
        ld = (lab.layer, lab.texttype)
        polys = [p for p in c.polygons if (p.layer, p.datatype) == ld]
        out.setdefault(lab.text, []).append((ld, polys))
    return out


def _touch(a, b, strict):
    """Bounding boxes a, b ((x0, y0), (x1, y1)) overlap (strict: with area) or touch."""
    (ax0, ay0), (ax1, ay1) = a
    (bx0, by0), (bx1, by1) = b
    e = 1e-6
    if strict:
        return ax0 < bx1 - e and bx0 < ax1 - e and ay0 < by1 - e and by0 < ay1 - e
    return ax0 <= bx1 + e and bx0 <= ax1 + e and ay0 <= by1 + e and by0 <= ay1 + e


def connected_metal(c: gdstk.Cell, seeds: list) -> dict:
    """{drawn layer: [polygons]} joined to the seed polygons (pin shapes) by the li1-met3 stack: same
    layer polygons that touch, metal and cut that overlap. The cells draw rectangles: bounding boxes
    are their exact extents."""
    polys = [(p.layer, p.datatype, p.bounding_box(), p) for p in c.polygons if (p.layer, p.datatype) in STACK]
    seen = set()
    todo = []
    for s in seeds:
        sb = s.bounding_box()
        for i, (l, d, b, _) in enumerate(polys):
            if i not in seen and (l, d) == L.LI1 and _touch(sb, b, True):
                seen.add(i)
                todo.append(i)
    while todo:
        i = todo.pop()
        li, di, bi, _ = polys[i]
        for j, (l, d, b, _) in enumerate(polys):
            if j in seen:
                continue
            if (l, d) == (li, di):
                ok = _touch(bi, b, False)
            elif (li, di) in CUT_OF and (l, d) in CUT_OF[(li, di)] or (l, d) in CUT_OF and (li, di) in CUT_OF[(l, d)]:
                ok = _touch(bi, b, True)
            else:
                ok = False
            if ok:
                seen.add(j)
                todo.append(j)
    out = {}
    for i in seen:
        out.setdefault((polys[i][0], polys[i][1]), []).append(polys[i][3])
    return out


def check(lef_text: str, gds: Path, cell: str, expected: dict[str, tuple[str, str]]) -> list[str]:
    """Problems found; empty when the LEF has a PIN for every labelled pin of the layout and every
    port in `expected` (expected_pins(key)) and no other, each with the expected DIRECTION and USE,
    and every LEF pin rect is covered by its labelled pin layer shape (or, for a pin's added metal,
    by drawn metal connected to that shape)."""
    bad = []
    c = _cell(gds, cell)
    gp = gds_pins(gds, cell)
    lp = lef_pins(lef_text, cell)
    kinds = lef_pin_kinds(lef_text, cell)
    for pin in sorted((set(gp) | set(expected)) - set(lp)):
        where = " and ".join(w for w, has in (("labelled in the layout", pin in gp),
                                              ("a port of the recipe", pin in expected)) if has)
        bad.append(f"{cell}/{pin}: {where}, no PIN in LEF")
    for pin, rects in lp.items():
        if pin not in expected:
            bad.append(f"{cell}/{pin}: PIN in LEF, not a port of the recipe")
        else:
            for what, got, want in zip(("DIRECTION", "USE"), kinds[pin], expected[pin]):
                if got != want:
                    bad.append(f"{cell}/{pin}: LEF {what} {got}, the recipe says {want}")
        if pin not in gp:
            bad.append(f"{cell}/{pin}: in LEF, no label in layout")
            continue
        labelled = {l for (l, _) in gp[pin]}
        conn = None
        for layer, (x0, y0, x1, y1) in rects:
            ld = LEF_LAYER.get(layer)
            r = gdstk.rectangle((x0, y0), (x1, y1))
            if ld in labelled:
                shapes = [p for (l, ps) in gp[pin] if l == ld for p in ps]
                what = "the layout pin shape"
            elif layer in DRAWN and labelled == {L.LI1_PIN}:
                if conn is None:
                    conn = connected_metal(c, [p for (l, ps) in gp[pin] if l == L.LI1_PIN for p in ps])
                shapes = conn.get(DRAWN[layer], [])
                what = f"{layer} connected to the pin shape"
            else:
                shapes = []
                what = "any pin shape of the layout"
            inside = gdstk.boolean(r, shapes, "not") if shapes else [r]
            if sum(abs(p.area()) for p in inside) > 1e-6:
                bad.append(f"{cell}/{pin}: LEF {layer} rect {x0} {y0} {x1} {y1} is off {what}")
    return bad
