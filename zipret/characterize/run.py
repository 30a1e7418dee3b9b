"""`python -m zipret.characterize.run [-j N] [--corners a,b] [--out lib]`: characterize every cell at
the Liberty corners and write lib/zipret7t__<corner>.lib (file names like the kit's).

Each cell at each corner is a job: one libngspice session in a worker process of its own
(measure.py), the jobs run in parallel."""
import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..cells.generate import build, write_gds
from ..cells.recipes import RECIPES, cell_name
from ..checks.extract import extract
from ..checks.tools import require
from ..sim.spice import fresh_pool
from ..sim.corners import LIBERTY, corner
from ..tech.template import LIB
from . import arcs as A
from . import measure as M
from .liberty import library

CORNERS = LIBERTY
OUT = Path("build/char")


def netlist(key, d: Path | None = None) -> Path:
    d = Path(d or OUT / "cells").resolve()
    d.mkdir(parents=True, exist_ok=True)
    v = build(key)
    g = d / f"{v.name}.gds"
    write_gds(v, g)
    return extract(g, v.name, d / f"{v.name}.spice", "rc")


def jobs_of(key, c):
    return M.parts(key) if RECIPES[key]["kind"] == "logic" else []


def run_job(job):
    """One part of a cell at one corner: one libngspice session (a fresh worker process each, see
    Session)."""
    key, c, part, cells = job
    net = Path(cells) / f"{cell_name(key)}.spice"
    return (key, c, part), M.cell(key, net, c, (OUT / c / key).resolve(), part)


def cells_dir(corners) -> Path:
    """Where a characterization extracts its netlists: a run of one corner has a folder of its own,
    so that the corners' runs can go side by side."""
    return (OUT / ("cells" if len(corners) != 1 else f"cells-{corners[0]}")).resolve()


def characterize(corners, jobs: int, log=print):
    for c in corners:
        corner(c)
    require("ngspice")
    require("magic")
    t0 = time.time()
    cells = cells_dir(corners)
    with ProcessPoolExecutor(jobs) as ex:
        list(ex.map(netlist, RECIPES, [cells] * len(RECIPES)))
    todo = [(k, c, part, str(cells)) for c in corners for k in RECIPES for part in jobs_of(k, c)]
    # the long jobs first (the flops' parts, then the largest cells), so that none is left running alone
    area = {k: build(k).area for k in RECIPES}
    todo.sort(key=lambda j: (j[0] not in A.FLOP, -area[j[0]], j[2]))
    with fresh_pool(jobs) as pool:
        got = dict(pool.imap_unordered(run_job, todo))
    res = {c: {} for c in corners}
    for c in corners:
        for k in RECIPES:
            if jobs_of(k, c):
                res[c][k] = M.merge(k, {part: got[(k, c, part)] for part in jobs_of(k, c)})
    for c in corners:
        for k in RECIPES:
            res[c].setdefault(k, M.empty())
    log(f"characterize: {len(todo)} jobs over {len(corners)} corners in {time.time() - t0:.0f} s")
    return res


def lib_name(c):
    return f"{LIB}__{c}.lib"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("-j", type=int, default=4)
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--out", default="lib")
    a = ap.parse_args(argv)
    corners = a.corners.split(",")
    res = characterize(corners, a.j)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    for c in corners:
        (out / lib_name(c)).write_text(library(c, res[c]))
        print(f"wrote {out / lib_name(c)}")


if __name__ == "__main__":
    sys.exit(main())
