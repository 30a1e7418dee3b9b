"""Test code: damaged copies of freshly built cells and files (into build/, never into sources) for
the catch tests. Faults in the sources themselves are patches (tests/faults/, tests/planted.py)."""
import copy
import re
from pathlib import Path

import gdstk

from zipret.cells.generate import CellView, build, tap_shapes, to_gds
from zipret.cells.recipes import ports as recipe_ports
from zipret.checks.assemble import place_rows
from zipret.routing.channel import SPACE, rect
from zipret.tech import layers as L
from zipret.tech import template as T

CUT = 0.005     # how far below the rule a damaged spacing goes


def spacing_cut(key: str, layer: str = "li1") -> tuple[CellView, str]:
    """Bring the closest facing different-net pair on `layer` to CUT below the rule."""
    return spacing_to(key, layer, SPACE[layer] - CUT)


def spacing_to(key: str, layer: str, gap: float, wider: bool = False) -> tuple[CellView, str]:
    """Bring the closest facing different-net pair on `layer` to `gap` (the left shape's facing edge
    moves; nothing else changes). wider: the closest pair whose gap is wider than the rule as built
    and whose left shape, grown to the rule, stays at least the rule from every other shape (the
    choice does not depend on `gap`)."""
    v = copy.deepcopy(build(key))
    rule = SPACE[layer]
    shapes = [s for s in v.shapes if s.layer == layer and s.net not in ("VGND", "VPWR")]
    pairs = []
    for a in shapes:
        for b in shapes:
            if a is b or a.net == b.net or a.net is None or b.net is None:
                continue
            d = a.dist(b)
            dx = b.x0 - a.x1
            # the closest facing pair (side by side, overlapping in y): its gap is what gets cut
            if 0 < d and abs(dx - d) < 1e-9 and min(a.y1, b.y1) - max(a.y0, b.y0) > 0.1 \
                    and (not wider or d > rule + 1e-9):
                pairs.append((d, a, b))
    best = None
    for d, a, b in pairs:
        if best is not None and d >= best[0]:
            continue
        if wider:
            grown = copy.copy(a)
            grown.x1 = round(a.x1 + d - rule, 3)
            others = [o for o in v.shapes if o.layer == layer and o.net not in (a.net, None) and o is not b]
            if any(grown.dist(o) < rule - 1e-9 for o in others):
                continue
        best = (d, a, b)
    if best is None:
        raise ValueError(f"{key}: no facing different-net pair on {layer}")
    d, a, b = best
    shift = round(d - gap, 3)
    a.x1 = round(a.x1 + shift, 3)       # grow the left shape's facing edge: nothing else changes
    return v, f"{layer} {a.net}|{b.net} gap {d:.3f} -> {d - shift:.3f} um (rule {rule})"


def two_ended_net(key: str) -> str:
    """The first inner net (not a port), by name, that a grid-routed cell joins with exactly two
    mcons: the net contact_removed can open at one end (which nets these are follows the route)."""
    v = build(key)
    count = {}
    for s in v.shapes:
        if s.layer == "mcon" and s.net:
            count[s.net] = count.get(s.net, 0) + 1
    inner = sorted(n for n, k in count.items() if k == 2 and n not in recipe_ports(key))
    if not inner:
        raise ValueError(f"{key}: no inner net with exactly two mcons")
    return inner[0]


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


def _lef_pin_block(lef: str, cell: str, pin: str) -> re.Match:
    m = re.search(rf"^MACRO {cell}\n.*?^END {cell}$", lef, re.S | re.M)
    p = re.compile(rf"^  PIN {pin}\n.*?^  END {pin}\n", re.S | re.M).search(lef, m.start(), m.end())
    if not p:
        raise ValueError(f"no PIN {pin} in {cell}")
    return p


def _lef_pin_edited(lef: str, cell: str, pin: str, edit) -> str:
    """The LEF with one pin's block (PIN ... END pin, as lines) of one MACRO replaced by edit(block)."""
    p = _lef_pin_block(lef, cell, pin)
    return lef[:p.start()] + edit(p.group(0)) + lef[p.end():]


def lef_pin_dropped(lef: str, cell: str, pin: str) -> str:
    return _lef_pin_edited(lef, cell, pin, lambda b: "")


def lef_pin_stated(lef: str, cell: str, pin: str, what: str, was: str, now: str) -> str:
    """One statement of a pin (DIRECTION, USE) changed from `was` to `now`."""
    def edit(b):
        if f"    {what} {was} ;\n" not in b:
            raise ValueError(f"{cell}/{pin}: no '{what} {was}'")
        return b.replace(f"    {what} {was} ;\n", f"    {what} {now} ;\n")
    return _lef_pin_edited(lef, cell, pin, edit)


def lef_pin_doubled(lef: str, cell: str, pin: str, name: str) -> str:
    """An extra PIN `name`: a copy of `pin`'s block, on the same shapes."""
    return _lef_pin_edited(lef, cell, pin, lambda b: b + b.replace(f"PIN {pin}\n", f"PIN {name}\n")
                       .replace(f"END {pin}\n", f"END {name}\n"))


def lef_ports_swapped(lef: str, cell: str, a: str, b: str) -> str:
    """Two pins of one MACRO with their PORTs (layers and rects) swapped; names, directions, uses kept."""
    port = re.compile(r"^    PORT\n.*?^    END\n", re.S | re.M)
    pa, pb = (port.search(_lef_pin_block(lef, cell, p).group(0)).group(0) for p in (a, b))
    lef = _lef_pin_edited(lef, cell, a, lambda x: x.replace(pa, pb))
    return _lef_pin_edited(lef, cell, b, lambda x: x.replace(pb, pa))


def _lef_macro_edited(lef: str, cell: str, edit) -> str:
    """The LEF with one MACRO's block (MACRO ... END cell, as lines) replaced by edit(block)."""
    m = re.search(rf"^MACRO {cell}\n.*?^END {cell}\n", lef, re.S | re.M)
    if not m:
        raise ValueError(f"no MACRO {cell}")
    return lef[:m.start()] + edit(m.group(0)) + lef[m.end():]


def lef_stated(lef: str, cell: str, what: str, now: str | None, times: int = 1) -> str:
    """One MACRO statement of its own (SIZE, ORIGIN, FOREIGN, SITE, CLASS, SYMMETRY) given the value
    `now`, written `times` times (0: dropped)."""
    pat = re.compile(rf"^  {what} (.*?) ;\n", re.M)

    def edit(b):
        m = pat.search(b)
        if not m:
            raise ValueError(f"{cell}: no {what} statement")
        return b[:m.start()] + f"  {what} {m.group(1) if now is None else now} ;\n" * times + b[m.end():]
    return _lef_macro_edited(lef, cell, edit)


def lef_size(lef: str, cell: str) -> tuple[float, float]:
    m = re.search(rf"^MACRO {cell}\n.*?^  SIZE (\S+) BY (\S+) ;", lef, re.S | re.M)
    return float(m.group(1)), float(m.group(2))


def lef_size_changed(lef: str, cell: str, dw: float = 0.0, dh: float = 0.0) -> str:
    """One MACRO's SIZE dw wider and dh higher (negative: narrower, lower); the rest unchanged."""
    w, h = lef_size(lef, cell)
    return lef_stated(lef, cell, "SIZE", f"{w + dw:.3f} BY {h + dh:.3f}")


def _macro_rects(block: str) -> list[tuple[int, str, str, tuple]]:
    """(line number in the block, 'OBS' or the pin, layer, rect) of every RECT of a MACRO block."""
    out, where, layer = [], None, None
    for i, line in enumerate(block.split("\n")):
        t = line.split()
        if line.startswith("  PIN "):
            where = t[1]
        elif line == "  OBS":
            where = "OBS"
        elif t[:1] == ["LAYER"]:
            layer = t[1]
        elif t[:1] == ["RECT"] and where:
            out.append((i, where, layer, tuple(float(v) for v in t[1:5])))
    return out


def _overlap(a, b) -> float:
    return max(0.0, min(a[2], b[2]) - max(a[0], b[0])) * max(0.0, min(a[3], b[3]) - max(a[1], b[1]))


def _lone_obs_rect(block: str, cell: str, layer: str, part) -> tuple[int, tuple]:
    """The first OBS rect of `layer` whose part(rect) shares no area with any other rect of the MACRO
    (OBS or PORT) on that layer: what it alone covers."""
    rects = _macro_rects(block)
    for i, where, lay, r in rects:
        if where == "OBS" and lay == layer and all(
                _overlap(part(r), o) <= 1e-12 for j, _, l2, o in rects if l2 == layer and j != i):
            return i, r
    raise ValueError(f"{cell}: no OBS {layer} rect that nothing else on {layer} overlaps")


def lef_obs_rect_dropped(lef: str, cell: str, layer: str) -> tuple[str, tuple]:
    """One OBS rect of `layer` of one MACRO dropped (the first no other rect on the layer overlaps,
    so that the drawn shape under it is under nothing); returns the LEF and the rect."""
    got = {}

    def edit(b):
        i, got["r"] = _lone_obs_rect(b, cell, layer, lambda r: r)
        lines = b.split("\n")
        return "\n".join(lines[:i] + lines[i + 1:])
    text = _lef_macro_edited(lef, cell, edit)
    return text, got["r"]


def lef_obs_layer_dropped(lef: str, cell: str, layer: str) -> str:
    """One MACRO's OBS without `layer` (its LAYER statement and rects); the other MACROs unchanged."""
    def edit(b):
        head, sep, obs = b.partition("  OBS\n")
        new = re.sub(rf"^    LAYER {layer} ;\n(?:      RECT .*\n)*", "", obs, count=1, flags=re.M)
        if not sep or new == obs:
            raise ValueError(f"{cell}: no OBS {layer}")
        return head + sep + new
    return _lef_macro_edited(lef, cell, edit)


EDGE = 0.005    # um: the band along an OBS rect's right edge that lef_obs_edge_moved frees (one 5 nm step)


def lef_obs_edge_moved(lef: str, cell: str, layer: str, dx: float) -> tuple[str, tuple]:
    """The right edge of one OBS rect of `layer` of one MACRO moved by dx (negative: the rect
    narrower). The rect is the first whose EDGE-wide band along that edge no other rect on the layer
    overlaps, whatever dx; returns the LEF and the rect as it was."""
    got = {}

    def edit(b):
        i, r = _lone_obs_rect(b, cell, layer, lambda r: (r[2] - EDGE, r[1], r[2], r[3]))
        got["r"] = r
        lines = b.split("\n")
        pre = lines[i][:lines[i].index("RECT")]
        lines[i] = pre + f"RECT {r[0]:.3f} {r[1]:.3f} {r[2] + dx:.3f} {r[3]:.3f} ;"
        return "\n".join(lines)
    text = _lef_macro_edited(lef, cell, edit)
    return text, got["r"]


def gds_boundary_changed(view: CellView, dw: float, path) -> Path:
    """The cell's GDS as built with its prBoundary dw wider (negative: narrower); nothing else
    changed."""
    c = to_gds(view)
    b = [p for p in c.polygons if (p.layer, p.datatype) == L.BOUNDARY]
    assert len(b) == 1, f"{view.name}: {len(b)} prBoundary shapes"
    (x0, y0), (x1, y1) = b[0].bounding_box()
    c.remove(b[0])
    c.add(gdstk.rectangle((x0, y0), (x1 + dw, y1), layer=L.BOUNDARY[0], datatype=L.BOUNDARY[1]))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(c)
    lib.write_gds(str(path))
    return Path(path)


def inputs_swapped(key: str, a: str, b: str) -> tuple[CellView, str]:
    """Swap two input pins of the layout (labels and pin shapes), as a mis-wired copy would."""
    v = copy.deepcopy(build(key))
    if a not in v.pins or b not in v.pins:
        raise ValueError(f"{key}: no pins {a} and {b}")
    v.pins[a], v.pins[b] = v.pins[b], v.pins[a]
    return v, f"pins {a} and {b} swapped"


def _first_cell_rise(lib_path, cell: str, edit, out_dir) -> Path:
    """A copy of a Liberty file with the values of the cell's first cell_rise table (the arc the
    re-simulation checks) passed through edit(values text) -> values text. Returns its path."""
    text = Path(lib_path).read_text()
    i = text.index(f'cell ("{cell}")')
    j = text.index("cell_rise", i)
    k = text.index("values", j)
    end = text.index(");", k)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    p = out / Path(lib_path).name
    p.write_text(text[:k] + edit(text[k:end]) + text[end:])
    return p


def liberty_delay_halved(lib_path, cell: str, out_dir) -> Path:
    """Every value of the cell's first cell_rise table halved."""
    def half(m):
        return f"{float(m.group(0)) / 2:.6g}"
    return _first_cell_rise(lib_path, cell, lambda v: re.sub(r"(?<![\w.])[0-9.]+(?:e-?\d+)?", half, v), out_dir)


def liberty_point_set(lib_path, cell: str, point: tuple[int, int], value: float, out_dir) -> Path:
    """One point (slew index, load index) of the cell's first cell_rise table set to value (ns)."""
    def put(v):
        rows = [r.split(",") for r in re.findall(r'"([^"]*)"', v)]
        rows[point[0]][point[1]] = (" " if point[1] else "") + f"{value:.6g}"
        return "values ( \\\n" + ", \\\n".join(f'"{",".join(r)}"' for r in rows)
    return _first_cell_rise(lib_path, cell, put, out_dir)


def netlist_body_replaced(text: str, cell: str, body: list[str]) -> str:
    """An extracted netlist with the cell's devices and parasitics replaced by `body` (its ports
    kept): ideal sources that put an output exactly where a gate's limit is."""
    i = re.search(rf"^\.subckt {re.escape(cell)} .*$", text, re.M)
    j = text.index(".ends", i.end())
    return text[:i.end()] + "\n" + "\n".join(body) + "\n" + text[j:]


def netlist_element_added(text: str, cell: str, line: str) -> str:
    """An extracted netlist with one element added inside the cell's subcircuit."""
    i = re.search(rf"^\.subckt {re.escape(cell)} .*$", text, re.M)
    return text[:i.end()] + "\n" + line + text[i.end():]


# Cut layers a layer encloses (the band check below keeps them all)
CUTS_IN = {"li1": ("licon", "mcon"), "met1": ("mcon", "via"), "poly": ("licon",)}


def _inside(c, s) -> bool:
    return c.x0 >= s.x0 - 1e-9 and c.x1 <= s.x1 + 1e-9 and c.y0 >= s.y0 - 1e-9 and c.y1 <= s.y1 + 1e-9


def enclosure_set(key: str, layer: str, cut: str, net: str, side: str, enc: float) -> tuple[CellView, str]:
    """Move one edge (side: left/right/bottom/top) of the first `layer` shape of `net` that holds
    `cut` shapes, so that its enclosure of them on that side becomes `enc`. The shape must be the
    layer's only cover of the band between the cuts and that edge (no other shape still encloses
    them there); other cuts it holds (a pin pad's mcon over its licon) must stay inside it, so
    that only the rule of `cut` can see the move."""
    v = copy.deepcopy(build(key))
    same = [s for s in v.shapes if s.layer == layer]
    for s in same:
        if s.net != net:
            continue
        inner = [c for c in v.shapes if c.layer in CUTS_IN[layer] and _inside(c, s)]
        cuts = [c for c in inner if c.layer == cut]
        if not cuts:
            continue
        if side in ("left", "right"):
            lo, hi = min(c.y0 for c in cuts), max(c.y1 for c in cuts)
            edge = min(c.x0 for c in cuts) if side == "left" else max(c.x1 for c in cuts)
            old = edge - s.x0 if side == "left" else s.x1 - edge
            band = (s.x0, lo, edge, hi) if side == "left" else (edge, lo, s.x1, hi)
        else:
            lo, hi = min(c.x0 for c in cuts), max(c.x1 for c in cuts)
            edge = min(c.y0 for c in cuts) if side == "bottom" else max(c.y1 for c in cuts)
            old = edge - s.y0 if side == "bottom" else s.y1 - edge
            band = (lo, s.y0, hi, edge) if side == "bottom" else (lo, edge, hi, s.y1)
        if any(o is not s and o.x0 < band[2] - 1e-9 and o.x1 > band[0] + 1e-9 and o.y0 < band[3] - 1e-9
               and o.y1 > band[1] + 1e-9 for o in same):
            continue
        new = round(edge - enc, 3) if side in ("left", "bottom") else round(edge + enc, 3)
        attr = {"left": "x0", "right": "x1", "bottom": "y0", "top": "y1"}[side]
        was = getattr(s, attr)
        setattr(s, attr, new)
        if not all(_inside(c, s) for c in inner if c.layer != cut):
            setattr(s, attr, was)
            continue
        return v, f"{layer} {net} {side} enclosure of {len(cuts)} {cut} {old:.3f} -> {enc:.3f} um"
    raise ValueError(f"{key}: no {layer} shape of {net} alone over its {cut} on the {side}")


NECK_CLEAR = 0.03   # um from an mcon to the neck: m1.4 kept (m1.5 holds along the rail's height)
NECK_MIN = 0.2      # shortest neck worth drawing (the step edges stay met1.2 apart); the rail
                    # contacts stand a site (0.46 um) apart, 0.29 um between them


def rail_necked(key: str, width: float, rail: str = "VGND") -> tuple[CellView, str]:
    """Neck the cell's met1 rail down to `width` (bottom edge kept) over its longest stretch free of
    mcons (NECK_CLEAR from each mcon, so their enclosure stays as built)."""
    v = copy.deepcopy(build(key))
    r = next(s for s in v.shapes if s.layer == "met1" and s.net == rail and s.x0 == 0)
    xs = sorted((c.x0, c.x1) for c in v.shapes if c.layer == "mcon" and _inside(c, r))
    edges = [r.x0] + [e for c in xs for e in (c[0] - NECK_CLEAR, c[1] + NECK_CLEAR)] + [r.x1]
    x0, x1 = max(zip(edges[::2], edges[1::2]), key=lambda g: g[1] - g[0])
    x0, x1 = max(x0, r.x0), min(x1, r.x1)
    if x1 - x0 < NECK_MIN:
        raise ValueError(f"{key}: no stretch of {rail} free of mcons")
    # the rail keeps its full height outside [x0, x1]; the neck is a strip along its bottom edge
    parts = [rect("met1", r.x0, r.y0, x0, r.y1, rail)] if x0 > r.x0 else []
    parts += [rect("met1", x0, r.y0, x1, round(r.y0 + width, 3), rail)]
    parts += [rect("met1", x1, r.y0, r.x1, r.y1, rail)] if x1 < r.x1 else []
    i = v.shapes.index(r)
    v.shapes[i:i + 1] = parts
    v.pins[rail] = ("met1", parts)
    return v, f"met1 {rail} rail necked to {width:.3f} um over x {x0:.3f}..{x1:.3f}"


def implant_boundary_moved(key: str, dy: float) -> tuple[CellView, str]:
    """Move the cell's nsdm/psdm boundary (T.IMPLANT_Y) by dy: up shrinks psdm's enclosure of the p
    diffusion, down brings psdm closer to a tap's psdm (which stops at T.TAP_IMPLANT_Y)."""
    v = copy.deepcopy(build(key))
    y = round(T.IMPLANT_Y + dy, 3)
    moved = 0
    for s in v.shapes:
        if s.layer == "nsdm" and abs(s.y1 - T.IMPLANT_Y) < 1e-9:
            s.y1, moved = y, moved + 1
        elif s.layer == "psdm" and abs(s.y0 - T.IMPLANT_Y) < 1e-9:
            s.y0, moved = y, moved + 1
    if not moved:
        raise ValueError(f"{key}: no implant boundary at {T.IMPLANT_Y}")
    pd = min(s.y0 for s in v.shapes if s.layer == "diff_p")
    return v, (f"implant boundary {T.IMPLANT_Y:.3f} -> {y:.3f}: psdm encloses pdiff by {pd - y:.3f}, "
               f"psdm to a tap's psdm {y - T.TAP_IMPLANT_Y:.3f} um")


def tie_broken(key: str, port: str) -> tuple[CellView, str]:
    """A tap cell with the mcons that join its `port` removed ("VPWR": the rail contacts of the li1
    strip the n-tap's li1 runs into; "KAGND": the p-tap's li1 to the KAGND stack): the tie to that
    supply breaks."""
    v = copy.deepcopy(build(key))
    mc = [s for s in v.shapes if s.layer == "mcon" and s.net == port]
    if not mc:
        raise ValueError(f"{key}: no mcon on {port}")
    for s in mc:
        v.shapes.remove(s)
    return v, f"the {len(mc)} mcon(s) tying {port} removed"


def tie_added(key: str) -> tuple[CellView, str]:
    """A fill cell given a tap cell's n-tap (tap, licons, li1, mcon to VPWR, nsdm over it): the
    n-well gets tied to VPWR where the schematic joins nothing."""
    v = copy.deepcopy(build(key))
    x = round(v.width / 2, 3)
    nt = [s for s in tap_shapes(x) if s.y0 >= T.NWELL_BOT and s.layer in ("tap", "licon", "li1", "mcon")]
    v.shapes += nt + [rect("nsdm", 0, T.TAP_IMPLANT_Y, v.width, T.ROW_H)]
    return v, f"an n-tap tied to VPWR added at x {x}"


def schematic_param(lib: str, cell: str, device: str, param: str, value) -> tuple[str, str, float]:
    """The library netlist with one device's w or l set to `value` (um; a number or the exact text to
    write) in one cell's subcircuit. Returns (netlist, what, the old value)."""
    i = lib.index(f".subckt {cell} ")
    j = lib.index(".ends", i)
    body = lib[i:j]
    m = re.search(rf"^{re.escape(device)} .*\b{param}=([0-9.]+)", body, re.M)
    if not m:
        raise ValueError(f"{cell}: no device {device} with a {param}")
    old = float(m.group(1))
    new = value if isinstance(value, str) else f"{value:.10g}"
    body = body[:m.start(1)] + new + body[m.end(1):]
    return lib[:i] + body + lib[j:], f"{cell}/{device} {param} {m.group(1)} -> {new} um", old


def schematic_width(lib: str, cell: str, device: str, dw: float) -> tuple[str, str]:
    """The library netlist with one device's w changed by dw (um) in one cell's subcircuit."""
    m = re.search(rf"^{re.escape(device)} .*\bw=([0-9.]+)", lib[lib.index(f".subckt {cell} "):], re.M)
    if not m:
        raise ValueError(f"{cell}: no device {device} with a w")
    w = float(m.group(1))
    text, _, _ = schematic_param(lib, cell, device, "w", f"{w + dw:.3f}")
    return text, f"{cell}/{device} w {w:.3f} -> {w + dw:.3f} um"


def subckt_ports_swapped(lib: str, cell: str, a: str, b: str) -> tuple[str, str]:
    """The library netlist with ports a and b exchanged in one cell's `.subckt` line only (its body
    unchanged): the view a positional instance reads is wrong, the topology by name is not."""
    m = re.search(rf"^\.subckt {re.escape(cell)} (.*)$", lib, re.M)
    ports = m.group(1).split()
    if a not in ports or b not in ports:
        raise ValueError(f"{cell}: ports {a}, {b} not both in {ports}")
    i, k = ports.index(a), ports.index(b)
    ports[i], ports[k] = ports[k], ports[i]
    return lib[:m.start(1)] + " ".join(ports) + lib[m.end(1):], f"{cell}: {a} and {b} swapped in the .subckt line"


def tap_row(far: CellView, gap: float, path) -> tuple[str, float]:
    """One row: tap_1 at x = 0, a fill stretched to `gap` um, then `far` and a fill_1 (the n-well
    goes on past the far cell, as in a row); nothing else ties the wells. Returns (top cell, the
    distance Magic's LU.2/LU.3 measure: from the tap's licon centre to the far cell's farthest
    diffusion edge)."""
    t, f, end = build("tap_1"), copy.deepcopy(build("fill_1")), build("fill_1")
    w0 = f.width
    f.name, f.width = f"{f.name}_{round(gap * 1000)}", round(gap, 3)
    for s in f.shapes + [r for _, rs in f.pins.values() for r in rs]:
        if abs(s.x1 - w0) < 1e-9:      # what runs to the edge (rails, strips, implants, well)
            s.x1 = f.width
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cells = [to_gds(t), to_gds(f), to_gds(far), to_gds(end)]
    lib.add(*cells)
    top = lib.new_cell(f"lu_{far.name}_{round(gap * 1000)}")
    place_rows(top, [cells], {c.name: c.width for c in (t, f, far, end)})
    lib.write_gds(str(path))
    lic = [s for s in t.shapes if s.layer == "licon"]
    xc = (lic[0].x0 + lic[0].x1) / 2
    edge = max(s.x1 for s in far.shapes if s.layer in ("diff_n", "diff_p"))
    return top.name, round(t.width + gap + edge - xc, 3)


def figure_changed(text: str, line: int, nth: int = 0) -> tuple[str, str, str]:
    """A copy of a report's text with the nth figure of a line (numbered from 1) changed by one unit
    in its last printed digit (830 -> 831, 0.875 -> 0.876, -0.1 -> 0.0); returns (text, the
    figure as it was, as it is now)."""
    from decimal import Decimal
    from zipret.figures import FIGURE
    rows = text.split("\n")
    m = list(FIGURE.finditer(rows[line - 1]))[nth]
    was = m.group(0)
    d = Decimal(was)
    now = f"{d + Decimal(1).scaleb(d.as_tuple().exponent):f}"
    now = "+" + now if was.startswith("+") and not now.startswith("-") else now
    rows[line - 1] = rows[line - 1][:m.start()] + now + rows[line - 1][m.end():]
    return "\n".join(rows), was, now


# -- damaged copies of a Liberty file for the re-simulation's catch tests --------------------------

_OPEN = re.compile(r'(\w+)\s*\(([^)]*)\)\s*\{|\}')


def _lib_groups(text: str, lo: int, hi: int):
    """[(kind, name, start, end)] the groups directly inside text[lo:hi] (end: after its '}')."""
    out, depth, cur = [], 0, None
    for m in _OPEN.finditer(text, lo, hi):
        if m.group(0) == "}":
            depth -= 1
            if depth == 0:
                out.append((cur[0], cur[1], cur[2], m.end()))
        else:
            if depth == 0:
                cur = (m.group(1), m.group(2).strip().strip('"'), m.start())
            depth += 1
    return out


def _lib_find(text: str, path) -> tuple[int, int]:
    """The span of the group at `path`: [(kind, name or None, {attribute: value} or None)], each
    step among the groups of the one before (the attributes read from the group's own text; the
    attribute "_has" names a table the group must hold)."""
    lo, hi = 0, len(text)
    top = _lib_groups(text, lo, hi)
    lo, hi = top[0][2], top[0][3]
    lo = text.index("{", lo) + 1
    for kind, name, attrs in path:
        hit = []
        for k, n, a, b in _lib_groups(text, lo, hi - 1):
            body = text[a:b]
            if k == kind and (name is None or n == name) and all(
                    re.search(rf"\b{re.escape(v)}\s*\(", body) if x == "_has" else
                    re.search(rf'^\s*{re.escape(x)}\s*:\s*"?{re.escape(v)}"?\s*;', body, re.M) for x, v in (attrs or {}).items()):
                hit.append((a, b))
        if len(hit) != 1:
            raise ValueError(f"{len(hit)} groups at {kind} {name} {attrs}")
        lo, hi = hit[0]
        lo = text.index("{", lo) + 1
    return lo, hi


def _values_span(text: str, path) -> tuple[int, int]:
    lo, hi = _lib_find(text, path)
    k = text.index("values", lo, hi)
    return text.index("(", k) + 1, text.index(");", k)


def _write(text: str, lib_path, out_dir) -> Path:
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    p = out / Path(lib_path).name
    p.write_text(text)
    return p


def liberty_table_scaled(lib_path, path, factor: float, out_dir) -> Path:
    """Every value of one table (path: see _lib_find) times `factor`."""
    text = Path(lib_path).read_text()
    a, b = _values_span(text, path)
    scaled = re.sub(r"-?(?<![\w.])[0-9.]+(?:e-?\d+)?", lambda m: f"{float(m.group(0)) * factor:.6g}", text[a:b])
    return _write(text[:a] + scaled + text[b:], lib_path, out_dir)


def liberty_tables_swapped(lib_path, path_a, path_b, out_dir) -> Path:
    """The values of two tables exchanged (a swapped edge: cell_rise <-> cell_fall, or a hold's
    rise_constraint <-> fall_constraint)."""
    text = Path(lib_path).read_text()
    (a0, a1), (b0, b1) = _values_span(text, path_a), _values_span(text, path_b)
    va, vb = text[a0:a1], text[b0:b1]
    if a0 < b0:
        text = text[:a0] + vb + text[a1:b0] + va + text[b1:]
    else:
        text = text[:b0] + va + text[b1:a0] + vb + text[a1:]
    return _write(text, lib_path, out_dir)


def liberty_table_copied(lib_path, src, dst, out_dir) -> Path:
    """One table's values written over another's (setup written for hold)."""
    text = Path(lib_path).read_text()
    s0, s1 = _values_span(text, src)
    d0, d1 = _values_span(text, dst)
    return _write(text[:d0] + text[s0:s1] + text[d1:], lib_path, out_dir)


def liberty_attr_set(lib_path, path, attr: str, value: float, out_dir) -> Path:
    """One simple attribute of a group (a pin's capacitance) set to `value`."""
    text = Path(lib_path).read_text()
    lo, hi = _lib_find(text, path)
    m = re.compile(rf"^(\s*{re.escape(attr)}\s*:\s*)[-0-9.e]+;", re.M).search(text, lo, hi)
    if not m:
        raise ValueError(f"no {attr} at {path}")
    return _write(text[:m.start()] + f"{m.group(1)}{value:.6g};" + text[m.end():], lib_path, out_dir)


def _pin_power_groups(text: str, cell: str, pin: str) -> list[tuple[str | None, int, int]]:
    """[(when or None, start, end)] of a pin's internal_power groups."""
    lo, hi = _lib_find(text, [("cell", cell, None), ("pin", pin, None)])
    out = []
    for kind, _, a, b in _lib_groups(text, lo, hi - 1):
        if kind == "internal_power":
            m = re.search(r'^\s*when\s*:\s*"([^"]*)"\s*;', text[a:b], re.M)
            out.append((m.group(1) if m else None, a, b))
    return out


def liberty_power_copied(lib_path, cell: str, pin: str, src, dst, out_dir) -> Path:
    """A pin's internal_power group `dst` (its `when`, None: the state-less one) given the rise and
    fall values of group `src` (a state's energy written for another state)."""
    text = Path(lib_path).read_text()
    groups = {w: text[a:b] for w, a, b in _pin_power_groups(text, cell, pin)}
    if src not in groups or dst not in groups:
        raise ValueError(f"{cell}/{pin}: no internal_power {src if src not in groups else dst!r}")
    vals = lambda g: re.findall(r'values \("([^"]*)"\)', g)
    new = groups[dst]
    for old, v in zip(vals(groups[dst]), vals(groups[src])):
        new = new.replace(f'values ("{old}")', f'values ("{v}")', 1)
    _, a, b = next(g for g in _pin_power_groups(text, cell, pin) if g[0] == dst)
    return _write(text[:a] + new + text[b:], lib_path, out_dir)


def liberty_whens_swapped(lib_path, cell: str, pin: str, when_a: str, when_b: str, out_dir) -> Path:
    """Two of a pin's internal_power groups with their `when`s exchanged (each state given the
    other's energy)."""
    text = Path(lib_path).read_text()
    spans = {w: (a, b) for w, a, b in _pin_power_groups(text, cell, pin)}
    for w in (when_a, when_b):
        if w not in spans:
            raise ValueError(f"{cell}/{pin}: no internal_power when {w!r}")
    edits = sorted([(spans[when_a], when_a, when_b), (spans[when_b], when_b, when_a)], reverse=True)
    for (a, b), old, new in edits:
        text = text[:a] + text[a:b].replace(f'when : "{old}";', f'when : "{new}";', 1) + text[b:]
    return _write(text, lib_path, out_dir)


def rail_contacts_shifted(key: str, dx: float) -> tuple[CellView, str]:
    """Every mcon on the cell's rails moved dx along x off the site grid (its li1 strip and met1
    rail as built): alone the cell stays clean; a neighbour sharing the rail puts its contacts on
    the grid, dx beside these."""
    v = copy.deepcopy(build(key))
    n = 0
    for s in v.shapes:
        if s.layer == "mcon" and s.net in ("VGND", "VPWR") and any(
                abs((s.y0 + s.y1) / 2 - y) < 1e-6 for y in (0.0, T.ROW_H)):
            s.x0, s.x1, n = round(s.x0 + dx, 4), round(s.x1 + dx, 4), n + 1
    if not n:
        raise ValueError(f"{key}: no contacts on its rails")
    return v, f"{n} rail contacts moved {dx:.3f} um off the site grid"


def tap_edge_bands_dropped(key: str = "tap_1") -> tuple[CellView, str]:
    """The tap with its swapped implants reaching the row edges (psdm from the VGND edge up to
    T.TAP_IMPLANT_Y, nsdm from there to the VPWR edge), the logic cells' edge bands left out."""
    v = copy.deepcopy(build(key))
    v.shapes = [s for s in v.shapes if s.layer not in ("nsdm", "psdm")] + [
        rect("psdm", 0, 0, v.width, T.TAP_IMPLANT_Y), rect("nsdm", 0, T.TAP_IMPLANT_Y, v.width, T.ROW_H)]
    return v, "tap implants swapped up to both row edges"


def implants_dropped(key: str) -> tuple[CellView, str]:
    """The cell without nsdm and psdm (a fill cell as it was drawn before it carried implants)."""
    v = copy.deepcopy(build(key))
    v.shapes = [s for s in v.shapes if s.layer not in ("nsdm", "psdm")]
    return v, "nsdm and psdm removed"


# -- a unified diff applied to a copy of a committed file (the issues' cases) ----------------------

_HUNK = re.compile(r"^@@ -(\d+)(?:,(\d+))? \+(\d+)(?:,(\d+))? @@")


def diff_applied(path, diff: str, out_dir) -> Path:
    """A copy of `path` (into out_dir, same name) with a unified diff applied; every context and
    removed line must match the file where the hunk says (a diff made against another version of
    the file is refused, naming the line)."""
    lines = Path(path).read_text().split("\n")
    out, pos, hunk = [], 0, None
    for row in diff.split("\n"):
        m = _HUNK.match(row)
        if m:
            start = int(m.group(1)) - 1
            if start < pos:
                raise ValueError(f"hunks out of order at line {start + 1}")
            out += lines[pos:start]
            pos, hunk = start, True
        elif hunk and row[:1] in (" ", "-"):
            if pos >= len(lines) or lines[pos] != row[1:]:
                raise ValueError(f"{Path(path).name} line {pos + 1}: {lines[pos] if pos < len(lines) else 'EOF'!r}, "
                                 f"the diff expects {row[1:]!r}")
            if row[0] == " ":
                out.append(lines[pos])
            pos += 1
        elif hunk and row[:1] == "+":
            out.append(row[1:])
    if hunk is None:
        raise ValueError("no hunk in the diff")
    return _write("\n".join(out + lines[pos:]), path, out_dir)


def liberty_attr_text(lib_path, path, attr: str, value: str, out_dir, nth: int = 0) -> Path:
    """The nth statement of a simple attribute in a group (path: see _lib_find; in its nested
    groups too, in file order) given another value, written as `value` is (a name, a sense, a
    quoted function)."""
    text = Path(lib_path).read_text()
    lo, hi = _lib_find(text, path)
    hits = list(re.compile(rf"^(\s*{re.escape(attr)}\s*:\s*)[^;\n]*;", re.M).finditer(text, lo, hi))
    if len(hits) <= nth:
        raise ValueError(f"no {attr} number {nth} at {path}")
    m = hits[nth]
    return _write(text[:m.start()] + f"{m.group(1)}{value};" + text[m.end():], lib_path, out_dir)


def liberty_attr_added(lib_path, path, line: str, out_dir) -> Path:
    """A line (an attribute no writer states) added at the top of a group's body."""
    text = Path(lib_path).read_text()
    lo, _ = _lib_find(text, path)
    return _write(text[:lo] + "\n" + line + text[lo:], lib_path, out_dir)


def liberty_group_dropped(lib_path, path, out_dir) -> Path:
    """A copy of a Liberty file without one group (path: see _lib_find; a timing arc), from the
    start of its line to its closing brace's line end."""
    text = Path(lib_path).read_text()
    lo, hi = _lib_find(text, path)
    a = text.rindex("\n", 0, lo) + 1
    b = text.index("\n", hi) + 1
    return _write(text[:a] + text[b:], lib_path, out_dir)


# -- damaged copies of the Verilog view's specify blocks -------------------------------------------

def _specify_line(text: str, cell: str, needle: str) -> tuple[int, int]:
    """The span of the one line of `cell`'s specify block that holds `needle`."""
    i = text.index(f"module {cell} (")
    a, b = text.index("    specify\n", i), text.index("endspecify", i)
    hits = [m.start() for m in re.finditer(re.escape(needle), text[a:b])]
    if len(hits) != 1:
        raise ValueError(f"{cell}: {len(hits)} specify lines hold {needle!r}")
    k = a + hits[0]
    return text.rindex("\n", 0, k) + 1, text.index("\n", k) + 1


def specify_line_dropped(text: str, cell: str, needle: str) -> tuple[str, str]:
    """The view without the specify line of `cell` that holds `needle`; returns (text, that line)."""
    a, b = _specify_line(text, cell, needle)
    return text[:a] + text[b:], text[a:b].strip()


def specify_line_edited(text: str, cell: str, needle: str, old: str, new: str) -> tuple[str, str]:
    """The specify line of `cell` that holds `needle` with `old` (once in it) written as `new`."""
    a, b = _specify_line(text, cell, needle)
    line = text[a:b]
    if line.count(old) != 1:
        raise ValueError(f"{cell}: {old!r} is {line.count(old)} times in {line.strip()!r}")
    return text[:a] + line.replace(old, new) + text[b:], line.replace(old, new).strip()


def specify_line_added(text: str, cell: str, line: str) -> str:
    """The view with one more statement at the end of `cell`'s specify block."""
    i = text.index("    endspecify", text.index(f"module {cell} ("))
    return text[:i] + f"        {line}\n" + text[i:]
