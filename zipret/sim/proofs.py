"""The proof benches, every job in parallel; writes build/signoff/proofs.json.

  python -m zipret.sim.proofs [-j N]

Jobs: the BPS-DRFF chain and the mux-scan reference chain at the six proof points; the must-fail
variants made by the generator (D/SI swapped: chain and single-cell bench at every point; shadow
latch on the switched ground: chain at 125 C). Each job reports what it measured; pass/fail is
decided by tests/test_proofs.py, not here.
"""
import argparse
import json
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..cells.generate import build_variant, write_gds
from ..cells.verilog import library_verilog
from ..checks.extract import extract
from .bench import simulate
from .chain import PROOF, run_chain

OUT = Path("build/proofs")


def jobs():
    out = [("chain", f, c, "") for f in ("bpsdrff_1", "sdrff_1") for c in PROOF]
    out += [("chain", "bpsdrff_1", c, "swap_d_si") for c in PROOF]
    out += [("cell", "bpsdrff_1", c, "swap_d_si") for c in ("tt_027C_1v80", "ss_027C_1v60")]
    out += [("chain", "bpsdrff_1", c, "shadow_on_vgnd") for c in PROOF if c.endswith(("125C_1v80", "125C_1v60"))]
    return out


def one(job):
    kind, flop, c, variant = job
    t = time.time()
    work = (OUT / f"{kind}-{flop}-{variant or 'ok'}" / c).resolve()
    verilog = work / "zipret7t.v"
    work.mkdir(parents=True, exist_ok=True)
    verilog.write_text(library_verilog())
    if kind == "chain":
        r = run_chain(flop, c, work, verilog, variant)
    else:     # the variant alone on the per-cell bench of the sign-off
        v = build_variant(flop, variant)
        g = work / f"{v.name}.gds"
        write_gds(v, g)
        bad, _ = simulate(flop, extract(g, v.name, work / "rc.spice", "rc"), verilog, c, work / "sim")
        r = dict(mismatches=bad)
    r["seconds"] = round(time.time() - t, 1)
    return "|".join(job), r


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("-j", type=int, default=4)
    a = ap.parse_args(argv)
    t = time.time()
    # variants are routed once, before the pool (each job would route its own copy otherwise)
    for v in sorted({(f, var) for _, f, _, var in jobs() if var}):
        build_variant(*v)
    res = {}
    with ProcessPoolExecutor(a.j) as ex:
        for k, r in ex.map(one, jobs()):
            res[k] = r
            print(f"proofs {k:45s} mismatches {len(r['mismatches'])} ({r['seconds']} s)", flush=True)
    out = Path("build/signoff/proofs.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"seconds": round(time.time() - t, 1), "results": res}, indent=1))
    print(f"proofs: {len(res)} jobs in {time.time() - t:.1f} s")


if __name__ == "__main__":
    main()
