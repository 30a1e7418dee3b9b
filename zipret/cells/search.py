"""Placement search for a schematic-driven cell: anneal seeds x spreads, route each in parallel,
print width and outcome (the failing nets when it does not route). The winners go into the recipe's
`placement` list, so `make` routes one placement, not the search.

  python -m zipret.cells.search bpsdrff_1 --seeds 1-8 --spreads 0.14,0.3 -j 8
"""
import argparse
import time
from concurrent.futures import ProcessPoolExecutor

from ..placement.rows import breaks, density
from ..routing.channel import RouteError
from .generate import place, route
from .recipes import FLOPS, RECIPES

CANDIDATES = {**RECIPES, **FLOPS}


def attempt(job):
    key, seed, spread = job
    r = CANDIDATES[key]
    seq, cols, w, taps = place(r, seed, spread)
    t = time.time()
    try:
        route(r, cols, w, taps)
        out = "routes"
    except RouteError as e:
        out = str(e)
    return (f"{key} seed {seed} spread {spread}: {w:.2f} um, {breaks(seq)} breaks, worst cut "
            f"{density(seq)[0]}: {out} ({time.time() - t:.0f} s)")


def _range(text):
    a, _, b = text.partition("-")
    return list(range(int(a), int(b or a) + 1))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cell")
    ap.add_argument("--seeds", default="1-4")
    ap.add_argument("--spreads", default="0.14,0.3")
    ap.add_argument("-j", type=int, default=4)
    a = ap.parse_args(argv)
    if a.cell not in CANDIDATES or "netlist" not in CANDIDATES[a.cell]:
        ap.error(f"{a.cell!r} is not a schematic-driven cell")
    jobs = [(a.cell, s, float(sp)) for s in _range(a.seeds) for sp in a.spreads.split(",")]
    with ProcessPoolExecutor(a.j) as ex:
        for line in ex.map(attempt, jobs):
            print(line, flush=True)


if __name__ == "__main__":
    main()
