"""`python -m zipret.characterize.run [-j N] [--corners a,b] [--out lib]`: characterize every cell at
the Liberty corners and write lib/zipret7t__<corner>.lib (file names like the kit's).

Each measurement is a job (one arc table, one flop output's clock table, one flop's constraints,
caps, leakage) run in parallel; a job's decks are reused while they are unchanged (sim.leak)."""
import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..cells.generate import build, write_gds
from ..cells.recipes import RECIPES, cell_name
from ..checks.extract import extract
from ..checks.tools import require
from ..sim.corners import corner
from ..tech.template import LIB
from . import arcs as A
from . import measure as M
from .liberty import library

CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "tt_n40C_1v80", "tt_125C_1v80")
OUT = Path("build/char")


def netlist(key, d: Path | None = None) -> Path:
    d = Path(d or OUT / "cells").resolve()
    d.mkdir(parents=True, exist_ok=True)
    v = build(key)
    g = d / f"{v.name}.gds"
    write_gds(v, g)
    return extract(g, v.name, d / f"{v.name}.spice", "rc")


def jobs_of(key, c):
    r = RECIPES[key]
    if r["kind"] != "logic":
        return []
    js = [("caps", key, c, None), ("leak", key, c, None)]
    if key in A.FLOP:
        js += [("clock", key, c, y) for y in A.FLOP[key]["clock_arcs"]] + [("cons", key, c, None)]
    else:
        js += [("arc", key, c, i) for i in range(len(A.comb_arcs(key)))]
    return js


def run_job(job):
    kind, key, c, x = job
    net = (OUT / "cells").resolve() / f"{cell_name(key)}.spice"
    work = (OUT / c / key / (kind if x is None else f"{kind}_{x}")).resolve()     # one folder a job
    if kind == "caps":
        return job, M.capacitance(key, net, c, work)
    if kind == "leak":
        return job, M.leakage(key, net, c, work)
    if kind == "clock":
        return job, M.flop_clock_table(key, net, c, x, work)
    if kind == "cons":
        return job, M.constraints(key, net, c, work)
    return job, M.comb_table(key, net, c, A.comb_arcs(key)[x], work)


def characterize(corners, jobs: int, log=print):
    for c in corners:
        corner(c)
    require("ngspice")
    require("magic")
    t0 = time.time()
    with ProcessPoolExecutor(jobs) as ex:
        list(ex.map(netlist, RECIPES))
        todo = [j for c in corners for k in RECIPES for j in jobs_of(k, c)]
        # the long jobs first (flop constraints, clock tables, then the largest cells' arcs), so
        # that none of them is left running alone at the end
        area = {k: build(k).area for k in RECIPES}
        todo.sort(key=lambda j: ({"cons": 0, "clock": 1}.get(j[0], 2), -area[j[1]]))
        res = {c: {k: {"arcs": A.comb_arcs(k) if k in A.FUNCTION and RECIPES[k]["kind"] == "logic" else [],
                       "tables": [], "clock": {}, "caps": {}, "leakage": [], "constraints": []}
                   for k in RECIPES} for c in corners}
        got = dict(ex.map(run_job, todo))
    for (kind, key, c, x), v in sorted(got.items(), key=lambda kv: (kv[0][0], kv[0][1], kv[0][2], str(kv[0][3]))):
        r = res[c][key]
        if kind == "caps":
            r["caps"] = v
        elif kind == "leak":
            r["leakage"] = v
        elif kind == "clock":
            r["clock"][x] = v
        elif kind == "cons":
            r["constraints"] = v
    for c in corners:
        for k in RECIPES:
            if res[c][k]["arcs"]:
                res[c][k]["tables"] = [got[("arc", k, c, i)] for i in range(len(res[c][k]["arcs"]))]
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
