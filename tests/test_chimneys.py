"""Pin chimneys (zipret.routing.grid, README: Notes on the generators): every flop pin the recipe
names has a via2 landing pad with room above it for a router coming down from met4 (met3 of
met3.6's area between via2 and via3), and the LEF offers that pad as the pin's PORT, the rest of
the pin's metal as OBS (TritonRoute takes access points from a pin's lowest layer up)."""
import math

import pytest

from zipret.cells.generate import build
from zipret.cells.recipes import RECIPES
from zipret.routing.access import chimney_pads, chimney_room, chimney_short
from zipret.routing.channel import rect
from zipret.tech import rules as R
from zipret.views.lef import macro

FLOPS = [k for k in RECIPES if RECIPES[k].get("router") == "grid"]
NEED = R.M3_AREA / (R.VIA2 + 2 * R.M3_ENC_VIA2)       # met3 length a via2 landing high
STEP = 0.005


def chimney_pins(key):
    r = RECIPES[key]
    c = r.get("chimneys", True)
    return r["inputs"] + r["outputs"] if c is True else list(c or ())


def _pin_block(text, pin):
    return text[text.index(f"  PIN {pin}\n"):text.index(f"  END {pin}\n")]


def _obs(text):
    return text[text.index("  OBS\n"):]


@pytest.mark.parametrize("key", FLOPS)
def test_every_named_pin_has_a_chimney_with_room(key):
    v = build(key)
    pins = chimney_pins(key)
    assert pins, f"{key}: no pin has a chimney"
    for p in pins:
        pads = chimney_pads(v.shapes, p)
        assert pads, f"{key}/{p}: no chimney pad"
        assert not chimney_short(v.shapes, pads), f"{key}/{p}: met3 room {[chimney_room(v.shapes, x) for x in pads]}"


@pytest.mark.parametrize("key", FLOPS)
def test_lef_port_is_the_chimney_and_the_rest_obs(key):
    v = build(key)
    text = macro(key, v)
    for p in chimney_pins(key):
        block = _pin_block(text, p)
        layers = {l.split()[1] for l in block.splitlines() if l.strip().startswith("LAYER")}
        assert layers == {"met2"}, f"{key}/{p}: PORT on {layers}"
        pads = chimney_pads(v.shapes, p)
        rects = [tuple(float(x) for x in l.split()[1:5]) for l in block.splitlines() if l.strip().startswith("RECT")]
        # every PORT rect joins a chimney pad on met2 (the pad and the met2 touching it, onwards)
        joined = [(q.x0, q.y0, q.x1, q.y1) for q in pads]
        rest = [r for r in rects if r not in joined]
        grew = True
        while grew:
            more = [r for r in rest if any(r[0] <= j[2] + 1e-9 and j[0] <= r[2] + 1e-9 and r[1] <= j[3] + 1e-9
                                           and j[1] <= r[3] + 1e-9 for j in joined)]
            joined += more
            rest = [r for r in rest if r not in more]
            grew = bool(more)
        assert not rest, f"{key}/{p}: PORT rects away from its chimney: {rest}"
        li = [s for s in v.shapes if s.layer == "li1" and s.net == p]
        obs = _obs(text)
        assert li and all(f"RECT {s.x0:.3f} {s.y0:.3f} {s.x1:.3f} {s.y1:.3f} ;" in obs for s in li), \
            f"{key}/{p}: the pin's li1 is not OBS"


def _pad(cx=5.0, cy=1.19):
    hx, hy = R.VIA2 / 2 + R.M2_ENC_VIA2_END, R.VIA2 / 2 + R.M2_ENC_VIA2
    return rect("met2", cx - hx, cy - hy, cx + hx, cy + hy, "P")


def _wall(x_edge, side, cy=1.19):
    """Another net's met3 wire with its near edge at x_edge, on the pad's row."""
    w = R.M3_WIDTH / 2
    return rect("met3", x_edge - 2.0, cy - w, x_edge, cy + w, "N") if side < 0 else \
        rect("met3", x_edge, cy - w, x_edge + 2.0, cy + w, "N")


@pytest.mark.parametrize("room,short", [(math.floor(NEED / STEP) * STEP, True), (math.ceil(NEED / STEP) * STEP, False)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_room_just_under_or_over_met3_area(side, room, short):
    """Walls on both sides, the room between them (after met3.2 both ways) one grid step under or
    over what met3.6 needs at a via2 landing's height."""
    pad = _pad()
    if side == "left":       # the left wall moves, the right one stays where it leaves half the room
        right = 5.0 + NEED / 2 + R.M3_SPACE
        left = right - 2 * R.M3_SPACE - room
    else:
        left = 5.0 - NEED / 2 - R.M3_SPACE
        right = left + 2 * R.M3_SPACE + room
    shapes = [pad, _wall(left, -1), _wall(right, 1)]
    assert abs(chimney_room(shapes, pad) - room) < 1e-6
    assert bool(chimney_short(shapes, [pad])) is short


@pytest.mark.parametrize("gap,counts", [(R.M3_SPACE - STEP, True), (R.M3_SPACE + STEP, False)])
def test_met3_on_the_next_row_counts_within_met3_space(gap, counts):
    """A met3 wire above the pad, its edge `gap` from the landing's top, right over the pad: it
    leaves no room when nearer than met3.2, none of its business when further."""
    pad = _pad()
    top = 1.19 + R.VIA2 / 2 + R.M3_ENC_VIA2
    wire = rect("met3", 4.0, top + gap, 6.0, top + gap + R.M3_WIDTH, "N")
    assert bool(chimney_short([pad, wire], [pad])) is counts


def test_met3_over_the_pad_is_no_chimney():
    pad = _pad()
    assert chimney_pads([pad, rect("met3", 4.9, 1.1, 5.1, 1.3, "N")], "P") == []
    assert chimney_pads([pad], "P") == [pad]


def test_one_crowded_chimney_among_a_flops_pins():
    """bpsdrff_1 with another net's met3 drawn two lanes beside one pin's chimney: that pin alone
    is short of room."""
    key = "bpsdrff_1"
    v = build(key)
    pins = chimney_pins(key)
    victim = pins[0]
    pad = chimney_pads(v.shapes, victim)[0]
    cx, cy = (pad.x0 + pad.x1) / 2, (pad.y0 + pad.y1) / 2
    w = R.M3_WIDTH / 2
    x = cx + 2 * 0.34
    shapes = v.shapes + [rect("met3", x - w, cy - w, x + w, cy + w, "N"),
                         rect("met3", cx - 2 * 0.34 - w, cy - w, cx - 2 * 0.34 + w, cy + w, "N")]
    bad = [p for p in pins if chimney_short(shapes, chimney_pads(shapes, p))]
    assert bad == [victim], bad
