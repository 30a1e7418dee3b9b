"""OpenROAD reads the committed LEF views: every cell, on the project's SITE, at 2.38 um."""
from pathlib import Path

from zipret.cells.recipes import RECIPES, cell_name
from zipret.checks.views import openroad_reads

ROOT = Path(__file__).resolve().parents[1]


def test_openroad_reads_the_views():
    r = openroad_reads(ROOT / "lib/zipret7t.lef", ROOT / "lib/zipret7t_site.lef",
                       ROOT / "build/gates_views/openroad_committed")
    assert r["ok"], r
    masters = r["masters"]
    assert set(masters) == {cell_name(k) for k in RECIPES}
    for name, (w, h, site) in masters.items():
        assert int(h) == 2380 and site == "zipret7t_site", (name, w, h, site)
        assert int(w) % 460 == 0, (name, w)
