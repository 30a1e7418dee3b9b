"""The sizing loop: widths -> layout -> DRC/LVS -> Magic extraction -> ngspice -> Pareto.

  python -m zipret.sizing.loop [--cell bpsdrff_1] [--budget N] [--batch B] [--seed S] [-j N]
  python -m zipret.sizing.loop --check --budget N     # CI: rerun, compare with reports/pareto.csv

Search: batch 0 is the recipe's sizing and the first Sobol points (scrambled, seeded); every later
batch is an evolutionary front update: for each child a weight vector (seeded Dirichlet) picks the
best clean point under a weighted sum of min-max-normalised objectives, the child moves part way
towards a random front member and takes a Gaussian step, and is snapped to the sizing grid. The
same seed and the same measurements give the same candidates, so a run is reproducible.
Objectives (all minimised, worst over tt at -40/27/125 C): D-to-Q (setup + clk-to-Q, rise and
fall), energy per cycle, scan-shift energy per cycle with a logic cone on Q (sim/flop.shift), leakage
holding Q, area. Hold and sleep leakage are reported.
"""
import argparse
import csv
import io
import json
import sys
import time
import warnings
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.stats import qmc

from ..sim.spice import fresh_pool
from . import evaluate, space

OBJ = ("dq", "energy", "shift", "leak", "area")
METRICS = ("area", "dq", "hold", "energy", "shift", "leak", "sleep")
UNIT = {"area": (1, "um2"), "dq": (1e12, "ps"), "hold": (1e12, "ps"), "energy": (1e15, "fJ"),
        "shift": (1e15, "fJ"), "leak": (1e9, "nW"), "sleep": (1e9, "nW")}
KIT = ("sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__dfxtp_1")
CSV = Path("reports/pareto.csv")


def nondominated(rows):
    pts = [r for r in rows if r["status"] == "clean" and all(r.get(k) is not None for k in OBJ)]
    front = []
    for a in pts:
        if not any(all(b[k] <= a[k] for k in OBJ) and any(b[k] < a[k] for k in OBJ) for b in pts if b is not a):
            front.append(a)
    return front


def propose(key, rows, n, rng, seen):
    clean = [r for r in rows if r["status"] == "clean" and all(r.get(k) is not None for k in OBJ)]
    if not clean:
        raise RuntimeError(f"{key}: no clean, measured candidate to improve on (see build/sizing/{key})")
    f = np.array([[r[k] for k in OBJ] for r in clean])
    span = np.where(f.max(0) > f.min(0), f.max(0) - f.min(0), 1.0)
    z = (f - f.min(0)) / span
    front = nondominated(rows)
    out = []
    while len(out) < n:
        w = rng.dirichlet(np.ones(len(OBJ)))
        parent = clean[int(np.argmin(z @ w))]
        mate = front[int(rng.integers(len(front)))]
        u = space.to_unit(key, parent["sizing"])
        u = u + rng.uniform(0, 0.5) * (space.to_unit(key, mate["sizing"]) - u) + rng.normal(0, 0.12, len(u))
        s = space.from_unit(key, u)
        if space.tag(s) not in seen:
            seen.add(space.tag(s))
            out.append(s)
    return out


def evaluate_batch(key, batch, jobs):
    """Layouts in parallel, then every (candidate, corner) simulation in parallel (a process each:
    the timing is a libngspice session)."""
    with ProcessPoolExecutor(jobs) as ex:
        lays = list(ex.map(evaluate.layout, [(key, s) for s in batch]))
    sims = [(key, s, c) for _, s, lay in lays if lay["status"] == "clean" for c in evaluate.CORNERS]
    with fresh_pool(jobs) as pool:
        got = {(space.tag(j[1]), j[2]): r for j, r in pool.map(evaluate.measure, sims)}
    rows = []
    for _, s, lay in lays:
        row = {"sizing": s, "status": lay["status"], "seconds": lay["seconds"], "cpu": lay.get("cpu")}
        if lay["status"] == "clean":
            per = {c: got[(space.tag(s), c)] for c in evaluate.CORNERS}
            row.update(evaluate.summary(lay, per))
            row["seconds"] = round(lay["seconds"] + sum(p["seconds"] for p in per.values()), 1)
            row["cpu"] = (round(lay["cpu"] + sum(p["cpu"] for p in per.values()), 1)
                          if lay.get("cpu") is not None and all("cpu" in p for p in per.values()) else None)
        else:
            row["reason"] = lay.get("reason") or f"DRC {lay.get('drc')} LVS {lay.get('lvs')}"
        rows.append(row)
    return rows


def run(key, budget, batch, seed, jobs, log=print):
    warnings.filterwarnings("ignore", message="The balance properties")
    d = len(space.dims(key))
    sob = qmc.Sobol(d, scramble=True, seed=seed)
    rng = np.random.default_rng(seed)
    first = [space.default(key)] + [space.from_unit(key, u) for u in sob.random(max(batch - 1, 0))]
    seen = {space.tag(s) for s in first}
    rows, todo, t0 = [], first[:budget], time.time()
    while todo:
        t = time.time()
        new = evaluate_batch(key, todo, jobs)
        for r in new:
            r["index"] = len(rows)
            rows.append(r)
        log(f"size {key}: batch of {len(todo)} in {time.time() - t:.0f} s, {len(rows)}/{budget} evaluated, "
            f"front {len(nondominated(rows))}")
        left = budget - len(rows)
        todo = propose(key, rows, min(batch, left), rng, seen) if left > 0 else []
    return rows, time.time() - t0


def kit_points(jobs):
    """The two kit flops on the loop's bench and corners (Magic-extracted from the kit GDS)."""
    from ..sim import flop
    for k in KIT:
        flop.netlist(k)
    js = [(k, c) for k in KIT for c in evaluate.CORNERS]
    with fresh_pool(jobs) as pool:
        tim = dict(pool.map(flop.bisect_timing, js))
    with ProcessPoolExecutor(jobs) as ex:
        pw = dict(ex.map(flop.power, js))
        sh = dict(ex.map(flop.shift, js))
    return kit_summary({f"{k}|{c}": dict(tim[(k, c)], **pw[(k, c)], **sh[(k, c)]) for k, c in js})


def kit_summary(res: dict) -> dict:
    """The kit flops' worst case over the loop's corners from the bench's results by "cell|corner"
    (kit_points', or make flops-compare's: the same bench, sim/flop.py, at six points that include
    the loop's three)."""
    from ..report import hd_sizes
    hd = hd_sizes()
    out = {}
    for k in KIT:
        per = {c: dict(res[f"{k}|{c}"]) for c in evaluate.CORNERS}
        for c in per:
            per[c].setdefault("sleep_q0", 0.0)
            per[c].setdefault("sleep_q1", 0.0)
        s = evaluate.summary({"area": hd[k.split("__")[1]]}, per)
        s["sleep"] = None
        out[k] = s
    return out


def rows_of(key, committed) -> list[dict]:
    """The committed CSV's rows as the loop holds them (sizing, status, metrics in SI units; the
    CSV keeps no CPU time)."""
    out = []
    for r in committed:
        if r["cell"] != key:
            continue
        row = {"index": int(r["index"]), "status": r["status"], "cpu": None,
               "sizing": {k: float(r[k]) for k in space.dims(key)}}
        for m in METRICS:
            v = r.get(f"{m}_{UNIT[m][1]}")
            row[m] = float(v) / UNIT[m][0] if v else None
        out.append(row)
    return out


def rerender(key, kit_results: dict, out=Path("build/reports/pareto.md"), budget=None, batch=8, seed=1):
    """reports/pareto.md written again from the committed pareto.csv and this run's kit flops (make
    flops-compare's results), into `out` for a comparison with the committed text (zipret/figures.py):
    the front, its summary and the choice are the CSV's, the kit rows this run's. The make size
    run's CPU times and worker count are in no committed file (targets.toml, unrepeatable)."""
    rows = rows_of(key, read_csv())
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(key, rows, kit_summary(kit_results), 0, seed, budget or len(rows), batch, bench=None))
    return out


def to_csv(key, rows, seed, budget):
    dims = space.dims(key)
    front = {r["index"] for r in nondominated(rows)}
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(["cell", "index", "status", "front"] + dims + [f"{m}_{UNIT[m][1]}" for m in METRICS])
    for r in rows:
        vals = [f"{r[m] * UNIT[m][0]:.6g}" if r.get(m) is not None else "" for m in METRICS]
        w.writerow([key, r["index"], r["status"], int(r["index"] in front)] + [f"{r['sizing'][k]:.2f}" for k in dims] + vals)
    return buf.getvalue()


def choose(rows):
    """The sizing the recipe takes: on the front, no larger and no leakier than the recipe's own
    sizing (row 0), the lowest energy x D-to-Q product; row 0 itself when nothing qualifies."""
    base = rows[0]
    ok = [r for r in nondominated(rows) if r["area"] <= base["area"] + 1e-9 and r["leak"] <= base["leak"]]
    return min(ok, key=lambda r: r["energy"] * r["dq"]) if ok else base


def beats(r, kit):
    return ", ".join(m for m in OBJ + ("hold",) if r.get(m) is not None and kit.get(m) is not None and r[m] < kit[m]) or "-"


BENCH = Path("build/sizing/bench.json")


def report(key, rows, kit, jobs, seed, budget, batch, bench=BENCH):
    """pareto.md's text; bench: `make bench-size`'s result file, quoted when there is one (None:
    not quoted)."""
    front = sorted(nondominated(rows), key=lambda r: r["dq"])
    dims = space.dims(key)
    clean = [r for r in rows if r["status"] == "clean"]
    bench = json.loads(bench.read_text()) if bench is not None and bench.exists() else None
    cpus = [r["cpu"] for r in clean if r.get("cpu") is not None]
    per_eval = np.mean(cpus) if cpus else float("nan")
    L = [f"# Sizing front of zipret7t__{key} (generated by `make size`)", "",
         f"Seed {seed}, budget {budget} evaluations in batches of {batch}, {jobs} workers. Each evaluation: "
         "regenerate the layout, Magic (full) and KLayout DRC between taps, netgen LVS against the schematic "
         "with the candidate's widths, Magic extraction with C, ngspice at tt -40/27/125 C "
         "(clk-to-Q, setup/hold by bisection to 3 ps with a 10 % push-out, energy per cycle at 500 MHz "
         "with D toggling and 4 fF on Q, scan-shift energy per cycle at 250 MHz with SI toggling and a logic "
         "cone on Q (inv_1 fan-out 4, two levels, 2 fF a net), leakage by operating point holding Q = 0/1 "
         "and in sleep).", "",
         f"- evaluated: {len(rows)}; clean and measured: {len(clean)}; rejected: "
         + (", ".join(f"{r['index']} ({r['status']})" for r in rows if r["status"] != "clean") or "none"),
         f"- one evaluation (layout + checks + extraction + three temperatures), mean CPU time (user + system, "
         f"the tools included) over the {len(cpus)} evaluations that ran in this run: "
         f"{per_eval:.0f} s, i.e. about {3600 * jobs / per_eval:.0f} evaluations per hour on {jobs} workers"
         + (f"; `make bench-size` on a quiet machine: one evaluation {bench['wall']:.0f} s wall "
            f"({bench['cpu']:.0f} s CPU), about {bench['per_hour']:.0f} evaluations per hour" if bench else ""),
         f"- front: {len(front)} sizings; best D-to-Q {min(r['dq'] for r in front) * 1e12:.0f} ps, best energy "
         f"{min(r['energy'] for r in front) * 1e15:.1f} fJ, lowest leakage {min(r['leak'] for r in front) * 1e9:.2f} nW, "
         f"smallest area {min(r['area'] for r in front):.2f} um2" if front else "- front: empty", "",
         f"- chosen for the recipe (on the front, area and leakage no worse than the recipe's sizing #0, lowest "
         f"energy x D-to-Q): #{choose(rows)['index']}", "",
         "Objectives are worst case over the three temperatures; D-to-Q = setup + clk-to-Q (worse of rise/fall). "
         "`beats` lists the objectives in which a sizing is better than the kit flop.", "",
         "| # | " + " | ".join(dims) + " | area um2 | D-to-Q ps | hold ps | energy fJ | shift fJ | leak nW | sleep nW | beats sdfxtp_1 | beats dfxtp_1 |",
         "|" + "---|" * (len(dims) + 10)]
    for r in front:
        L.append(f"| {r['index']} | " + " | ".join(f"{r['sizing'][k]:.2f}" for k in dims) + " | "
                 + " | ".join(_fmt(r[m], m) for m in METRICS)
                 + f" | {beats(r, kit[KIT[0]])} | {beats(r, kit[KIT[1]])} |")
    L += ["", "Kit flops on the same bench and corners (dfxtp_1 has no scan):", "",
          "| cell | area um2 | D-to-Q ps | hold ps | energy fJ | shift fJ | leak nW |", "|---|---|---|---|---|---|---|"]
    for k, s in kit.items():
        L.append(f"| {k} | " + " | ".join(_fmt(s.get(m), m) for m in METRICS if m != "sleep") + " |")
    return "\n".join(L) + "\n"


def _fmt(v, m):
    """A metric in its report unit: leakage to 3 decimals, energy and area to 1, times whole."""
    if v is None:
        return "-"
    return f"{v * UNIT[m][0]:.{3 if m in ('leak', 'sleep') else 1 if m in ('energy', 'shift', 'area') else 0}f}"


def plot(key, rows, kit, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    clean = [r for r in rows if r["status"] == "clean" and r.get("dq") is not None]
    front = nondominated(rows)
    fig, ax = plt.subplots(figsize=(6.4, 4.4))
    sc = ax.scatter([r["dq"] * 1e12 for r in clean], [r["energy"] * 1e15 for r in clean],
                    c=[r["area"] for r in clean], cmap="viridis", s=22, label="evaluated")
    ax.scatter([r["dq"] * 1e12 for r in front], [r["energy"] * 1e15 for r in front], facecolors="none",
               edgecolors="red", s=70, label="front")
    for k, s in kit.items():
        ax.scatter([s["dq"] * 1e12], [s["energy"] * 1e15], marker="*", s=160, color="black")
        ax.annotate(k.split("__")[1], (s["dq"] * 1e12, s["energy"] * 1e15), textcoords="offset points", xytext=(6, 4))
    fig.colorbar(sc, label="area um2")
    ax.set_xlabel("worst D-to-Q (ps), tt -40/27/125 C")
    ax.set_ylabel("energy per cycle (fJ)")
    ax.set_title(f"zipret7t__{key} sizing front")
    ax.legend(loc="upper right")
    fig.tight_layout()
    fig.savefig(path, dpi=110)


def read_csv(path=CSV):
    return list(csv.DictReader(path.read_text().splitlines()))


RERUN_TOL = 0.01     # a rerun reproduces a committed metric within 1 % of it


def _objectives(r: dict) -> dict:
    """A CSV row as nondominated() reads it (its metrics in the CSV's units: the order is the same)."""
    out = dict(index=int(r["index"]), status=r["status"])
    for m in OBJ:
        v = r.get(f"{m}_{UNIT[m][1]}")
        out[m] = float(v) if v else None
    return out


def check(key, got, committed):
    """The rerun's rows against the committed rows of the same index: same sizing and status, every
    metric within RERUN_TOL, and the front flag exact: a rerun of the first rows flags the front
    among those rows, so the committed rows it covers are flagged the same way for the comparison.
    Returns the differences (empty when reproduced)."""
    want = {int(r["index"]): r for r in committed if r["cell"] == key}
    covered = [_objectives(want[int(g["index"])]) for g in got if int(g["index"]) in want]
    front = {r["index"] for r in nondominated(covered)}
    want = {i: dict(r, front=str(int(i in front))) for i, r in want.items()}
    bad = []
    for g in got:
        w = want.get(int(g["index"]))
        if w is None:
            bad.append(f"row {g['index']}: not in the committed table")
            continue
        for k, v in g.items():
            a, b = v, w.get(k)
            if k.endswith(("_um2", "_ps", "_fJ", "_nW")) and a and b:
                if abs(float(a) - float(b)) > RERUN_TOL * max(abs(float(b)), 1e-30):
                    bad.append(f"row {g['index']} {k}: {a} now, {b} committed")
            elif a != b:
                bad.append(f"row {g['index']} {k}: {a!r} now, {b!r} committed")
    return bad


def _as_row(key, r: dict) -> dict:
    """A committed CSV row as the loop holds it: its sizing, status and objectives (the CSV's units:
    the loop only compares and normalizes them)."""
    return dict(_objectives(r), sizing={k: float(r[k]) for k in space.dims(key)})


def replay(key, committed, batch, seed):
    """The loop's own decisions, re-made from the committed rows without evaluating them: the Sobol
    start (the recipe and batch - 1 points) and every front update after it, from the same seed,
    must propose the committed sizings in order. Returns the differences."""
    warnings.filterwarnings("ignore", message="The balance properties")
    rows = [_as_row(key, r) for r in committed if r["cell"] == key]
    rows.sort(key=lambda r: r["index"])
    d = len(space.dims(key))
    sob = qmc.Sobol(d, scramble=True, seed=seed)
    rng = np.random.default_rng(seed)
    first = [space.default(key)] + [space.from_unit(key, u) for u in sob.random(max(batch - 1, 0))]
    seen = {space.tag(s) for s in first}
    want, at = first[:len(rows)], 0
    bad = []
    while at < len(rows):
        for i, s in enumerate(want):
            if at + i < len(rows) and rows[at + i]["sizing"] != s:
                bad.append(f"row {at + i}: the loop proposes {s}, the table has {rows[at + i]['sizing']}")
        at += len(want)
        if at < len(rows):
            want = propose(key, rows[:at], min(batch, len(rows) - at), rng, seen)
    return bad


def bench(key, jobs):
    """One evaluation of the recipe's sizing from nothing (layout, checks, extraction, the three
    temperatures in parallel), timed by stage; evaluations per hour at `jobs` workers."""
    import shutil
    from ..cells import generate
    evaluate.ROOT = Path("build/sizing-bench")
    shutil.rmtree(evaluate.ROOT, ignore_errors=True)
    s = space.default(key)
    s = dict(s, **{"q.n": round(s["q.n"] - 0.01, 2)})      # not the cached recipe layout
    for f in Path("build/cache").glob(f"{key}-sized-*.pkl"):  # nor a routed candidate
        f.unlink()
    t = time.time()
    _, _, lay = evaluate.layout((key, s))
    t_lay = time.time() - t
    if lay["status"] != "clean":
        raise SystemExit(f"bench candidate not clean: {lay}")
    t = time.time()
    with fresh_pool(jobs) as pool:
        per = {j[2]: r for j, r in pool.map(evaluate.measure, [(key, s, c) for c in evaluate.CORNERS])}
    t_sim = time.time() - t
    sim_cpu = sum(r["cpu"] for r in per.values())
    cpu = lay["cpu"] + sim_cpu
    Path("build/sizing/bench.json").write_text(json.dumps(
        {"wall": t_lay + t_sim, "cpu": cpu, "sim_cpu": sim_cpu, "layout_cpu": lay["cpu"],
         "per_hour": 3600 * jobs / cpu, "jobs": jobs}))
    print(f"bench-size {key}: layout+DRC+LVS+extraction {t_lay:.0f} s wall, {lay['cpu']:.0f} s CPU; three "
          f"temperatures {t_sim:.0f} s wall, {sim_cpu:.0f} s CPU; one evaluation {t_lay + t_sim:.0f} s wall, "
          f"{cpu:.0f} s CPU; about {3600 * jobs / cpu:.0f} evaluations per hour on {jobs} workers")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", default="bpsdrff_1")
    ap.add_argument("--budget", type=int, default=32)
    ap.add_argument("--batch", type=int, default=8)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("-j", type=int, default=4)
    ap.add_argument("--check", action="store_true", help="rerun and compare with the committed reports/pareto.csv")
    ap.add_argument("--bench", action="store_true", help="time one fresh evaluation (no cache) and print it")
    ap.add_argument("--report", action="store_true", help="rewrite reports/pareto.{md,png} from the last run (build/sizing/run.json)")
    a = ap.parse_args(argv)
    if a.bench:
        return bench(a.cell, a.j)
    if a.report:
        run_ = json.loads(Path("build/sizing/run.json").read_text())
        rows = run_["rows"]
        Path("reports/pareto.md").write_text(report(a.cell, rows, run_["kit"], run_.get("jobs", a.j),
                                                    a.seed, len(rows), a.batch))
        plot(a.cell, rows, run_["kit"], Path("reports/pareto.png"))
        print(Path("reports/pareto.md").read_text())
        return
    space.dims(a.cell)
    from ..checks.tools import require
    for t in ("magic", "netgen", "klayout", "ngspice"):
        require(t)
    rows, seconds = run(a.cell, a.budget, a.batch, a.seed, a.j)
    text = to_csv(a.cell, rows, a.seed, a.budget)
    if a.check:
        got = list(csv.DictReader(text.splitlines()))
        bad = check(a.cell, got, read_csv()) + replay(a.cell, read_csv(), a.batch, a.seed)
        print(text)
        out = Path("build/signoff/size-check.json")
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps({"seconds": round(seconds, 1), "results": {
            "rows": got, "differences": bad, "evaluations": len(rows)}}, indent=1))
        if bad:
            print("sizing front NOT reproduced (rows or the loop's proposals differ):\n  " + "\n  ".join(bad))
            sys.exit(1)
        print(f"sizing: {len(got)} rows reproduced within 1 % ({seconds:.0f} s)")
        return
    kit = kit_points(a.j)
    Path("reports").mkdir(exist_ok=True)
    CSV.write_text(text)
    Path("reports/pareto.md").write_text(report(a.cell, rows, kit, a.j, a.seed, a.budget, a.batch))
    Path("build").mkdir(exist_ok=True)
    plot(a.cell, rows, kit, Path("reports/pareto.png"))
    Path("build/sizing/run.json").write_text(json.dumps({"seconds": seconds, "rows": rows, "kit": kit, "jobs": a.j}, default=str))
    print(Path("reports/pareto.md").read_text())


if __name__ == "__main__":
    main()
