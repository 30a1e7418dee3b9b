"""Pin access: where a router outside the cell can connect to a signal pin.

A pin is reachable when an L1M1 contact (mcon 0.17 with its met1 landing 0.29 x 0.23, either way,
as the kit's tech LEF draws it) fits on the pin's li1 clear of every other net's met1 (met1.2) and
of the cell's other contacts (ct.2), or when a via (M1M2: met1 0.32 x 0.26, met2 0.26 x 0.32,
either way) fits on the pin's own met1 clear of other nets' met1 and met2. The cell generators
require it of every pin (no router can reach a pin boxed in by other nets' straps)."""
from ..tech import rules as R

STEP = 0.005
L1M1_M1 = ((0.145, 0.115), (0.115, 0.145))      # half sizes of the met1 landing
M1M2_M1 = ((0.16, 0.13), (0.13, 0.16))
M1M2_M2 = ((0.13, 0.16), (0.16, 0.13))


def _gap(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def _over(a, b):
    return a[0] < b[2] - 1e-9 and b[0] < a[2] - 1e-9 and a[1] < b[3] - 1e-9 and b[1] < a[3] - 1e-9


def touches(a, b):
    """Boxes that overlap or share an edge or a corner (joined metal)."""
    return a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 and b[1] <= a[3] + 1e-9


def _inside(a, b):
    return b[0] - 1e-9 <= a[0] and a[2] <= b[2] + 1e-9 and b[1] - 1e-9 <= a[1] and a[3] <= b[3] + 1e-9


def box(s):
    return (s.x0, s.y0, s.x1, s.y1)


def _points(r, half):
    """Centres on the STEP grid where a square of half size `half` lies inside rect r."""
    x = r[0] + half
    while x <= r[2] - half + 1e-9:
        y = r[1] + half
        while y <= r[3] - half + 1e-9:
            yield round(x, 4), round(y, 4)
            y += STEP
        x += STEP


def _clear(box, others, space):
    return all(_gap(box, o) >= space - 1e-9 for o in others)


def access_points(shapes, pin: str, width: float, first=False) -> list:
    """[(kind, x, y)]: contacts ("mcon") on the pin's li1 and vias ("via") on its own met1 that
    an outside router can drop (inside the cell's width)."""
    li = [box(s) for s in shapes if s.layer == "li1" and s.net == pin]
    m1_own = [box(s) for s in shapes if s.layer == "met1" and s.net == pin]
    m1_other = [box(s) for s in shapes if s.layer == "met1" and s.net != pin]
    m2_other = [box(s) for s in shapes if s.layer == "met2" and s.net != pin]
    mcons = [box(s) for s in shapes if s.layer == "mcon"]
    vias = [box(s) for s in shapes if s.layer == "via"]
    out = []
    h = R.MCON / 2
    for r in li:
        for x, y in _points(r, h):
            c = (x - h, y - h, x + h, y + h)
            if not _clear(c, [m for m in mcons if not _over(c, m)], R.MCON_SPACE):
                continue
            for hx, hy in L1M1_M1:
                pad = (x - hx, y - hy, x + hx, y + hy)
                if pad[0] >= -1e-9 and pad[2] <= width + 1e-9 and _clear(pad, m1_other, R.M1_SPACE):
                    out.append(("mcon", x, y))
                    break
            if first and out:
                return out
    for r in m1_own:
        for x, y in _points(r, 0.075):
            v = (x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            if not _clear(v, [m for m in vias if not _over(v, m)], 0.17):     # via.2
                continue
            for (ax, ay), (bx, by) in zip(M1M2_M1, M1M2_M2):
                p1 = (x - ax, y - ay, x + ax, y + ay)
                p2 = (x - bx, y - by, x + bx, y + by)
                if (p1[0] >= -1e-9 and p1[2] <= width + 1e-9 and _clear(p1, m1_other, R.M1_SPACE)
                        and _clear(p2, m2_other, R.M2_SPACE)):
                    out.append(("via", x, y))
                    break
            if first and out:
                return out
    return out


def unreachable(shapes, pins, width) -> list:
    """The signal pins (not supplies) without an access point."""
    return [p for p in pins if not access_points(shapes, p, width, first=True)]


def chimney_room(shapes, pad) -> float:
    """The met3 length (um) a router coming down on a chimney pad can draw there: a via2 landing
    high (via2.1a + met3.4 both sides) running along the row, clear by met3.2 of every met3 the cell
    draws beside it. Its area must reach met3.6 (M3_AREA): via2 and via3 on the bare landing would
    not."""
    h = R.VIA2 / 2 + R.M3_ENC_VIA2
    cx, cy = (pad.x0 + pad.x1) / 2, (pad.y0 + pad.y1) / 2
    near = [s for s in shapes if s.layer == "met3" and s.y0 < cy + h + R.M3_SPACE - 1e-9
            and s.y1 > cy - h - R.M3_SPACE + 1e-9]
    if any(s.x0 < cx < s.x1 for s in near):
        return 0.0
    left = max([s.x1 for s in near if s.x1 <= cx] + [float("-inf")]) + R.M3_SPACE
    right = min([s.x0 for s in near if s.x0 >= cx] + [float("inf")]) - R.M3_SPACE
    return right - left


def chimney_short(shapes, pads) -> list:
    """The chimney pads whose met3 room is below met3.6's area at a via2 landing's height."""
    need = R.M3_AREA / (R.VIA2 + 2 * R.M3_ENC_VIA2)
    return [p for p in pads if chimney_room(shapes, p) < need - 1e-9]


def chimney_pads(shapes, pin: str) -> list:
    """The pin's chimney pads (zipret.routing.grid): met2 of its own net the size of a via2 landing
    (via2.4 / via2.4a around via2.1a, either way) with no via2 and no met3 over them (the node kept
    for the outside router)."""
    size = sorted((round(R.VIA2 + 2 * R.M2_ENC_VIA2, 3), round(R.VIA2 + 2 * R.M2_ENC_VIA2_END, 3)))
    above = [box(s) for s in shapes if s.layer in ("via2", "met3")]
    return [s for s in shapes if s.layer == "met2" and s.net == pin
            and sorted((round(s.x1 - s.x0, 3), round(s.y1 - s.y0, 3))) == size
            and not any(_over(box(s), a) for a in above)]
