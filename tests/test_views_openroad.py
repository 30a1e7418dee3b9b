"""OpenROAD reads the committed LEF views: every cell, on the project's SITE, at 2.38 um."""
import os
import subprocess
from pathlib import Path

from zipret.cells.recipes import RECIPES, cell_name
from zipret.checks.tools import require

ROOT = Path(__file__).resolve().parents[1]


def test_openroad_reads_the_views():
    require("openroad")
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    env = dict(os.environ, TECH_LEF=str(flow / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"),
               SITE_LEF=str(ROOT / "lib/zipret7t_site.lef"), CELL_LEF=str(ROOT / "lib/zipret7t.lef"))
    p = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "zipret/views/tcl/read_lef.tcl")],
                       env=env, capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out[-2000:]
    assert "ERROR" not in out, out[-2000:]
    masters = {l.split()[1]: l.split()[2:] for l in out.splitlines() if l.startswith("ZIPRET_MASTER ")}
    assert set(masters) == {cell_name(k) for k in RECIPES}
    for name, (w, h, site) in masters.items():
        assert int(h) == 2380 and site == "zipret7t_site", (name, w, h, site)
        assert int(w) % 460 == 0, (name, w)
