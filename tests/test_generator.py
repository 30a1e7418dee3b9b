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
