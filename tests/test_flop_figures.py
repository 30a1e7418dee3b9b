"""Issue 49: the flops' reported figures against a bench that shares no code with the flop bench
(tests/indep_flop.py; zipret.sim.flop and zipret.sim.compare write reports/compare.md and the
README's flops-summary block, and make test compares their text with the committed text only).

- The summary row of each flop in compare.md is the worst of its per-point table (the largest
  clk-to-Q, setup, hold, leakage; D-to-Q the largest setup + clk-to-Q per edge), and the README's
  block states compare.md's numbers.
- At the point where the per-point table puts each worst, the independent bench measures clk-to-Q,
  setup and D-to-Q of both edges (within TIMING, 2 %), the holds of both edges (within HOLD_PS),
  leakage in both states and sleep at the hot point (within REST, 0.5 %).
- Damaged copies of compare.md (a damaged copy of a built file): D-to-Q written fall/rise, a
  figure doubled, the two leakage states exchanged, the best point's hold for the worst: each fails
  by cell and figure, the rest passing.

The holds' tolerance is the flop bench's own resolution: it bisects to a 5 ps bracket, reports the
passing end, and steps its transients by up to 50 ps, and its holds stand up to 13 ps from the
independent bench's converged ones (sdfxtp_1). Every flop's two hold edges lie closer than that
(4-8 ps): their exchange is not caught (the README says so)."""
import re
from concurrent.futures import ProcessPoolExecutor

import pytest
from conftest import JOBS, ROOT

import indep_flop as F
from zipret.figures import blocks

CELLS = ("zipret7t__bpsdrff_1", "zipret7t__sdrff_1", "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__dfxtp_1")
OURS = CELLS[:2]
HOT = "tt_125C_1v80"
COLS = ("tcq", "setup", "hold", "dq")
NAMES = dict(zip(COLS, ("clk-Q", "setup", "hold", "D-to-Q")))
TIMING = 0.02           # clk-to-Q, setup, D-to-Q: the two benches agree within 1.2 % (2 ps steps, 3 ps bisections)
HOLD_PS = 15.0          # see the docstring
REST = 0.005            # leakage and sleep: within 0.04 %; the two leakage states of sdrff_1 lie 3 % apart
OUT = ROOT / "build" / "flop_figures"


def read_compare(text: str):
    """({cell: {figure: (r, f) | value}}, {cell: {point: {figure: (r, f)}}}) from compare.md."""
    summary, points = {}, {}
    pair = lambda s: tuple(float(x) for x in s.split("/"))
    for line in text.splitlines():
        f = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(f) == 10 and f[0] in CELLS:
            summary[f[0]] = dict(zip(COLS + ("leak",), (pair(f[i]) for i in (2, 3, 4, 5, 8))))
            summary[f[0]]["sleep"] = None if f[9] == "-" else float(f[9])
        elif len(f) == 7 and re.fullmatch(r"(tt|ss)_n?\d+C_\dv\d+", f[1]):
            cell = f[0] if f[0] in CELLS else "zipret7t__" + f[0]
            r = {k: pair(f[i]) for k, i in zip(COLS[:3] + ("leak",), (2, 3, 4, 6))}
            r["dq"] = (r["tcq"][0] + r["setup"][0], r["tcq"][1] + r["setup"][1])
            points.setdefault(cell, {})[f[1]] = r
    return summary, points


def worst_points(points) -> dict:
    """{(cell, figure, edge index): the point of that worst (the largest)}."""
    return {(cell, col, i): max(points[cell], key=lambda c: points[cell][c][col][i])
            for cell in CELLS for col in COLS for i in (0, 1)}


def structure_faults(summary, points) -> list[str]:
    """The summary against its own per-point table: each figure the largest over the points."""
    bad = []
    for cell in CELLS:
        for col in COLS + ("leak",):
            for i in (0, 1):
                want = max(p[col][i] for p in points[cell].values())
                # compare.md prints ps to 1 ps (D-to-Q: a sum of two rounded figures) and nW to 1 pW
                if abs(summary[cell][col][i] - want) > (0.0005 if col == "leak" else 1.0):
                    bad.append(f"{cell} {col} {'rf'[i]}: summary {summary[cell][col][i]:g}, worst point {want:g}")
    return bad


def _job(args):
    kind, cell, c = args
    net, sub = _netlist(cell)
    w = OUT / cell / c
    if kind == "timing":
        return args, F.timing(net, sub, c, w)
    return args, dict(F.leakage(net, sub, c, w), sleep=F.sleep(net, sub, c, w) if cell in OURS else None)


def _netlist(cell):
    """The Magic extraction the flop bench read (zipret.sim.flop.netlist: the only thing shared)."""
    from zipret.sim.flop import netlist
    key = cell.split("__", 1)[1] if cell.startswith("zipret7t__") else cell
    return netlist(key)


@pytest.fixture(scope="module")
def indep():
    summary, points = read_compare((ROOT / "reports" / "compare.md").read_text())
    where = worst_points(points)
    jobs = sorted({("timing", cell, c) for (cell, _, _), c in where.items()}) + [("rest", cell, HOT) for cell in CELLS]
    with ProcessPoolExecutor(max(1, JOBS)) as ex:
        got = dict(ex.map(_job, jobs))
    return got


def faults(text: str, got: dict) -> list[str]:
    """What the independent bench finds wrong in a compare.md text: each figure of the summary at
    the point its per-point table names (hold in ps, the rest relative), by cell and figure."""
    summary, points = read_compare(text)
    where = worst_points(points)
    bad = structure_faults(summary, points)
    for cell in CELLS:
        for col in COLS:
            for i, e in enumerate("rf"):
                t = got.get(("timing", cell, where[(cell, col, i)]))
                if t is None:
                    bad.append(f"{cell} {NAMES[col]} {e}: its point {where[(cell, col, i)]} was not simulated")
                    continue
                sim = (t["setup"][e] + t["tcq"][e] if col == "dq" else t[col][e]) * 1e12
                rep = summary[cell][col][i]
                off = abs(rep - sim) > HOLD_PS if col == "hold" else abs(rep / sim - 1) > TIMING
                if off:
                    bad.append(f"{cell} {NAMES[col]} {e}: compare.md {rep:g} ps, independent {sim:.1f} ps")
        rest = got[("rest", cell, HOT)]
        for i, q in enumerate(("q0", "q1")):
            if abs(summary[cell]["leak"][i] / (rest[q] * 1e9) - 1) > REST:
                bad.append(f"{cell} leak {q.upper()}: compare.md {summary[cell]['leak'][i]:g} nW, independent {rest[q] * 1e9:.3f} nW")
        if cell in OURS and abs(summary[cell]["sleep"] / (rest["sleep"] * 1e9) - 1) > REST:
            bad.append(f"{cell} sleep: compare.md {summary[cell]['sleep']:g} nW, independent {rest['sleep'] * 1e9:.3f} nW")
    return bad


COMPARE = lambda: (ROOT / "reports" / "compare.md").read_text()


def test_the_summary_is_the_worst_of_the_points():
    assert structure_faults(*read_compare(COMPARE())) == []


@pytest.mark.parametrize("order", [0, 1])
def test_a_best_point_for_the_worst_fails_the_structure(order):
    """Unequal points in either order: a summary holding the smaller of two points fails."""
    pts = [{"tcq": (2.0, 1.0), "setup": (1.0, 1.0), "hold": (1.0, 1.0), "leak": (1.0, 1.0), "dq": (3.0, 2.0)},
           {"tcq": (9.0, 1.0), "setup": (1.0, 1.0), "hold": (1.0, 1.0), "leak": (1.0, 1.0), "dq": (10.0, 2.0)}]
    pts = pts[::-1] if order else pts
    points = {c: {"a": pts[0], "b": pts[1]} for c in CELLS}
    summary = {c: {"tcq": (9.0, 1.0), "setup": (1.0, 1.0), "hold": (1.0, 1.0), "leak": (1.0, 1.0), "dq": (10.0, 2.0)} for c in CELLS}
    assert structure_faults(summary, points) == []
    summary[CELLS[0]]["tcq"] = (2.0, 1.0)
    assert structure_faults(summary, points) == [f"{CELLS[0]} tcq r: summary 2, worst point 9"]


def test_the_readme_states_compare_mds_figures():
    """The README's flops-summary block: D-to-Q of the four flops, leakage and sleep of ours, the
    numbers of compare.md's summary rows."""
    summary, _ = read_compare(COMPARE())
    text = blocks((ROOT / "README.md").read_text())["flops-summary"][1]
    dq = dict(re.findall(r"(\w+_1) (\d+/\d+)", text.split("Worst D-to-Q r/f:")[1].split(" ps")[0]))
    for cell in CELLS:
        assert dq[cell.split("__")[1]] == "%d/%d" % summary[cell]["dq"], (cell, dq)
    for cell in OURS:
        k = cell.split("__")[1]
        assert re.search(rf"{k} {summary[cell]['leak'][0]:.3f}/{summary[cell]['leak'][1]:.3f}", text), (k, text)
        assert re.search(rf"{k} {summary[cell]['sleep']:.3f}", text.split("sleep")[-1]), (k, text)


@pytest.mark.xdist_group("flop-figures")
def test_every_reported_figure_agrees_with_the_independent_bench(indep):
    bad = faults(COMPARE(), indep)
    assert bad == [], bad


def _summary_cell(text, cell, col, edit):
    """compare.md with one summary cell's text edited."""
    out = []
    for line in text.splitlines():
        f = line.split("|")
        if len(f) == 12 and f[1].strip() == cell:
            f[col] = f" {edit(f[col].strip())} "
            line = "|".join(f)
        out.append(line)
    return "\n".join(out) + "\n"


SWAP = lambda s: "/".join(s.split("/")[::-1])
DOUBLE = lambda s: "/".join(str(2 * float(x)) for x in s.split("/"))


@pytest.mark.xdist_group("flop-figures")
@pytest.mark.parametrize("cell,col,edit,named", [
    (CELLS[0], 6, SWAP, "D-to-Q"), (CELLS[1], 6, SWAP, "D-to-Q"), (CELLS[3], 6, SWAP, "D-to-Q"),
    (CELLS[0], 3, DOUBLE, "clk-Q"), (CELLS[2], 4, DOUBLE, "setup"), (CELLS[0], 5, DOUBLE, "hold"),
    (CELLS[1], 9, SWAP, "leak"), (CELLS[0], 10, DOUBLE, "sleep")])
def test_a_damaged_report_fails_by_cell_and_figure(indep, cell, col, edit, named):
    """The issue's exchange (D-to-Q written fall/rise) and its kin, each in one cell of a copy of
    compare.md's summary: the faults name that cell and figure and no other cell."""
    bad = faults(_summary_cell(COMPARE(), cell, col, edit), indep)
    assert bad and all(b.startswith(cell) and named in b for b in bad if "summary" not in b), bad
    assert any(named in b for b in bad), bad
