"""The row-cell delay report (make compare, reports/rowcells_delay.md) from this run: every row cell
beside its kit cell at both sign-off corners, each figure finite; its worst feeds the unmet list."""
import math

from conftest import ROOT, make

from zipret.report import DELAY_PAIRS
from zipret.sim.corners import SIGNOFF
from zipret.unmet import this_run


def test_rowcell_delay_report_covers_every_pair_at_both_corners():
    r = make("compare")
    want = {f"{k}@{c}" for k, *_ in DELAY_PAIRS for c in SIGNOFF}
    assert set(r) == want, set(r) ^ want
    assert all(math.isfinite(v["worst"]) and v["rise"] > 0 and v["fall"] > 0 for v in r.values()), r
    assert this_run(ROOT / "reports" / "rowcells_delay.md")
