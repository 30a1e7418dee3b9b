"""XOR of diff, poly and met1 of every zipret7t cell against every sky130_fd_sc_hd cell of the same
width (or the nearest width the kit has) (kit GDS read where it lies): no cell may equal a kit cell."""
import gdstk

from ..cells.generate import build, to_gds
from ..cells.recipes import RECIPES
from ..tech import layers as L
from .tools import PDK

LAYERS = (L.DIFF, L.POLY, L.MET1)


def _layer_polys(cell: gdstk.Cell, ld):
    return [p for p in cell.get_polygons(include_paths=True, layer=ld[0], datatype=ld[1])]


def _area(polys):
    return sum(abs(p.area()) for p in polys)


def xor_area(a: gdstk.Cell, b: gdstk.Cell) -> tuple[float, float]:
    """(XOR area, union area) summed over LAYERS."""
    x = u = 0.0
    for ld in LAYERS:
        pa, pb = _layer_polys(a, ld), _layer_polys(b, ld)
        x += _area(gdstk.boolean(pa, pb, "xor"))
        u += _area(gdstk.boolean(pa, pb, "or"))
    return x, u


def compare_all():
    kit = gdstk.read_gds(str(PDK / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
    widths = {}
    for c in kit.cells:
        if not c.name.startswith("sky130_fd_sc_hd__"):
            continue
        bb = c.bounding_box()
        bnd = [p for p in c.polygons if (p.layer, p.datatype) == L.STDC]  # hd marks the cell box with areaid.standardc
        if bnd:
            (x0, _), (x1, _) = bnd[0].bounding_box()
        elif bb is None:
            continue
        else:
            (x0, _), (x1, _) = bb
        widths.setdefault(round(x1 - x0, 2), []).append(c)
    rows = []
    for k in RECIPES:
        v = build(k)
        mine = to_gds(v)
        # no kit cell of this width: compare with the nearest width (a copy padded or trimmed by a site)
        w = min(widths, key=lambda w: abs(w - v.width))
        for kc in widths[w]:
            x, u = xor_area(mine, kc)
            rows.append((x / u if u else 1.0, x, v.name, kc.name))
    return sorted(rows)
