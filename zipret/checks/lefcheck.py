"""LEF against layout: every LEF pin rectangle must lie on the layout's pin shape of that pin."""
import re
from pathlib import Path

import gdstk

from ..tech import layers as L

LEF_LAYER = {"li1": L.LI1_PIN, "met1": L.MET1_PIN, "met2": L.MET2_PIN, "met3": L.MET3_PIN, "nwell": L.NWELL_PIN,
             "pwell": L.PWELL_PIN}


def lef_pins(lef_text: str, macro: str) -> dict:
    m = re.search(rf"^MACRO {re.escape(macro)}\n(.*?)^END {re.escape(macro)}$", lef_text, re.S | re.M)
    if not m:
        raise ValueError(f"no MACRO {macro} in LEF")
    pins = {}
    for pm in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", m.group(1), re.S | re.M):
        layer, rects = None, []
        for line in pm.group(2).splitlines():
            t = line.split()
            if t[:1] == ["LAYER"]:
                layer = t[1]
            elif t[:1] == ["RECT"]:
                rects.append((layer, tuple(float(v) for v in t[1:5])))
        pins[pm.group(1)] = rects
    return pins


def gds_pins(gds: Path, cell: str) -> dict:
    lib = gdstk.read_gds(str(gds))
    c = {x.name: x for x in lib.cells}[cell]
    out = {}
    for lab in c.labels:
        ld = (lab.layer, lab.texttype)
        polys = [p for p in c.polygons if (p.layer, p.datatype) == ld]
        out.setdefault(lab.text, []).append((ld, polys))
    return out


def check(lef_text: str, gds: Path, cell: str) -> list[str]:
    """Problems found; empty when every LEF pin rect is covered by its labelled pin layer shape."""
    bad = []
    gp = gds_pins(gds, cell)
    for pin, rects in lef_pins(lef_text, cell).items():
        if pin not in gp:
            bad.append(f"{cell}/{pin}: in LEF, no label in layout")
            continue
        for layer, (x0, y0, x1, y1) in rects:
            ld = LEF_LAYER.get(layer)
            shapes = [p for (l, ps) in gp[pin] if l == ld for p in ps]
            r = gdstk.rectangle((x0, y0), (x1, y1))
            inside = gdstk.boolean(r, shapes, "not") if shapes else [r]
            if sum(abs(p.area()) for p in inside) > 1e-6:
                bad.append(f"{cell}/{pin}: LEF {layer} rect {x0} {y0} {x1} {y1} is off the layout pin shape")
    return bad
