"""What a `make test` stage costs: CPU (user + system of the stage and every tool it ran), wall time
and ngspice runs (batch decks and libngspice sessions, each a model load).

  python -m zipret.meter STEP -- COMMAND ...   # run COMMAND, write build/signoff/STEP.cost.json
  python -m zipret.meter report [--out F]      # the costs of this run's stages as a table

The Makefile runs every sign-off stage and the whole pytest session through it. `make bench-ci`
runs `make test` in a clean clone of HEAD and writes reports/ci-cost.md from its costs."""
import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from .checks.tools import cpu_seconds
from .sim.corners import LIBERTY
from .sim.spice import COUNT_ENV

SIGNOFF = Path("build/signoff")
STAGES = ("drc", "lvs", "sim", "views", "proofs", "flops-compare", "compare", "report") + \
    tuple(f"liberty-{c}" for c in LIBERTY) + ("liberty", "size-check", "block")


def cores() -> int:
    """The cores this process may run on (what `nproc` prints: a taskset or a CI machine's limit),
    not the host's count."""
    return len(os.sched_getaffinity(0))


def measure(step: str, cmd: list[str]) -> int:
    SIGNOFF.mkdir(parents=True, exist_ok=True)
    count = (SIGNOFF / f"{step}.ngspice").resolve()
    count.write_text("")
    outer = os.environ.get(COUNT_ENV)       # a stage inside the metered test session
    t, c = time.time(), cpu_seconds()
    rc = subprocess.run(cmd, env=dict(os.environ, **{COUNT_ENV: str(count)})).returncode
    runs = count.read_text()
    if outer:
        with open(outer, "a") as fh:
            fh.write(runs)
    kinds = [r.split()[0] for r in runs.splitlines() if r]
    cost = {"step": step, "rc": rc, "wall": round(time.time() - t, 1), "cpu": round(cpu_seconds() - c, 1),
            "ngspice_batch": kinds.count("batch"), "ngspice_sessions": kinds.count("session"),
            "cores": cores(), "jobs": os.environ.get("JOBS")}
    (SIGNOFF / f"{step}.cost.json").write_text(json.dumps(cost, indent=1))
    return rc


def costs(root: Path = Path(".")) -> dict:
    """Each stage's cost of this run: a cost file older than the run's start stamp (a stage of an
    earlier run, left in build/) is not this run's and is left out."""
    stamp = root / SIGNOFF / ".session"
    since = stamp.stat().st_mtime if stamp.exists() else 0.0
    out = {}
    for step in STAGES + ("test",):
        f = root / SIGNOFF / f"{step}.cost.json"
        if f.exists() and f.stat().st_mtime >= since:
            out[step] = json.loads(f.read_text())
    return out


def table(c: dict) -> list[str]:
    L = ["| stage | CPU s | wall s | ngspice decks | ngspice sessions |", "|---|---|---|---|---|"]
    for step in STAGES:
        if step in c:
            r = c[step]
            L.append(f"| {step} | {r['cpu']:.0f} | {r['wall']:.0f} | {r['ngspice_batch']} | {r['ngspice_sessions']} |")
    if "test" in c:
        t = c["test"]
        inner = sum(c[s]["cpu"] for s in STAGES if s in c)
        L.append(f"| the other tests (gates, damage, pre-layout, time step, ...) | {t['cpu'] - inner:.0f} | - | - | - |")
        L.append(f"| **make test** | **{t['cpu']:.0f}** ({t['cpu'] / 60:.1f} min) | {t['wall']:.0f} | "
                 f"{t['ngspice_batch']} | {t['ngspice_sessions']} |")
    return L


YARD_ROUNDS = 3      # the yardstick's rounds: a count, never a time
YARD = Path("build/yardstick")


def _yard_table(net: str, work: str) -> None:
    """One inv_1 5 x 5 table (both edges) through libngspice, the characterizer's bench, on the
    netlist the round extracted, in this process (a fresh one: one libngspice circuit a process)."""
    from .characterize import arcs as A
    from .characterize import measure as M
    b = M.Bench("inv_1", Path(net), "tt_025C_1v80", Path(work) / "table")
    try:
        M.comb_table(b, A.comb_arcs("inv_1")[0])
    finally:
        b.s.close()


def yardstick(work: Path = YARD) -> dict:
    """A fixed piece of this project's work timed on this host: one Magic extraction of inv_1 and
    one inv_1 5 x 5 table through libngspice, YARD_ROUNDS rounds; the CPU seconds of one round (the
    least over the rounds: the host's speed, not its noise). CI's CPU divided by it compares
    between hosts whose CPU minutes differ."""
    from concurrent.futures import ProcessPoolExecutor
    from .cells.generate import build, write_gds
    from .checks.extract import extract
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    rounds = []
    for k in range(YARD_ROUNDS):
        c = cpu_seconds()
        v = build("inv_1")
        g = work / f"r{k}.gds"
        write_gds(v, g)
        net = extract(g, v.name, work / f"r{k}.spice", "rc")
        ext = cpu_seconds() - c
        c = cpu_seconds()
        with ProcessPoolExecutor(1) as ex:         # reaped on exit: its CPU is counted as a child's
            ex.submit(_yard_table, str(net), str(work / f"r{k}")).result()
        rounds.append({"extraction": round(ext, 2), "table": round(cpu_seconds() - c, 2)})
    one = min(r["extraction"] + r["table"] for r in rounds)
    out = {"rounds": rounds, "cpu": round(one, 2)}
    SIGNOFF.mkdir(parents=True, exist_ok=True)
    (SIGNOFF / "yardstick.json").write_text(json.dumps(out, indent=1))
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 and argv[1] == "--":       # STEP -- COMMAND (a step may be named "report")
        return measure(argv[0], argv[2:])
    if argv[:1] == ["yardstick"]:
        y = yardstick()
        print(f"yardstick: one inv_1 extraction + one inv_1 5x5 table, {y['cpu']:.2f} CPU-s a round "
              f"(least of {YARD_ROUNDS}: {y['rounds']})")
        return 0
    if argv[:1] != ["report"]:
        if "--" not in argv or argv.index("--") != 1:
            raise SystemExit("usage: python -m zipret.meter STEP -- COMMAND ...")
        return measure(argv[0], argv[2:])
    ap = argparse.ArgumentParser()
    ap.add_argument("report")
    ap.add_argument("--root", default=".")
    ap.add_argument("--out", help="write the table with its context as markdown (reports/ci-cost.md)")
    a = ap.parse_args(argv)
    c = costs(Path(a.root))
    L = table(c)
    print("\n".join(L))
    if a.out:
        Path(a.out).write_text("\n".join(document(Path(a.root), c, L)) + "\n")
    return 0


def document(root: Path, c: dict, L: list[str]) -> list[str]:
    head = subprocess.run(["git", "-C", str(root), "log", "-1", "--format=%h %cs"], capture_output=True,
                          text=True).stdout.strip()
    t = c.get("test", {})
    cpu, wall, n = t.get("cpu", 0), t.get("wall", 0), t.get("cores") or cores()
    return ["# What CI costs (generated by `make bench-ci`)", "",
            f"`make test` in a clean clone of {head}, on this machine ({n} cores seen, `nproc` "
            f"{subprocess.run(['nproc'], capture_output=True, text=True).stdout.strip()}; "
            f"pytest workers and each stage's -j share them). CPU is user + system of the stage and every "
            "tool it ran; an ngspice deck or session is one model load. The first Make step that builds "
            "the venv is not counted.", ""] + L + [
            "", f"Whole run: {cpu / 60:.1f} CPU minutes in {wall / 60:.1f} min of wall time. On two cores the "
            f"same CPU takes at least {cpu / 120:.1f} min of wall time (CPU / 2), against CI's 120-minute limit."
            ] + _in_yardsticks(root, cpu)


def _in_yardsticks(root: Path, cpu: float) -> list[str]:
    """The run's CPU in yardstick units (`python -m zipret.meter yardstick`, on the same host)."""
    f = Path(root) / SIGNOFF / "yardstick.json"
    if not f.exists():
        return []
    y = json.loads(f.read_text())["cpu"]
    return ["", f"Yardstick on the same host (one inv_1 Magic extraction + one inv_1 5x5 table through "
            f"libngspice, least of {YARD_ROUNDS} rounds): {y:.2f} CPU-s; the run is {cpu / y:.0f} yardsticks, "
            "a figure that carries between hosts where CPU minutes do not."]


if __name__ == "__main__":
    sys.exit(main())
