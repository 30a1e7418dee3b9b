"""Test assemblies: a cell between two taps, and flipped-row abutment arrays with taps."""
import gdstk

from ..cells.generate import build, to_gds
from ..tech import template as T


def _lib():
    return gdstk.Library(unit=1e-6, precision=1e-9)


def place_rows(top: gdstk.Cell, rows: list[list[gdstk.Cell]], widths: dict):
    """Rows from y=0 upwards; odd rows are flipped (mirrored about x) and share the rail."""
    for r, row in enumerate(rows):
        x = 0.0
        for c in row:
            if r % 2 == 0:
                top.add(gdstk.Reference(c, (x, r * T.ROW_H)))
            else:
                top.add(gdstk.Reference(c, (x, (r + 1) * T.ROW_H), x_reflection=True))
            x = round(x + widths[c.name], 3)


def between_taps(key, path):
    return between_taps_view(build(key), path, key == "tap_1")


def between_taps_view(v, path, is_tap=False):
    lib = _lib()
    t = build("tap_1")
    ct = to_gds(t)
    cv = ct if is_tap else to_gds(v)
    lib.add(*{id(c): c for c in (cv, ct)}.values())
    top = lib.new_cell(f"tt_{v.name}")
    place_rows(top, [[ct, cv, ct]], {v.name: v.width, t.name: t.width})
    lib.write_gds(str(path))
    return top.name


def array(keys, path, name="abut_array", rows=3):
    """Each row: tap, every cell once, every cell mirrored in y (left-right), tap; rows flipped."""
    lib = _lib()
    views = {k: build(k) for k in set(keys) | {"tap_1"}}
    cells = {k: to_gds(v) for k, v in views.items()}
    widths = {v.name: v.width for v in views.values()}
    lib.add(*cells.values())
    mirrored = {}
    for k in keys:
        m = gdstk.Cell(cells[k].name + "_my")
        m.add(gdstk.Reference(cells[k], (views[k].width, 0), rotation=3.141592653589793, x_reflection=True))
        mirrored[k] = m
        widths[m.name] = views[k].width
    lib.add(*mirrored.values())
    row, run = [cells["tap_1"]], 0.0
    for c in [cells[k] for k in keys] + [mirrored[k] for k in keys]:
        if run + widths[c.name] > T.TAP_PITCH_MAX - widths[cells["tap_1"].name]:
            row.append(cells["tap_1"])
            run = 0.0
        row.append(c)
        run += widths[c.name]
    row.append(cells["tap_1"])
    top = lib.new_cell(name)
    place_rows(top, [row] * rows, widths)
    lib.write_gds(str(path))
    return name
