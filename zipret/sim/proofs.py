"""The proof benches, every job in parallel; writes build/signoff/proofs.json.

  python -m zipret.sim.proofs [-j N] [--job BENCH:FLOP:CORNER ...] [--out FILE]

A job is a bench, a flop and a corner: `chain` is the four-flop scan chain (sim/chain.py), `cell`
the flop alone on the per-cell bench of the sign-off (sim/bench.py) at that corner. The default
jobs are the BPS-DRFF chain and the mux-scan reference chain at the six proof points. Each job
reports what it measured under the key "BENCH|FLOP|CORNER"; pass/fail is decided by the tests
(tests/test_proofs.py), not here. The tests run the same command on copies of the sources with a
planted fault (tests/faults/) to show that the benches catch it.
"""
import argparse
import json
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..cells.generate import build, write_gds
from ..cells.recipes import RECIPES
from ..cells.verilog import library_verilog
from ..checks.extract import extract
from .bench import simulate
from .chain import PROOF, SCAN_OUT, run_chain
from .corners import corner
from .levels import STILL, TOGGLES, footer_off, still, toggles

OUT = Path("build/proofs")
CHAIN_MIN_COMPARED = 100    # the chain stimulus visits every step: fewer compared values means a lost measurement
BENCHES = ("chain", "cell")
DEFAULT = [f"chain:{f}:{c}" for f in ("bpsdrff_1", "sdrff_1") for c in PROOF]


def parse_job(text: str) -> tuple[str, str, str]:
    """'BENCH:FLOP:CORNER' -> (bench, flop, corner); anything unknown is refused by name."""
    parts = text.split(":")
    if len(parts) != 3:
        raise ValueError(f"job {text!r}: expected BENCH:FLOP:CORNER")
    bench, flop, c = parts
    if bench not in BENCHES:
        raise ValueError(f"job {text!r}: unknown bench {bench!r}; known: {', '.join(BENCHES)}")
    if flop not in RECIPES or flop not in SCAN_OUT:
        raise ValueError(f"job {text!r}: unknown flop {flop!r}; known: {', '.join(k for k in SCAN_OUT if k in RECIPES)}")
    corner(c)           # raises on an unknown corner
    return bench, flop, c


def one(job):
    bench, flop, c = job
    t = time.time()
    work = (OUT / f"{bench}-{flop}" / c).resolve()
    verilog = work / "zipret7t.v"
    work.mkdir(parents=True, exist_ok=True)
    verilog.write_text(library_verilog())
    if bench == "chain":
        r = run_chain(flop, c, work, verilog)
    else:
        v = build(flop)
        g = work / f"{v.name}.gds"
        write_gds(v, g)
        bad, _ = simulate(flop, extract(g, v.name, work / "rc.spice", "rc"), verilog, c, work / "sim")
        r = dict(mismatches=bad)
    r["seconds"] = round(time.time() - t, 1)
    return "|".join(job), r


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("-j", type=int, default=4)
    ap.add_argument("--job", action="append", help="BENCH:FLOP:CORNER (repeatable); default: the proof chains")
    ap.add_argument("--out", type=Path, default=Path("build/signoff/proofs.json"))
    a = ap.parse_args(argv)
    try:
        jobs = [parse_job(j) for j in (a.job or DEFAULT)]
    except ValueError as e:
        ap.error(str(e))
    t = time.time()
    # each flop is routed once, before the pool (each job would route its own copy otherwise)
    for f in sorted({f for _, f, _ in jobs}):
        build(f)
    res = {}
    with ProcessPoolExecutor(a.j) as ex:
        for k, r in ex.map(one, jobs):
            res[k] = r
            print(f"proofs {k:45s} mismatches {len(r['mismatches'])} ({r['seconds']} s)", flush=True)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(json.dumps({"seconds": round(time.time() - t, 1), "results": res}, indent=1))
    print(f"proofs: {len(res)} jobs in {time.time() - t:.1f} s")



def chain_faults(r: dict, q_still: bool) -> list[str]:
    """What one chain run fails, each term named: fewer than CHAIN_MIN_COMPARED values compared, a
    mismatch against the model, every Q on its own (still in shift for BPS-DRFF, toggling for the
    mux-scan reference), and the footer really off in sleep (the virtual ground near VPWR)."""
    vdd, bad = r["vdd"], []
    if r["compared"] < CHAIN_MIN_COMPARED:
        bad.append(f"only {r['compared']} values compared (at least {CHAIN_MIN_COMPARED})")
    bad += [f"mismatch: {m}" for m in r["mismatches"][:10]]
    for q, s in sorted(r["swing"].items()):
        if q_still and not still(s, vdd):
            bad.append(f"{q} moved {s * 1e3:.0f} mV while shifting (still: under {STILL * vdd * 1e3:.0f})")
        if not q_still and not toggles(s, vdd):
            bad.append(f"{q} swung {s * 1e3:.0f} mV while shifting (toggles: over {TOGGLES * vdd * 1e3:.0f})")
    if not footer_off(r["vgnd_sleep"], vdd):
        bad.append(f"virtual ground {r['vgnd_sleep']:.2f} V in sleep: the footer was not off")
    return bad


if __name__ == "__main__":
    main()
