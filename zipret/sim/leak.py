"""Leakage from an operating point, not from a transient average.

A transient's supply current at rest is charge noise of the integrator (pA to nA, larger than the
leakage of a small cell at 27 C). So: a transient sets the state (the flop's bistable nodes), every
node voltage at its last point becomes a .nodeset, and an operating point with each source at its
final value gives the supply currents exactly. The op's own state check (v(Q)) guards against it
flipping to the other stable point.
"""
import re
from pathlib import Path

from .spice import THREADS, cached

HOLD_STEPS = 1000      # the coarse hold's largest step: hold / HOLD_STEPS (PWL corners stay breakpoints)


def nodesets(raw: Path) -> list[str]:
    """.nodeset lines from the last point of an ascii rawfile (device-internal "m." nodes left out)."""
    lines = raw.read_text().splitlines()
    n = int(next(x for x in lines if x.startswith("No. Variables")).split(":")[1])
    i = lines.index("Variables:")
    names = [lines[i + 1 + k].split()[1] for k in range(n)]
    body = [x for x in lines[lines.index("Values:") + 1:] if x.strip()]
    last = body[-n:]
    vals = [float(last[0].split()[-1])] + [float(x.split()[-1]) for x in last[1:]]
    return [f".nodeset {nm}={v!r}" for nm, v in zip(names, vals)
            if nm.startswith("v(") and not nm.startswith("v(m.")]


def settled_op(work: Path, tag: str, tran: str, op: str, prints: dict[str, str], hold: float | None = None) -> dict[str, float]:
    """tran: a deck whose .control runs the transient (nothing after it); op: the same circuit with
    every source at its final value and an empty .control. prints: name -> ngspice expression.
    hold: run the transient on to this time (s) with coarse steps before the op is seeded. Nodes
    that only leakage sets (stacks, a collapsed domain) take ms to settle at 125 C and far longer
    cold; seeded from their 20 ns values the op can converge to the latch's other state (seen:
    a shadow latch holding 1 for 20 ms of transient, 0 in the op seeded at 20 ns)."""
    work.mkdir(parents=True, exist_ok=True)
    raw = work / f"{tag}.raw"
    tran = tran.replace("quit\n.endc", f"set filetype=ascii\nwrite {raw.name}\nquit\n.endc")
    # keep only the last 1 % of the transient in the rawfile: only its last point is read
    if hold:        # Gear: trapezoidal rings on ms steps and flipped a latch (at 1 ms steps, 27 C)
        tran = tran.replace(".control\n", ".option method=gear\n.control\n", 1)
        tran = re.sub(r"^tran (\S+) (\S+) 0 (\S+)", lambda m: f"tran {m[1]} {hold:.4e} {hold * 0.99:.4e} {hold / HOLD_STEPS:.4e}",
                      tran, flags=re.M)
    else:
        tran = re.sub(r"^tran (\S+) (\S+) 0 ", lambda m: f"tran {m[1]} {m[2]} {float(m[2]) * 0.99:.4e} ", tran, flags=re.M)
    if not raw.exists():
        (work / f"{tag}-tran.log").unlink(missing_ok=True)
    cached(work, f"{tag}-tran", tran)
    ns = "\n".join(nodesets(raw)) + "\n"
    ctl = ["op"] + [f"let {k} = {v}" for k, v in prints.items()] + ["print " + " ".join(prints)]
    op = op.replace(f".control\n{THREADS}\n", f"{ns}.control\n{THREADS}\n" + "\n".join(ctl) + "\n", 1)
    out = cached(work, f"{tag}-op", op)
    got = {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    missing = [k for k in prints if k not in got]
    if missing:
        raise RuntimeError(f"leakage op {work / tag}: no value for {missing} (see {work / (tag + '-op.log')})")
    return got
