"""LVS alone catches what nothing else sees: the layout as built (its Magic and KLayout DRC shown 0
in every test) against a copy of the reference with one change, on a row cell (buf_2) and on the
BPS-DRFF (bpsdrff_1), through lvs(), the function that signs off the cells.

Device sizes. netgen compares a property a (layout) with b (reference) by its relative difference
to their mean, pd = 2 |a - b| / (a + b), and reports a property error when pd > the tolerance
(netgen's PropertyCheckMismatch; its report line reads "(delta=..%, cutoff=..%)"). The tolerance is
lvs_setup.tcl's, read from it (0.0001 for w and l). So the reference value at a chosen pd is
b = a (2 + pd) / (2 - pd) above a and b = a (2 - pd) / (2 + pd) below it; each test takes pd at 0.95
(inside: must match) and 1.05 (past: must fail) times the tolerance, in both directions, for w and
for l. On buf_2's XMN0 (w 0.52 um) the reference moves by 0.0000494 um (inside) and 0.0000546 um
(past); the extracted sizes are exact (the generator draws on the 5 nm grid), so the cases sit where
the formula puts them (netgen prints delta=0.0105%, cutoff=0.01% for the past ones).

Ports. netgen matches a top cell's pins by name, so lvs() also compares the cell inside a wrapper
that instantiates it by position (checks/lvs.py): the reference's `.subckt` line with two ports
swapped (A/X of buf_2, D/SI of bpsdrff_1), its body unchanged, ends in "Top level cell failed pin
matching" with the two pins marked **Mismatch**."""
import re
from pathlib import Path

import damage
import pytest

from zipret.cells.generate import build, write_gds
from zipret.cells.schematics import library_spice
from zipret.checks.assemble import between_taps_view
from zipret.checks.drc import klayout_drc, magic_drc
from zipret.checks.extract import extract
from zipret.checks.lvs import SETUP, lvs
from zipret.signoff import tied_reference

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "lvs_alone"
pytestmark = pytest.mark.xdist_group("lvs_alone")

DEVICE = {"buf_2": "XMN0", "bpsdrff_1": "XT1_n"}       # one finger each, nothing in parallel
SWAP = {"buf_2": ("A", "X"), "bpsdrff_1": ("D", "SI")}
INSIDE, PAST = 0.95, 1.05       # pd as a fraction of the tolerance


def tolerance(param: str) -> float:
    """The w or l tolerance lvs_setup.tcl gives the cells' devices (one value for all three)."""
    vals = set(re.findall(rf"\{{{param} ([0-9.eE+-]+)\}}", SETUP.read_text()))
    assert len(vals) == 1, f"lvs_setup.tcl: expected one {param} tolerance, found {vals}"
    return float(vals.pop())


def past_by(a: float, pd: float, up: bool) -> float:
    """The reference value whose netgen difference from a is pd (above a when up)."""
    return a * (2 + pd) / (2 - pd) if up else a * (2 - pd) / (2 + pd)


def netgen_pd(a: float, b: float) -> float:
    return 2 * abs(a - b) / (a + b)


@pytest.fixture(scope="module", params=list(DEVICE))
def cell(request):
    """The cell as built: its GDS, DRC between taps, the extracted netlist and the reference the
    sign-off compares it with (in-cell taps merged as signoff.lvs_one merges them)."""
    key = request.param
    d = OUT / key
    d.mkdir(parents=True, exist_ok=True)
    v = build(key)
    g = d / f"{v.name}.gds"
    write_gds(v, g)
    top = between_taps_view(v, d / "drc.gds")
    nm, _ = magic_drc(d / "drc.gds", top, d / "magic.rpt")
    nk, _ = klayout_drc(d / "drc.gds", top, d / "klayout.lyrdb")
    e = extract(g, v.name, d / f"{v.name}.spice", "lvs")
    taps = any(s.layer == "tap" for s in v.shapes)
    ref = tied_reference(library_spice(), v.name, e) if taps else library_spice()
    return dict(key=key, name=v.name, ext=e, ref=ref, drc=(nm, nk), d=d)


def _lvs(cell, text, tag):
    f = cell["d"] / f"ref_{tag}.spice"
    f.write_text(text)
    rpt = cell["d"] / f"lvs_{tag}.rpt"
    ok, final = lvs(cell["ext"], f, cell["name"], rpt)
    return ok, final, rpt.read_text()


def _drc_clean(cell):
    nm, nk = cell["drc"]
    print(f"{cell['name']} as built: Magic DRC {nm}, KLayout DRC {nk}")
    assert (nm, nk) == (0, 0)


def test_reference_as_built_matches(cell):
    _drc_clean(cell)
    ok, final, _ = _lvs(cell, cell["ref"], "asbuilt")
    print(final)
    assert ok, final


@pytest.mark.parametrize("param", ["w", "l"])
@pytest.mark.parametrize("up", [True, False], ids=["above", "below"])
@pytest.mark.parametrize("where", [INSIDE, PAST], ids=["inside", "past"])
def test_device_size_at_the_tolerance(cell, param, up, where):
    """One device's w (or l) in the reference at 0.95 / 1.05 times the tolerance from the layout's,
    above and below: inside matches, past fails with a property error on that device alone (the
    topology still matches uniquely)."""
    _drc_clean(cell)
    tol = tolerance(param)
    _, _, a = damage.schematic_param(cell["ref"], cell["name"], DEVICE[cell["key"]], param, 0.0)
    b = past_by(a, where * tol, up)
    text, what, _ = damage.schematic_param(cell["ref"], cell["name"], DEVICE[cell["key"]], param, b)
    assert netgen_pd(a, float(f"{b:.10g}")) == pytest.approx(where * tol, rel=1e-4)
    ok, final, rpt = _lvs(cell, text, f"{param}_{'up' if up else 'down'}_{where}")
    delta = [l.strip() for l in rpt.splitlines() if l.startswith(f" {param} circuit1:")]
    print(f"{what} (pd {where:.2f} x {tol:g}): {final}; {delta or 'no property error'}")
    if where == INSIDE:
        assert ok, final
        assert not delta, delta
    else:
        assert not ok, f"{what} passed LVS"
        assert "Circuits match uniquely." in final, final
        assert len(delta) == 1 and "cutoff=0.01%" in delta[0], delta


def test_two_ports_swapped_in_the_subckt_line(cell):
    _drc_clean(cell)
    a, b = SWAP[cell["key"]]
    text, what = damage.subckt_ports_swapped(cell["ref"], cell["name"], a, b)
    ok, final, rpt = _lvs(cell, text, f"swap_{a}_{b}")
    flagged = [l.split("|")[1].split()[0] for l in rpt.splitlines() if "**Mismatch**" in l]
    print(f"{what}: {final}; pins flagged {flagged}")
    assert not ok
    assert "failed pin matching" in final, final
    assert sorted(flagged) == sorted([a, b]), flagged
