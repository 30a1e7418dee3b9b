"""CI damages copies of freshly built cells (into build/damage) and the sign-off checks must catch
each one; the checks are the same functions that sign off the real cells."""
from pathlib import Path

import pytest

from zipret.cells.generate import build, write_gds
from zipret.cells.recipes import cell_name
from zipret.cells.schematics import library_spice
from zipret.cells.verilog import library_verilog
import damage
from zipret.checks.assemble import between_taps_view
from zipret.checks.drc import klayout_drc, magic_drc
from zipret.checks.extract import extract
from zipret.checks.lefcheck import check as lef_check, expected_pins
from zipret.checks.lvs import lvs
from zipret.sim.bench import simulate
from zipret.signoff import tied_reference
from zipret.views.lef import library_lef

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "damage"


def _lvs_and_sim(key, view, tag):
    d = OUT / tag
    d.mkdir(parents=True, exist_ok=True)
    g = d / f"{view.name}.gds"
    write_gds(view, g)
    ref = d / "ref.spice"
    e = extract(g, view.name, d / "lvs.spice", "lvs")
    # a cell with in-cell taps is compared as the sign-off compares it (VNB/KAGND, VPB/VPWR merged)
    taps = any(s.layer == "tap" for s in view.shapes)
    ref.write_text(tied_reference(library_spice(), view.name, e) if taps else library_spice())
    ok, final = lvs(e, ref, view.name, d / "lvs.rpt")
    vf = d / "zipret7t.v"
    vf.write_text(library_verilog())
    bad, _ = simulate(key, extract(g, view.name, d / "rc.spice", "rc"), vf, "tt_025C_1v80", d / "sim")
    return ok, final, bad


@pytest.mark.parametrize("key,layer", [("inv_1", "li1"), ("buf_4", "li1"), ("buf_4", "poly"),
                                       ("c12gen_1", "li1"), ("bpsdrff_1", "li1")])
def test_spacing_below_rule_is_caught_by_both_drcs(key, layer):
    v, what = damage.spacing_cut(key, layer)
    d = OUT / f"space_{key}_{layer}"
    d.mkdir(parents=True, exist_ok=True)
    g = d / "tt.gds"
    top = between_taps_view(v, g)
    nm, tm = magic_drc(g, top, d / "magic.rpt")
    nk, tk = klayout_drc(g, top, d / "klayout.lyrdb")
    rule = {"li1": "li.3", "poly": "poly.2"}[layer]
    print(f"{key}: {what}: Magic {nm} ({rule} in report: {rule in tm}), KLayout {nk} ({tk})")
    assert nm > 0 and rule in tm, f"Magic missed: {what}"
    assert nk > 0 and rule in tk, f"KLayout missed: {what}"


@pytest.mark.parametrize("key", ["bpsdrff_1"])
def test_only_contact_removed_is_caught_by_lvs_or_sim(key):
    """A removed contact opens a net (a two-ended inner net of the layout, damage.two_ended_net), so
    LVS or the extracted simulation must catch it (on a flop LVS does; the floating end may still
    simulate right on this bench; inv_1's case below must be caught by both)."""
    net = damage.two_ended_net(key)
    v, what = damage.contact_removed(key, net)
    ok, final, bad = _lvs_and_sim(key, v, f"contact_{key}_{net}")
    print(f"{key}: {what}: LVS {final}; sim mismatches {len(bad)}")
    assert not ok or bad


@pytest.mark.parametrize("key,make", [
    ("inv_1", lambda: damage.contact_removed("inv_1", "A")),   # the only contact of a node
    ("buf_2", lambda: damage.node_cut("buf_2", "n1")),         # an inner node cut
    ("c12gen_1", lambda: damage.node_cut("c12gen_1", "NSE")),  # inner node of a schematic-driven cell
    ("c12gen_1", lambda: damage.inputs_swapped("c12gen_1", "SE", "SAVE")),  # asymmetric inputs swapped
    ("bpsdrff_1", lambda: damage.node_cut("bpsdrff_1", "mo")),        # the main latch's output cut
    ("bpsdrff_1", lambda: damage.inputs_swapped("bpsdrff_1", "D", "SI")),   # a flop's data and scan in
])
def test_broken_connection_is_caught_by_lvs_and_sim(key, make):
    v, what = make()
    ok, final, bad = _lvs_and_sim(key, v, f"conn_{key}_" + "".join(ch if ch.isalnum() else "_" for ch in what)[:40])
    print(f"{key}: {what}: LVS {final}; sim mismatches {len(bad)}")
    assert not ok
    assert bad


def _lef_and_gds(key):
    """The cell's LEF and GDS as built, checked clean first (the real view passes)."""
    views = {key: build(key)}
    lef = library_lef(views)
    d = OUT / f"lef_{key}"
    d.mkdir(parents=True, exist_ok=True)
    g = d / f"{cell_name(key)}.gds"
    write_gds(views[key], g)
    assert lef_check(lef, g, cell_name(key), expected_pins(key)) == []
    return lef, g


@pytest.mark.parametrize("key,pin", [("inv_1", "A"), ("buf_2", "X"), ("tap_1", "KAGND"), ("bpsdrff_1", "SQ")])
def test_lef_pin_moved_off_its_shape_is_caught(key, pin):
    lef, g = _lef_and_gds(key)
    bad = lef_check(damage.lef_pin_moved(lef, cell_name(key), pin), g, cell_name(key), expected_pins(key))
    print(bad)
    assert any(f"/{pin}:" in b for b in bad)


@pytest.mark.parametrize("key,pin,layer", [("buf_4", "X", "met1"), ("c12gen_1", "SE", "met2"), ("sdrff_1", "SE", "met2")])
def test_lef_pin_metal_moved_off_its_net_is_caught(key, pin, layer):
    """A PORT's own-net metal (above its labelled li1) moved sideways, its li1 left in place; a
    flop pin's chimney PORT (met2 only) moved off its met2."""
    lef, g = _lef_and_gds(key)
    moved = damage.lef_pin_moved(lef, cell_name(key), pin, layer=layer)
    assert moved != lef
    bad = lef_check(moved, g, cell_name(key), expected_pins(key))
    print(bad)
    assert any(f"/{pin}: LEF {layer}" in b for b in bad)


def test_footer_off_breaks_a_cell_that_is_not_always_on():
    """The VGND-off bench can fail: a plain buffer with its ground pulled up loses its low output."""
    v = build("buf_2")
    d = OUT / "vgnd_off_buf_2"
    d.mkdir(parents=True, exist_ok=True)
    g = d / f"{v.name}.gds"
    write_gds(v, g)
    vf = d / "zipret7t.v"
    vf.write_text(library_verilog())
    bad, _ = simulate("buf_2", extract(g, v.name, d / "rc.spice", "rc"), vf, "tt_025C_1v80", d / "sim",
                      vgnd_off=True)
    assert bad


@pytest.mark.parametrize("key,pin,related", [("inv_1", "Y", "A"), ("bpsdrff_1", "Q", "CLK")])
def test_liberty_delay_halved_is_caught_by_the_resimulation(key, pin, related):
    """A copy of the committed Liberty with the cell's first cell_rise table halved (its first arc:
    bpsdrff_1's from CLK, not its Q-from-SE arc): the same re-simulation that signs off the Liberty
    must reject those entries (and accept the undamaged file's)."""
    from zipret.characterize import resim
    from zipret.characterize.run import lib_name, netlist
    cells = OUT / f"char_{key}"
    netlist(key, cells)
    c = "tt_025C_1v80"
    good = ROOT / "lib" / lib_name(c)
    bad = damage.liberty_delay_halved(good, cell_name(key), OUT / f"lib_halved_{key}")
    only = lambda e: e["type"] == "cell_rise" and e["pin"] == pin and e["related"] == related
    ok_good = resim.check(good, c, cells, OUT / f"resim_good_{key}", cells={key}, only=only)["entries"]
    ok_bad = resim.check(bad, c, cells, OUT / f"resim_bad_{key}", cells={key}, only=only)["entries"]
    for k in ok_bad:
        print(f"{k}: liberty {ok_good[k]['liberty']:.4f} ns, halved {ok_bad[k]['liberty']:.4f} ns, "
              f"simulated {ok_bad[k]['simulated']:.4f} ns")
    assert ok_good and all(v["ok"] for v in ok_good.values()), ok_good
    assert not any(v["ok"] for v in ok_bad.values()), f"a halved delay passed the re-simulation: {ok_bad}"
