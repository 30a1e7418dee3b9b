"""A Liberty table wrong away from any sample of its points: the c-libtable cases
(tests/fixtures/c-libtable, each a diff against the committed tt file it was written against, kept
as base/): buf_2's A -> X cell_rise transposed (the slew and load axes exchanged) and its cell_fall
halved everywhere but at points (1, 1) and (3, 3). The re-simulation at every point of every table
(resim.check(every=True)) fails each case by cell, pin, table and point, and only there; the base
file passes; the re-simulation's values at the case's points agree with the case's own
independent deck. The sign-off (`make liberty`) re-simulates two points an arc and passes both
cases (test_the_sign_off_sample_misses_them): the README says so."""
import re
from pathlib import Path

import pytest
from conftest import ROOT

import damage
from zipret.cells.recipes import cell_name
from zipret.characterize import resim
from zipret.characterize.reader import parse, table

TT = "tt_025C_1v80"
CASES = ROOT / "tests" / "fixtures" / "c-libtable"
BASE = CASES / "base" / f"zipret7t__{TT}.lib"
OUT = ROOT / "build" / "libtable_tests"
CELL = "buf_2"
# each case: the table it damages (pin, related pin, table kind)
DAMAGED = {"transposed": ("X", "A", "cell_rise"), "offpoints": ("X", "A", "cell_fall")}


def _netlists() -> Path:
    from zipret.characterize.run import netlist
    d = OUT / "cells"
    if not (d / f"{cell_name(CELL)}.spice").exists():
        netlist(CELL, d)
    return d


_RUNS = {}


def _check(name: str) -> dict:
    """resim.check of buf_2 in the base file or a case (run once a module)."""
    if name not in _RUNS:
        path = BASE if name == "base" else damage.diff_applied(BASE, (CASES / f"{name}.diff").read_text(), OUT / name)
        _RUNS[name] = resim.check(path, TT, _netlists(), OUT / f"resim_{name}", cells={CELL}, every=True)
    return _RUNS[name]


def _table(path: Path, pin, related, kind):
    cg = next(g for g in parse(path.read_text()).find("cell") if g.name == cell_name(CELL))
    t = next(t for t in cg.one("pin", pin).find("timing") if t.attrs.get("related_pin") == related)
    return table(next(g for g in t.groups if g.kind == kind))


def test_the_base_file_passes_at_every_point():
    r = _check("base")
    points = {e.rsplit("/", 1)[1] for e, v in r["entries"].items() if v["type"] == "cell_rise"}
    assert points == {f"{i},{j}" for i in range(5) for j in range(5)}, points
    assert r["ok"], {k: v for k, v in r["entries"].items() if not v["ok"]}


@pytest.mark.parametrize("name", sorted(DAMAGED))
def test_case_fails_by_cell_pin_table_and_point(name):
    """The entries that fail are exactly the damaged table's points whose value moved by more than
    the tolerance (every other entry of buf_2 keeps passing), each naming cell, pin, table,
    related pin and point."""
    _check("base")
    r = _check(name)
    pin, related, kind = DAMAGED[name]
    base_vals = _table(BASE, pin, related, kind)[2]
    bad_vals = _table(OUT / name / BASE.name, pin, related, kind)[2]
    moved = {f"{CELL}/{pin}/{kind}/{related}//{i},{j}" for i in range(5) for j in range(5)
             if abs(bad_vals[i][j] - base_vals[i][j]) > 2 * resim.TOLERANCE * base_vals[i][j]}
    failing = {k for k, v in r["entries"].items() if not v["ok"]}
    assert not r["ok"] and moved and failing == moved, (sorted(failing ^ moved), r["entries"])


# the case's own independent deck (its README): (case, slew ns, load pF, ns)
KNOWN = [("transposed", 1.5, 0.001, 0.1955), ("transposed", 0.01, 0.362569, 1.2879),
         ("transposed", 0.05, 0.0071306, 0.0923), ("transposed", 0.6, 0.135777, 0.6301),
         ("offpoints", 1.5, 0.362569, 1.1213), ("offpoints", 0.01, 0.001, 0.0690),
         ("offpoints", 0.6, 0.135777, 0.5288)]


def test_the_known_values_of_the_case_readme_are_in_it():
    text = (CASES / "README.md").read_text()
    for _, slew, load, ns in KNOWN:
        assert re.search(rf"\| {slew:g} \| {load:g} \| {ns:.4f} \|", text), (slew, load, ns)


@pytest.mark.parametrize("name,slew,load,ns", KNOWN)
def test_the_resimulation_agrees_with_the_cases_own_deck(name, slew, load, ns):
    """The re-simulated value at the case's points within 1 % of the case's independent deck (a
    different bench, written apart): the re-simulation is the reference the verdict trusts."""
    pin, related, kind = DAMAGED[name]
    i1, i2, _ = _table(BASE, pin, related, kind)
    i, j = i1.index(slew), i2.index(load)
    got = _check("base")["entries"][f"{CELL}/{pin}/{kind}/{related}//{i},{j}"]["simulated"]
    assert got == pytest.approx(ns, rel=0.01), (name, slew, load, got)


@pytest.mark.parametrize("name", sorted(DAMAGED))
def test_the_sign_off_sample_misses_them(name):
    """What does not hold (README): `make liberty`'s re-simulation (two points an arc, the default)
    passes both cases; a change that makes it catch them makes this test fail and the README's
    statement stale."""
    path = damage.diff_applied(BASE, (CASES / f"{name}.diff").read_text(), OUT / name)
    pin, related, kind = DAMAGED[name]
    only = lambda e: e["type"] == kind and e["pin"] == pin
    r = resim.check(path, TT, _netlists(), OUT / f"sample_{name}", cells={CELL}, only=only)
    assert r["count"] == 2 and r["ok"], r["entries"]
