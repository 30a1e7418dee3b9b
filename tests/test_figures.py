"""The comparison of the committed reports' figures with a run's (zipret/figures.py), on copies of
the committed text: an undamaged copy passes; one figure changed by one unit in its last printed
digit (tests/damage.py) fails naming the file, the line, the table cell and both values; one damaged
file of several fails that file alone; only targets.toml's unrepeatable figures are left out. The
comparisons of this run's reports run after the stages that write them (test_signoff.py,
test_reports.py, test_proofs.py; the unmet list and ci-cost.md in the Makefile)."""
import json
import re
import subprocess
import tomllib

import pytest
from conftest import ROOT
from damage import figure_changed

from zipret import figures as F

REPORTS = sorted(f"reports/{p.name}" for p in (ROOT / "reports").glob("*.md")) + ["README.md"]

# (file, the line's start, which figure of the line, where the message must say it stands)
DAMAGE = [
    ("reports/rowcells.md", "| zipret7t__inv_1 |", 1, "table row 'zipret7t__inv_1', column 'area um2'"),
    ("reports/rowcells.md", "Abutment array", 2, "line"),
    ("reports/rowcells_delay.md", "| ss_100C_1v60 | zipret7t__inv_1 |", 4, "table row 'ss_100C_1v60', column 'worst vs kit'"),
    ("reports/compare.md", "| zipret7t__bpsdrff_1 |", 7, "table row 'zipret7t__bpsdrff_1', column 'D-to-Q r/f ps'"),
    ("reports/compare.md", "| ss_125C_1v60 |", 2, "table row 'ss_125C_1v60', column 'sky130_fd_sc_hd__sdfxtp_1 fJ'"),
    ("reports/shift_breakdown.md", "bpsdrff_1 / sdrff_1 in this chain", 0, "line"),
    ("reports/shift_breakdown.md", "| clock buffers | ick1", 3, "table row 'clock buffers', column '% of the flop'"),
    ("reports/unmet.md", "| bpsdrff-dq |", 5, "table row 'bpsdrff-dq', column 'this run'"),
    ("reports/unmet.md", "unmet: ", 1, "line"),
    ("reports/pareto.md", "| 0 |", 22, "table row '0', column 'D-to-Q ps'"),
    ("reports/pareto.md", "| sky130_fd_sc_hd__dfxtp_1 | 20.0 |", 4, "table row 'sky130_fd_sc_hd__dfxtp_1', column 'leak nW'"),
    ("reports/ci-cost.md", "| sim |", 2, "table row 'sim', column 'ngspice decks'"),
    ("README.md", "| zipret7t__bpsdrff_1 | 49.68 | 118.238 | 66 |", 2, "table row 'zipret7t__bpsdrff_1', column 'transistors'"),
    ("README.md", "| zipret7t__aobuf_2 |", 3, "table row 'zipret7t__aobuf_2', column 'ratio'"),
]


def _line(text: str, start: str) -> int:
    return next(i for i, line in enumerate(text.split("\n"), 1) if line.startswith(start))


def _copy(tmp_path, name: str, text: str):
    p = tmp_path / name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


@pytest.mark.parametrize("name", REPORTS)
def test_an_undamaged_copy_of_a_committed_report_passes(tmp_path, name):
    was = F.committed(name)
    assert F.check(name, _copy(tmp_path, name, was), was) == []
    assert sum(len(x.figures) for x in F.lines(was, F.unrepeatable(name))) > 0, f"{name}: no figure compared"


@pytest.mark.parametrize("name,start,nth,where", DAMAGE)
def test_one_figure_one_unit_off_fails_naming_file_cell_and_both_values(tmp_path, name, start, nth, where):
    was = F.committed(name)
    n = _line(was, start)
    text, a, b = figure_changed(was, n, nth)
    bad = F.check(name, _copy(tmp_path, name, text), was)
    print(bad)
    assert len(bad) == 1, bad
    assert bad[0].startswith(name) and f"line {n}" in bad[0] and where in bad[0], bad
    assert f": {a} committed, {b} now" in bad[0], bad


def test_one_damaged_file_of_several_fails_that_file_alone(tmp_path):
    committed = {name: F.committed(name) for name in REPORTS}
    name, start, nth, _ = DAMAGE[3]                     # compare.md
    damaged, a, b = figure_changed(committed[name], _line(committed[name], start), nth)
    bad = {f: F.check(f, _copy(tmp_path, f, damaged if f == name else t), t) for f, t in committed.items()}
    assert [f for f, d in bad.items() if d] == [name], bad


def test_text_around_the_figures_is_compared(tmp_path):
    """A word changed, a row dropped: the line is named."""
    name = "reports/rowcells.md"
    was = F.committed(name)
    n = _line(was, "| zipret7t__buf_2 |")
    rows = was.split("\n")
    rows[n - 1] = rows[n - 1].replace("| match |", "| FAIL |")
    bad = F.check(name, _copy(tmp_path, name, "\n".join(rows)), was)
    assert bad and all(f"line {n}" in d for d in bad), bad
    del rows[n]
    bad = F.check(name, _copy(tmp_path, name, "\n".join(rows)), was)
    assert any(f"line {n + 1} (committed)" in d and "zipret7t__buf_4" in d for d in bad), bad


def test_only_the_unrepeatable_figures_are_left_out(tmp_path):
    """ci-cost.md's CPU and wall seconds change freely; the ngspice counts of the same row do not.
    rowcells.md leaves out exactly its four step wall times, unmet.md its test minutes alone."""
    name = "reports/ci-cost.md"
    was = F.committed(name)
    n = _line(was, "| proofs |")
    for nth in (0, 1):                                   # CPU s, wall s
        text, _, _ = figure_changed(was, n, nth)
        assert F.check(name, _copy(tmp_path, name, text), was) == []
    text, _, _ = figure_changed(was, n, 3)                # ngspice sessions
    assert F.check(name, _copy(tmp_path, name, text), was)

    def left_out(name):
        text = F.committed(name)
        every = sum(len(F.FIGURE.findall(x)) for x in text.split("\n"))
        return every - sum(len(x.figures) for x in F.lines(text, F.unrepeatable(name)))
    assert left_out("reports/rowcells.md") == 4
    assert left_out("reports/unmet.md") == 1
    for name in ("reports/rowcells_delay.md", "reports/compare.md", "reports/shift_breakdown.md", "README.md"):
        assert left_out(name) == 0, name


def _meter_document(root, cpu: float, wall: float, decks: int = 3, yard: float = 0.5) -> str:
    """ci-cost.md as the meter writes it (zipret/meter.py: document), for a clone at `root` (a git
    checkout of its own) whose every stage cost `cpu` and `wall` seconds."""
    from zipret import meter
    c = {s: {"cpu": cpu, "wall": wall, "ngspice_batch": decks, "ngspice_sessions": 4} for s in meter.STAGES}
    c["test"] = {"cpu": cpu * 40, "wall": wall * 40, "ngspice_batch": decks * 20, "ngspice_sessions": 80, "cores": 8}
    (root / "build" / "signoff").mkdir(parents=True, exist_ok=True)
    (root / "build" / "signoff" / "yardstick.json").write_text(json.dumps({"cpu": yard}))
    return "\n".join(meter.document(root, c, meter.table(c))) + "\n"


@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    root = tmp_path_factory.mktemp("clone")
    for cmd in (["init", "-q"], ["-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "--allow-empty", "-m", "t"]):
        subprocess.run(["git", "-C", str(root)] + cmd, check=True, capture_output=True)
    return root


def test_ci_cost_as_the_meter_writes_it_differs_in_cpu_and_wall_alone(tmp_path, clone):
    """Two bench-ci documents whose CPU, wall and yardstick seconds differ compare equal; one more
    ngspice deck a stage fails, naming the stage's row."""
    name = "reports/ci-cost.md"
    a = _meter_document(clone, 100.0, 50.0)
    assert F.check(name, _copy(tmp_path, name, _meter_document(clone, 137.0, 71.0, yard=0.7)), a) == []
    bad = F.check(name, _copy(tmp_path, name, _meter_document(clone, 100.0, 50.0, decks=4)), a)
    assert bad and any("table row 'drc', column 'ngspice decks': 3 committed, 4 now" in d for d in bad), bad


def _unmet_list(minutes: float, met: bool) -> str:
    """reports/unmet.md as zipret/unmet.py writes it, with the session's wall minutes met or not."""
    from zipret import unmet
    row = dict(id="test-minutes", what="make test, the whole check, wall time", target="<= 60 min",
               got=f"{minutes:.4g} min", why="" if met else "over the limit")
    other = dict(id="bpsdrff-dq", what="bpsdrff_1 worst D-to-Q", target="<= 1137 ps", got="1737 ps", why="over the limit")
    return unmet.markdown([other] + ([] if met else [row]), [row] if met else [])


def test_unmet_list_differs_in_the_session_minutes_alone(tmp_path):
    """The session's wall minutes change freely, met or not; a row moving between met and unmet,
    or another figure, fails."""
    name = "reports/unmet.md"
    for met in (True, False):
        assert F.check(name, _copy(tmp_path, name, _unmet_list(13.2, met)), _unmet_list(21.7, met)) == []
    assert F.check(name, _copy(tmp_path, name, _unmet_list(61.2, False)), _unmet_list(13.2, True))
    damaged = _unmet_list(13.2, True).replace("| 1737 ps |", "| 1738 ps |")
    bad = F.check(name, _copy(tmp_path, name, damaged), _unmet_list(13.2, True))
    assert len(bad) == 1 and "table row 'bpsdrff-dq', column 'this run': 1737 committed, 1738 now" in bad[0], bad


def test_every_unrepeatable_row_names_a_figure_of_its_file_and_is_in_the_docstring(clone):
    """No row of targets.toml's [[unrepeatable]] is dead: each leaves out a figure of the committed
    file (ci-cost.md: of the text the meter writes today, which has the yardstick's line; unmet.md's
    test-minutes: of the list as unmet.py writes it with that figure unmet, for its row, and met, for
    the met line, since a two-core run under the limit puts it there), each gives its reason, and
    zipret/figures.py's docstring names its file."""
    for u in tomllib.loads(F.TARGETS.read_text())["unrepeatable"]:
        text = (_meter_document(clone, 100.0, 50.0) if u["file"] == "reports/ci-cost.md" else
                _unmet_list(61.2, met=False) if u.get("row") == "test-minutes" else
                _unmet_list(13.2, met=True) if "test-minutes" in u.get("text", "") else F.committed(u["file"]))
        every = sum(len(F.FIGURE.findall(x)) for x in text.split("\n"))
        kept = sum(len(x.figures) for x in F.lines(text, [u]))
        assert kept < every, f"unrepeatable row leaves nothing out of {u['file']}: {u}"
        assert u["reason"] and u["file"] in F.__doc__, u


def test_readme_tables_are_generated_blocks_holding_rowcells_tables():
    """README.md's two tables and the array's counts stand between generated markers and are the
    text of the committed reports/rowcells.md (one run's data); its flop figures and shift
    breakdown stand in blocks of their own (make flops-compare writes them beside compare.md and
    shift_breakdown.md, and test_proofs compares them)."""
    blocks = F.blocks(F.committed("README.md"))
    rowcells = F.committed("reports/rowcells.md")
    assert set(blocks) == {"rowcells-cells", "rowcells-flops", "flops-summary", "shift-breakdown"}
    for k in ("rowcells-cells", "rowcells-flops"):
        body = blocks[k][1]
        assert body.startswith("| cell |") and body in rowcells, body[:200]
    assert "reports/compare.md" in blocks["flops-summary"][1]
    assert "reports/shift_breakdown.md" in blocks["shift-breakdown"][1]
    again = F.splice(F.committed("README.md"), "rowcells-cells", blocks["rowcells-cells"][1])
    assert again == F.committed("README.md")


def test_the_unmet_list_and_ci_cost_are_compared_after_they_are_written():
    """The Makefile: make test compares reports/unmet.md after writing it (pass or fail), make
    bench-ci compares reports/ci-cost.md after the meter writes it; a difference fails the target."""
    mk = (ROOT / "Makefile").read_text()
    test = re.search(r"^test:.*?(?=^\S)", mk, re.S | re.M).group(0)
    assert re.search(r"-m zipret\.unmet; \$\(PY\) -m zipret\.figures reports/unmet\.md \|\| rc=1; exit \$\$rc", test), test
    bench = re.search(r"^bench-ci:.*?(?=^\S)", mk, re.S | re.M).group(0)
    assert re.search(r"--out reports/ci-cost\.md; \\\n\t\$\(PY\) -m zipret\.figures reports/ci-cost\.md \|\| rc=1; exit \$\$rc", bench), bench


# where each report of reports/ is compared with the committed text after the stage that writes it
COMPARED = {"rowcells.md": "tests/test_signoff.py", "rowcells_delay.md": "tests/test_reports.py",
            "compare.md": "tests/test_proofs.py", "shift_breakdown.md": "tests/test_proofs.py",
            "pareto.md": "tests/test_proofs.py", "unmet.md": "Makefile", "ci-cost.md": "Makefile"}
# the rest: no text figures of their own to parse, or checked by their own rerun
OTHER = {"pareto.csv": "make size-check reruns its first rows (tests/test_sizing.py, 1 %)",
         "pareto.png": "a picture of pareto.csv's rows, drawn by make size alone"}


def test_every_report_is_compared_where_it_is_written():
    """A report added to reports/ without a comparison fails here; so does a comparison dropped."""
    assert {p.name for p in (ROOT / "reports").iterdir()} == set(COMPARED) | set(OTHER)
    for name, where in COMPARED.items():
        text = (ROOT / where).read_text()
        assert f'figures.check("reports/{name}"' in text or f"zipret.figures reports/{name}" in text, (name, where)
    assert 'figures.check("README.md")' in (ROOT / "tests/test_signoff.py").read_text()


# -- README.md's prose holds no measured figure (issue 36: prose figures no run wrote) ---------------

PROSE = [
    ("bpsdrff_1 204 fJ a shift cycle", "204 fJ"),
    ("Worst D-to-Q 1737 / 1373 ps at ss", "1737 / 1373 ps"),
    ("leakage 1.37 nW at tt 125 C", "1.37 nW"),
    ("a tap draws 9 pA", "9 pA"),
    ("make test took 34.3 CPU minutes", "34.3 CPU minutes"),
    ("CI: 293 passed", "293 passed"),
    ("so BPS-DRFF costs 90-92 % more", "costs 90-92 %"),
    ("it saves 5.4 % against sdrff_1", "saves 5.4 %"),
    ("the input capacitance is 8.9 fF", "8.9 fF"),
]


@pytest.mark.parametrize("line,figure", PROSE)
def test_a_measured_figure_in_the_readme_prose_fails_naming_line_and_figure(tmp_path, line, figure):
    """A measured figure written into README.md's prose (no stage writes it again, so a changed
    report would leave it behind) fails the README's check, naming the line and the figure."""
    was = F.committed("README.md")
    at = _line(was, "## Status")
    lines = was.split("\n")
    lines.insert(at, line)
    bad = F.check("README.md", _copy(tmp_path, "README.md", "\n".join(lines)), was)
    assert bad == [f"README.md line {at + 1}: a measured figure outside the generated blocks: '{figure}'"], bad


def test_a_figure_inside_a_generated_block_or_on_a_limit_line_is_not_prose():
    """The same figures inside a generated block (compared with the committed block instead), or
    on a line that says it states a specification value, are not prose figures."""
    text = ("intro\n<!-- generated: x -->\n\nbpsdrff_1 204 fJ\n\n<!-- end generated: x -->\n"
            "the leakage limit of 2 nW (targets.toml)\n")
    assert F.prose_figures(text) == []
    assert F.prose_figures(text + "measured 2 nW\n") == [(8, "2 nW")]


@pytest.mark.parametrize("a,b,want", [
    ((1.0, 2.0), (3.0, 4.0), "saves 50.0-66.7 %"),
    ((3.0, 4.0), (1.0, 2.0), "costs 100.0-200.0 % more"),
])
def test_verdict_words_saving_or_cost_by_the_figures_both_orders(a, b, want):
    """figures.verdict over two points: a lower than b at both is a saving (the least and greatest
    saving in order), higher at both a cost; the inputs swapped swap the words."""
    assert F.verdict({"p1": (a[0], b[0]), "p2": (a[1], b[1])}) == want


@pytest.mark.parametrize("order", [0, 1])
def test_verdict_never_writes_a_saving_where_a_point_costs(order):
    """One point saves 10 %, another costs 10 % more: both are written, each with its point, in
    either order of the points."""
    pts = [("tt", (0.9, 1.0)), ("ss", (1.1, 1.0))][::1 if order else -1]
    v = F.verdict(dict(pts))
    assert v == "saves 10.0 % at tt and costs 10.0 % more at ss", v


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 3.0, 1.0]])
def test_span_is_least_then_greatest_whatever_the_order(values):
    assert F.span(values) == "1.0-3.0" and F.span([2.0, 2.0]) == "2.0"


def test_write_blocks_replaces_only_the_named_blocks(tmp_path):
    p = tmp_path / "README.md"
    p.write_text("a\n<!-- generated: one -->\n\nold\n\n<!-- end generated: one -->\nb\n"
                 "<!-- generated: two -->\n\nkeep\n\n<!-- end generated: two -->\n")
    F.write_blocks({"one": "new"}, p)
    assert F.blocks(p.read_text()) == {"one": (4, "new"), "two": (10, "keep")}
