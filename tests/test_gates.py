"""Every numeric gate of the benches just inside and just outside its limit, on each side.

The simulation gates are driven end to end through the bench that signs off the real cells, on
damaged copies of extracted netlists in build/gates/ whose outputs are ideal sources set just past
each limit; the gates that only judge numbers (Q stillness, the sleep ground, the rerun tolerance,
the Liberty tables) are fed values just past theirs. Layout and view gates: test_gates_layout.py,
test_gates_views.py."""
import os
import re
import tomllib
from pathlib import Path

import pytest

from zipret.cells.generate import build, write_gds
from zipret.cells.recipes import cell_name
from zipret.cells.verilog import library_verilog
from zipret.characterize import resim
from zipret.characterize.reader import (LOAD_LAST_MIN_X1, SLEW_FIRST_MAX, SLEW_LAST_MIN, TABLE_MIN,
                                        table_faults)
import damage
from zipret.checks.extract import extract
from zipret.sim import bench, levels
from zipret.sim.corners import corner
from zipret import unmet
from zipret.sizing import loop

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "gates"
TT = "tt_025C_1v80"


def _extracted(key):
    """The cell extracted into a folder of this worker's own (xdist workers extract side by side)."""
    d = OUT / f"cells-{os.getpid()}"
    d.mkdir(parents=True, exist_ok=True)
    v = build(key)
    g = d / f"{v.name}.gds"
    write_gds(v, g)
    return extract(g, v.name, d / f"{v.name}.spice", "rc")


def _damaged(key, tag: str, edit, net: Path | None = None) -> Path:
    """A copy of the cell's extracted netlist (net, or extracted now), edited (damage.netlist_*), in
    its own folder."""
    out = OUT / tag / f"{cell_name(key)}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(edit((net or _extracted(key)).read_text()))
    return out


def _simulate(key, net, tag):
    vf = OUT / tag / "zipret7t.v"
    vf.write_text(library_verilog())
    return bench.simulate(key, net, vf, TT, OUT / tag / "sim")


# -- logic levels: an inverter whose low and high sit at a given fraction of the rail --------------

@pytest.mark.parametrize("lo,hi,ok", [(0.19, 0.81, True), (0.21, 0.81, False), (0.19, 0.79, False)])
def test_logic_level_gate_on_the_cell_bench(lo, hi, ok):
    """The bench reads 0 below 20 % and 1 above 80 % of VDD; 21 % or 79 % is neither."""
    assert levels.LOGIC == 0.20
    src = f"BY Y VGND V = v(VPWR,VGND) * (v(A,VGND) > v(VPWR,VGND) / 2 ? {lo} : {hi})"
    net = _damaged("inv_1", f"level_{lo}_{hi}", lambda x: damage.netlist_body_replaced(x, cell_name("inv_1"), [src]))
    bad, rep = _simulate("inv_1", net, f"level_{lo}_{hi}")
    assert rep, "nothing measured"
    if ok:
        assert not bad, bad
    else:
        wrong = f"{lo:.3f}" if lo > levels.LOGIC else f"{hi:.3f}"
        vdd = corner(TT)[1]
        assert bad and all(f"Y={float(wrong) * vdd:.3f} V" in b for b in bad), bad


@pytest.mark.parametrize("c,ok", [(TT, True), ("ss_100C_1v60", False)])
def test_an_inverter_weak_at_ss_alone_fails_the_bench_at_ss_only(c, ok):
    """Y high at VDD while VDD is above 1.7 V (tt), at 70 % of VDD below it (ss, 1.6 V): the sign-off
    bench passes tt and fails ss alone (signoff.sim_faults names the item: test_verdicts.py)."""
    src = "BY Y VGND V = (v(A,VGND) > v(VPWR,VGND) / 2 ? 0 : 1) * v(VPWR,VGND) * (v(VPWR,VGND) > 1.7 ? 1 : 0.7)"
    tag = f"weak_at_ss_{c}"
    net = _damaged("inv_1", tag, lambda x: damage.netlist_body_replaced(x, cell_name("inv_1"), [src]))
    vf = OUT / tag / "zipret7t.v"
    vf.write_text(library_verilog())
    bad, rep = bench.simulate("inv_1", net, vf, c, OUT / tag / f"sim_{c}")
    assert rep, "nothing measured"
    assert (not bad) if ok else (bad and all("Y=1.120 V" in b for b in bad)), bad


@pytest.mark.parametrize("v", [0.19, 0.21, 0.79, 0.81])
def test_logic_level_function(v):
    want = {0.19: "0", 0.21: "x", 0.79: "x", 0.81: "1"}[v]
    assert levels.level(v * 1.8, 1.8) == want


@pytest.mark.parametrize("key,pin,frac,ok", [("tielo_1", "LO", 0.04, True), ("tielo_1", "LO", 0.06, False),
                                             ("tiehi_1", "HI", 0.96, True), ("tiehi_1", "HI", 0.94, False)])
def test_tie_cell_within_5_percent_of_its_rail(key, pin, frac, ok):
    assert levels.TIE == 0.05
    tag = f"tie_{key}_{frac}"
    src = f"B{pin} {pin} VGND V = {frac} * v(VPWR,VGND)"
    net = _damaged(key, tag, lambda x: damage.netlist_body_replaced(x, cell_name(key), [src]))
    bad, _ = _simulate(key, net, tag)
    assert (not bad) if ok else (bad and all("model says" in b for b in bad)), bad


# -- tap and fill cells: supply current ---------------------------------------------------------------

@pytest.mark.parametrize("key,pa,ok", [("tap_1", 9, True), ("tap_1", 11, False), ("fill_1", 9, True), ("fill_1", 11, False)])
def test_tap_and_fill_supply_current_limit(key, pa, ok):
    """A device-less cell may draw at most 10 pA from any supply: a resistor from its power to its
    ground port set to 9 or 11 pA at the corner's VDD (the cell's own ties kept)."""
    assert bench.LEAK_LIMIT == 10e-12
    vdd = corner(TT)[1]
    tag = f"leak_{key}_{pa}"
    net = _extracted(key)
    ports = bench.subckt_ports(net, cell_name(key))     # the ties merge ports: the kept ones
    hi = next(p for p in ("VPWR", "VPB") if p in ports)
    lo = next(p for p in ("VGND", "VNB", "KAGND") if p in ports)
    res = f"Rleak {hi} {lo} {vdd / (pa * 1e-12):.6e}"
    out = _damaged(key, tag, lambda x: damage.netlist_element_added(x, cell_name(key), res), net)
    bad, rep = bench.simulate(key, out, OUT / tag / "unused.v", TT, OUT / tag / "sim")
    print(rep)
    if ok:
        assert not bad, bad
    else:
        assert any(b.startswith((f"{hi}:", f"{lo}:")) for b in bad), bad


@pytest.mark.parametrize("supply", ["VPB", "VGND", "VNB"])
@pytest.mark.parametrize("pa,ok", [(9, True), (11, False)])
def test_one_supply_of_a_tap_cell_alone(supply, pa, ok):
    """A current source from one supply port of the extracted tap_1 (its ports: VPB, VGND, VNB; the
    ties merge the rest) to the bench's ground node, no other port: that supply alone draws 9 or
    11 pA; the others stay clean, and only it is named."""
    tag = f"tap_one_{supply}_{pa}"
    res = f"Ileak {supply} 0 DC {pa}e-12"
    net = _damaged("tap_1", tag, lambda x: damage.netlist_element_added(x, cell_name("tap_1"), res))
    bad, rep = bench.leakage("tap_1", net, TT, OUT / tag / "sim")
    assert (not bad) if ok else (len(bad) == 1 and bad[0].startswith(f"{supply}:")), (bad, rep)


@pytest.mark.parametrize("drop", ["VGND", "KAGND"])
def test_a_supply_not_measured_fails_the_tap_bench(drop):
    ports = ["KAGND", "VNB", "VPB", "VPWR", "VGND"]
    cur = {p: 1e-13 for p in ports}
    assert bench.supply_faults(cur, ports) == []
    del cur[drop]
    bad = bench.supply_faults(cur, ports)
    assert len(bad) == 1 and "measured" in bad[0], bad


# -- proof gates: Q still in shift, the reference toggles, the sleep ground, a held state --------------

@pytest.mark.parametrize("frac,ok", [(0.09, True), (0.11, False)])
def test_q_stillness_gate(frac, ok):
    assert levels.still(frac * 1.8, 1.8) is ok


@pytest.mark.parametrize("frac,ok", [(0.79, False), (0.81, True)])
def test_reference_toggle_gate(frac, ok):
    assert levels.toggles(frac * 1.6, 1.6) is ok


@pytest.mark.parametrize("frac,ok", [(0.89, False), (0.91, True)])
def test_virtual_ground_in_sleep_gate(frac, ok):
    assert levels.footer_off(frac * 1.8, 1.8) is ok


@pytest.mark.parametrize("value,frac,ok", [(0, 0.09, True), (0, 0.11, False), (1, 0.91, True), (1, 0.89, False)])
def test_held_state_gate(value, frac, ok):
    """Leakage ops and captures: the node must sit within 10 % of the state's rail."""
    assert levels.holds(frac * 1.8, value, 1.8) is ok


# -- the re-simulation: error relative to the simulation, both sides -----------------------------------

RESIM_ID = "inv_1/Y/cell_rise/A//1,1"      # inv_1's first cell_rise table at point (1, 1)


@pytest.fixture(scope="module")
def resim_inv():
    from zipret.characterize.run import lib_name, netlist
    cells = OUT / "resim_cells"
    netlist("inv_1", cells)
    good = ROOT / "lib" / lib_name(TT)
    e = resim.check(good, TT, cells, OUT / "resim_good", cells={"inv_1"})["entries"][RESIM_ID]
    assert e["ok"], e
    return good, cells, e["simulated"]


@pytest.mark.xdist_group("resim")      # one worker: the fixture extracts inv_1 into one folder
@pytest.mark.parametrize("err,ok", [(0.04, True), (-0.04, True), (0.06, False), (-0.06, False)])
def test_resimulated_entry_error_gate(resim_inv, err, ok):
    """The table point set 4 % or 6 % above or below the simulated delay (the tolerance is 5 %):
    the error is taken relative to the simulation, so 6 % high reads 6 % (not 5.7 %)."""
    good, cells, sim = resim_inv
    lib = damage.liberty_point_set(good, cell_name("inv_1"), (1, 1), sim * (1 + err), OUT / f"resim_{err}")
    e = resim.check(lib, TT, cells, OUT / f"resim_run_{err}", cells={"inv_1"})["entries"][RESIM_ID]
    assert e["liberty"] == pytest.approx(sim * (1 + err), rel=1e-5)
    assert e["error"] == pytest.approx(abs(err), rel=1e-3)
    assert e["ok"] is ok


@pytest.mark.xdist_group("resim")
def test_one_bad_entry_alone_fails_the_resimulation_verdict(resim_inv):
    """Two cells re-simulated from one Liberty: one inv_1 point 6 % high, buf_2's untouched. That
    entry alone fails, and the corner's verdict fails with it; a verdict of passing entries passes."""
    from zipret.characterize.check import resim_verdict
    from zipret.characterize.run import netlist
    good, cells, sim = resim_inv
    netlist("buf_2", cells)
    lib = damage.liberty_point_set(good, cell_name("inv_1"), (1, 1), sim * 1.06, OUT / "resim_two")
    r = resim.check(lib, TT, cells, OUT / "resim_two_run", cells={"inv_1", "buf_2"})
    assert [k for k, v in r["entries"].items() if not v["ok"]] == [RESIM_ID], r["entries"]
    assert resim_verdict(r)["ok"] is False
    passing = {k: v for k, v in r["entries"].items() if v["ok"]}
    assert resim_verdict(dict(r, ok=True, entries=passing, count=len(passing)))["ok"] is True
    assert resim_verdict(dict(r, ok=False, entries={}, count=0))["ok"] is False    # nothing proven


def test_resim_error_is_relative_to_the_simulation():
    assert resim.error(1.11, 1.0) == pytest.approx(0.11)
    assert resim.error(0.89, 1.0) == pytest.approx(0.11)
    assert resim.error(1.0, float("nan")) == float("inf")


# -- the sizing rerun: every metric within 1 % of the committed row ------------------------------------

@pytest.mark.parametrize("frac,ok", [(0.009, True), (-0.009, True), (0.011, False), (-0.011, False)])
def test_sizing_rerun_tolerance(frac, ok):
    assert loop.RERUN_TOL == 0.01
    rows = loop.read_csv()
    got = [dict(r) for r in rows[:1]]
    k = "dq_ps"
    got[0][k] = repr(float(got[0][k]) * (1 + frac))
    bad = loop.check("bpsdrff_1", got, rows)
    assert (not bad) if ok else (len(bad) == 1 and k in bad[0]), bad


# -- Liberty tables: span, size, monotonic in load, positive transitions -------------------------------

def _table(slew0=0.01, slew1=1.5, load1=0.1812843, n=5, vals=None):
    i1 = [slew0] + [0.05, 0.2, 0.6][: n - 2] + [slew1]
    i2 = [0.0005] + [0.0036, 0.025, 0.068][: n - 2] + [load1]
    return i1, i2, vals or [[0.01 * (r + 1) + 0.02 * c for c in range(n)] for r in range(n)]


@pytest.mark.parametrize("change,fault", [
    ({}, None),
    ({"slew0": SLEW_FIRST_MAX + 0.005}, "do not span"),
    ({"slew1": SLEW_LAST_MIN - 0.005}, "do not span"),
    ({"load1": LOAD_LAST_MIN_X1 - 0.0005}, "largest load"),
    ({"n": TABLE_MIN - 1}, "fewer than"),
])
def test_liberty_table_span(change, fault):
    bad = table_faults("cell_rise", *_table(**change))
    assert (not bad) if fault is None else any(fault in b for b in bad), bad


def test_liberty_table_must_rise_with_load_and_transitions_be_positive():
    i1, i2, vals = _table()
    flat = [list(r) for r in vals]
    flat[2][3] = flat[2][2]                     # equal: not rising
    assert any("does not rise" in b for b in table_faults("cell_rise", i1, i2, flat))
    assert table_faults("cell_rise", i1, i2, vals) == []
    neg = [[v - vals[0][0] for v in r] for r in vals]     # a zero transition at the corner
    assert any("<= 0" in b for b in table_faults("rise_transition", i1, i2, neg))
    assert table_faults("cell_rise", i1, i2, neg) == []   # a delay may be zero or negative
    # drive 4: the largest load must reach 4 x 0.18 pF
    assert any("largest load" in b for b in table_faults("cell_rise", i1, i2, vals, drive=4))


# -- the unmet list and the release it holds back ---------------------------------------------------

@pytest.mark.parametrize("sense,limit,value,ok", [("max", 48.0, 48.0, True), ("max", 48.0, 48.05, False),
                                                  ("min", 68.5, 68.5, True), ("min", 68.5, 68.45, False)])
def test_a_figure_is_met_only_within_its_limit(monkeypatch, sense, limit, value, ok):
    monkeypatch.setitem(unmet.MEASURES, "fake", lambda arg: value)
    fig = dict(id="f", what="a figure", limit=limit, sense=sense, unit="um2", source="fake:x")
    bad, met = unmet.rows({"figure": [fig]})
    assert (len(met), len(bad)) == ((1, 0) if ok else (0, 1)), (bad, met)


def test_a_figure_not_measured_in_this_run_is_unmet(monkeypatch):
    monkeypatch.setitem(unmet.MEASURES, "fake", lambda arg: None)
    figs = [dict(id="f", what="a", limit=1, sense="max", unit="x", source="fake:x"),
            dict(id="g", what="b", limit=1, sense="max", unit="x", source="block")]
    bad, met = unmet.rows({"figure": figs, "stage": [dict(id="block", what="the block routes")]})
    assert not met and [r["id"] for r in bad] == ["f", "g", "block"]
    assert "not measured in this run" in bad[0]["why"] and "block is not in make test" in bad[1]["why"]


@pytest.mark.parametrize("n,code", [(0, 0), (1, 1)])
def test_no_release_while_a_row_stands(monkeypatch, tmp_path, n, code):
    monkeypatch.setattr(unmet, "REPORT", tmp_path / "unmet.md")
    monkeypatch.setattr(unmet, "rows", lambda: ([dict(id="x", what="w", target="t", got="-", why="y")] * n, []))
    assert unmet.main(["--release"]) == code
    assert unmet.main([]) == 0


def test_every_make_target_is_in_make_test_or_a_row_of_the_unmet_list():
    """Nothing is left out quietly: a Make target is run by a test, is a generator whose output a
    test re-makes and compares, a benchmark that prints figures, plumbing, or a stage row."""
    phony = set(re.search(r"^\.PHONY: (.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split())
    # conftest.make("x", ...), or a test that runs make itself (["make", "-s", "x"]: test_block
    # reads the block's own JSON and exit code)
    calls = r'\bmake\("([\w-]+)"[,)]|\["make", "-s", "([\w-]+)"\]'
    tested = {a or b for f in (ROOT / "tests").glob("*.py") for a, b in re.findall(calls, f.read_text())}
    regenerated = {"all": "views", "lib": "views", "characterize": "liberty", "size": "size-check"}
    benchmarks, plumbing = {"bench-size", "bench-ci"}, {"test", "clean", "release"}
    rows = {m for s in tomllib.loads((ROOT / "targets.toml").read_text())["stage"] for m in s.get("make", [])}
    assert set(regenerated.values()) <= tested
    left = phony - tested - set(regenerated) - benchmarks - plumbing - rows
    assert not left, f"Make targets neither in make test nor rows of targets.toml: {sorted(left)}"
    assert not (rows & tested), f"in make test and still a row: {sorted(rows & tested)}"
