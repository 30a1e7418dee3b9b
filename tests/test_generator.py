"""Fast checks of the generator's own rules and of its errors on bad input."""
import pytest

from zipret.cells.generate import build
from zipret.cells.recipes import RECIPES
from zipret.devices.mos import DeviceError, check_width, fold
from zipret.sim.corners import corner
from zipret.tech import template as T
from zipret.tech.rules import GRID


def test_template_is_seven_tracks():
    assert T.ROW_H == pytest.approx(7 * 0.34)
    assert T.SITE_W == pytest.approx(0.46)


@pytest.mark.parametrize("key", list(RECIPES))
def test_cells_on_grid_and_sites(key):
    v = build(key)
    assert round(v.width / T.SITE_W, 6) == int(round(v.width / T.SITE_W))
    for s in v.shapes:
        for c in (s.x0, s.y0, s.x1, s.y1):
            assert abs(round(c / GRID) * GRID - c) < 1e-6, (key, s)


def test_narrow_width_is_an_error():
    with pytest.raises(DeviceError, match="below 0.42"):
        check_width("n", 0.36)


def test_off_grid_width_is_an_error():
    with pytest.raises(DeviceError, match="off the"):
        check_width("p", 0.503)


def test_too_wide_finger_is_an_error_and_folds():
    with pytest.raises(DeviceError, match="fold"):
        check_width("n", 1.0)
    assert fold("n", 1.04) == (2, 0.52)


def test_an_hvt_pfet_folds_at_the_hvtp_limit():
    """An hvt p finger is at most HVT_P_MAX (the hvtp box), a regular one P_MAX: 0.7 um is one
    regular finger but two hvt fingers of 0.35 um, below the smallest width, so it is refused."""
    assert fold("p", 0.7) == (1, 0.7) and fold("phvt", 0.65) == (1, 0.65)
    assert fold("phvt", 1.3) == (2, 0.65)
    with pytest.raises(DeviceError, match="below"):
        fold("phvt", 0.7)
    with pytest.raises(DeviceError, match="fold"):
        check_width("phvt", 0.66)


def test_unknown_cell_and_corner_are_errors():
    with pytest.raises(KeyError, match="unknown cell"):
        build("nand9_1")
    with pytest.raises(ValueError, match="unknown corner"):
        corner("xx_025C_1v80")


def test_missing_tool_is_named(monkeypatch):
    from zipret.checks import tools
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(tools.ToolError, match="'magic'"):
        tools.require("magic")


@pytest.mark.parametrize("key", [k for k in RECIPES if "netlist" in RECIPES[k]])
def test_hvtp_policy(key):
    """hvtp stays 0.19 um inside the cell (neighbours' boxes >= 0.38 apart, hvtp.2) and encloses
    every gate it covers by 0.18 um on both sides."""
    v = build(key)
    boxes = [s for s in v.shapes if s.layer == "hvtp"]
    assert boxes, f"{key} has hvt pfets but no hvtp"
    for b in boxes:
        assert b.x0 >= T.HVTP_INSET - 1e-9 and b.x1 <= v.width - T.HVTP_INSET + 1e-9
        assert b.y1 <= T.ROW_H - T.HVTP_INSET + 1e-9
    gates = [s for s in v.shapes if s.layer == "poly" and s.y1 > T.PDIFF_BOT]
    for g in gates:
        over = [b for b in boxes if b.x0 < g.x1 and g.x0 < b.x1]
        if over:
            b = over[0]
            assert g.x0 - b.x0 >= 0.18 - 1e-9 and b.x1 - g.x1 >= 0.18 - 1e-9, (key, g)


def test_anneal_only_reorders_and_repairs():
    """The annealer keeps every nfet and every pfet (a partner swap stays on one gate net)."""
    from zipret.cells.pairing import units
    from zipret.placement.rows import anneal, expand
    pairs = expand(units("c12gen_1"))
    seq = anneal(pairs, 1, steps=3000)

    def devs(ps, row):
        return sorted((p.gate, tuple(sorted(getattr(p, row)))) for p in ps)
    assert devs(seq, "n") == devs(pairs, "n") and devs(seq, "p") == devs(pairs, "p")


def test_a_hole_a_net_rings_is_filled_below_the_area_rule():
    """A net's met1 ringing a 0.20 x 0.14 um hole (0.028 um2, under m1.7's 0.14) gets it filled;
    a hole of 0.14 um2 exactly, 5 nm x 0.14 less, and an open ring are left alone or filled as m1.7
    says (routing.channel.holes)."""
    import gdstk
    from zipret.routing.channel import holes
    from zipret.tech import rules as R

    def ring(w, h, t=0.14, closed=True):
        sides = [gdstk.rectangle((0, 0), (w + 2 * t, t)), gdstk.rectangle((0, 0), (t, h + 2 * t)),
                 gdstk.rectangle((w + t, 0), (w + 2 * t, h + 2 * t))]
        return sides + ([gdstk.rectangle((0, h + t), (w + 2 * t, h + 2 * t))] if closed else [])
    got = holes(ring(0.2, 0.14), R.M1_HOLE, "met1", "n")
    assert [(g.layer, g.net, round(g.x0, 3), round(g.y0, 3), round(g.x1, 3), round(g.y1, 3)) for g in got] == \
        [("met1", "n", 0.14, 0.14, 0.34, 0.28)]
    assert holes(ring(1.0, 0.14), R.M1_HOLE, "met1", "n") == []                 # 0.14 um2: legal
    assert len(holes(ring(0.995, 0.14), R.M1_HOLE, "met1", "n")) == 1           # just under
    assert holes(ring(0.2, 0.14, closed=False), R.M1_HOLE, "met1", "n") == []   # not a hole
