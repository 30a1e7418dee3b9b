"""Layout-side gates: each proven just inside its limit (must pass) and 5 nm past it (must
fail, for the reason named), on damaged copies written under build/gates_layout/ and checked by the
functions that sign off the real cells: magic_drc / klayout_drc on a between-taps view, lvs(),
signoff.lvs_one (ext_ties for device-less cells), xor.closest / xor.compare with xor.is_copy."""
from pathlib import Path

import klayout.db as kdb
import pytest

from zipret import signoff
from zipret.cells.generate import build, write_gds
from zipret.cells.schematics import library_spice
import damage
from zipret.checks import xor
from zipret.checks.assemble import between_taps_view
from zipret.checks.drc import klayout_drc, magic_drc
from zipret.checks.extract import extract
from zipret.checks.lvs import lvs
from zipret.checks.tools import PDK
from zipret.routing.channel import SPACE
from zipret.tech import layers as L
from zipret.tech import rules as R
from zipret.tech import template as T

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "gates_layout"
STEP = damage.CUT           # 5 nm: how far past a limit every must-fail case goes


def _dir(tag: str) -> Path:
    d = OUT / tag
    d.mkdir(parents=True, exist_ok=True)
    return d


def _drc(v, tag):
    """Magic and KLayout DRC of the view between two taps, as drc_one runs them."""
    d = _dir(tag)
    g = d / "tt.gds"
    top = between_taps_view(v, g)
    nm, tm = magic_drc(g, top, d / "magic.rpt")
    nk, tk = klayout_drc(g, top, d / "klayout.lyrdb")
    return nm, tm, nk, tk


def _magic_rules(text):
    return [l for l in text.splitlines() if l.startswith("rule:")]


# --- DRC spacing ------------------------------------------------------------------------------

@pytest.mark.parametrize("key,layer", [("buf_4", "li1"), ("buf_4", "poly"), ("bpsdrff_1", "li1")])
@pytest.mark.parametrize("past", [0.0, STEP])
def test_spacing_at_and_below_rule(key, layer, past):
    """The closest facing different-net pair wider than the rule as built (in buf_4 the pair
    spacing_cut cuts in test_damage.py; in bpsdrff_1 the closest li1 pair already sits at the
    rule, clean in sign-off) brought to exactly the rule: 0 in both DRCs, so the check does not
    flag legal layout; 5 nm closer both name li.3 / poly.2."""
    rule = SPACE[layer]
    v, what = damage.spacing_to(key, layer, rule - past, wider=True)
    gap = float(what.split(" gap ")[1].split()[0])
    assert gap > rule and f"-> {rule - past:.3f} um" in what, what
    if key == "buf_4":
        assert what.split(" gap ")[0] == damage.spacing_cut(key, layer)[1].split(" gap ")[0]
    nm, tm, nk, tk = _drc(v, f"space_{key}_{layer}_{round(past * 1000)}")
    print(f"{key}: {what}: Magic {nm} {_magic_rules(tm)}, KLayout {nk} {tk}")
    name = {"li1": "li.3", "poly": "poly.2"}[layer]
    if not past:
        assert nm == 0 and nk == 0
    else:
        assert nm > 0 and f"({name})" in tm, tm
        assert nk > 0 and name in tk.split(), tk


# --- DRC width --------------------------------------------------------------------------------

@pytest.mark.parametrize("width,fails", [(R.M1_WIDTH, False), (R.M1_WIDTH - STEP, True)])
def test_met1_width_at_and_below_rule(width, fails):
    """inv_1's VGND rail (0.48 um) necked to exactly m1.1 (0.14 um) passes both DRCs; 5 nm
    narrower both name the width rule (Magic met1.1, KLayout m1.1)."""
    v, what = damage.rail_necked("inv_1", width)
    nm, tm, nk, tk = _drc(v, f"width_m1_{round(width * 1000)}")
    print(f"inv_1: {what}: Magic {nm} {_magic_rules(tm)}, KLayout {nk} {tk}")
    if not fails:
        assert nm == 0 and nk == 0
    else:
        assert nm > 0 and "(met1.1)" in tm, tm
        assert nk > 0 and "m1.1" in tk.split(), tk


# --- DRC enclosure ----------------------------------------------------------------------------

ENCLOSURE = {  # case: (cell, layer, cut, net, side, rule value, Magic's name, KLayout's name)
    "li.5": ("buf_4", "li1", "licon", "A", "left", R.LI_ENC_LICON_END, "(li.5)", "li.5"),
    "m1.4": ("buf_4", "met1", "mcon", "VGND", "top", R.M1_ENC_MCON, "(met1.4)", "791_m1.4"),
}


@pytest.mark.parametrize("case", list(ENCLOSURE))
@pytest.mark.parametrize("past", [0.0, STEP])
def test_enclosure_at_and_below_rule(case, past):
    """li.5: the A pad's li1 over its poly licon, 0.085 um on the left (and right), cut to 0.080
    (passes: two opposite edges keep 0.08) and 0.075 (both name li.5; li.6 area sits exactly at
    0.0561 um2 there and is not flagged). m1.4: the VGND rail's top edge brought down onto its
    mcons, 0.155 -> 0.030 (passes) and 0.025 (Magic met1.4, KLayout 791_m1.4)."""
    key, layer, cut, net, side, rule, mname, kname = ENCLOSURE[case]
    v, what = damage.enclosure_set(key, layer, cut, net, side, round(rule - past, 3))
    nm, tm, nk, tk = _drc(v, f"enc_{case}_{round(past * 1000)}")
    print(f"{key}: {what}: Magic {nm} {_magic_rules(tm)}, KLayout {nk} {tk}")
    if not past:
        assert nm == 0 and nk == 0
    else:
        assert nm > 0 and mname in tm, tm
        assert nk > 0 and kname in tk.split(), tk


# --- DRC implant ------------------------------------------------------------------------------

@pytest.mark.parametrize("dy", [0.0, -STEP])
def test_implant_space_at_and_below_rule(dy):
    """inv_1's nsdm/psdm boundary (T.IMPLANT_Y) sits exactly psdm.1 (0.38 um) above the taps' psdm
    (T.TAP_IMPLANT_Y): 0 in both DRCs. Moved down 5 nm (0.375) KLayout names psdm.1 (and nsdm.2,
    the taps' nsdm neck between the two boundaries). Magic rebuilds implants from diffusion and
    does not check drawn ones: KLayout is the checker of this gate. Not a case here, because no
    checker catches it: the boundary moved up 5 nm (psdm enclosing pdiff by 0.120 < psd.5a 0.125)
    is 0 in both DRCs."""
    v, what = damage.implant_boundary_moved("inv_1", dy)
    nm, tm, nk, tk = _drc(v, f"implant_{round(dy * 1000)}")
    print(f"inv_1: {what}: Magic {nm} {_magic_rules(tm)}, KLayout {nk} {tk}")
    if not dy:
        assert round(T.IMPLANT_Y - T.TAP_IMPLANT_Y, 3) == R.IMPLANT_SPACE
        assert nm == 0 and nk == 0
    else:
        assert nk > 0 and "psdm.1" in tk.split(), tk


# --- latch-up: diffusion too far from a tie ---------------------------------------------------

# (far cell, fill between the tap and it in um, distance from the tap's licon centre to the far
# cell's farthest diffusion edge, must fail). Magic's LU.2/LU.3 grow the tie contacts by 14.915 um
# (15 um from the licon centre, square grow): measured, 15.000 passes and 15.005 fails. On the
# 0.46 um site grid inv_4 after 27 fill sites lands 15 nm inside and buf_2 after 28 sites 15 nm
# outside (the closest any zipret7t row cell comes on either side); a fill stretched by 5 nm
# puts inv_1 exactly at and 5 nm past the limit.
LU_CASES = [
    ("inv_4", 27 * T.SITE_W, 14.985, False),
    ("buf_2", 28 * T.SITE_W, 15.015, True),
    ("inv_1", 13.725, R.LU_DIST, False),
    ("inv_1", 13.725 + STEP, R.LU_DIST + STEP, True),
]


@pytest.mark.parametrize("key,gap,dist,fails", LU_CASES)
def test_latchup_distance_to_the_tap(key, gap, dist, fails):
    """A row of one tap, fill, then the cell, nothing else tying the wells: every diffusion within
    rules.LU_DIST of a tie passes (both DRCs 0); beyond it Magic names LU.2 (n-diff to p-tap) and
    LU.3 (p-diff to n-tap). KLayout's deck has no latch-up rule: it runs on the passing rows."""
    d = _dir(f"lu_{key}_{round(gap * 1000)}")
    g = d / "row.gds"
    top, got = damage.tap_row(build(key), round(gap, 3), g)
    assert got == pytest.approx(dist, abs=1e-6), got
    assert (got > R.LU_DIST) == fails
    nm, tm = magic_drc(g, top, d / "magic.rpt")
    print(f"{key} at {got:.3f} um from the tap's licon: Magic {nm} {_magic_rules(tm)}")
    if fails:
        assert nm > 0 and "(LU.2)" in tm and "(LU.3)" in tm, tm
    else:
        nk, tk = klayout_drc(g, top, d / "klayout.lyrdb")
        assert nm == 0 and nk == 0, (tm, tk)


# --- LVS: a device width 5 nm off -------------------------------------------------------------

@pytest.mark.parametrize("key,dev,w", [("tiehi_1", "XMN", 0.42), ("inv_1", "XMP", 0.79), ("inv_2", "XMN", 1.04)])
@pytest.mark.parametrize("dw", [0.0, STEP, -STEP])
def test_lvs_device_width_5nm_off(key, dev, w, dw):
    """One device of a copy of the reference changed by +-5 nm (the narrowest, a single wide
    finger, and two fingers merged in parallel): netgen reports property errors (the circuits
    still match as topology) and lvs() is not ok; unchanged it is clean. The kit's setup alone
    allows 1 % on w and let +-5 nm through on inv_1's 0.52 and 0.79 um devices: checks/tcl/
    lvs_setup.tcl holds the cells' devices to 0.01 %."""
    v = build(key)
    d = _dir(f"lvs_w_{key}_{round(dw * 1000)}")
    g = d / f"{v.name}.gds"
    write_gds(v, g)
    e = extract(g, v.name, d / f"{v.name}.spice", "lvs")
    ref, what = damage.schematic_width(library_spice(), v.name, dev, dw)
    assert f"w {w:.3f} -> {w + dw:.3f} um" in what
    (d / "ref.spice").write_text(ref)
    ok, final = lvs(e, d / "ref.spice", v.name, d / "lvs.rpt")
    text = (d / "lvs.rpt").read_text()
    print(f"{what}: {final}, property errors: {'had property errors' in text}")
    if not dw:
        assert ok, final
    else:
        assert not ok
        # the cell is compared inside its by-position wrapper (checks/lvs.py): netgen names it among
        # the cells with property errors
        assert f"had property errors:\n {v.name}" in text and "Circuits match uniquely." in final, final


# --- LVS: device-less cells' ties -------------------------------------------------------------

TIE_CASES = {  # tag: (cell, damage or None, the group the comparison must find, how it is wrong)
    "tap": ("tap_1", None, None, None),
    "tap_no_vpwr": ("tap_1", lambda: damage.tie_broken("tap_1", "VPWR"), ("VPB", "VPWR"), "split"),
    "tap_no_kagnd": ("tap_1", lambda: damage.tie_broken("tap_1", "KAGND"), ("KAGND", "VNB"), "split"),
    "fill": ("fill_2", None, None, None),
    "fill_tied": ("fill_2", lambda: damage.tie_added("fill_2"), ("VPB", "VPWR"), "joined"),
}


@pytest.mark.parametrize("tag", list(TIE_CASES))
def test_device_less_cell_ties(tag, monkeypatch):
    """signoff.lvs_one itself (its extraction and ext_ties against the schematic's TIES) on the
    copy: tap_1 as built and fill_2 as built pass; tap_1 without the mcon that ties the n-tap to
    VPWR (or the p-tap to KAGND) fails with that group split; fill_2 given an n-tap fails with
    VPB and VPWR joined where the schematic joins nothing."""
    key, make, group, how = TIE_CASES[tag]
    v, what = make() if make else (build(key), "as built")

    def damaged_gds(k, d):
        d.mkdir(parents=True, exist_ok=True)
        g = d / f"{v.name}.gds"
        write_gds(v, g)
        return g
    monkeypatch.setattr(signoff, "OUT", _dir(f"ties_{tag}"))
    monkeypatch.setattr(signoff, "_cell_gds", damaged_gds)
    _, res = signoff.lvs_one(key)
    got = signoff.ext_ties(OUT / f"ties_{tag}" / "lvs" / key / f"{v.name}.ext")
    print(f"{key}: {what}: {res}")
    if how is None:
        assert res["ok"], res
    else:
        assert not res["ok"], res
        if how == "split":
            assert group not in got and all((p,) in got for p in group), got
        else:
            assert group in got, got


# --- XOR against the kit ----------------------------------------------------------------------
# Every case is built with KLayout (klayout.db): the kit cell read from the kit's GDS, padded and
# shifted by KLayout transformations, the met1 block a KLayout box, so that the booleans and areas
# the gate sees are KLayout's alone. A KLayout cell lives as long as its Layout: each case keeps it.

KIT_CELL = "sky130_fd_sc_hd__inv_1"     # no other kit cell within 40 % of it


def _kit_layout() -> kdb.Layout:
    """Read from the kit's GDS now, not through xor.py's own cache."""
    ly = kdb.Layout()
    ly.read(str(PDK / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
    return ly


def _copy(c: kdb.Cell, name: str) -> kdb.Cell:
    """A new cell in c's layout with c's shapes on every layer."""
    p = c.layout().create_cell(name)
    p.copy_shapes(c)
    return p


def _padded(c: kdb.Cell, name: str) -> kdb.Cell:
    """A traced copy one site over: every shape moved right by a site, the cell box padded by a
    site on the left."""
    ly = c.layout()
    x0, x1 = xor.box(c)
    bb = c.dbbox()
    p = _copy(c, name)
    p.transform(kdb.DTrans(kdb.DVector(T.SITE_W, 0)))
    p.shapes(ly.layer(*L.STDC)).insert(kdb.DBox(x0, bb.bottom, x1 + T.SITE_W, bb.top))
    return p


def test_kit_cell_fed_as_mine_is_caught():
    """The kit's own inv_1, as it lies and padded by one site, compared with the kit as a zipret7t
    cell is: both found equal to inv_1 (ratio 0), so the gate would reject them."""
    ly = _kit_layout()
    kc = ly.cell(KIT_CELL)
    for mine in (kc, _padded(kc, "padded_inv_1")):
        rows = xor.compare(mine)
        ratio, area, _, kit = rows[0]
        print(f"{mine.name}: closest {kit}, ratio {ratio:.2e}")
        assert kit == KIT_CELL and ratio < 1e-9 and xor.is_copy(ratio)


def test_zipret_cell_shifted_by_a_site_is_found_equal():
    """inv_1 of zipret7t moved one site over in a box padded by a site: as the cells lie the XOR is
    far above the gate, but the whole-site offset search finds it equal at dx = one site."""
    ly = xor.layout_of(build("inv_1"))
    orig = ly.top_cell()
    shifted = _padded(orig, "shifted_inv_1")
    x, u = xor.xor_area(shifted, orig)
    ratio, area, dx = xor.closest(shifted, orig)
    print(f"as they lie {x / u:.3f}; aligned {ratio:.2e} at dx {dx}")
    assert not xor.is_copy(x / u)
    assert ratio < 1e-9 and xor.is_copy(ratio) and dx == pytest.approx(T.SITE_W)


@pytest.mark.parametrize("target,caught", [(round(xor.COPY_RATIO - 0.01, 2), True), (round(xor.COPY_RATIO + 0.01, 2), False)])
def test_kit_cell_with_added_met1_either_side_of_the_gate(target, caught):
    """The kit's inv_1 plus a met1 block of area A outside it: XOR = A, union = U + A, so
    A = target * U / (1 - target) puts its ratio at 0.09 (still a copy: caught) or 0.11 (passes
    the gate as not a kit cell)."""
    ly = _kit_layout()
    kc = ly.cell(KIT_CELL)
    _, u = xor.xor_area(kc, kc)
    x0, x1 = xor.box(kc)
    h = R.snap(target * u / (1 - target) / (x1 - x0))       # the block's height, on the 5 nm grid
    a = h * (x1 - x0)
    top = kc.dbbox().top
    mine = _copy(kc, f"inv_1_plus_{round(target * 100)}")
    mine.shapes(ly.layer(*L.MET1)).insert(kdb.DBox(x0, top + 1.0, x1, top + 1.0 + h))
    ratio, area, _, kit = xor.compare(mine)[0]
    print(f"U {u:.3f} um2, added {a:.4f} um2: closest {kit}, ratio {ratio:.4f}")
    assert kit == KIT_CELL and ratio == pytest.approx(a / (u + a), abs=1e-6)
    assert abs(ratio - target) < 0.002
    assert xor.is_copy(ratio) == caught


# the closest real pair (README, same width, best as they lie) and one a site wider in the kit whose
# best offset is a site over (the offsets each order searches differ in sign and range)
@pytest.mark.parametrize("key,kit", [("inv_2", "sky130_fd_sc_hd__inv_2"), ("inv_2", "sky130_fd_sc_hd__lpflow_clkinvkapwr_2")])
def test_either_order_of_a_pair_gives_the_same_ratio(key, kit):
    """closest(a, b) and closest(b, a) search the same relative offsets (b over a by dx is a over b
    by -dx): the same ratio and XOR area. KLayout's areas are whole DBU^2, so the two orders agree
    exactly, not to a round-off; neither pair has a tie between offsets, so the offset is negated."""
    ly, kly = xor.layout_of(build(key)), _kit_layout()
    a, b = ly.top_cell(), kly.cell(kit)
    ab, ba = xor.closest(a, b), xor.closest(b, a)
    print(f"{key} vs {kit}: ratio {ab[0]:.6f} XOR {ab[1]:.4f} um2 at dx {ab[2]}; "
          f"reversed {ba[0]:.6f} XOR {ba[1]:.4f} um2 at dx {ba[2]}")
    assert ab[0] == ba[0] and ab[1] == ba[1] and ab[2] == -ba[2]
