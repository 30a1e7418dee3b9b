"""The independent re-simulation of every Liberty entry type (zipret/characterize/resim.py): its
independence from the characterizer, its worst-case rule in both orders, and damaged copies of a
committed file that it must reject, one damaged item failing while the file's other entries keep
their verdicts."""
import ast
import re
from pathlib import Path

import pytest
from conftest import ROOT

import damage
from zipret.cells.recipes import cell_name
from zipret.characterize import resim, resim_bench, resim_decks
from zipret.characterize.reader import parse
from zipret.characterize.resim_logic import Flop, evaluate, worst

OUT = ROOT / "build" / "resim_tests"
TT = "tt_025C_1v80"
LIB = ROOT / "lib" / f"zipret7t__{TT}.lib"
BANNED = {"measure", "arcs", "liberty", "flop", "seq", "leak"}


def test_the_bench_imports_nothing_of_the_characterizer():
    """resim*.py may read the file (reader), the corners, the batch runner, subckt_ports and the
    recipes; never the characterizer's measurements, arcs or writer, nor the flop/seq/leak benches."""
    files = sorted((ROOT / "zipret" / "characterize").glob("resim*.py"))
    assert len(files) == 7, files
    for f in files:
        for node in ast.walk(ast.parse(f.read_text())):
            if isinstance(node, ast.ImportFrom):
                mods = [node.module or ""] + [a.name for a in node.names]
                bad = [m for m in mods if m.split(".")[-1] in BANNED]
                assert not bad, f"{f.name} imports {bad}"
            if isinstance(node, ast.Import):
                assert not [a.name for a in node.names if a.name.split(".")[-1] in BANNED], f.name


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0], [3.0, -1.0, 2.0], [-1.0, 2.0, 3.0]])
def test_worst_is_the_largest_in_any_order(values):
    assert worst(values) == max(values)
    assert worst(reversed(values)) == max(values)


def test_liberty_logic():
    assert evaluate("((SE & CLK) | (!SE & SAVE))", dict(SE=1, CLK=0, SAVE=1)) == 0
    assert evaluate("!(SAVE | SE)", dict(SAVE=0, SE=0)) == 1
    assert evaluate("A B'", dict(A=1, B=0)) == 1
    lib = parse(LIB.read_text())
    fl = Flop(next(c for c in lib.find("cell") if c.name == cell_name("bpsdrff_1")))
    assert fl.clock == "CLK" and fl.idle == {"SAVE": 0, "RESTORE": 0} and fl.data == ["D", "SE", "SI"]
    # SE falling before the edge: Q takes D (both D values, SI either way); SE rising moves SQ only
    assert sorted((y, s["D"], y1) for y, s, y1 in fl.constraint_cases("SE", 0)) == \
        [("Q", 0, 0), ("Q", 0, 0), ("Q", 1, 1), ("Q", 1, 1)]
    assert {y for y, _, _ in fl.constraint_cases("SE", 1)} == {"SQ"}


# -- the worst case of each bench's reader, its cases in both orders ------------------------------

def _fake_netlist(tmp: Path) -> Path:
    net = tmp / "x.spice"
    net.write_text(".subckt zipret7t__c12gen_1 CLK SE SAVE C1 C1N C2 C2N KAGND VGND VNB VPB VPWR\n.ends\n")
    return net


def _c12gen():
    lib = parse(LIB.read_text())
    cg = next(c for c in lib.find("cell") if c.name == cell_name("c12gen_1"))
    return lib, cg, {p.name: p for p in cg.find("pin")}


@pytest.mark.parametrize("order", [0, 1])
def test_comb_arc_takes_the_worst_side_state(tmp_path, order):
    """C2 related CLK has two side states (SAVE = 0 and 1): the reader must give the larger delay,
    transition and energy whichever instance holds it."""
    lib, cg, pins = _c12gen()
    th = resim.thresholds(lib)
    deck = resim_decks.Deck(TT, "fake")
    read = resim_bench.comb(deck, "c12gen_1", _fake_netlist(tmp_path), pins, {("C2", "CLK", None): {(1e-10, 1e-14)}},
                            th, 1e-15)
    ks = [l.split()[0][1:] for l in deck.body if l.startswith("X")]
    assert len(ks) == 2
    vdd = deck.vdd
    got = {}
    for n, k in enumerate(ks):
        big = (n == order)
        for tag, want in (("a", vdd), ("b", 0.0)):
            got.update({f"d{k}{tag}": 2e-10 if big else 1e-10, f"t{k}{tag}": 4e-11 if big else 3e-11,
                        f"q{k}{tag}0": 0.0, f"q{k}{tag}1": (3e-14 if big else 1e-14) / resim_decks.QCAP,
                        f"s{k}{tag}": want})
    r = read(got)[("C2", "CLK", None, 1e-10, 1e-14)]
    assert r["rise"][0] == 2e-10 and r["rise"][1] == 4e-11
    assert r["rise"][2] == pytest.approx(3e-14 * vdd - 0.5 * 1e-14 * vdd ** 2)


@pytest.mark.parametrize("big", ["first", "last"])
def test_capacitance_takes_the_worst_state(tmp_path, big):
    """Each pin's charge is large in one state of the other inputs (the first or the last): the
    reader must give that state's capacitance."""
    lib, cg, pins = _c12gen()
    deck = resim_decks.Deck(TT, "fake")
    read = resim_bench.capacitance(deck, "c12gen_1", _fake_netlist(tmp_path), pins, resim.thresholds(lib), 1e-15)
    names = [re.match(r"c(\d+)[rf](\d+)$", line.split()[2]) for line in deck.meas]
    last = max(int(m.group(2)) for m in names)
    target = 0 if big == "first" else last
    got = {m.group(0): (9e-15 if int(m.group(2)) == target else 2e-15) for m in names}
    for p, (c, per) in read(got).items():
        assert len(per) == 4, (p, per)
        assert c == pytest.approx(9e-15 / deck.vdd), (p, per)


# -- damaged copies of the committed file: one item fails, the rest keep their verdicts -----------

def _cells():
    from zipret.characterize.run import netlist
    d = OUT / "cells"
    for k in ("inv_1", "sdrff_1", "c12gen_1"):
        if not (d / f"{cell_name(k)}.spice").exists():
            netlist(k, d)
    return d


def _path(cell, pin, table, **attrs):
    p = [("cell", cell_name(cell), None), ("pin", pin, None)]
    return p + [("timing", None, dict(attrs, _has=table)), (table, None, None)]


def _verdicts(lib, tag, **kw):
    r = resim.check(lib, TT, _cells(), OUT / tag, **kw)
    return {k: v["ok"] for k, v in r["entries"].items()}, r


def _newly_failing(good: dict, bad: dict) -> set:
    assert set(good) == set(bad)
    return {k for k in good if good[k] and not bad[k]} | {k for k in good if bad[k] and not good[k]}


@pytest.fixture(scope="module")
def inv_good():
    return _verdicts(LIB, "inv_good", cells={"inv_1"})[0]


def test_factor_two_on_one_table_fails_it_alone(inv_good):
    bad = damage.liberty_table_scaled(LIB, _path("inv_1", "Y", "cell_fall", related_pin="A"), 2.0, OUT / "lib_x2")
    got, _ = _verdicts(bad, "inv_x2", cells={"inv_1"})
    assert all(inv_good.values()), inv_good
    assert _newly_failing(inv_good, got) == {"inv_1/Y/cell_fall/A//1,1", "inv_1/Y/cell_fall/A//3,3"}


def test_cell_rise_and_cell_fall_swapped_fail_alone(inv_good):
    bad = damage.liberty_tables_swapped(LIB, _path("inv_1", "Y", "cell_rise", related_pin="A"),
                                        _path("inv_1", "Y", "cell_fall", related_pin="A"), OUT / "lib_swap")
    got, _ = _verdicts(bad, "inv_swap", cells={"inv_1"})
    assert _newly_failing(inv_good, got) == {f"inv_1/Y/{t}/A//{p}" for t in ("cell_rise", "cell_fall")
                                             for p in ("1,1", "3,3")}


D_CONSTRAINTS = dict(cells={"sdrff_1"}, only=lambda e: e["pin"] == "D" and e["type"].endswith("_constraint"))
HOLD = "hold_rising"


@pytest.fixture(scope="module")
def d_holds_swapped():
    """The committed file with sdrff_1 D's hold edges exchanged (named by the value held instead of
    the pin's transition)."""
    return damage.liberty_tables_swapped(LIB, _path("sdrff_1", "D", "rise_constraint", timing_type=HOLD),
                                         _path("sdrff_1", "D", "fall_constraint", timing_type=HOLD), OUT / "lib_holds")


@pytest.mark.xdist_group("resim-sdrff")
def test_committed_hold_edges_pass_and_swapped_ones_fail(d_holds_swapped):
    committed, r = _verdicts(LIB, "d_committed", **D_CONSTRAINTS)
    swapped, r2 = _verdicts(d_holds_swapped, "d_swapped", **D_CONSTRAINTS)
    holds = {k for k in committed if f"/{HOLD} " in k}
    print({k: (v["liberty"], v["simulated"]) for k, v in r["entries"].items()})
    assert len(holds) == 2 and all(committed.values()), r["entries"]
    assert _newly_failing(committed, swapped) == holds, r2["entries"]


@pytest.mark.xdist_group("resim-sdrff")
def test_setup_written_for_hold_fails_alone():
    base, _ = _verdicts(LIB, "d_committed", **D_CONSTRAINTS)
    bad = damage.liberty_table_copied(LIB, _path("sdrff_1", "D", "rise_constraint", timing_type="setup_rising"),
                                      _path("sdrff_1", "D", "rise_constraint", timing_type=HOLD), OUT / "lib_setup4hold")
    got, r = _verdicts(bad, "d_setup4hold", **D_CONSTRAINTS)
    assert _newly_failing(base, got) == {f"sdrff_1/D/{HOLD} rise_constraint/CLK//0,0"}, r["entries"]


def test_capacitance_of_its_best_state_fails_alone():
    """min for max: a pin's capacitance replaced by its smallest state's value (the bench's own
    per-state figures) must fail; the cell's other entries keep their verdicts."""
    only = lambda e: e["type"] == "capacitance"
    good, r = _verdicts(LIB, "cap_good", cells={"c12gen_1"}, only=only)
    pick = next(k for k, v in r["entries"].items()
                if v["ok"] and min(v["cases"].values()) < (1 - 2 * resim.TOLERANCE) * v["simulated"])
    pin = pick.split("/")[1]
    bad = damage.liberty_attr_set(LIB, [("cell", cell_name("c12gen_1"), None), ("pin", pin, None)], "capacitance",
                                  min(r["entries"][pick]["cases"].values()), OUT / "lib_capmin")
    got, _ = _verdicts(bad, "cap_bad", cells={"c12gen_1"}, only=only)
    assert _newly_failing(good, got) == {pick}


@pytest.mark.parametrize("big", [0, 1])
def test_flop_leakage_takes_the_worse_retained_copy(tmp_path, big):
    """Each flop leakage state is simulated with the retained copy at 0 and at 1: the reader must
    give the larger leakage whichever instance draws it."""
    lib = parse(LIB.read_text())
    cg = next(c for c in lib.find("cell") if c.name == cell_name("sdrff_1"))
    net = tmp_path / "x.spice"
    net.write_text(".subckt zipret7t__sdrff_1 CLK D RESTORE SAVE SE SI Q KAGND VGND VNB VPB VPWR\n.ends\n")
    tr, op = resim_decks.Deck(TT, "fake"), resim_decks.Deck(TT, "fake")
    read = resim_bench.leakage(tr, op, "sdrff_1", net, cg, {p.name: p for p in cg.find("pin")}, 1e-15)
    vdd = op.vdd
    states = resim_bench.leakage_states(cg, {p.name: p for p in cg.find("pin")})
    ks = sorted({int(re.match(r"l(\d+)", n).group(1)) for n, _ in op.prints})
    assert len(ks) == 2 * len(states)        # two instances a state: the retained copy at 0 and 1
    got = {}
    for i, k in enumerate(ks):
        got[f"l{k}i"] = -2e-11 if i % 2 == big else -1e-11
        got[f"l{k}q"] = states[i // 2][2]["Q"] * vdd
    out = dict(read(got))
    assert out == {w: pytest.approx(2e-11 * vdd) for w, _, _ in states}, out


# -- the new entry types: CLK min_pulse_width, SAVE hold, RESTORE setup, bpsdrff_1's Q from SE ----

def _new_type(e) -> bool:
    """The entry types of resim_searches.py and the flop arc from a data pin."""
    return (e["type"].startswith("min_pulse_width") or e.get("timing_type") in ("setup_falling",)
            or (e["pin"] == "SAVE" and e.get("timing_type") == "hold_rising")
            or (e.get("timing_type") == "combinational" and e["cell"].endswith("drff_1")))


FLOPS = {"sdrff_1", "bpsdrff_1"}


def _flop_cells():
    from zipret.characterize.run import netlist
    d = _cells()
    if not (d / f"{cell_name('bpsdrff_1')}.spice").exists():
        netlist("bpsdrff_1", d)
    return d


def _check(lib, corner, tag, **kw):
    return resim.check(lib, corner, _flop_cells(), OUT / tag, **kw)


@pytest.fixture(scope="module")
def new_good():
    """Every new entry of both flops at tt, once (the damaged copies are judged against it)."""
    r = _check(LIB, TT, "new_good", cells=FLOPS, only=_new_type)
    return {k: v["ok"] for k, v in r["entries"].items()}, r


NEW_TYPES = ["min_pulse_width rise_constraint", "min_pulse_width fall_constraint", "hold_rising fall_constraint",
             "setup_falling rise_constraint", "cell_rise", "cell_fall", "rise_transition", "fall_transition"]


@pytest.mark.xdist_group("resim-new")
@pytest.mark.parametrize("typ", NEW_TYPES)
def test_new_type_resimulates_within_tolerance_at_tt(new_good, typ):
    """Each new type on the real file at tt: simulated (a number) and within the tolerance."""
    _, r = new_good
    mine = {k: v for k, v in r["entries"].items() if v["type"] == typ}
    assert mine, typ
    print({k: (v["liberty"], v["simulated"], round(v["error"], 4)) for k, v in mine.items()})
    assert all(v["simulated"] == v["simulated"] for v in mine.values()), mine
    assert all(v["ok"] for v in mine.values()), mine


FF = "ff_n40C_1v95"


def test_new_types_at_ff_and_the_pulse_width_floor():
    """One more corner, ff (the cheapest): sdrff_1's high pulse there is the floor (0.1 ns / 0.6),
    which must be simulated as passing (the cell captures with a one-ramp pulse)."""
    lib = ROOT / "lib" / f"zipret7t__{FF}.lib"
    r = _check(lib, FF, "new_ff", cells={"sdrff_1"}, only=lambda e: _new_type(e) and "constraint" in e["type"])
    print({k: (v["liberty"], v["simulated"], round(v["error"], 4)) for k, v in r["entries"].items()})
    mpw = r["entries"]["sdrff_1/CLK/min_pulse_width rise_constraint/CLK//0"]
    assert mpw["liberty"] == pytest.approx(0.1 / 0.6, rel=1e-5)
    assert mpw["simulated"] == pytest.approx(0.1 / 0.6, rel=1e-3), mpw
    assert all(v["ok"] for v in r["entries"].values()), r["entries"]


def _mpw(cell, edge):
    return _path(cell, "CLK", f"{edge}_constraint", timing_type="min_pulse_width")


def _damaged_fails_alone(good, bad_lib, tag, damaged, cells, only):
    """The damaged entries fail; every other entry of the run keeps the verdict it had."""
    r = _check(bad_lib, TT, tag, cells=cells, only=only)
    got = {k: v["ok"] for k, v in r["entries"].items()}
    assert damaged <= set(got), (damaged, set(got))
    assert not any(got[k] for k in damaged), {k: r["entries"][k] for k in damaged}
    assert {k: got[k] for k in got if k not in damaged} == {k: good[k] for k in got if k not in damaged}, r["entries"]


SD_SEARCHES = lambda e: _new_type(e) and e["cell"] == "sdrff_1" and "constraint" in e["type"]
SD_RETENTION = lambda e: SD_SEARCHES(e) and e["pin"] in ("SAVE", "RESTORE")


@pytest.mark.xdist_group("resim-new")
def test_pulse_widths_swapped_fail_alone(new_good):
    """sdrff_1's high and low pulse widths exchanged (they differ by more than the tolerance at tt;
    where they did not, a factor 2 on the high one)."""
    good, r = new_good
    ids = {e: f"sdrff_1/CLK/min_pulse_width {e}_constraint/CLK//0" for e in ("rise", "fall")}
    hi, lo = (r["entries"][ids[e]]["liberty"] for e in ("rise", "fall"))
    if abs(hi - lo) > resim.TOLERANCE * max(hi, lo):
        bad = damage.liberty_tables_swapped(LIB, _mpw("sdrff_1", "rise"), _mpw("sdrff_1", "fall"), OUT / "lib_mpw_swap")
        damaged = set(ids.values())
    else:
        bad = damage.liberty_table_scaled(LIB, _mpw("sdrff_1", "rise"), 2.0, OUT / "lib_mpw_swap")
        damaged = {ids["rise"]}
    _damaged_fails_alone(good, bad, "mpw_swap", damaged, {"sdrff_1"}, SD_SEARCHES)


@pytest.mark.xdist_group("resim-new")
def test_save_hold_doubled_fails_alone(new_good):
    bad = damage.liberty_table_scaled(LIB, _path("sdrff_1", "SAVE", "fall_constraint", timing_type="hold_rising"), 2.0,
                                      OUT / "lib_save_x2")
    _damaged_fails_alone(new_good[0], bad, "save_x2", {"sdrff_1/SAVE/hold_rising fall_constraint/CLK//0,0"},
                         {"sdrff_1"}, SD_RETENTION)


@pytest.mark.xdist_group("resim-new")
def test_restore_setup_halved_fails_alone(new_good):
    bad = damage.liberty_table_scaled(LIB, _path("sdrff_1", "RESTORE", "rise_constraint", timing_type="setup_falling"),
                                      0.5, OUT / "lib_restore_half")
    _damaged_fails_alone(new_good[0], bad, "restore_half", {"sdrff_1/RESTORE/setup_falling rise_constraint/CLK//0,0"},
                         {"sdrff_1"}, SD_RETENTION)


SE_ARC = lambda e: e["cell"] == "bpsdrff_1" and e.get("related") == "SE"
WHEN_SE = "CLK & !SAVE & !RESTORE"


@pytest.mark.xdist_group("resim-new")
def test_se_arc_rise_and_fall_swapped_fail_alone(new_good):
    """bpsdrff_1's Q-from-SE cell_rise and cell_fall exchanged: all four points fail (the rest of
    the arc keeps its verdicts)."""
    bad = damage.liberty_tables_swapped(LIB, _path("bpsdrff_1", "Q", "cell_rise", related_pin="SE"),
                                        _path("bpsdrff_1", "Q", "cell_fall", related_pin="SE"), OUT / "lib_se_swap")
    damaged = {k for k in new_good[0] if k.startswith(("bpsdrff_1/Q/cell_rise/SE/", "bpsdrff_1/Q/cell_fall/SE/"))}
    assert len(damaged) == 4, damaged
    _damaged_fails_alone(new_good[0], bad, "se_swap", damaged, {"bpsdrff_1"}, SE_ARC)


@pytest.mark.parametrize("big", [0, 1, 2, 3])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_flop_pin_arc_takes_the_worst_side_state(tmp_path, big, edge):
    """bpsdrff_1's Q from SE is measured in every side state of D and SI: the reader must give the
    larger delay and transition whichever state holds them."""
    lib = parse(LIB.read_text())
    cg = next(c for c in lib.find("cell") if c.name == cell_name("bpsdrff_1"))
    net = tmp_path / "x.spice"
    net.write_text(".subckt zipret7t__bpsdrff_1 CLK D RESTORE SAVE SE SI Q SQ KAGND VGND VNB VPB VPWR\n.ends\n")
    deck = resim_decks.Deck(TT, "fake")
    arc = ("Q", "SE", WHEN_SE, 5e-11, 3.5653e-15)
    read = resim_bench.flop_pin_arcs(deck, "bpsdrff_1", net, cg, {arc}, resim.thresholds(lib), 1e-15)
    ms = sorted({int(re.match(r"d\d+s(\d+)$", line.split()[2]).group(1)) for line in deck.meas if line.split()[2].startswith("d")})
    assert len(ms) == 8                     # 4 side states a new value
    vdd = deck.vdd
    k = re.match(r"d(\d+)s", next(l.split()[2] for l in deck.meas)).group(1)
    mine = [m for m in ms if (m < 4) == (edge == "rise")]
    got = {}
    for m in ms:
        hit = m == mine[big]
        got.update({f"d{k}s{m}": 2e-10 if hit else 1e-10, f"t{k}s{m}": 4e-11 if hit else 3e-11,
                    f"q{k}s{m}0": 0.0, f"q{k}s{m}1": 1e-14 / resim_decks.QCAP, f"s{k}s{m}": vdd if m < 4 else 0.0})
    r = read(got)[arc]
    assert r[edge][0] == 2e-10 and r[edge][1] == 4e-11
    other = "fall" if edge == "rise" else "rise"
    assert r[other][0] == 1e-10


@pytest.mark.parametrize("values", [[1e-10, 3e-10, 2e-10], [3e-10, 1e-10, 2e-10], [2e-10, 1e-10, 3e-10]])
def test_searched_cases_take_the_worst_in_any_order(values):
    """The pulse widths' (and every search's) cases go through resim._worst_or_nan: the largest in
    any order; one case that never captured makes the entry NaN (it fails)."""
    assert resim._worst_or_nan(values) == max(values)
    assert resim._worst_or_nan(reversed(values)) == max(values)
    assert resim._worst_or_nan(values + [float("nan")]) != resim._worst_or_nan(values + [float("nan")])
    assert resim._worst_or_nan([float("nan")] + values) != resim._worst_or_nan([float("nan")] + values)


def test_pulse_width_cases_cover_every_output_and_value():
    """bpsdrff_1's min_pulse_width: Q and SQ (SQ with SE = 1), both new values, every vector."""
    lib = parse(LIB.read_text())
    fl = Flop(next(c for c in lib.find("cell") if c.name == cell_name("bpsdrff_1")))
    e = dict(timing_type="min_pulse_width", type="min_pulse_width rise_constraint", pin="CLK", related="CLK",
             axes={"related_pin_transition": 1e-10})
    cases = resim._more_searches(e, fl, 3.5e-15)
    assert {(s["y"], s["y1"]) for s in cases} == {("Q", 0), ("Q", 1), ("SQ", 0), ("SQ", 1)}
    assert all(s["vec"]["SE"] == 1 for s in cases if s["y"] == "SQ")
    assert all(s["kind"] == "high" for s in cases) and len(cases) == 8


@pytest.mark.parametrize("order", [0, 1])
def test_capacitance_takes_the_larger_of_the_walk_and_the_fresh_start_in_each_state(order):
    """Each state's capacitance is the larger of the walk's (the latches as the state before left
    them) and a fresh instance's (as the operating point sets them); the pin's, the largest state."""
    from zipret.characterize import resim_bench as RB
    a, b = (3.5e-15, 4.1e-15) if order else (4.1e-15, 3.5e-15)
    walk = {"SAVE": (max(a, 2.9e-15), {"s1": a, "s2": 2.9e-15})}
    fresh = {"SAVE": {"s1": b, "s2": 3.3e-15}}
    got = RB.capacitance_worst(walk, fresh)
    assert got["SAVE"] == (4.1e-15, {"s1": 4.1e-15, "s2": 3.3e-15})


def test_capacitance_states_are_those_in_which_the_pin_is_used():
    """The bench reads the states from the file: a retention pin with the clock high and the other
    retention pin inactive; any other pin with both inactive."""
    from zipret.characterize import resim_bench as RB
    lib = parse((ROOT / "lib" / "zipret7t__tt_025C_1v80.lib").read_text())
    pins = {p.name: p for p in lib.one("cell", "zipret7t__sdrff_1").find("pin")}
    save = RB.cap_states(pins, "SAVE")
    assert len(save) == 8 and all(s["CLK"] == 1 and s["RESTORE"] == 0 for s in save)
    d = RB.cap_states(pins, "D")
    assert len(d) == 8 and all(s["SAVE"] == 0 and s["RESTORE"] == 0 for s in d)


# -- the clock pin's energy, a state a group (issue 41) ---------------------------------------------

IDLE = {"SAVE": 0, "RESTORE": 0}
# a still vector each, the SE = 1 ones ~60 % above the SE = 0 ones (bpsdrff_1's shape)
CLOCK_GOT = [({"D": d, "SE": se, "SI": si}, (1.3e-13 if se else 8.1e-14) + d * 1e-16)
             for d in (0, 1) for se in (0, 1) for si in (0, 1)]


def _clock_entry(when, liberty_pj, siblings):
    return dict(when=when, liberty=liberty_pj, siblings=tuple(siblings))


@pytest.mark.parametrize("order", [1, -1])
def test_a_state_less_clock_group_is_judged_in_every_state_it_covers(order):
    """One group without `when` for every state (the file before issue 41) stating the worst
    state's energy: judged against the state farthest from it, the SE = 0 one, it fails (the bench
    once took the worst state and passed it); in either order of the states."""
    got = CLOCK_GOT[::order]
    sim, floor = resim.clock_state_value(_clock_entry(None, 0.1301, [None]), got, IDLE)
    assert sim == pytest.approx(8.1e-14) and floor == 0.0
    assert resim.error(0.1301e-12, sim, floor) > resim.TOLERANCE


@pytest.mark.parametrize("se", [0, 1])
def test_a_clock_group_is_judged_in_its_own_states(se):
    whens = ["!SE", "SE", None]
    value = 0.1301 if se else 0.0811
    sim, floor = resim.clock_state_value(_clock_entry(whens[se], value, whens), CLOCK_GOT, IDLE)
    assert resim.error(value * 1e-12, sim, floor) <= resim.TOLERANCE
    other = 0.0811 if se else 0.1301         # the other mode's value in this group fails
    sim, floor = resim.clock_state_value(_clock_entry(whens[se], other, whens), CLOCK_GOT, IDLE)
    assert resim.error(other * 1e-12, sim, floor) > resim.TOLERANCE


def test_a_default_that_covers_no_state_must_be_zero():
    """`when`s covering every state leave the state-less group none: it is judged against 0 (its
    floor the smallest state's energy), so 0 passes, so does 4.9 % of that floor, and 5.1 % of it
    or any state's energy fails; a `when` that covers no simulated state is not simulated (it fails
    the verdict)."""
    whens = ["!SE", "SE", None]
    for value, ok in ((0.0, True), (0.049 * 0.081, True), (0.051 * 0.081, False), (0.0811, False)):
        sim, floor = resim.clock_state_value(_clock_entry(None, value, whens), CLOCK_GOT, IDLE)
        assert (sim, floor) == (0.0, pytest.approx(8.1e-14))
        assert (resim.error(value * 1e-12, sim, floor) <= resim.TOLERANCE) == ok, value
    assert resim.clock_state_value(_clock_entry("SAVE", 0.08, ["SAVE", None]), CLOCK_GOT, IDLE) is None
    # a default beside `when`s that leave states over covers those states
    sim, _ = resim.clock_state_value(_clock_entry(None, 0.1301, ["!SE", None]), CLOCK_GOT, IDLE)
    assert sim == pytest.approx(1.3e-13, rel=1e-2)


CLOCK_PINS = dict(cells={"bpsdrff_1"}, only=lambda e: e["type"].startswith("pin "))


@pytest.mark.xdist_group("resim-clock")
def test_clock_energy_states_resimulate_and_swapped_whens_fail_alone():
    """bpsdrff_1's CLK energy groups, each state re-simulated on its own: all within the tolerance;
    the SE = 0 and SE = 1 groups (D = SI = 0) with their `when`s exchanged: those two groups' entries
    fail (both edges, both points), every other entry keeps its verdict."""
    r = _check(LIB, TT, "clock_good", **CLOCK_PINS)
    good = {k: v["ok"] for k, v in r["entries"].items()}
    print({k: (v["liberty"], round(v["simulated"], 5), round(v["error"], 4)) for k, v in r["entries"].items()})
    assert good and all(good.values()), r["entries"]
    func, scan = "!D & !SE & !SI", "!D & SE & !SI"
    bad = damage.liberty_whens_swapped(LIB, cell_name("bpsdrff_1"), "CLK", func, scan, OUT / "lib_clock_whens")
    damaged = {k for k in good if f"/{func}/" in k or f"/{scan}/" in k}
    assert len(damaged) == 8, damaged
    _damaged_fails_alone(good, bad, "clock_whens", damaged, {"bpsdrff_1"}, CLOCK_PINS["only"])


@pytest.mark.parametrize("order", [0, 1])
def test_clock_energy_takes_each_edges_worse_retained_copy(tmp_path, order):
    """Each still vector's clock energy is simulated with the retained copy at 0 and at 1 (a save
    pulse after an edge setting it): the reader must give each edge's larger energy whichever
    run draws it (the rise in one, the fall in the other)."""
    lib = parse(LIB.read_text())
    cg = next(c for c in lib.find("cell") if c.name == cell_name("sdrff_1"))
    net = tmp_path / "x.spice"
    net.write_text(".subckt zipret7t__sdrff_1 CLK D RESTORE SAVE SE SI Q KAGND VGND VNB VPB VPWR\n.ends\n")
    deck = resim_decks.Deck(TT, "fake")
    read = resim_bench.flop_arcs(deck, "sdrff_1", net, cg, set(), {1e-10}, resim.thresholds(lib), 1e-15)
    assert any(l.startswith("V") and "_SAVE " in l and "PWL" in l.upper() for l in deck.body)
    names = [line.split()[2] for line in deck.meas]
    cyc = sorted({re.match(r"e[rf](\d+c\d+)[01]$", n).group(1) for n in names if re.match(r"e[rf]\d+c\d+[01]$", n)},
                 key=lambda s: int(s.split("c")[1]))
    fl = Flop(cg)
    assert len(cyc) == 2 * len(fl.still())       # two runs a still vector: the copy at 0 and at 1
    got = {n.lower(): 0.9 for n in names if n.startswith(("sa", "sb"))}
    for i, kc in enumerate(cyc):
        first = (i % 2 == order)
        for e, q in (("er", 3e-14 if first else 1e-14), ("ef", 1e-14 if first else 4e-14)):
            got[f"{e}{kc}0"], got[f"{e}{kc}1"] = 1.0, 1.0 + q / resim_decks.QCAP
    _, clk = read(got)
    vdd = deck.vdd
    (vecs,) = clk.values()
    assert [v for v, _ in vecs] == fl.still()
    for _, e in vecs:
        assert e == {"rise": pytest.approx(3e-14 * vdd), "fall": pytest.approx(4e-14 * vdd)}


@pytest.mark.parametrize("big", [0, 1, 2, 3, 4])
def test_a_retention_pins_fresh_capacitance_takes_its_worst_instance(tmp_path, big):
    """sdrff_1's RESTORE in each state on five instances (from the operating point, and the
    retained copy and the latches set at each pair of values): the reader gives the largest
    whichever instance draws it; D, not a retention pin, one instance a state."""
    lib = parse(LIB.read_text())
    cg = next(c for c in lib.find("cell") if c.name == cell_name("sdrff_1"))
    pins = {p.name: p for p in cg.find("pin")}
    net = tmp_path / "x.spice"
    net.write_text(".subckt zipret7t__sdrff_1 CLK D RESTORE SAVE SE SI Q KAGND VGND VNB VPB VPWR\n.ends\n")
    decks = resim_decks.DeckSet(TT, "fake", 4)
    read = resim_bench.capacitance_fresh(decks, "sdrff_1", net, pins, resim.thresholds(lib), 1e-15, Flop(cg))
    meas = [line.split()[2] for d in decks.decks for line in d.meas]
    ks = {}
    for n in meas:
        k = re.match(r"c(\d+)[rf]$", n).group(1)
        ks.setdefault(k, None)
    order = list(ks)
    n_restore = len(resim_bench.cap_states(pins, "RESTORE"))
    n_d = len(resim_bench.cap_states(pins, "D"))
    assert len(order) == sum(5 * len(resim_bench.cap_states(pins, p)) if p in ("SAVE", "RESTORE")
                             else len(resim_bench.cap_states(pins, p)) for p in pins
                             if pins[p].attrs.get("direction") == "input")
    got = {}
    for k in order:
        got[f"c{k}r"], got[f"c{k}f"] = -2e-15, -2e-15
    # the instances in the bench's order: input pins as the file lists them, states, then sets
    at = 0
    for p in [p for p, g in pins.items() if g.attrs.get("direction") == "input"]:
        n = len(resim_bench.cap_states(pins, p)) * (5 if p in ("SAVE", "RESTORE") else 1)
        if p == "RESTORE":
            for i in range(at, at + n, 5):
                k = order[i + big]
                got[f"c{k}r"], got[f"c{k}f"] = -7e-15, -7e-15
        at += n
    assert n_restore and n_d
    out = read(got)
    assert all(v == pytest.approx(7e-15 / decks.vdd) for v in out["RESTORE"].values()), out["RESTORE"]
    assert all(v == pytest.approx(2e-15 / decks.vdd) for v in out["D"].values())


# -- every table point: the flops' cases at CASE_POINTS, their worst at the others ------------------

@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("energies,want", [((1.0, 1.5, 0.5), {"a", "b"}), ((1.0, 0.5, 2.0), {"a", "b", "c"})])
def test_worst_cases_are_each_quantitys_largest_in_any_order(order, energies, want):
    """The cases kept for a table's other points: the one of the largest delay, of the largest
    transition and of the largest energy (a smallest taken would keep another)."""
    rows = [(n, (d, t, e)) for n, d, t, e in zip("abc", (2.0, 1.0, 1.2), (1.0, 3.0, 0.9), energies)]
    assert resim_bench.worst_cases(rows[::-1] if order else rows) == want


def test_the_case_points_are_simulated_in_every_case_the_rest_in_the_worst():
    pts = {("Q", s, l): (i, j) for i, s in enumerate("abcde") for j, l in enumerate("vwxyz")}
    first, rest = resim.case_split(pts)
    assert {pts[a] for a in first} == set(resim.CASE_POINTS) and len(rest) == 23
    assert resim.case_split({a: p for a, p in pts.items() if p == (0, 4)}) == ({("Q", "a", "z")}, set())


def test_a_flops_other_points_run_only_the_chosen_cases(tmp_path):
    """flop_arcs given `only` clocks each (output, edge) in those data vectors alone; without it
    in every edge case; the reader names the worst cases it saw (chosen)."""
    lib = parse(LIB.read_text())
    cg = next(c for c in lib.find("cell") if c.name == cell_name("sdrff_1"))
    net = tmp_path / "x.spice"
    net.write_text(".subckt zipret7t__sdrff_1 CLK D RESTORE SAVE SE SI Q KAGND VGND VNB VPB VPWR\n.ends\n")
    fl = Flop(cg)
    arc = ("Q", 1e-10, 1e-14)
    edges = lambda d: [l.split()[2] for l in d.meas if re.match(r"d\d+c\d+$", l.split()[2])]
    every = resim_decks.Deck(TT, "fake")
    resim_bench.flop_arcs(every, "sdrff_1", net, cg, {arc}, set(), resim.thresholds(lib), 1e-15)
    assert len(edges(every)) == 2 * max(len(fl.edge_cases("Q", 1)), len(fl.edge_cases("Q", 0))) > 2
    one = resim_decks.Deck(TT, "fake")
    only = {("Q", "rise"): fl.edge_cases("Q", 1)[-1:], ("Q", "fall"): fl.edge_cases("Q", 0)[:1]}
    resim_bench.flop_arcs(one, "sdrff_1", net, cg, {arc}, set(), resim.thresholds(lib), 1e-15, only=only)
    assert len(edges(one)) == 2
