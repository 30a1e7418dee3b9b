"""Generators: recipe -> gdstk cell (and the pin geometry the LEF writer needs)."""
import copy
import functools
import os
from dataclasses import dataclass, field

import gdstk

from ..devices.mos import DeviceError, Rect, licon_stack
from ..placement.rows import anneal, columns, expand, orderings, tap_plan
from ..routing.access import chimney_pads, chimney_short
from ..routing.channel import Router, RouteError, rect
from ..routing.grid import GridRouter
from ..tech import layers as L
from ..tech import rules as R
from ..tech import template as T
from .pairing import units
from .recipes import RECIPES, cell_name, ports

LAYER = {"diff_n": L.DIFF, "diff_p": L.DIFF, "poly": L.POLY, "licon": L.LICON, "li1": L.LI1,
         "mcon": L.MCON, "met1": L.MET1, "via": L.VIA, "met2": L.MET2, "via2": L.VIA2, "met3": L.MET3, "tap": L.TAP,
         "nwell": L.NWELL, "nsdm": L.NSDM, "psdm": L.PSDM, "npc": L.NPC, "hvtp": L.HVTP}


@dataclass
class CellView:
    name: str
    width: float
    shapes: list[Rect]
    pins: dict = field(default_factory=dict)      # pin -> (layer name, [Rect]); use, direction in recipe
    devices: list = field(default_factory=list)   # the placed fingers, for reports

    @property
    def area(self):
        return round(self.width * T.ROW_H, 4)


RAIL_NETS = (("VGND", 0.0), ("VPWR", T.ROW_H))


def _rail_contacts(w):
    """A full-width li1 strip on each rail and an mcon on it at every site centre (0.23 + 0.46 k).
    Cells sit on the site grid and are mirrored about a site boundary, so the strips and contacts
    of any two cells that share a rail (side by side or in the flipped row, plain or mirrored)
    coincide: contacts a generator placed where its sources happen to be collide with a neighbour's
    (ct.2, li.3 on the shared rail). Sources and ties reach the strip on li1."""
    h = R.MCON / 2
    out = []
    for net, y in RAIL_NETS:
        out.append(rect("li1", 0, y - h, w, y + h, net))
        for k in range(int(round(w / T.SITE_W))):
            x = R.snap(T.SITE_W / 2 + k * T.SITE_W)
            out.append(rect("mcon", x - h, y - h, x + h, y + h, net))
    return out


def _on_rail(s):
    """A contact a router dropped on a rail line (the site-grid contacts replace it)."""
    return s.layer == "mcon" and any(s.net == n and abs((s.y0 + s.y1) / 2 - y) < 1e-6 for n, y in RAIL_NETS)


def _frame(w, shapes, poly_contacts=True):
    hw = T.RAIL_W / 2
    out = [rect("nwell", 0, T.NWELL_BOT, w, T.NWELL_TOP),
           rect("met1", 0, -hw, w, hw, "VGND"), rect("met1", 0, T.ROW_H - hw, w, T.ROW_H + hw, "VPWR")]
    if poly_contacts:
        out.append(rect("npc", 0, T.NPC_BOT, w, T.NPC_TOP))
    return out + _rail_contacts(w) + [
        s for s in shapes if not (s.layer == "met1" and s.net in ("VGND", "VPWR") and s.x0 == 0) and not _on_rail(s)]


def _kagnd(w):
    y, h = T.KAGND_Y, T.KAGND_W / 2
    return rect("met3", 0, y - h, w, y + h, "KAGND")


SPREAD = 0.14           # last resort: room for a met1 jog between every contact and gate
MAX_ORDERINGS = 24      # placements (fewest diffusion breaks first) offered to the router


def logic(key):
    r = RECIPES[key]
    if "netlist" in r:
        return _from_netlist(key, r)
    pairs = expand(r["units"])
    errors = []
    # every placement offered, narrowest cell first; the first that routes wins
    tries = []
    for k, (b, seq) in enumerate(list(orderings(pairs))[:MAX_ORDERINGS]):
        for wide, spread in ((False, 0.0), (True, 0.0), (True, SPREAD)):
            cols = columns(seq, wide, spread)
            w = T.width_in_sites(cols[-1].x + T.EDGE_TO_CONTACT) * T.SITE_W
            tries.append((w, wide, k, seq, cols))
    tries.sort(key=lambda t: t[:3])
    for w, wide, _, seq, cols in tries:
        try:
            shapes = Router(cols, round(w, 3), kagnd=bool(r.get("always_on") or r.get("kagnd")),
                            pins=r.get("inputs", []) + r.get("outputs", [])).route()
        except RouteError as e:
            errors.append(str(e))
            continue
        return _finish(key, w, _implants(w, shapes, cols), seq)
    raise RouteError(f"{cell_name(key)}: no placement routes ({len(errors)} orderings tried)")


def _hvtp(w, cols, taps=()):
    """One hvtp box per diffusion run of hvt gates, from break middle to break middle, inset from
    the cell edges. A run that mixes VT is refused (the placement keeps VT changes at breaks)."""
    groups = []      # p-row diffusion runs: a break bridged on the p row does not end one
    for i, c in enumerate(cols):
        if i == 0 or (c.run != cols[i - 1].run and c.bridge != "p"):
            groups.append([])
        groups[-1].append(c)
    out = []
    for r, run in enumerate(groups):
        vt = {c.hvt for c in run if c.kind == "g"}
        if len(vt) > 1:
            raise RouteError(f"diffusion run {r} mixes hvt and regular pfets: no room for an hvtp edge")
        if vt != {True}:
            continue
        for c in run:
            if c.kind == "g" and c.wp > T.HVT_P_MAX + 1e-9:
                raise RouteError(f"hvt p finger {c.wp} um on {c.n} is wider than {T.HVT_P_MAX} um (hvtp enclosure)")
        i0, i1 = cols.index(run[0]), cols.index(run[-1])
        x0 = (cols[i0 - 1].x + run[0].x) / 2 if i0 else 0.0
        x1 = (cols[i1 + 1].x + run[-1].x) / 2 if i1 + 1 < len(cols) else w
        x0, x1 = max(x0, T.HVTP_INSET), min(x1, w - T.HVTP_INSET)
        for t in taps:          # an in-cell tap is treated like a cell edge (it sits at a break:
            if x0 + 1e-6 < t < x1 - 1e-6:       # a box may end at it, to rounding)
                raise RouteError(f"an hvt diffusion run spans the in-cell tap at {t}")
            if t <= x0 + 1e-6:
                x0 = max(x0, t + TAP_HALF + T.HVTP_INSET)
            else:
                x1 = min(x1, t - TAP_HALF - T.HVTP_INSET)
        out.append([x0, x1])
    merged = []
    for x0, x1 in out:       # neighbouring runs both hvt: one box
        if merged and x0 - merged[-1][1] < 0.38:
            merged[-1][1] = x1
        else:
            merged.append([x0, x1])
    return [rect("hvtp", x0, T.NWELL_BOT, x1, T.ROW_H - T.HVTP_INSET) for x0, x1 in merged]


def _implants(w, shapes, cols, taps=()):
    """Frame, hvtp and implants; in-cell taps cut windows into the logic implants and hvtp."""
    shapes = _frame(w, shapes) + _hvtp(w, cols, taps)
    edges = [0.0] + [v for x in taps for v in (x - TAP_HALF, x + TAP_HALF)] + [w]
    for x0, x1 in zip(edges[::2], edges[1::2]):
        shapes += [rect("nsdm", x0, 0, x1, T.IMPLANT_Y), rect("psdm", x0, T.IMPLANT_Y, x1, T.ROW_H)]
    for x in taps:
        shapes += tap_implants(x - TAP_HALF, x + TAP_HALF)
    return shapes


def place(r, seed, spread):
    """A schematic-driven recipe placed: pairs annealed with `seed`, columns spaced by `spread`
    (channel router) or on the grid router's lanes with in-cell taps where the cell is wide and
    `spread` empty lanes more at every diffusion break without a tap (grid router).
    Returns (sequence, columns, width, tap centres)."""
    seq = anneal(expand(units(r["netlist"], r.get("sizing"))), seed)
    cols, taps = tap_plan(seq, spread) if r.get("router") == "grid" else (columns(seq, True, spread), [])
    return seq, cols, round(T.width_in_sites(cols[-1].x + T.EDGE_TO_CONTACT) * T.SITE_W, 3), taps


def route(r, cols, w, taps=()):
    """The placed columns routed (RouteError when they do not route)."""
    kw = dict(kagnd=bool(r.get("always_on") or r.get("kagnd")), pins=r.get("inputs", []) + r.get("outputs", []))
    if r.get("router") == "grid":
        router = GridRouter(cols, w, extra=[s for x in taps for s in tap_shapes(x)],
                            chimneys=r.get("chimneys", True), **kw)
        shapes = router.route()
        for pin in sorted(router.chimneys):
            pads = chimney_pads(shapes, pin)
            if not pads or chimney_short(shapes, pads):
                raise RouteError(f"pin {pin}: no chimney a router can use (a pad with met3.6's room above)")
        return shapes
    return Router(cols, w, **kw).route()


def _from_netlist(key, r):
    """A schematic-driven cell: the first of the recipe's (seed, spread) placements that routes."""
    errors = []
    for seed, spread in r["placement"]:
        try:
            seq, cols, w, taps = place(r, seed, spread)
            shapes = route(r, cols, w, taps)
        except (RouteError, DeviceError) as e:
            errors.append(f"seed {seed} spread {spread}: {e}")
            continue
        return _finish(key, w, _implants(w, shapes, cols, taps), seq)
    raise RouteError(f"{cell_name(key)}: no placement routes: " + "; ".join(errors))


def tap_shapes(x):
    """A well tie (n-tap to VPWR) over a substrate tie (p-tap to KAGND) centred at x, without
    implants: the tap cell and the in-cell taps of wide cells draw the same. Each tie lies inside
    its swapped implant (tap_implants) by nsd.5a/psd.5a. The substrate tie is too short for licon.7
    along y (0.22 um between the edge band and TAP_IMPLANT_Y), so it is wide enough for it along x."""
    tw = R.LICON + 2 * R.DIFF_ENC_LICON
    pw = R.LICON + 2 * R.TAP_ENC_LICON_END
    py0, py1 = R.snap(T.EDGE_BAND + R.IMPLANT_ENC_DIFF), R.snap(T.TAP_IMPLANT_Y - R.IMPLANT_ENC_DIFF)
    ny0, ny1 = R.snap(T.NWELL_BOT + R.NWELL_ENC_NTAP), R.snap(T.ROW_H - T.EDGE_BAND - R.IMPLANT_ENC_DIFF)
    sh = [rect("tap", x - pw / 2, py0, x + pw / 2, py1), rect("tap", x - tw / 2, ny0, x + tw / 2, ny1)]
    for (y0, y1, net, enc) in ((py0, py1, "KAGND", 0.0), (ny0, ny1, "VPWR", R.TAP_ENC_LICON_END)):
        ys = licon_stack(y0, y1, enc)
        for yc in ys:
            sh.append(rect("licon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085))
        lo, hi = ys[0] - 0.085 - 0.08, ys[-1] + 0.085 + 0.08
        if net == "VPWR":
            hi = T.ROW_H + 0.085           # up to the rail's li1 strip
        else:
            lo = min(lo, T.KAGND_Y - 0.085)     # under the KAGND stack's mcon
        sh.append(rect("li1", x - 0.085, lo, x + 0.085, hi, net))
    return sh + Router.kagnd_stack(x)


TAP_HALF = T.SITE_W     # a tap's implant window: two sites, as in the tap cell


def tap_implants(x0, x1):
    """Tap implants: swapped between the row edges (psdm over the substrate tie, nsdm over the
    well tie), the logic cells' own along them (nsdm on the VGND side, psdm on the VPWR side, each
    T.EDGE_BAND deep), so a tap meets any cell of the flipped row as a logic cell does."""
    return [rect("nsdm", x0, 0, x1, T.EDGE_BAND), rect("psdm", x0, T.EDGE_BAND, x1, T.TAP_IMPLANT_Y),
            rect("nsdm", x0, T.TAP_IMPLANT_Y, x1, T.ROW_H - T.EDGE_BAND),
            rect("psdm", x0, T.ROW_H - T.EDGE_BAND, x1, T.ROW_H)]


def tap(key):
    """Well and substrate ties. The substrate (VNB) ties to KAGND, not to the footer-switched VGND,
    so a gated row never leaves the p-substrate floating; the n-well (VPB) ties to VPWR."""
    w = RECIPES[key]["sites"] * T.SITE_W
    sh = tap_shapes(w / 2) + tap_implants(0, w) + [_kagnd(w)]
    return _finish(key, w, _frame(w, sh, poly_contacts=False), [])


def fill(key):
    """No devices; the logic cells' implants (nsdm below IMPLANT_Y, psdm above) to both edges, so
    a filled gap shows the flipped row what a logic cell shows: a bare gap between two cells that
    meet a flipped-row cell only at a corner leaves their implants joined at a point."""
    w = RECIPES[key]["sites"] * T.SITE_W
    sh = [rect("nsdm", 0, 0, w, T.IMPLANT_Y), rect("psdm", 0, T.IMPLANT_Y, w, T.ROW_H)]
    return _finish(key, w, _frame(w, sh, poly_contacts=False), [])


def _finish(key, w, shapes, seq):
    name = cell_name(key)
    pins = {}
    for p in ports(key):
        if p in ("VGND", "VPWR"):
            pins[p] = ("met1", [s for s in shapes if s.layer == "met1" and s.net == p and s.x0 == 0])
        elif p == "KAGND":
            pins[p] = ("met3", [s for s in shapes if s.layer == "met3" and s.net == "KAGND"])
        elif p == "VPB":
            pins[p] = ("nwell", [s for s in shapes if s.layer == "nwell"])
        elif p == "VNB":
            pins[p] = ("pwell", [rect("pwell", 0, 0, w, T.NWELL_BOT)])
        else:
            li = [s for s in shapes if s.layer == "li1" and s.net == p]
            if not li:
                raise RouteError(f"{name}: pin {p} has no li1 shape")
            pins[p] = ("li1", li)
    return CellView(name, round(w, 3), shapes, pins, seq)


@functools.lru_cache(maxsize=None)
def _source_digest() -> str:
    """Hash of the generator's own source: a cached layout is reused only while nothing that made
    it has changed."""
    import hashlib
    from pathlib import Path
    h = hashlib.sha256()
    root = Path(__file__).resolve().parents[1]
    # only what makes layout: the benches, checks and reports do not
    for f in sorted(p for d in ("cells", "devices", "placement", "routing", "tech") for p in (root / d).rglob("*")
                    if p.suffix in (".py", ".v")):
        h.update(f.read_bytes())
    return h.hexdigest()[:16]


_MEMO = {}


def build(key) -> CellView:
    """The cell's layout. Large cells take a while to route, so a build is kept in memory and in
    build/cache (keyed by the source digest): every check in a run sees the same, fresh layout."""
    import pickle
    from pathlib import Path
    if key not in RECIPES:
        raise KeyError(f"unknown cell {key!r}; known: {', '.join(RECIPES)}")
    if key in _MEMO:
        return copy.deepcopy(_MEMO[key])
    cache = Path("build/cache") / f"{key}-{_source_digest()}.pkl"
    if cache.exists():
        view = pickle.loads(cache.read_bytes())
    else:
        kind = RECIPES[key]["kind"]
        view = {"logic": logic, "tap": tap, "fill": fill}[kind](key)
        cache.parent.mkdir(parents=True, exist_ok=True)
        tmp = cache.with_suffix(f".{os.getpid()}.tmp")
        tmp.write_bytes(pickle.dumps(view))
        tmp.replace(cache)
    _MEMO[key] = view
    return copy.deepcopy(view)


def build_sized(key, sizing: dict) -> CellView:
    """The cell with the widths of `sizing` (flops.GROUPS) in place of the recipe's: placed and
    routed at the recipe's own placements (seed, spread) only; RouteError when none routes. Other
    seeds are not tried: with the chimneys a failing try runs the grid router's every round (about
    five CPU minutes for bpsdrff_1), and a sizing that routes only elsewhere is another cell's
    layout. Same cell name; cached by source digest and sizing."""
    import hashlib
    import json
    import pickle
    from pathlib import Path
    r = dict(RECIPES[key], sizing=dict(RECIPES[key].get("sizing", {}), **sizing))
    tag = hashlib.sha256(json.dumps(r["sizing"], sort_keys=True).encode()).hexdigest()[:12]
    cache = Path("build/cache") / f"{key}-sized-{tag}-{_source_digest()}.pkl"
    if cache.exists():
        return pickle.loads(cache.read_bytes())
    view = _from_netlist(key, r)
    cache.parent.mkdir(parents=True, exist_ok=True)
    tmp = cache.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_bytes(pickle.dumps(view))
    tmp.replace(cache)
    return view


PIN_LAYER = {"li1": L.LI1_PIN, "met1": L.MET1_PIN, "met2": L.MET2_PIN, "met3": L.MET3_PIN, "nwell": L.NWELL_PIN, "pwell": L.PWELL_PIN}


def to_gds(view: CellView) -> gdstk.Cell:
    c = gdstk.Cell(view.name)
    for s in view.shapes:
        ld = LAYER[s.layer]
        c.add(gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1), layer=ld[0], datatype=ld[1]))
    box = ((0, 0), (view.width, T.ROW_H))
    c.add(gdstk.rectangle(*box, layer=L.STDC[0], datatype=L.STDC[1]))
    c.add(gdstk.rectangle(*box, layer=L.BOUNDARY[0], datatype=L.BOUNDARY[1]))
    for p, (lay, rs) in view.pins.items():
        ld = PIN_LAYER[lay]
        best = max(rs, key=lambda s: (s.x1 - s.x0) * (s.y1 - s.y0))
        if lay != "pwell":
            for s in rs:
                c.add(gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1), layer=ld[0], datatype=ld[1]))
        else:
            c.add(gdstk.rectangle((best.x0, best.y0), (best.x1, best.y1), layer=ld[0], datatype=ld[1]))
        y = (best.y0 + best.y1) / 2 if lay not in ("nwell", "pwell") else (
            (T.NWELL_BOT + T.ROW_H) / 2 if lay == "nwell" else T.NDIFF_TOP / 2)
        c.add(gdstk.Label(p, ((best.x0 + best.x1) / 2, y), layer=ld[0], texttype=ld[1]))
    return c


def write_gds(view: CellView, path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(to_gds(view))
    lib.write_gds(str(path))
