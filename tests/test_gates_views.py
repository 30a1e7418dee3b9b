"""The view-side gates, each shown just inside and just outside its limit on copies
damaged into build/gates_views (never lib/): the LEF-vs-layout check, the committed-equals-regenerated
comparison, the readers (OpenSTA, Yosys, OpenROAD) and the kit lookup. Every must-fail case asserts
the reason the gate gives, so that it cannot pass by failing for another one."""
import functools
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from zipret.cells.generate import build, write_gds
from zipret.cells.recipes import RECIPES, cell_name
from zipret.characterize.check import sta_reads, yosys_reads
from zipret.characterize.run import lib_name
import damage
from zipret.checks.lefcheck import check as lef_check, expected_pins
from zipret.checks.views import openroad_reads, same
from zipret.views.lef import library_lef

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "gates_views"
LEF = ROOT / "lib" / "zipret7t.lef"
SITE_LEF = ROOT / "lib" / "zipret7t_site.lef"
LIBERTY = ROOT / "lib" / lib_name("tt_025C_1v80")
ROW, FLOP = "inv_1", "bpsdrff_1"
LEF_STEP = 0.001        # the LEF's grid (3 decimals): the smallest shift it can write
SHIFT = 0.005           # one step of the kit's 5 nm manufacturing grid (x.1b): a pin drawn one step off
NO_KIT = "nokit"        # a kit name that is not installed


# ---------------------------------------------------------------- damaged copies

def one_digit_changed(text: str, after: str) -> tuple[str, int]:
    """The text with the last digit of the first number after `after` changed by one; returns the
    text and the changed line (1-based)."""
    m = re.compile(r"\d+\.\d+").search(text, text.index(after))
    i = m.end() - 1
    return text[:i] + str((int(text[i]) + 1) % 10) + text[i + 1:], text.count("\n", 0, i) + 1


def _copy(name: str, text: str) -> Path:
    p = OUT / "copies" / name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


# ---------------------------------------------------------------- 1. LEF against layout

@functools.cache
def _lef_and_gds(key):
    """The cell's LEF as the writer makes it and its GDS as built (into build/gates_views)."""
    v = build(key)
    d = OUT / f"lef_{key}"
    d.mkdir(parents=True, exist_ok=True)
    g = d / f"{v.name}.gds"
    tmp = d / f"{v.name}.{os.getpid()}.gds"       # xdist workers share the folder: replace atomically
    write_gds(v, tmp)
    os.replace(tmp, g)
    return library_lef({key: v}), g


def _lef_problems(key, lef, tag):
    _, g = _lef_and_gds(key)
    (OUT / f"lef_{key}" / f"{tag}.lef").write_text(lef)     # the damaged copy, to look at
    bad = lef_check(lef, g, cell_name(key), expected_pins(key))
    print(f"{key} {tag}: {bad}")
    return bad


@pytest.mark.parametrize("key,pin", [(ROW, "A"), (ROW, "Y"), (FLOP, "Q"), (FLOP, "CLK")])
def test_lef_as_written_and_shifted_by_0_passes(key, pin):
    """Just inside: the undamaged LEF, and the same pin shifted by 0 (the shift rewrites every RECT
    it moves, so the text must come back identical and clean)."""
    lef, _ = _lef_and_gds(key)
    assert _lef_problems(key, lef, "as_written") == []
    moved = damage.lef_pin_moved(lef, cell_name(key), pin, dx=0.0)
    assert moved == lef
    assert _lef_problems(key, moved, f"{pin}_dx0") == []


@pytest.mark.parametrize("dx", [SHIFT, LEF_STEP, -LEF_STEP])
@pytest.mark.parametrize("key,pin", [(ROW, "A"), (ROW, "Y"), (FLOP, "Q"), (FLOP, "CLK")])
def test_lef_pin_shifted_off_its_shape_by_nm_is_caught(key, pin, dx):
    """Just outside: 5 nm (and the LEF's 1 nm step, either way) off the pin shape; the pin's li1
    rect is named as off the layout pin shape (li1), or a flop pin's chimney PORT (met2) as off the
    met2 connected to it."""
    lef, _ = _lef_and_gds(key)
    layer = re.search(r"LAYER (\w+) ;", damage._lef_pin_block(lef, cell_name(key), pin).group(0)).group(1)
    end = "is off the layout pin shape" if layer == "li1" else f"is off {layer} connected to the pin shape"
    bad = _lef_problems(key, damage.lef_pin_moved(lef, cell_name(key), pin, dx=dx), f"{pin}_dx{dx}")
    assert any(b.startswith(f"{cell_name(key)}/{pin}: LEF {layer} rect ") and b.endswith(end) for b in bad), bad


@pytest.mark.parametrize("key,pin", [(ROW, "Y"), (ROW, "VPB"), (FLOP, "SQ"), (FLOP, "KAGND")])
def test_lef_pin_dropped_is_caught(key, pin):
    lef, _ = _lef_and_gds(key)
    bad = _lef_problems(key, damage.lef_pin_dropped(lef, cell_name(key), pin), f"{pin}_dropped")
    assert bad == [f"{cell_name(key)}/{pin}: labelled in the layout and a port of the recipe, no PIN in LEF"]


@pytest.mark.parametrize("key,pin", [(ROW, "Y"), (FLOP, "Q"), (FLOP, "SQ")])
def test_lef_output_turned_input_is_caught(key, pin):
    lef, _ = _lef_and_gds(key)
    bad = _lef_problems(key, damage.lef_pin_stated(lef, cell_name(key), pin, "DIRECTION", "OUTPUT", "INPUT"), f"{pin}_input")
    assert bad == [f"{cell_name(key)}/{pin}: LEF DIRECTION INPUT, the recipe says OUTPUT"]


@pytest.mark.parametrize("key,pin", [(ROW, "A"), (FLOP, "SI")])
def test_lef_input_turned_output_is_caught(key, pin):
    lef, _ = _lef_and_gds(key)
    bad = _lef_problems(key, damage.lef_pin_stated(lef, cell_name(key), pin, "DIRECTION", "INPUT", "OUTPUT"), f"{pin}_output")
    assert bad == [f"{cell_name(key)}/{pin}: LEF DIRECTION OUTPUT, the recipe says INPUT"]


@pytest.mark.parametrize("key,pin,was,now", [(ROW, "VPB", "POWER", "GROUND"), (FLOP, "KAGND", "GROUND", "POWER")])
def test_lef_supply_use_swapped_is_caught(key, pin, was, now):
    lef, _ = _lef_and_gds(key)
    bad = _lef_problems(key, damage.lef_pin_stated(lef, cell_name(key), pin, "USE", was, now), f"{pin}_{now}")
    assert bad == [f"{cell_name(key)}/{pin}: LEF USE {now}, the recipe says {was}"]


@pytest.mark.parametrize("key,pin", [(ROW, "A"), (FLOP, "D")])
def test_lef_extra_pin_is_caught(key, pin):
    """A PIN the layout does not label and the recipe does not have, even on a real pin's shapes."""
    lef, _ = _lef_and_gds(key)
    bad = _lef_problems(key, damage.lef_pin_doubled(lef, cell_name(key), pin, "EXTRA"), "extra")
    c = cell_name(key)
    assert bad == [f"{c}/EXTRA: PIN in LEF, not a port of the recipe", f"{c}/EXTRA: in LEF, no label in layout"]


@pytest.mark.parametrize("key,a,b", [(ROW, "A", "Y"), (FLOP, "Q", "SQ"), (FLOP, "D", "SI")])
def test_lef_two_pins_ports_swapped_is_caught(key, a, b):
    """Each pin's shapes are those its own label lies on (and its net joins), not every shape of the
    label's layer: two pins with their PORTs swapped are each off their own pin shape."""
    lef, _ = _lef_and_gds(key)
    bad = _lef_problems(key, damage.lef_ports_swapped(lef, cell_name(key), a, b), f"{a}_{b}_swapped")
    c = cell_name(key)
    for pin in (a, b):
        assert any(x.startswith(f"{c}/{pin}: LEF ") and " is off " in x for x in bad), bad


# ---------------------------------------------------------------- 2. committed equals regenerated

def test_committed_lef_equals_the_regenerated_text():
    """Just inside, on the real comparison: the LEF the writer makes now, against lib/."""
    text = library_lef({k: build(k) for k in RECIPES})
    assert same(LEF, text) == {"ok": True, "result": "equal"}


@pytest.mark.parametrize("committed,after", [(LEF, "RECT "), (LIBERTY, "values (")])
def test_one_digit_changed_fails_equality_naming_file_and_line(committed, after):
    """Identical text passes; a copy with one digit of one number changed fails, and the message
    names the copy and the first differing line with both versions of it."""
    text = committed.read_text()
    assert same(committed, text)["ok"]
    changed, line = one_digit_changed(text, after)
    assert changed != text and len(changed) == len(text)
    copy = _copy(committed.name, changed)
    r = same(copy, text)
    print(r["result"])
    was, now = changed.splitlines()[line - 1], text.splitlines()[line - 1]
    assert not r["ok"]
    assert r["result"] == (f"{copy} differs from the regenerated one at line {line}: "
                           f"committed {was[:120]!r}, regenerated {now[:120]!r}")


def test_missing_committed_file_fails_equality():
    r = same(OUT / "copies" / "absent.lef", LEF.read_text())
    assert r == {"ok": False, "result": f"{OUT / 'copies' / 'absent.lef'} is missing"}


# ---------------------------------------------------------------- 3. readers fed a broken file

def _liberty_breaks():
    text = LIBERTY.read_text()
    # the closing brace of operating_conditions dropped: the library group is never closed
    i = text.index("operating_conditions (")
    j = text.index("\n  }\n", i)
    brace = text[:j] + text[j + 4:]
    # the readers find the error at the end of the file, the line after the last
    # cut at the line boundary nearest the middle: a cut inside a quoted string is another error
    # (OpenSTA: unterminated string; Yosys: an assertion), not the truncation this case is about
    half = text[:text.rindex("\n", 0, len(text) // 2) + 1]
    return {"brace": (brace, len(brace.splitlines()) + 1), "truncated": (half, None)}


@pytest.mark.parametrize("brk", ["brace", "truncated"])
def test_opensta_rejects_a_broken_liberty(brk):
    """OpenSTA exits 1 here and prints no cell count, but the gate must fail for the reader's own
    reason: its syntax error on the broken copy (the Error line sta_reads collects)."""
    text, line = _liberty_breaks()[brk]
    copy = _copy(f"sta_{brk}_{LIBERTY.name}", text)
    good = sta_reads(LIBERTY, OUT / "sta" / brk)
    assert good["ok"] and good["cells"] == len(RECIPES), good
    r = sta_reads(copy, OUT / "sta" / brk)
    print(r)
    assert not r["ok"]
    assert any(str(copy) in e and "syntax error" in e for e in r["errors"]), r
    if line:
        assert any(f"line {line}, syntax error" in e for e in r["errors"]), r


@pytest.mark.parametrize("brk", ["brace", "truncated"])
def test_yosys_rejects_a_broken_liberty(brk):
    text, line = _liberty_breaks()[brk]
    copy = _copy(f"yosys_{brk}_{LIBERTY.name}", text)
    assert yosys_reads(LIBERTY, OUT / "yosys" / brk)["ok"]
    r = yosys_reads(copy, OUT / "yosys" / brk)
    print(r)
    assert not r["ok"]
    assert any("Syntax error in liberty file" in e for e in r["errors"]), r
    if line:
        assert any(f"on line {line}." in e for e in r["errors"]), r


def _lef_breaks():
    text = LEF.read_text()
    # the first PIN's END dropped: LEF's closing statement, as a brace in Liberty
    m = re.search(r"^  PIN (\S+)\n", text, re.M)
    end = f"\n  END {m.group(1)}\n"
    j = text.index(end, m.end())
    return {"end": text[:j] + text[j + len(end) - 1:], "truncated": text[:len(text) // 2]}


@pytest.mark.parametrize("brk", ["end", "truncated"])
def test_openroad_rejects_a_broken_lef(brk):
    """The committed LEF reads (every master); the broken copy is refused by the LEF parser, which
    names the copy, and OpenROAD discards it (ERROR ODB-0292)."""
    good = openroad_reads(LEF, SITE_LEF, OUT / "openroad" / brk)
    assert good["ok"] and set(good["masters"]) == {cell_name(k) for k in RECIPES}, good
    copy = _copy(f"openroad_{brk}_{LEF.name}", _lef_breaks()[brk])
    r = openroad_reads(copy, SITE_LEF, OUT / "openroad" / brk)
    print(r)
    assert not r["ok"] and r["returncode"] != 0 and not r["masters"]
    assert any("LEFPARS-1" in e and str(copy) in e for e in r["errors"]), r
    assert any(f"[ERROR ODB-0292] LEF data from {copy} is discarded" in e for e in r["errors"]), r


# ---------------------------------------------------------------- 4. the kit path

_REQUIRE = ("from zipret.checks.tools import ToolError, require\n"
            "try:\n    require('sta')\nexcept ToolError as e:\n    print('ToolError:', e)\nelse:\n    print('ok')\n")


def _require_with(pdk: str) -> str:
    """tools.PDK is read from the environment at import: run require() in a fresh interpreter."""
    p = subprocess.run([sys.executable, "-c", _REQUIRE], cwd=ROOT, env=dict(os.environ, PDK=pdk),
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return p.stdout.strip()


def test_kit_lookup_finds_the_kit_and_refuses_a_wrong_name():
    """Just inside: the kit as configured (PDK, default sky130A) is found. Just outside: PDK=nokit
    makes require() raise ToolError naming the path it looked at (the tool itself is on PATH)."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert _require_with(os.environ.get("PDK", "sky130A")) == "ok"
    assert not (root / NO_KIT).exists()
    assert _require_with(NO_KIT) == f"ToolError: process kit not found at {root / NO_KIT} (set PDK_ROOT/PDK)"
