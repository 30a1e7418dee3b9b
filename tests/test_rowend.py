"""Issue 50, the case c-rowend (tests/fixtures/c-rowend; its DEFs, a type the repository never
commits, are read from the shared cases beside the clone as .ci/run has them): a row's first and
last cell bare at the row's end, and a lone empty site inside a row.

What the README states and these show: a cell's n-well stops at its edges and its p-diffusion
starts 0.135 um inside them, so a logic cell first or last in a row with nothing beyond it fails
Magic's diff/tap.8 (0.18 um of well around p-diffusion; the KLayout deck has no such rule): a row
must start and end with a tap or fill cell (the block's flow places tap_1 as its end cap), and the
same rows closed by fill_1 are clean. An empty site inside a row leaves the row's n-well a gap
(nwell.2a, and diff/tap.8 at the cells beside it): every empty site must be filled; filled, the
row is clean."""
import os
import re
from pathlib import Path

import pytest

from zipret.checks.assemble import place_def
from zipret.checks.drc import klayout_drc, magic_drc

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "rowend"
SHARED = ROOT.parent / "shared" / "cases" / "c-rowend"
CASES = ("rowend", "rowstart", "gap1")
SITE = 460              # nm


@pytest.fixture(scope="module", autouse=True)
def defs():
    OUT.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        src = SHARED / f"{name}.def"
        if not src.is_file():
            raise FileNotFoundError(f"the c-rowend case is not at {src} (shared/ beside the clone)")
        tmp = OUT / f"{name}.{os.getpid()}.tmp"        # each worker copies it; none reads a half
        tmp.write_bytes(src.read_bytes())
        tmp.replace(OUT / f"{name}.def")


def _check(tag, def_path):
    d = OUT / tag
    d.mkdir(parents=True, exist_ok=True)
    g = d / "placed.gds"
    top = place_def(def_path, g)
    nm, tm = magic_drc(g, top, d / "magic.rpt")
    nk, tk = klayout_drc(g, top, d / "klayout.lyrdb")
    rules = {m.group(1) for m in re.finditer(r"^rule: .*\(([\w./]+)\) \(\d+\)$", tm, re.M)}
    return nm, rules, nk, tk


@pytest.mark.parametrize("name", ["rowend", "rowstart"])
def test_a_logic_cell_bare_at_a_rows_end_fails_diff_tap_8(name):
    """inv_4 N, buf_2 S/FS and inv_4 FN last (first) in their rows, nothing beyond: Magic names
    diff/tap.8 and nothing else; KLayout's deck has no such rule (0)."""
    nm, rules, nk, tk = _check(name, OUT / f"{name}.def")
    assert nm > 0 and rules == {"diff/tap.8"}, f"Magic {nm} {rules}"
    assert nk == 0, f"KLayout {nk} {tk}"


def _closed(text: str) -> str:
    """rowend.def with every row one site longer and fill_1 in that site: the row ends in a fill."""
    text = re.sub(r"DO (\d+) BY", lambda m: f"DO {int(m.group(1)) + 1} BY", text)
    die = re.search(r"DIEAREA \( 0 0 \) \( (\d+) (\d+) \)", text)
    x, y = int(die.group(1)), int(die.group(2))
    text = text.replace(die.group(0), f"DIEAREA ( 0 0 ) ( {x + SITE} {y} )")
    rows = re.findall(r"^ROW (\S+) \S+ 0 (\d+) (\w+)", text, re.M)
    n = int(re.search(r"COMPONENTS (\d+) ;", text).group(1))
    fills = "".join(f"    - end_{r} zipret7t__fill_1 + PLACED ( {x} {yy} ) {o} ;\n" for r, yy, o in rows)
    return text.replace(f"COMPONENTS {n} ;\n", f"COMPONENTS {n + len(rows)} ;\n{fills}")


def test_the_same_rows_ending_in_a_fill_cell_are_clean():
    closed = OUT / "rowend_closed.def"
    closed.write_text(_closed((OUT / "rowend.def").read_text()))
    nm, rules, nk, tk = _check("rowend_closed", closed)
    assert (nm, nk) == (0, 0), f"Magic {nm} {rules}; KLayout {nk} {tk}"


def test_a_lone_empty_site_fails_and_filled_is_clean():
    """One empty site in the middle row: Magic nwell.2a (and diff/tap.8 beside it, hvi.5's well
    spacing), KLayout nwell.2a; with fill_1 in it (x = 7.36 um, FS) 0 and 0."""
    nm, rules, nk, tk = _check("gap1", OUT / "gap1.def")
    assert nm > 0 and "nwell.2a" in rules and rules <= {"nwell.2a", "diff/tap.8", "hvi.5"}, f"Magic {nm} {rules}"
    assert nk > 0 and "nwell.2a" in tk.split(), tk
    text = (OUT / "gap1.def").read_text()
    text = text.replace("COMPONENTS 30 ;", "COMPONENTS 31 ;\n    - r1_4_fill_1 zipret7t__fill_1 + PLACED ( 7360 2380 ) FS ;")
    filled = OUT / "gap1_filled.def"
    filled.write_text(text)
    nm, rules, nk, tk = _check("gap1_filled", filled)
    assert (nm, nk) == (0, 0), f"Magic {nm} {rules}; KLayout {nk} {tk}"
