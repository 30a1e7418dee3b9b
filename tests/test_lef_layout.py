"""The LEF against the layouts beyond its pins: each MACRO's box (SIZE the cell's prBoundary,
ORIGIN, FOREIGN, SITE, CLASS, SYMMETRY) and its OBS (every drawn li1-met3 shape under OBS or its own
pin's PORT), on copies of the committed LEF damaged in build/lef_layout (never lib/).

The views sign-off's own items (signoff.lef_results: lefpins, lefmacro, lefobs per cell) are run on
the whole library: the committed LEF passes every item; the c-lef cases (tests/fixtures/c-lef, two
writer bugs committed with what they wrote) and a one-cell fault fail exactly the damaged cells'
items, by name, while the rest pass. Each must-fail case asserts the reason the check gives."""
import functools
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

import damage
from zipret import unmet
from zipret.cells.generate import build, write_gds
from zipret.cells.recipes import RECIPES, cell_name
from zipret.checks.lefcheck import check_macro, check_obs, expected_class
from zipret.signoff import lef_results
from zipret.tech import template as T

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "lef_layout"
LEF = ROOT / "lib" / "zipret7t.lef"
CASES = ROOT / "tests" / "fixtures" / "c-lef"
STEP = 0.005        # one step of the kit's 5 nm manufacturing grid (x.1b)
ROW, FLOP, TAP = "inv_1", "bpsdrff_1", "tap_1"
# a cell for each layer of the stack but met3 that has an OBS rect no other rect on its layer
# overlaps (the flops' met3, the only met3, is grid-routed runs of overlapping segments and pads:
# there each OBS rect shares area with another, and the whole layer is dropped instead)
LONE = [("buf_2", "li1"), ("inv_1", "mcon"), ("aobuf_2", "met1"), ("aobuf_2", "via"), ("bpsdrff_1", "met2"),
        ("tap_1", "via2")]


def _gds_dir() -> Path:
    """This worker's folder of built GDS (xdist workers must not write each other's files)."""
    return OUT / f"gds_{os.getpid()}"


@functools.cache
def _gds(key) -> Path:
    d = _gds_dir()
    d.mkdir(parents=True, exist_ok=True)
    g = d / f"{cell_name(key)}.gds"
    write_gds(build(key), g)
    return g


def _committed() -> str:
    return LEF.read_text()


def _failed(lef: str) -> dict[str, str]:
    """{item: result} of the sign-off's LEF items that fail on this LEF text."""
    res = lef_results(lef, RECIPES, _gds_dir())
    assert len(res) == 3 * len(RECIPES)
    return {k: r["result"] for k, r in res.items() if not r["ok"]}


BASE = CASES / "base" / LEF.name       # the LEF the c-lef diffs were applied to when they came
# each case's damage, made on a MACRO the project has rewritten since (the case's README says which)
PORT = {"size": lambda lef, cell: damage.lef_size_changed(lef, cell, dw=-T.SITE_W),
        "obs": lambda lef, cell: damage.lef_obs_layer_dropped(lef, cell, "met2")}


def _patched(case: str) -> str:
    """tests/fixtures/c-lef/<case>.diff applied to the LEF it was written against (base/), in a copy
    under build/, then carried to the committed LEF: a MACRO the base and the committed file agree
    on takes the damaged block as it is; one the project has rewritten since (the flops' pin
    chimneys) takes the same damage (PORT) if the diff damaged it."""
    d = OUT / f"{case}_{os.getpid()}"
    shutil.rmtree(d, ignore_errors=True)
    (d / "lib").mkdir(parents=True)
    shutil.copy(BASE, d / "lib" / LEF.name)
    p = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(CASES / f"{case}.diff")], cwd=d,
                       capture_output=True, text=True)
    assert p.returncode == 0, f"{case}.diff does not apply to {BASE}:\n{p.stdout}{p.stderr}"
    base, hit, lef = BASE.read_text(), (d / "lib" / LEF.name).read_text(), _committed()
    for k in _macros_changed(base, hit):
        name = cell_name(k)
        if _block(base, name) == _block(lef, name):
            lef = lef.replace(_block(lef, name), _block(hit, name))
        else:
            lef = PORT[case](lef, name)
    return lef


def _block(t: str, name: str) -> str:
    return t[t.index(f"MACRO {name}\n"):t.index(f"END {name}\n")]


def _macros_changed(a: str, b: str) -> set[str]:
    """The cells whose MACRO block differs between two LEF texts."""
    def blocks(t):
        return {k: t[t.index(f"MACRO {cell_name(k)}\n"):t.index(f"END {cell_name(k)}\n")] for k in RECIPES}
    x, y = blocks(a), blocks(b)
    return {k for k in RECIPES if x[k] != y[k]}


# ---------------------------------------------------------------- the whole library, as sign-off runs it

def test_committed_lef_passes_every_item():
    """Just inside: the LEF as committed (equal to what `make` writes) against every cell's layout."""
    assert _failed(_committed()) == {}


def test_c_lef_size_case_fails_every_narrowed_macro_by_name():
    """size.diff: every MACRO's SIZE one site narrower. Each such cell fails its lefmacro item, naming
    the LEF's width and the layout's; nothing else fails (the pins still agree)."""
    lef = _patched("size")
    changed = _macros_changed(_committed(), lef)
    assert {TAP, FLOP} <= changed
    bad = _failed(lef)
    print(json.dumps(bad, indent=1))
    assert set(bad) == {f"lefmacro:{k}" for k in changed}
    assert bad[f"lefmacro:{TAP}"] == f"{cell_name(TAP)}: LEF SIZE width 0.460, the layout's prBoundary is 0.920 wide"
    w, _ = damage.lef_size(_committed(), cell_name(FLOP))
    assert bad[f"lefmacro:{FLOP}"] == (f"{cell_name(FLOP)}: LEF SIZE width {w - T.SITE_W:.3f}, the layout's "
                                       f"prBoundary is {w:.3f} wide")
    for k in changed:
        w, _ = damage.lef_size(_committed(), cell_name(k))
        assert bad[f"lefmacro:{k}"] == (f"{cell_name(k)}: LEF SIZE width {w - T.SITE_W:.3f}, "
                                        f"the layout's prBoundary is {w:.3f} wide")


def test_c_lef_obs_case_fails_every_cell_with_met2_by_name():
    """obs.diff: met2 left out of every OBS. Each cell that draws met2 of its own fails its lefobs
    item on met2; nothing else fails."""
    lef = _patched("obs")
    changed = _macros_changed(_committed(), lef)
    assert {FLOP, "c12gen_1"} <= changed
    bad = _failed(lef)
    print(json.dumps(bad, indent=1))
    assert set(bad) == {f"lefobs:{k}" for k in changed}
    for k in changed:
        assert bad[f"lefobs:{k}"].startswith(f"{cell_name(k)}: met2 under neither OBS nor its own pin's PORT at "), bad


@pytest.mark.parametrize("key,layer", LONE)
def test_one_obs_rect_dropped_fails_that_cell_alone(key, layer):
    """One non-pin shape of one cell on one layer left uncovered: that cell's lefobs item fails,
    naming the layer and the shape's place; every other item of the library passes."""
    lef, r = damage.lef_obs_rect_dropped(_committed(), cell_name(key), layer)
    bad = _failed(lef)
    assert bad == {f"lefobs:{key}": f"{cell_name(key)}: {layer} under neither OBS nor its own pin's PORT at 1 place: "
                                    f"{r[0]:.3f} {r[1]:.3f} {r[2]:.3f} {r[3]:.3f}"}


def test_one_cells_met3_obs_dropped_fails_that_cell_alone():
    """met3, the flops' top routing layer, left out of sdrff_1's OBS alone: its lefobs item fails on
    met3, bpsdrff_1 (which also draws met3) and every other item pass."""
    bad = _failed(damage.lef_obs_layer_dropped(_committed(), cell_name("sdrff_1"), "met3"))
    assert set(bad) == {"lefobs:sdrff_1"}, bad
    assert bad["lefobs:sdrff_1"].startswith(f"{cell_name('sdrff_1')}: met3 under neither OBS nor its own pin's PORT at ")


@pytest.mark.parametrize("dw", [-STEP, STEP])
def test_one_size_5nm_off_fails_that_cell_alone(dw):
    """Just outside on each side: one flop's SIZE 5 nm narrower or wider; its lefmacro item alone
    fails."""
    w, _ = damage.lef_size(_committed(), cell_name(FLOP))
    bad = _failed(damage.lef_size_changed(_committed(), cell_name(FLOP), dw=dw))
    assert bad == {f"lefmacro:{FLOP}": f"{cell_name(FLOP)}: LEF SIZE width {w + dw:.3f}, "
                                       f"the layout's prBoundary is {w:.3f} wide"}


# ---------------------------------------------------------------- one MACRO: its box

def _macro(key, lef, gds=None):
    bad = check_macro(lef, gds or _gds(key), cell_name(key), expected_class(key))
    print(f"{key}: {bad}")
    return bad


@pytest.mark.parametrize("key", [ROW, TAP, FLOP])
def test_size_as_built_passes(key):
    """Just inside: SIZE changed by 0 is the text as written, and passes."""
    lef = damage.lef_size_changed(_committed(), cell_name(key))
    assert lef == _committed()
    assert _macro(key, lef) == []


@pytest.mark.parametrize("dw,dh", [(-STEP, 0), (STEP, 0), (0, -STEP), (0, STEP)])
@pytest.mark.parametrize("key", [ROW, TAP, FLOP])
def test_size_5nm_off_in_width_or_height_fails(key, dw, dh):
    w, h = damage.lef_size(_committed(), cell_name(key))
    bad = _macro(key, damage.lef_size_changed(_committed(), cell_name(key), dw=dw, dh=dh))
    what, got, want, how = ("width", w + dw, w, "wide") if dw else ("height", h + dh, h, "high")
    assert bad == [f"{cell_name(key)}: LEF SIZE {what} {got:.3f}, the layout's prBoundary is {want:.3f} {how}"]


@pytest.mark.parametrize("dw", [-STEP, STEP])
def test_layout_boundary_5nm_off_fails_against_the_lef_as_written(dw):
    """The SIZE is compared with the layout's prBoundary, not with anything the writer also reads:
    a GDS whose boundary is 5 nm off fails against the undamaged LEF, and the boundary is no longer
    a whole number of sites."""
    v = build(ROW)
    d = OUT / f"boundary_{os.getpid()}"
    d.mkdir(parents=True, exist_ok=True)
    g = damage.gds_boundary_changed(v, dw, d / f"{v.name}_{dw}.gds")
    c = cell_name(ROW)
    assert _macro(ROW, _committed(), g) == [
        f"{c}: the layout's prBoundary is {v.width + dw:.3f} wide, not a whole number of {T.SITE_W:.3f} sites",
        f"{c}: LEF SIZE width {v.width:.3f}, the layout's prBoundary is {v.width + dw:.3f} wide"]


@pytest.mark.parametrize("key,what,now,message", [
    (ROW, "ORIGIN", "0.005 0.000", "LEF ORIGIN 0.005 0.000, the layout's origin is 0.000 0.000"),
    (ROW, "ORIGIN", "0.000 -0.005", "LEF ORIGIN 0.000 -0.005, the layout's origin is 0.000 0.000"),
    (ROW, "FOREIGN", "zipret7t__inv_1 0.005 0.000",
     "LEF FOREIGN zipret7t__inv_1 0.005 0.000, the layout is zipret7t__inv_1 0.000 0.000"),
    (ROW, "FOREIGN", "zipret7t__inv_2 0.000 0.000",
     "LEF FOREIGN zipret7t__inv_2 0.000 0.000, the layout is zipret7t__inv_1 0.000 0.000"),
    (ROW, "SITE", "zipret7t_wide", f"LEF SITE zipret7t_wide, the library's site is {T.SITE}"),
    (ROW, "CLASS", "CORE SPACER", "LEF CLASS CORE SPACER, the recipe's is CORE"),
    (TAP, "CLASS", "CORE", "LEF CLASS CORE, the recipe's is CORE WELLTAP"),
    ("fill_1", "CLASS", "CORE", "LEF CLASS CORE, the recipe's is CORE SPACER"),
    ("tiehi_1", "CLASS", "CORE TIELOW", "LEF CLASS CORE TIELOW, the recipe's is CORE TIEHIGH"),
    ("tielo_1", "CLASS", "CORE", "LEF CLASS CORE, the recipe's is CORE TIELOW"),
    (FLOP, "SYMMETRY", "X", "LEF SYMMETRY X, the library's is X Y"),
])
def test_macro_statement_changed_fails(key, what, now, message):
    assert _macro(key, damage.lef_stated(_committed(), cell_name(key), what, now)) == [f"{cell_name(key)}: {message}"]


@pytest.mark.parametrize("what", ["SIZE", "SITE", "CLASS", "ORIGIN"])
@pytest.mark.parametrize("times", [0, 2])
def test_macro_statement_missing_or_doubled_fails(what, times):
    bad = _macro(ROW, damage.lef_stated(_committed(), cell_name(ROW), what, None, times=times))
    assert bad == [f"{cell_name(ROW)}: LEF has {times} {what} statements, one wanted"]


# ---------------------------------------------------------------- one MACRO: its OBS

@pytest.mark.parametrize("key,layer", LONE)
def test_obs_edge_moved_in_5nm_fails_moved_out_passes(key, layer):
    """Just past each side, on one OBS rect of each layer: its right edge 5 nm in leaves a 5 nm band
    of the drawn shape uncovered (named, with its place); 5 nm out covers more than the shape, which
    is allowed (OBS may be larger than what it blocks)."""
    lef_in, r = damage.lef_obs_edge_moved(_committed(), cell_name(key), layer, -STEP)
    lef_out, r2 = damage.lef_obs_edge_moved(_committed(), cell_name(key), layer, STEP)
    assert r == r2
    assert check_obs(lef_out, _gds(key), cell_name(key)) == []
    assert check_obs(lef_in, _gds(key), cell_name(key)) == [
        f"{cell_name(key)}: {layer} under neither OBS nor its own pin's PORT at 1 place: "
        f"{r[2] - STEP:.3f} {r[1]:.3f} {r[2]:.3f} {r[3]:.3f}"]


def test_obs_does_not_stand_in_for_another_pin():
    """A signal pin's own metal is covered by its PORT; the same metal under another pin's PORT
    (the output's PIN dropped, its li1 rect written into the input's PORT) is under nothing of its
    own, and is named."""
    c = cell_name(ROW)
    pin_y = _committed().split(f"MACRO {c}\n")[1].split("  PIN Y\n")[1].split("  END Y\n")[0]
    rect = next(line.split()[1:5] for line in pin_y.splitlines() if line.split()[:1] == ["RECT"])
    moved = damage._lef_pin_edited(damage.lef_pin_dropped(_committed(), c, "Y"), c, "A",
                                   lambda b: b.replace("    END\n", f"        RECT {' '.join(rect)} ;\n    END\n"))
    assert check_obs(moved, _gds(ROW), c) == [
        f"{c}: li1 under neither OBS nor its own pin's PORT at 1 place: {' '.join(rect)}"]


# ---------------------------------------------------------------- what the unmet list reads

def test_unmet_area_is_unmeasured_when_a_lef_item_fails(monkeypatch, tmp_path):
    """unmet reads each cell's area from the committed LEF's SIZE, but only when this run's views
    sign-off passed every item: with the c-lef size case's results (lefmacro items failed) the area
    figures are unmeasured, not the narrower SIZE's; with the committed LEF's they are the layout's
    prBoundary."""
    monkeypatch.setattr(unmet, "SIGNOFF", tmp_path)
    monkeypatch.setattr(unmet, "this_run", lambda p: p.exists())
    res = lef_results(_patched("size"), RECIPES, _gds_dir())
    (tmp_path / "views.json").write_text(json.dumps({"results": res}))
    assert unmet._area(FLOP) is None and unmet._sites(TAP) is None and unmet._area_ratio(None) is None
    res = lef_results(_committed(), RECIPES, _gds_dir())
    (tmp_path / "views.json").write_text(json.dumps({"results": res}))
    assert unmet._area(FLOP) == pytest.approx(build(FLOP).width * T.ROW_H)
    assert unmet._sites(TAP) == round(build(TAP).width / T.SITE_W)
