"""KLayout XOR of diff, poly and met1 of every zipret7t cell against every sky130_fd_sc_hd cell of the
same width, one site narrower or wider (or the nearest width the kit has) (kit GDS read where it lies),
at every whole-site x offset where the two cell boxes overlap: no cell may equal a kit cell, not even
a traced copy shifted or padded by a site.

The booleans and areas are KLayout's (klayout.db Region ^ and |, Region.area), as the specification
asks; the rest of the repository draws with gdstk. A zipret7t cell reaches KLayout as the GDS that
write_gds streams (the file the library ships), not rebuilt from the view's rectangles: the XOR then
sees the delivered layer numbers, cell box and 1 nm grid, and xor.py holds no second copy of
to_gds's layer map.

KLayout cells live only as long as their Layout: every function here takes a klayout.db.Cell whose
Layout the caller keeps (layout_of returns the Layout for that reason)."""
import functools
import math
import tempfile
from pathlib import Path

import klayout.db as kdb

from ..cells.generate import build, write_gds
from ..cells.recipes import RECIPES
from ..tech import layers as L
from ..tech import template as T
from .tools import PDK

LAYERS = (L.DIFF, L.POLY, L.MET1)
# XOR / union at or below which a cell counts as a copy of the kit cell it is compared with: equal
# cells give 0, a traced copy a few percent; the closest zipret7t pair is about 40 %.
COPY_RATIO = 0.10
WIDTH_SITES = 1     # kit cells this many sites narrower or wider are compared too (a padded copy)
# um: the database unit every region is brought to, the kit GDS's and write_gds's (precision 1e-9 m):
# areas are then exact integers in DBU^2 and a whole-site move is a whole number of units
DBU = 0.001
KIT_GDS = PDK / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

SITE = round(T.SITE_W / DBU)
assert abs(SITE * DBU - T.SITE_W) < 1e-9, "the site is not a whole number of database units"


def is_copy(ratio: float) -> bool:
    """The gate: a ratio at or below COPY_RATIO means 'a kit cell'."""
    return ratio <= COPY_RATIO


def read(path) -> kdb.Layout:
    ly = kdb.Layout()
    ly.read(str(path))
    return ly


def layout_of(view) -> kdb.Layout:
    """A zipret7t view as KLayout reads it: write_gds into a scratch folder, read back; the cell is
    the layout's one top cell."""
    with tempfile.TemporaryDirectory(prefix="zipret_xor_") as d:
        g = Path(d) / f"{view.name}.gds"
        write_gds(view, g)
        return read(g)


def _region(cell: kdb.Cell, ld) -> kdb.Region:
    """The cell's shapes on one GDS layer, references flattened, in DBU (a layout with another
    database unit is scaled to it). Region keeps merged semantics: overlaps count once."""
    ly = cell.layout()
    li = ly.find_layer(ld[0], ld[1])
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li), kdb.ICplxTrans(ly.dbu / DBU))


def _regions(cell: kdb.Cell) -> dict:
    """{layer: Region} of LAYERS, merged once here: every boolean would merge its inputs again
    (a zipret7t flop draws hundreds of overlapping rectangles), and a cell meets dozens of offsets."""
    return {ld: _region(cell, ld).merged() for ld in LAYERS}


def _xor_union(ra: dict, rb: dict, dx: int = 0) -> tuple[int, int]:
    """(XOR area, union area) in DBU^2, summed over LAYERS of two {layer: Region}, b moved by dx DBU."""
    x = u = 0
    for ld in LAYERS:
        b = rb[ld].moved(dx, 0) if dx else rb[ld]
        x += (ra[ld] ^ b).area()
        u += (ra[ld] | b).area()
    return x, u


def _um2(a: int) -> float:
    return a * DBU * DBU


def xor_area(a: kdb.Cell, b: kdb.Cell) -> tuple[float, float]:
    """(XOR area, union area) in um2 summed over LAYERS, the cells as they lie."""
    x, u = _xor_union(_regions(a), _regions(b))
    return _um2(x), _um2(u)


def _box(cell: kdb.Cell):
    """The cell's x extent in DBU: its areaid.standardc box(es) (hd and zipret7t mark the cell box
    with it; references included), else its bounding box; None for an empty cell."""
    b = _region(cell, L.STDC).bbox()
    if b.empty():
        cb = cell.bbox()
        if cb.empty():
            return None
        f = cell.layout().dbu / DBU
        return round(cb.left * f), round(cb.right * f)
    return b.left, b.right


def box(cell: kdb.Cell) -> tuple[float, float]:
    """The cell's x extent in um (see _box)."""
    b = _box(cell)
    return None if b is None else (b[0] * DBU, b[1] * DBU)


def closest(a: kdb.Cell, b: kdb.Cell) -> tuple[float, float, float]:
    """(ratio, XOR area um2, dx um): b moved by dx, a whole number of sites from left edge on left
    edge, over every offset where the boxes overlap; the smallest XOR / union wins."""
    (ax0, ax1), (bx0, bx1) = _box(a), _box(b)
    ra, rb = _regions(a), _regions(b)
    best = None
    # the boxes overlap while b's left edge is less than a's width right of a's left edge and less
    # than b's width left of it (ceil: a box that is not a whole number of sites still overlaps)
    lo, hi = -math.ceil((bx1 - bx0) / SITE) + 1, math.ceil((ax1 - ax0) / SITE) - 1
    for k in range(lo, hi + 1):
        dx = ax0 - bx0 + k * SITE
        x, u = _xor_union(ra, rb, dx)
        r = x / u if u else 1.0
        if best is None or r < best[0]:
            best = (r, _um2(x), round(dx * DBU, 6))
    return best


@functools.lru_cache(maxsize=1)
def kit_layout() -> kdb.Layout:
    """The kit's GDS where it lies, read once; the cache keeps the Layout (and so its cells) alive."""
    return read(KIT_GDS)


@functools.lru_cache(maxsize=1)
def kit_by_width() -> dict:
    """sky130_fd_sc_hd cells by box width (um, 2 decimals)."""
    widths = {}
    for c in kit_layout().each_cell():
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


def compare(mine: kdb.Cell, name: str | None = None) -> list:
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
        ly = layout_of(v)
        rows += compare(ly.top_cell(), v.name)
    return sorted(rows)
