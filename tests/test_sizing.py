"""The sizing loop. Bad sizings are refused by name; the committed front is reproduced
by a small-budget rerun (`make size-check`: same sizings, every metric within 1 %)."""
import csv

import pytest
from conftest import ROOT, make

from zipret.sizing import loop, space
from zipret.tech import rules as R
from zipret.tech import template as T


def test_a_width_that_does_not_fit_the_row_is_refused():
    s = space.default("bpsdrff_1")
    with pytest.raises(space.SizingError, match=r"q.n = 0.6 um does not fit the 2.38 um row"):
        space.check("bpsdrff_1", dict(s, **{"q.n": 0.6}))
    with pytest.raises(space.SizingError, match=r"shadow.p = 0.7 um"):       # hvt p: at most HVT_P_MAX
        space.check("bpsdrff_1", dict(s, **{"shadow.p": 0.7}))
    with pytest.raises(space.SizingError, match="below|does not fit"):
        space.check("bpsdrff_1", dict(s, **{"mux.n": 0.3}))
    with pytest.raises(space.SizingError, match="off the 0.01 um sizing grid"):
        space.check("bpsdrff_1", dict(s, **{"mux.n": 0.455}))
    with pytest.raises(space.SizingError, match="unknown sizing group"):
        space.check("bpsdrff_1", {"nonsense.n": 0.42})
    with pytest.raises(space.SizingError, match="no sizing groups"):
        space.dims("inv_1")


def test_bounds_come_from_the_template():
    """Each group's bounds are its schematic finger count times one finger's (every pfet is hvt)."""
    b = space.bounds("bpsdrff_1")
    assert b["q.n"] == (R.GATE_W_MIN, T.N_MAX) and b["q.p"] == (R.GATE_W_MIN, T.HVT_P_MAX)
    assert b["mdrv.n"] == (2 * R.GATE_W_MIN, 2 * T.N_MAX) and b["mdrv.p"] == (2 * R.GATE_W_MIN, 2 * T.HVT_P_MAX)
    assert space.fingers("sdrff_1")["q.p"] == 2 and space.fingers("bpsdrff_1")["shadow.p"] == 1
    with pytest.raises(space.SizingError, match=r"mdrv.p = 0.8 um does not fit the 2.38 um row as 2 fingers"):
        space.check("bpsdrff_1", dict(space.default("bpsdrff_1"), **{"mdrv.p": 0.8}))
    space.check("bpsdrff_1", dict(space.default("bpsdrff_1"), **{"mdrv.p": 0.84}))
    u = space.to_unit("bpsdrff_1", space.default("bpsdrff_1"))
    assert space.from_unit("bpsdrff_1", u) == space.default("bpsdrff_1")


def test_front_is_nondominated():
    rows = [dict(status="clean", dq=1, energy=2, shift=2, leak=1, area=1, index=0),
            dict(status="clean", dq=2, energy=1, shift=2, leak=1, area=1, index=1),
            dict(status="clean", dq=2, energy=2, shift=2, leak=1, area=1, index=2),
            dict(status="drc", index=3),
            dict(status="clean", dq=2, energy=2, shift=1, leak=1, area=1, index=4),   # the shift energy alone
            dict(status="clean", dq=1, energy=1, leak=1, area=1, index=5)]            # not measured: never on it
    assert [r["index"] for r in loop.nondominated(rows)] == [0, 1, 4]


def test_committed_front_is_reported():
    rows = list(csv.DictReader((ROOT / "reports/pareto.csv").read_text().splitlines()))
    front = [r for r in rows if r["front"] == "1"]
    md = (ROOT / "reports/pareto.md").read_text()
    assert front and all(f"| {r['index']} |" in md for r in front)
    assert "evaluations per hour" in md and (ROOT / "reports/pareto.png").stat().st_size > 10000


def _rerun(rows, n):
    """The first n committed rows as a rerun of them writes them: the front flagged among them."""
    got = [dict(r) for r in rows[:n]]
    front = {r["index"] for r in loop.nondominated([loop._objectives(g) for g in got])}
    return [dict(g, front=str(int(int(g["index"]) in front))) for g in got]


def test_the_rerun_check_catches_a_changed_row():
    """A metric of a clean row 2 % off, another sizing, or a rejected row that now routes (its
    status): each named."""
    rows = loop.read_csv()
    k = next(i for i in range(1, len(rows)) if rows[i]["status"] == "clean")
    no = next(i for i in range(len(rows)) if rows[i]["status"] != "clean")
    got = _rerun(rows, max(k, no) + 1)
    assert not loop.check("bpsdrff_1", got, rows)
    got[k]["sleep_nW"] = f"{float(got[k]['sleep_nW']) * 1.02:.6g}"        # 2 % off: outside 1 %
    got[0]["mux.n"] = "0.50" if got[0]["mux.n"] != "0.50" else "0.51"     # another sizing
    got[no]["status"] = "clean"
    bad = loop.check("bpsdrff_1", got, rows)
    assert any("sleep_nW" in b for b in bad) and any("mux.n" in b for b in bad), bad
    assert any(b.startswith(f"row {no} status") for b in bad), bad


@pytest.mark.xdist_group("sizing")
def test_small_budget_rerun_reproduces_the_committed_rows():
    r = make("size-check")
    assert r["evaluations"] >= 2 and not r["differences"], r["differences"]
    assert r["rows"][0]["status"] == "clean"


def test_a_rerun_whose_front_differs_fails():
    """A row's metrics moved past the tolerance, which takes it onto the front among
    the rows rerun: the flag differs from the committed rows' and the check names it."""
    rows = loop.read_csv()
    got = _rerun(rows, len(rows))
    assert not loop.check("bpsdrff_1", got, rows)
    on = [g for g in got if g["front"] == "1"]
    off = [g for g in got if g["front"] == "0" and g["status"] == "clean"]
    assert on and off, "the table needs a clean row on the front and one off it"
    # the row off the front made better than every row in each objective: it alone is on the front
    moved = dict(off[0])
    for m in loop.OBJ:
        col = f"{m}_{loop.UNIT[m][1]}"
        moved[col] = f"{min(float(g[col]) for g in got if g[col]) * 0.98:.6g}"
    flipped = [dict(g, front="0") if g is not off[0] else dict(moved, front="1") for g in got]
    bad = loop.check("bpsdrff_1", flipped, rows)
    assert any(" front: " in b for b in bad), bad


def test_the_loop_replays_its_committed_proposals():
    """The Sobol start and both front updates of the committed table are what the loop proposes
    from the committed metrics with the same seed and batch (no evaluation: make size-check also
    runs this)."""
    rows = loop.read_csv()
    assert len(rows) > 8 and loop.replay("bpsdrff_1", rows, 8, 1) == []


def test_a_table_the_loop_would_not_have_written_fails_the_replay():
    """A sizing of the front update changed (row 10), or a metric of the start that steers the
    update (the first clean row after the recipe's made the best in every objective; a row that
    is not clean steers nothing): the replay names the rows that differ."""
    rows = [dict(r) for r in loop.read_csv()]
    moved = [dict(r) for r in rows]
    moved[10]["mux.n"] = "0.50" if moved[10]["mux.n"] != "0.50" else "0.51"
    bad = loop.replay("bpsdrff_1", moved, 8, 1)
    assert bad and bad[0].startswith("row 10:"), bad
    steer = [dict(r) for r in rows]
    k = next(i for i in range(1, 8) if rows[i]["status"] == "clean")
    for m in loop.OBJ:
        col = f"{m}_{loop.UNIT[m][1]}"
        steer[k][col] = f"{min(float(r[col]) for r in rows if r[col]) * 0.5:.6g}"
    bad = loop.replay("bpsdrff_1", steer, 8, 1)
    assert bad and all(int(b.split()[1].rstrip(":")) >= 8 for b in bad), bad

