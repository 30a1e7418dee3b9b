"""Every signal pin of every cell can be reached by a router outside the cell: an L1M1 contact
fits on its li1 clear of other nets' met1, or a via fits on its own met1 (zipret.routing.access).
TritonRoute stops at DRT-0073 (no access point) on a pin that fails this."""
import pytest

from zipret.cells.generate import build
from zipret.cells.recipes import RECIPES
from zipret.routing.access import access_points, unreachable
from zipret.routing.channel import rect
from zipret.tech import rules as R

SUPPLIES = {"VPWR", "VGND", "KAGND", "VPB", "VNB"}
CUT = 0.005          # just past: one step of the access grid closer than the rule


def _signal_pins(v):
    return [p for p in v.pins if p not in SUPPLIES]


@pytest.mark.parametrize("key", sorted(RECIPES))
def test_every_signal_pin_reachable(key):
    v = build(key)
    assert not unreachable(v.shapes, _signal_pins(v), v.width), f"{v.name}: boxed-in pins"


def _bare(v, pin):
    """The cell without the pin's own contacts and met1: only its li1 is left to land on."""
    return [s for s in v.shapes if not (s.net == pin and s.layer in ("mcon", "met1"))]


def test_one_boxed_in_pin_among_a_cells_pins():
    """Another net's met1 over every li1 of one pin (c12gen_1 SE, three li1 pieces) takes away
    every contact spot: that pin is named, the cell's other pins are not."""
    v = build("c12gen_1")
    shapes = _bare(v, "SE")
    covers = [rect("met1", s.x0 - 0.2, s.y0 - 0.2, s.x1 + 0.2, s.y1 + 0.2, "other")
              for s in shapes if s.layer == "li1" and s.net == "SE"]
    pins = _signal_pins(v)
    assert unreachable(shapes, pins, v.width) == []
    assert unreachable(shapes + covers, pins, v.width) == ["SE"]


@pytest.mark.parametrize("side", ["above", "below"])
def test_landing_between_other_nets_met1(side):
    """inv_1 A (li1 0.17 tall: the contact's centre row is fixed): other nets' met1 strips above
    and below leave the 0.23 um landing (L1M1 pad, long side along x) m1.2 clear on each side; one
    strip CUT closer is one too many."""
    v = build("inv_1")
    shapes = _bare(v, "A")
    li = next(s for s in shapes if s.layer == "li1" and s.net == "A")
    yc = (li.y0 + li.y1) / 2
    lo, hi = yc - 0.115 - R.M1_SPACE, yc + 0.115 + R.M1_SPACE

    def strips(dlo, dhi):
        return [rect("met1", 0, hi - dhi, v.width, hi + 0.3 - dhi, "other"),
                rect("met1", 0, lo - 0.3 + dlo, v.width, lo + dlo, "other")]
    assert access_points(shapes + strips(0, 0), "A", v.width)
    past = strips(0, CUT) if side == "above" else strips(CUT, 0)
    assert not access_points(shapes + past, "A", v.width)


@pytest.mark.parametrize("side", ["left", "right"])
def test_via_on_own_met1_between_other_nets_met2(side):
    """A pin whose li1 another net's met1 covers is reached by an M1M2 via on its own met1: the via's
    met2 pad (0.26 along x) fits between other nets' met2 m2.2 clear on each side, and not CUT closer."""
    li = rect("li1", 1.0, 1.0, 1.17, 1.5, "P")
    shapes = [li, rect("met1", 0.5, 0.5, 1.67, 0.8, "other"),       # covers nothing of P's met1
              rect("met1", 0.9, 0.9, 1.27, 1.6, "P"), rect("met1", 0.9, 1.75, 1.27, 2.0, "other")]
    cover = [rect("met1", 0.9, 0.9, 1.27, 1.6, "other")]
    xc = 1.085
    lo, hi = xc - 0.13 - R.M2_SPACE, xc + 0.13 + R.M2_SPACE

    def m2(dl, dr):
        return [rect("met2", lo - 0.3 + dl, 0, lo + dl, 2.5, "other"), rect("met2", hi - dr, 0, hi + 0.3 - dr, 2.5, "other")]
    # li1 under other met1: no contact; only the via counts
    assert not access_points([li] + cover, "P", 3.0)
    ok = access_points(shapes + m2(0, 0), "P", 3.0)
    assert ok and {k for k, _, _ in ok} <= {"via", "mcon"} and any(k == "via" for k, _, _ in ok)
    past = m2(CUT, 0) if side == "left" else m2(0, CUT)
    assert not [p for p in access_points(shapes + past, "P", 3.0) if p[0] == "via"]
