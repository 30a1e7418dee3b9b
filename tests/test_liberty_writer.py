"""The characterizer's choices, without a simulation: which transition a constraint is named by,
the worst case over side inputs and states (both orders of unequal inputs), the side cases a
constrained pin gets, a search that never stops at its own window's edge, and the leakage states."""
import itertools

import pytest

from zipret.characterize import arcs as A
from zipret.characterize import measure as M
from zipret.characterize.liberty import constraint_groups
from zipret.characterize.reader import parse
from zipret.sim.flop import bracket, near, pushout


def _groups(setup1, hold1, setup0, hold0):
    case = lambda x: {"value": x, "side": {"SE": 0}, "output": "Q", "of": 1}
    csts = [{"pin": "D", "v": 1, "setup": case(setup1), "hold": case(hold1)},
            {"pin": "D", "v": 0, "setup": case(setup0), "hold": case(hold0)}]
    text = "library (x) { cell (x) { pin (D) {\n" + "\n".join(constraint_groups(csts)) + "\n} } }"
    g = parse(text).one("cell", "x").one("pin", "D")
    return {(t.attrs["timing_type"], c.kind): _val(c)
            for t in g.find("timing") for c in t.groups}


def _val(group):
    from zipret.characterize.reader import table
    return table(group)[2][0][0]


def test_a_constraint_is_named_by_the_pins_own_transition():
    """Liberty names a setup or hold by the constrained pin's transition: holding a captured 1 is
    the pin FALLING after the edge (fall_constraint), holding a 0 the pin rising. The writer once
    named a hold by the value held (every hold's edges swapped)."""
    got = _groups(setup1=0.11e-9, hold1=-0.21e-9, setup0=0.12e-9, hold0=-0.22e-9)
    assert got == {("setup_rising", "rise_constraint"): 0.11, ("setup_rising", "fall_constraint"): 0.12,
                   ("hold_rising", "rise_constraint"): -0.22, ("hold_rising", "fall_constraint"): -0.21}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_a_constraint_is_the_worst_of_its_side_cases(order, kind):
    cases = [{"side": {"SI": 0}, "output": "Q", "setup": 0.26e-9, "hold": -0.14e-9},
             {"side": {"SI": 1}, "output": "Q", "setup": 0.35e-9, "hold": -0.12e-9}]
    cases = [cases[i] for i in order]
    w = M.worst_case(cases, kind)
    assert w["value"] == max(c[kind] for c in cases) and w["of"] == 2
    assert w["side"] == {"SI": 1}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_a_pin_capacitance_is_the_worst_of_its_states(order):
    got = [(1.6e-15, {"SE": 0}), (9.6e-15, {"SE": 1}), (2.0e-15, {"CLK": 1})]
    w = M.worst_state([got[i] for i in order])
    assert w == {"value": 9.6e-15, "state": {"SE": 1}, "of": 3}


def test_capacitance_states_cover_the_states_in_which_a_pin_is_used():
    """bpsdrff_1's SI is used with SE = 1: its capacitance is measured there too (it was measured
    with SE = 0 only, a sixth of its load)."""
    si = M.cap_states("bpsdrff_1", "SI")
    assert {"CLK": 0, "D": 1, "SE": 1, "SAVE": 0, "RESTORE": 0} in si and len(si) == 8
    assert all(s["SAVE"] == s["RESTORE"] == 0 for s in si)
    save = M.cap_states("sdrff_1", "SAVE")
    assert len(save) == 8 and all(s["CLK"] == 1 and s["RESTORE"] == 0 for s in save)
    assert M.cap_states("c12gen_1", "SE") == [dict(CLK=a, SAVE=b) for a in (0, 1) for b in (0, 1)]


def test_every_side_case_of_a_constrained_pin_is_searched():
    """bpsdrff_1's SE falling (v = 0) decides Q from D whatever SI is: four cases, among them
    D = 0, SI = 1, harder than D = 1, SI = 0 (the one case it once had)."""
    cc = A.constraint_cases("bpsdrff_1")
    se0 = [(side["D"], side["SI"], y, want) for side, init, y, want in cc[("SE", 0)]]
    assert sorted(se0) == [(0, 0, "Q", 0), (0, 1, "Q", 0), (1, 0, "Q", 1), (1, 1, "Q", 1)]
    # sdrff_1's SE decides Q only where D and SI differ
    assert sorted((s["D"], s["SI"]) for s, *_ in A.constraint_cases("sdrff_1")[("SE", 1)]) == [(0, 1), (1, 0)]
    for key in A.FLOP:
        for (pin, v), cases in A.constraint_cases(key).items():
            assert cases, (key, pin, v)
            for side, init, y, want in cases:
                # the initialising edge leaves the output at the other value: it transitions
                state = {q: 1 - want for q, *_ in A.FLOP[key]["ff"]}
                assert A._next(key, y, dict(A.Z, **init, **state)) == 1 - want


THRESHOLD = -1.18e-9        # a hold beyond the search's first failing guess (-1 ns)


def _fake(x):
    """A capture's output time: 100 ps when x is above THRESHOLD, None (not captured) below."""
    return 100e-12 if x >= THRESHOLD else None


def test_a_hold_beyond_the_first_bracket_is_found_not_the_bracket_edge():
    """sdrff_1's hold at ss once read -0.997 ns, the edge of its search window. The bracket's
    failing end moves out until it fails, so the search finds -1.18 ns."""
    lo, hi = bracket(_fake, 2e-9, 110e-12, "fake", lo=-1.0e-9)
    got = pushout(_fake, lo, hi, 3e-12, 110e-12)
    assert THRESHOLD <= got <= THRESHOLD + 3e-12, got


@pytest.mark.parametrize("guess", [-0.3e-9, -1.15e-9, -1.2e-9, -2.5e-9])
def test_a_search_about_a_guess_finds_the_threshold_on_either_side(guess):
    lo, hi = near(_fake, guess, 110e-12, "fake")
    got = pushout(_fake, lo, hi, 3e-12, 110e-12)
    assert THRESHOLD <= got <= THRESHOLD + 3e-12, (guess, got)


def test_a_flops_leakage_state_names_every_input_and_q():
    """The state is every input and Q; the retained copy (no pin) is taken at its worse value."""
    for key in A.FLOP:
        for st in A.leakage_states(key):
            assert set(st) == set(A.RECIPES[key]["inputs"]) | {"Q"}, (key, st)
            assert st["CLK"] == 0 and st["D"] == st["Q"]


def test_an_input_with_several_sensitising_states_gets_an_arc_each_with_when():
    """c12gen_1's CLK -> C2 (C2 = SE & CLK | !SE & SAVE) is sensitised by SE = 1 with SAVE 0 or 1:
    two arcs, each with its state as `when` (one arc once stated the first state for both)."""
    got = [(sense, side, cond) for a, y, sense, side, cond in A.comb_arcs("c12gen_1") if (a, y) == ("CLK", "C2")]
    assert got == [("positive_unate", {"SE": 1, "SAVE": 0}, True), ("positive_unate", {"SE": 1, "SAVE": 1}, True)]
    assert [(a, c) for a, y, s, side, c in A.comb_arcs("inv_1")] == [("A", False)]


def test_the_resimulation_tolerance_is_the_specifications():
    """The re-simulation's gate is targets.toml's liberty-entries limit, not a number of its own."""
    import tomllib
    from conftest import ROOT
    from zipret.characterize import resim
    fig = next(f for f in tomllib.loads((ROOT / "targets.toml").read_text())["figure"] if f["id"] == "liberty-entries")
    assert resim.TOLERANCE * 100 == fig["limit"] and fig["sense"] == "max"


def test_clock_energy_states_cover_every_state_of_the_data_pins():
    """Each flop's clock-pin energy is listed a state of D, SI and SE (SAVE = RESTORE = 0, not named
    in the `when`): all eight, so that no state is left to the state-less group."""
    for key in A.FLOP:
        got = A.clock_states(key)
        assert sorted(tuple(s[p] for p in A.DATA) for s in got) == sorted(itertools.product((0, 1), repeat=3)), key


def test_the_clock_pin_gets_a_group_a_state_each_its_own_and_a_zero_default():
    """The writer gives each state its own measured values under its `when` (the old writer wrote
    one group, the worst, for every state), then the state-less group at DEFAULT_CLOCK_ENERGY."""
    from zipret.characterize.liberty import DEFAULT_CLOCK_ENERGY, clock_power
    states = [({"D": 0, "SE": 0, "SI": 0}, {"rise": [5e-14 + i * 1e-16 for i in range(5)], "fall": [7e-14] * 5}),
              ({"D": 0, "SE": 1, "SI": 0}, {"rise": [8e-14] * 5, "fall": [1.1e-13] * 5})]
    text = "library (x) { cell (x) { pin (CLK) {\n" + "\n".join(clock_power(states)) + "\n} } }"
    groups = parse(text).one("cell", "x").one("pin", "CLK").find("internal_power")
    assert [g.attrs.get("when") for g in groups] == ["!D & !SE & !SI", "!D & SE & !SI", None]
    for g, (_, e) in zip(groups, states):
        for edge in ("rise", "fall"):
            assert _row(g.one(f"{edge}_power")) == pytest.approx([x * 1e12 for x in e[edge]])
    assert DEFAULT_CLOCK_ENERGY == 0.0
    assert _row(groups[-1].one("rise_power")) == _row(groups[-1].one("fall_power")) == [0.0] * 5


def _row(group):
    from zipret.characterize.reader import table
    return table(group)[2][0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_clock_energy_takes_each_edges_worse_retained_copy(order):
    """sdrff_1's clock energy moves between the edges with its retained copy (no `when` names it):
    each edge and point is the larger of the copy at 0 and at 1, whichever run holds it."""
    runs = [{"rise": [2.0, 1.0], "fall": [1.0, 5.0]}, {"rise": [1.0, 3.0], "fall": [4.0, 2.0]}]
    got = M.retained_worst([runs[i] for i in order])
    assert got == {"rise": [2.0, 3.0], "fall": [4.0, 5.0]}


@pytest.mark.parametrize("big", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_a_retention_pins_capacitance_is_the_worst_setting_of_its_latches(monkeypatch, big):
    """SAVE and RESTORE write a latch from another and draw more when it flips: each state is taken
    with the retained copy and the latches at all four pairs of values, the largest whichever pair
    holds it; another pin is taken once a state."""
    class B:
        key, inputs = "sdrff_1", ["RESTORE", "D"]
    calls = []

    def fake(b, p, st, prefix=None):
        calls.append((p, prefix))
        if prefix is None:
            return 1.0
        pre, _ = prefix
        h, latch = pre["D"][0][1], pre["D"][1][1]
        return 3.0 if (h, latch) == big and st == M.cap_states("sdrff_1", p)[-1] else 2.0
    monkeypatch.setattr(M, "_cap", fake)
    out = M.capacitance(B())
    assert out["RESTORE"]["value"] == 3.0 and out["RESTORE"]["state"] == M.cap_states("sdrff_1", "RESTORE")[-1]
    assert out["D"]["value"] == 1.0
    n = len(M.cap_states("sdrff_1", "RESTORE"))
    assert sum(1 for p, pre in calls if p == "RESTORE" and pre is not None) == 4 * n
    assert all(pre is None for p, pre in calls if p == "D")


def test_the_retained_copy_setting_sequence_fits_the_slowest_clock():
    """The copy's setting edge, at the slowest table slew (a full ramp of slew / 0.6), is over
    before the save pulse starts and the clock is low before the state's values follow."""
    pre, t0 = M.retain_prefix(1)
    full = A.SLEWS[-1] / 0.6
    (_, _), (up, _), (down, _) = pre["CLK"]
    assert up + full <= pre["SAVE"][1][0] and pre["SAVE"][2][0] <= down and down + full <= t0 - 0.5e-9
    pre, t0 = M.retain_prefix(0, 1)
    assert [v for _, v in pre["D"]] == [0, 1] and pre["CLK"][-1] == (11e-9, 1) and t0 > 11e-9


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("short,fails", [(0.019, False), (0.021, True)])
def test_a_table_point_whose_output_has_not_settled_stops_the_characterizer(edge, short, fails):
    """An edge's window must leave the output within measure.SETTLED of its rail (its energy is the
    charge over the window): a hair inside passes, a hair outside stops the run, naming the point,
    on either edge (the other edge settled)."""
    vdd = 1.8
    got = {f"d_{e}": 1e-10 for e in ("rise", "fall")} | {f"t_{e}": 1e-10 for e in ("rise", "fall")}
    got |= {f"q_{e}_{x}": 0.0 for e in ("rise", "fall") for x in "ab"}
    got |= {"s_rise": vdd, "s_fall": 0.0}
    off = short * M.SETTLED / 0.02 * vdd
    got[f"s_{edge}"] = vdd - off if edge == "rise" else off
    out = M._empty()
    if fails:
        with pytest.raises(RuntimeError, match=rf"point 2,3: the output's {edge}"):
            M._table_point(out, got, 2, 3, 1e-15, vdd)
    else:
        M._table_point(out, got, 2, 3, 1e-15, vdd)
        assert out["cell_rise"][2][3] == 1e-10
