"""The row-cell delay report (make compare, reports/rowcells_delay.md) from this run: every row cell
beside its kit cell at both sign-off corners, each figure finite; its worst feeds the unmet list;
every figure as committed. One worker runs them in this order."""
import math

import pytest
from conftest import ROOT, make

from zipret import figures
from zipret.report import DELAY_PAIRS
from zipret.sim.corners import SIGNOFF
from zipret.unmet import this_run

pytestmark = pytest.mark.xdist_group("rowcell_delay")


def test_rowcell_delay_report_covers_every_pair_at_both_corners():
    r = make("compare")
    want = {f"{k}@{c}" for k, *_ in DELAY_PAIRS for c in SIGNOFF}
    assert set(r) == want, set(r) ^ want
    assert all(math.isfinite(v["worst"]) and v["rise"] > 0 and v["fall"] > 0 for v in r.values()), r
    assert this_run(ROOT / "reports" / "rowcells_delay.md")


def test_rowcell_delay_figures_equal_the_committed_report():
    """After make compare: every figure of this run's rowcells_delay.md as committed (zipret/figures.py)."""
    assert this_run(ROOT / "reports" / "rowcells_delay.md")
    bad = figures.check("reports/rowcells_delay.md")
    assert not bad, "figures changed against the committed text (commit the regenerated file):\n" + "\n".join(bad)
