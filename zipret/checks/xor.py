"""XOR of diff, poly and met1 of every zipret7t cell against every sky130_fd_sc_hd cell of the same
width, one site narrower or wider (or the nearest width the kit has) (kit GDS read where it lies), at
every whole-site x offset where the two cell boxes overlap: no cell may equal a kit cell, not even a
traced copy shifted or padded by a site."""
import functools
import math

import gdstk

from ..cells.generate import build, to_gds
from ..cells.recipes import RECIPES
from ..tech import layers as L
from ..tech import template as T
from .tools import PDK

LAYERS = (L.DIFF, L.POLY, L.MET1)
# XOR / union at or below which a cell counts as a copy of the kit cell it is compared with: equal
# cells give 0, a traced copy a few percent; the closest zipret7t pair is about 40 %.
COPY_RATIO = 0.10
WIDTH_SITES = 1     # kit cells this many sites narrower or wider are compared too (a padded copy)


def is_copy(ratio: float) -> bool:
    """The gate: a ratio at or below COPY_RATIO means 'a kit cell'."""
    return ratio <= COPY_RATIO


def _layer_polys(cell: gdstk.Cell, ld):
    return [p for p in cell.get_polygons(include_paths=True, layer=ld[0], datatype=ld[1])]


def _area(polys):
    return sum(abs(p.area()) for p in polys)


def _xor_union(pa: dict, pb: dict) -> tuple[float, float]:
    """(XOR area, union area) summed over LAYERS of two {layer: polygons}."""
    x = u = 0.0
    for ld in LAYERS:
        x += _area(gdstk.boolean(pa[ld], pb[ld], "xor"))
        u += _area(gdstk.boolean(pa[ld], pb[ld], "or"))
    return x, u


def xor_area(a: gdstk.Cell, b: gdstk.Cell) -> tuple[float, float]:
    """(XOR area, union area) summed over LAYERS, the cells as they lie."""
    return _xor_union({ld: _layer_polys(a, ld) for ld in LAYERS}, {ld: _layer_polys(b, ld) for ld in LAYERS})


def box(cell: gdstk.Cell) -> tuple[float, float]:
    """The cell's x extent: its areaid.standardc box(es) (hd and zipret7t mark the cell box with
    it; references included), else its bounding box."""
    bnd = cell.get_polygons(layer=L.STDC[0], datatype=L.STDC[1])
    if bnd:
        return min(p.bounding_box()[0][0] for p in bnd), max(p.bounding_box()[1][0] for p in bnd)
    bb = cell.bounding_box()
    if bb is None:
        return None
    (x0, _), (x1, _) = bb
    return x0, x1


def closest(a: gdstk.Cell, b: gdstk.Cell) -> tuple[float, float, float]:
    """(ratio, XOR area, dx): b moved by dx, a whole number of sites from left edge on left edge,
    over every offset where the boxes overlap; the smallest XOR / union wins."""
    (ax0, ax1), (bx0, bx1) = box(a), box(b)
    pa = {ld: _layer_polys(a, ld) for ld in LAYERS}
    pb = {ld: _layer_polys(b, ld) for ld in LAYERS}
    best = None
    lo, hi = -math.ceil(round((bx1 - bx0) / T.SITE_W, 6)) + 1, math.ceil(round((ax1 - ax0) / T.SITE_W, 6)) - 1
    for k in range(lo, hi + 1):
        dx = round(ax0 - bx0 + k * T.SITE_W, 3)
        x, u = _xor_union(pa, {ld: [p.copy().translate(dx, 0) for p in pb[ld]] for ld in LAYERS})
        r = x / u if u else 1.0
        if best is None or r < best[0]:
            best = (r, x, dx)
    return best


@functools.lru_cache(maxsize=1)
def kit_by_width() -> dict:
    """sky130_fd_sc_hd cells by box width (um, 2 decimals)."""
    kit = gdstk.read_gds(str(PDK / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
    widths = {}
    for c in kit.cells:
        if not c.name.startswith("sky130_fd_sc_hd__"):
            continue
        b = box(c)
        if b is None:
            continue
        widths.setdefault(round(b[1] - b[0], 2), []).append(c)
    return widths


def kit_cells(width: float) -> list:
    """Kit cells within WIDTH_SITES sites of `width`; the nearest width the kit has when none is."""
    widths = kit_by_width()
    near = [w for w in widths if abs(w - width) <= WIDTH_SITES * T.SITE_W + 1e-6]
    if not near:
        # no kit cell of about this width: compare with the nearest width
        near = [min(widths, key=lambda w: abs(w - width))]
    return [c for w in sorted(near) for c in widths[w]]


def compare(mine: gdstk.Cell, name: str | None = None) -> list:
    """Rows (ratio, XOR area, name, kit cell) of one cell against the kit, closest first."""
    x0, x1 = box(mine)
    rows = []
    for kc in kit_cells(x1 - x0):
        r, x, _ = closest(mine, kc)
        rows.append((r, x, name or mine.name, kc.name))
    return sorted(rows)


def compare_all():
    rows = []
    for k in RECIPES:
        v = build(k)
        rows += compare(to_gds(v), v.name)
    return sorted(rows)
