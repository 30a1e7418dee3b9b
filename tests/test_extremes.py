"""Every worst, least or greatest value that is judged, reported or written to Liberty, on unequal
inputs presented in both orders: each test fails if min and max change places (or if the value is
taken from the first or last input instead)."""
import pytest

from zipret import report, unmet
from zipret.characterize import liberty
from zipret.checks import drc, xor
from zipret.sim import compare, flop
from zipret.sim.chain import PROOF
from zipret.sizing import evaluate, loop


def both(a, b):
    """The two orders of a pair of inputs."""
    return [(a, b), (b, a)]


# -- sign-off counts and the XOR's nearest kit width -------------------------------------------------

@pytest.mark.parametrize("total,rules,want", [(3, (1, 1), 3), (1, (2, 3), 5)])
def test_magic_drc_count_is_the_larger_of_total_and_rules(total, rules, want):
    text = f"total {total}\n" + "".join(f"rule: some rule ({n})\n" for n in rules)
    assert drc.magic_count(text) == want


@pytest.mark.parametrize("widths", [[1.38, 5.06], [5.06, 1.38]])
def test_xor_takes_the_nearest_kit_width_when_none_is_within_a_site(monkeypatch, widths):
    monkeypatch.setattr(xor, "kit_by_width", lambda: {w: [f"cell{w}"] for w in widths})
    assert xor.kit_cells(2.76) == ["cell1.38"]          # 1.38 from 2.76, 2.30 from 5.06
    assert xor.kit_cells(4.14) == ["cell5.06"]


# -- reports: worst over points, edges and cells -----------------------------------------------------

def _points(values: dict) -> dict:
    """{cell|point: {key: value}} with the values listed per point, in PROOF order."""
    return {f"c|{p}": {k: v[i] for k, v in values.items()} for i, p in enumerate(PROOF)}


@pytest.mark.parametrize("order", [1, -1])
def test_compare_reports_the_largest_value_over_the_six_points(order):
    vals = [1.0, 5.0, 2.0, 4.0, 3.0, 0.5][::order]
    assert compare.worst_of(_points({"tcq_r": vals}), "c", "tcq_r") == 5.0
    # hold: the worst is the least negative
    assert compare.worst_of(_points({"hold_f": [-v for v in vals]}), "c", "hold_f") == -0.5


@pytest.mark.parametrize("order", [1, -1])
def test_compare_d_to_q_is_the_largest_sum_of_one_point(order):
    """Each point's own setup + clk-to-Q: the sum of the two largest (which sit at different
    points) is not a D-to-Q the flop ever has."""
    setup = [1.0, 9.0, 2.0, 2.0, 2.0, 2.0][::order]
    tcq = [8.0, 1.0, 2.0, 2.0, 2.0, 2.0][::order]
    assert compare.worst_dq(_points({"setup_r": setup, "tcq_r": tcq}), "c", "r") == 10.0


@pytest.mark.parametrize("mine", [(1.2, 1.0), (1.0, 1.2)])
def test_row_cell_delay_takes_the_worse_edge(mine):
    assert report.vs_kit(mine, (1.0, 1.0)) == pytest.approx(0.2)
    assert report.vs_kit(mine, (1.2, 1.2)) == pytest.approx(0.0)


# -- Liberty: clamped state values and their mean ----------------------------------------------------

@pytest.mark.parametrize("states", both(({"q": 0}, -1e-15), ({"q": 1}, 3e-9)))
def test_liberty_leakage_clamps_at_zero_and_takes_the_mean(states):
    leaks, mean = liberty.leakage(list(states))
    assert sorted(w for _, w in leaks) == [0.0, 3.0]
    assert mean == pytest.approx(1.5)


# -- the unmet list's measured figures ------------------------------------------------------------

LIB = """library (x) {
  cell ("zipret7t__bpsdrff_1") {
    leakage_power () { value : %s; when : "!CLK & !Q"; }
    leakage_power () { value : %s; when : "!CLK & Q"; }
  }
}
"""


@pytest.mark.parametrize("a,b", both("1.5", "0.25"))
def test_unmet_leakage_is_the_worst_state(monkeypatch, tmp_path, a, b):
    from zipret.characterize.run import OUT, lib_name
    f = tmp_path / OUT / "lib" / lib_name("tt_125C_1v80")
    f.parent.mkdir(parents=True)
    f.write_text(LIB % (a, b))
    monkeypatch.setattr(unmet, "ROOT", tmp_path)
    monkeypatch.setattr(unmet, "this_run", lambda p: True)
    assert unmet._leak("bpsdrff_1") == 1.5


@pytest.mark.parametrize("sizes", both((1.38, 2.38), (2.76, 2.38)))
def test_unmet_area_ratio_is_the_worst_cell(monkeypatch, sizes):
    """inv_1 at 1.38 x 2.38 and inv_2 at 2.76 x 2.38 against hd cells of 1.38 x 2.72: the worse is
    2.76 x 2.38 / (1.38 x 2.72) = 1.75, whichever cell carries it."""
    import zipret.report as rep
    monkeypatch.setattr(unmet, "_stage_ok", lambda step: True)
    monkeypatch.setattr(unmet, "_lef_sizes", lambda: {"inv_1": sizes[0], "inv_2": sizes[1],
                                                      **{k: (1.38, 2.38) for k in rep.HD if k not in ("inv_1", "inv_2")}})
    monkeypatch.setattr(rep, "hd_sizes", lambda: {v: 1.38 * 2.72 for v in rep.HD.values()})
    assert unmet._area_ratio(None) == pytest.approx(2.76 * 2.38 / (1.38 * 2.72))


# -- the sizing loop: worst over temperatures, the front, the choice ---------------------------------

def _per(c0: dict, c1: dict) -> dict:
    return {"tt_n40C_1v80": c0, "tt_125C_1v80": c1}


FAST = dict(setup_r=1e-10, tcq_r=3e-10, setup_f=1e-10, tcq_f=2e-10, hold_r=-5e-11, hold_f=-6e-11,
            energy=1e-13, shift_energy=2e-13, leak_q0=1e-9, leak_q1=2e-9, sleep_q0=1e-9, sleep_q1=1.5e-9)
SLOW = dict(setup_r=2e-10, tcq_r=4e-10, setup_f=1e-10, tcq_f=5e-10, hold_r=-1e-11, hold_f=-2e-11,
            energy=3e-13, shift_energy=1e-13, leak_q0=5e-9, leak_q1=1e-9, sleep_q0=4e-9, sleep_q1=1e-9)


@pytest.mark.parametrize("a,b", both(FAST, SLOW))
def test_sizing_summary_is_the_worst_temperature(a, b):
    s = evaluate.summary({"area": 10.0}, _per(a, b))
    assert s["dq"] == pytest.approx(6e-10) and s["hold"] == pytest.approx(-1e-11)
    assert s["energy"] == pytest.approx(3e-13) and s["shift"] == pytest.approx(2e-13)
    assert s["leak"] == pytest.approx(5e-9) and s["sleep"] == pytest.approx(4e-9)


def _row(i, **kw):
    return dict(dict(index=i, status="clean", dq=1.0, energy=1.0, shift=1.0, leak=1.0, area=1.0), **kw)


@pytest.mark.parametrize("flip", [False, True])
def test_the_loop_chooses_the_least_energy_delay_product(flip):
    base = _row(0, dq=2.0, energy=2.0)
    others = [_row(1, dq=1.0, energy=1.5), _row(2, dq=1.5, energy=0.9)]       # 1.5 and 1.35
    rows = [base] + (others[::-1] if flip else others)
    assert loop.choose(rows)["index"] == 2


@pytest.mark.parametrize("flip", [False, True])
def test_the_front_keeps_the_lower_of_each_objective(flip):
    rows = [_row(0, dq=2.0), _row(1, dq=1.0)]
    assert [r["index"] for r in loop.nondominated(rows[::-1] if flip else rows)] == [1]


# -- the setup/hold search: the smallest setup whose clk-to-Q is within the push-out -----------------

@pytest.mark.parametrize("lo,hi", [(0.0, 1.0), (0.25, 0.5)])
def test_pushout_returns_the_least_passing_setup(lo, hi):
    """run(x): clk-to-Q 1.0 from x = 0.3 on, not captured below: the answer is the least passing x
    to the step (the upper end of the last bracket), never the largest failing one."""
    run = lambda x: 1.0 if x >= 0.3 else None
    got = flop.pushout(run, lo, hi, 1e-3, 1.1)
    assert 0.3 <= got < 0.3 + 1e-3


# -- the XOR: the smallest XOR / union over every whole-site offset, beyond one site ----------------

def _xcell(ly, name, sites, shape_site):
    """A cell `sites` wide (areaid.standardc box) with one met1 square in site `shape_site`."""
    import klayout.db as kdb
    from zipret.tech import layers as L
    c = ly.create_cell(name)
    s = xor.SITE
    c.shapes(ly.layer(*L.STDC)).insert(kdb.Box(0, 0, sites * s, 2380))
    c.shapes(ly.layer(*L.MET1)).insert(kdb.Box(shape_site * s + 50, 500, shape_site * s + 350, 800))
    return c


@pytest.mark.parametrize("mine,kit,dx", [(3, 1, 2), (1, 3, -2)])
def test_xor_finds_the_closest_offset_two_sites_away(mine, kit, dx):
    """The same square two sites apart, either way: the closest offset moves the kit cell by +-2
    sites and the XOR there is zero (the largest would be a whole square's worth)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = xor.DBU
    r, x, got_dx = xor.closest(_xcell(ly, "a", 5, mine), _xcell(ly, "b", 5, kit))
    assert r == 0.0 and x == 0.0
    assert got_dx == pytest.approx(dx * xor.SITE * xor.DBU)


# -- the unmet list's figures from the compare bench, the row-cell delay and the run's wall time -----

def _signoff(monkeypatch, tmp_path, files: dict):
    import json
    for name, res in files.items():
        (tmp_path / name).write_text(json.dumps(res))
    monkeypatch.setattr(unmet, "SIGNOFF", tmp_path)
    monkeypatch.setattr(unmet, "this_run", lambda p: p.exists())


def _flops_res(order):
    """bpsdrff_1, sdrff_1 and sdfxtp_1 at the six points; each figure's worst at a different point."""
    res = {}
    for i, p in enumerate(PROOF[::order]):
        f = 1 + i / 10
        res[f"bpsdrff_1|{p}"] = dict(setup_r=2e-10 * f, tcq_r=5e-10, setup_f=1e-10, tcq_f=9e-10 / f,
                                     hold_r=-1e-10 * f, hold_f=-2e-10, energy=1e-13 * f,
                                     sleep_q0=1e-9 * f, sleep_q1=2e-9)
        res[f"sdrff_1|{p}"] = dict(sleep_q0=0.5e-9, sleep_q1=1e-9 * f)
        res[f"sky130_fd_sc_hd__sdfxtp_1|{p}"] = dict(energy=0.8e-13 * f)
    return res


@pytest.mark.parametrize("order", [1, -1])
def test_unmet_flop_figures_are_the_worst_point_and_edge(monkeypatch, tmp_path, order):
    _signoff(monkeypatch, tmp_path, {"flops-compare.json": {"results": _flops_res(order)}})
    assert unmet._dq("bpsdrff_1") == pytest.approx(max(2e-10 * 1.5 + 5e-10, 1e-10 + 9e-10) * 1e12)
    assert unmet._hold("bpsdrff_1") == pytest.approx(-100.0)
    assert unmet._energy_ratio("bpsdrff_1") == pytest.approx(1.5 / 1.2)
    assert unmet._sleep_ratio("bpsdrff_1") == pytest.approx(2e-9 / 1.5e-9)


@pytest.mark.parametrize("worst", both(0.05, -0.1))
def test_unmet_row_cell_delay_is_the_worst_pair(monkeypatch, tmp_path, worst):
    res = {f"c{i}@x": {"ok": True, "worst": w} for i, w in enumerate(worst)}
    _signoff(monkeypatch, tmp_path, {"compare.json": {"results": res}})
    assert unmet._rowcell_delay(None) == pytest.approx(5.0)


def test_unmet_figures_need_this_runs_files(monkeypatch, tmp_path):
    _signoff(monkeypatch, tmp_path, {})
    assert unmet._dq("bpsdrff_1") is None and unmet._rowcell_delay(None) is None and unmet._test_minutes(None) is None
    _signoff(monkeypatch, tmp_path, {"test.cost.json": {"wall": 1800.0, "cpu": 3000.0, "cores": 2}})
    assert unmet._test_minutes(None) == pytest.approx(30.0)


@pytest.mark.parametrize("cores,wall,cpu,want", [
    (2, 59.9 * 60, 100.0, 59.9), (2, 60.1 * 60, 100.0, 60.1),       # two cores: the wall time, either side
    (1, 61.0 * 60, 100.0, 61.0),
    (8, 10 * 60, 2 * 60.1 * 60, 60.1),                                # more: CPU / 2, past the limit
    (8, 10 * 60, 2 * 59.9 * 60, None)])                               # under it: nothing measured
def test_the_test_minutes_are_two_cores_minutes(monkeypatch, tmp_path, cores, wall, cpu, want):
    """targets.toml's test-minutes is the whole check on two cores: a run on two cores (or one) is
    judged by its wall time; on more, by its CPU minutes halved where that bound is already past
    the limit, and not at all where it is not (its own wall time says nothing of two cores)."""
    _signoff(monkeypatch, tmp_path, {"test.cost.json": {"wall": wall, "cpu": cpu, "cores": cores}})
    got = unmet._test_minutes(None)
    assert (got is None) if want is None else got == pytest.approx(want)
    if want is not None:
        row = next(r for r in sum(unmet.rows(), []) if r["id"] == "test-minutes")
        assert (row["why"] == "over the limit") == (want > 60.0), row
