"""Damaged copies of freshly built cells (into build/, never into sources) for the catch tests."""
import copy

from ..cells.generate import CellView, build
from ..routing.channel import SPACE
from ..tech import template as T

CUT = 0.005     # how far below the rule a damaged spacing goes


def spacing_cut(key: str, layer: str = "li1") -> tuple[CellView, str]:
    """Bring the closest facing different-net pair on `layer` to CUT below the rule."""
    v = copy.deepcopy(build(key))
    rule = SPACE[layer]
    shapes = [s for s in v.shapes if s.layer == layer and s.net not in ("VGND", "VPWR")]
    best = None
    for a in shapes:
        for b in shapes:
            if a is b or a.net == b.net or a.net is None or b.net is None:
                continue
            d = a.dist(b)
            dx = b.x0 - a.x1
            # the closest facing pair (side by side, overlapping in y): its gap is what gets cut
            if 0 < d and abs(dx - d) < 1e-9 and min(a.y1, b.y1) - max(a.y0, b.y0) > 0.1 \
                    and (best is None or d < best[0]):
                best = (d, a, b)
    if best is None:
        raise ValueError(f"{key}: no facing different-net pair on {layer}")
    d, a, b = best
    shift = round(d - (rule - CUT), 3)
    a.x1 = round(a.x1 + shift, 3)       # grow the left shape's facing edge: nothing else changes
    return v, f"{layer} {a.net}|{b.net} gap {d:.3f} -> {d - shift:.3f} um (rule {rule})"


def contact_removed(key: str, net: str) -> tuple[CellView, str]:
    """Remove the only poly contact of a gate net (row cells); in a grid-routed cell, whose licons
    carry no net, the mcon that alone joins one end of a two-ended net to its metal route."""
    v = copy.deepcopy(build(key))
    mc = [s for s in v.shapes if s.layer == "mcon" and s.net == net]
    if not any(s.layer == "licon" and s.net for s in v.shapes):
        if len(mc) != 2:
            raise ValueError(f"{key}: net {net} has {len(mc)} mcons, not a two-ended route")
        v.shapes.remove(mc[0])
        return v, f"the only mcon at one end of {net} removed"
    lic = [s for s in v.shapes if s.layer == "licon" and s.net == net]
    if len(lic) != 1:
        raise ValueError(f"{key}: net {net} has {len(lic)} poly contacts, not exactly one")
    v.shapes.remove(lic[0])
    return v, f"the only licon of {net} removed"


def node_cut(key: str, net: str) -> tuple[CellView, str]:
    """Cut an inner node: drop the router's joins (channel li1 bars, met1 routes) of that net."""
    v = copy.deepcopy(build(key))
    gone = [s for s in v.shapes if s.net == net and (
        (s.layer == "li1" and s.y0 >= T.MID - 0.09 and s.y1 <= T.MID + 0.09 and s.x1 - s.x0 > 0.4)
        or s.layer in ("met1", "mcon"))]
    if not gone:
        raise ValueError(f"{key}: no join of {net} to cut")
    for s in gone:
        v.shapes.remove(s)
    return v, f"{len(gone)} joining shapes of {net} removed"


def lef_pin_moved(lef_text: str, cell: str, pin: str, dx: float = 0.46, layer: str | None = None) -> str:
    """Shift one LEF pin's rectangles sideways, off its layout shape (layer: only that layer's)."""
    out, in_macro, in_pin, cur = [], False, False, None
    for line in lef_text.splitlines():
        t = line.split()
        if t[:2] == ["MACRO", cell]:
            in_macro = True
        elif in_macro and t[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and t[:2] == ["END", pin]:
            in_pin = False
        elif in_macro and t[:2] == ["END", cell]:
            in_macro = False
        if in_pin and t[:1] == ["LAYER"]:
            cur = t[1]
        if in_pin and t[:1] == ["RECT"] and layer in (None, cur):
            x0, y0, x1, y1 = (float(c) for c in t[1:5])
            line = line[:line.index("RECT")] + f"RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;"
        out.append(line)
    return "\n".join(out) + "\n"


def inputs_swapped(key: str, a: str, b: str) -> tuple[CellView, str]:
    """Swap two input pins of the layout (labels and pin shapes), as a mis-wired copy would."""
    v = copy.deepcopy(build(key))
    if a not in v.pins or b not in v.pins:
        raise ValueError(f"{key}: no pins {a} and {b}")
    v.pins[a], v.pins[b] = v.pins[b], v.pins[a]
    return v, f"pins {a} and {b} swapped"


def liberty_delay_halved(lib_path, cell: str, out_dir) -> "Path":
    """A copy of a Liberty file with every value of the cell's first cell_rise table halved (the
    arc the re-simulation checks). Returns the copy's path."""
    import re
    from pathlib import Path
    text = Path(lib_path).read_text()
    i = text.index(f'cell ("{cell}")')
    j = text.index("cell_rise", i)
    k = text.index("values", j)
    end = text.index(");", k)

    def half(m):
        return f"{float(m.group(0)) / 2:.6g}"
    text = text[:k] + re.sub(r"(?<![\w.])[0-9.]+(?:e-?\d+)?", half, text[k:end]) + text[end:]
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    p = out / Path(lib_path).name
    p.write_text(text)
    return p
