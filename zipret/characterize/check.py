"""`python -m zipret.characterize.check [-j N]`: the Liberty sign-off (build/signoff/liberty.json).

- every corner re-characterized into build/char/lib and compared with the committed lib/ file;
- OpenSTA and Yosys read each committed file without an error;
- every entry type of each committed file re-simulated at two table points an arc by an
  independent bench (resim.py), each entry within resim.TOLERANCE of its simulation, and every
  other attribute checked against the cell itself (resim_attrs.py: one failing fails the corner).
"""
import argparse
import json
import re
import sys
import time
from pathlib import Path

from ..checks.tools import require, run
from ..checks.views import same
from . import resim
from .run import CORNERS, OUT, cells_dir, characterize, lib_name
from .liberty import library


def sta_reads(lib: Path, work: Path):
    work.mkdir(parents=True, exist_ok=True)
    tcl = work / f"read_{lib.stem}.tcl"
    tcl.write_text(f"read_liberty {lib.resolve()}\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    p = run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=work, log=tcl.with_suffix(".log"), check=False)
    text = p.stdout + p.stderr
    m = re.search(r"^cells (\d+)", text, re.M)
    bad = [l for l in text.splitlines() if re.search(r"\b(Error|error)\b", l)]
    return {"ok": bool(m) and not bad and p.returncode == 0, "cells": int(m.group(1)) if m else 0, "errors": bad[:5]}


def yosys_reads(lib: Path, work: Path):
    work.mkdir(parents=True, exist_ok=True)
    p = run(["yosys", "-q", "-p", f"read_liberty -lib {lib.resolve()}; stat"], cwd=work,
            log=work / f"yosys_{lib.stem}.log", check=False)
    return {"ok": p.returncode == 0, "errors": [l for l in (p.stdout + p.stderr).splitlines() if "ERROR" in l][:5]}


def resim_verdict(r: dict) -> dict:
    """One corner's re-simulation (resim.check): ok only when entries were checked and every one
    is within the tolerance (one bad entry fails the corner); the failing entries listed first."""
    bad = {k: v for k, v in r["entries"].items() if not v["ok"]}
    attrs = r["attributes"]
    return {"ok": bool(r["ok"]) and r["count"] > 0 and not bad and not attrs["failing"], "count": r["count"],
            "cpu_s": r["cpu_s"], "attributes": attrs,
            "tolerance": resim.TOLERANCE, "types": r["types"], "failing": bad, "entries": r["entries"]}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("-j", type=int, default=4)
    ap.add_argument("--corners", default=",".join(CORNERS), help="a comma list (one: its own folders and "
                    "build/signoff/liberty-<corner>.json, so that the corners can run side by side)")
    a = ap.parse_args(argv)
    corners = a.corners.split(",")
    bad = [c for c in corners if c not in CORNERS]
    if bad:
        ap.error(f"unknown Liberty corner(s) {bad}; known: {', '.join(CORNERS)}")
    require("sta")
    require("yosys")
    t0 = time.time()
    res = characterize(corners, a.j)
    gen = OUT / "lib"
    gen.mkdir(parents=True, exist_ok=True)
    out = {}
    work = (OUT / "check").resolve()
    for c in corners:
        name = lib_name(c)
        text = library(c, res[c])
        (gen / name).write_text(text)
        committed = Path("lib") / name
        out[f"equal:{name}"] = same(committed, text)
        if committed.exists():
            out[f"sta:{name}"] = sta_reads(committed, work)
            out[f"yosys:{name}"] = yosys_reads(committed, work)
            out[f"resim:{name}"] = resim_verdict(resim.check(committed, c, cells_dir(corners), work / c))
    p = Path("build/signoff") / ("liberty.json" if len(corners) != 1 else f"liberty-{corners[0]}.json")
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"seconds": round(time.time() - t0, 1), "results": out}, indent=1))
    bad = [k for k, v in out.items() if not v["ok"]]
    print(f"liberty check: {len(out) - len(bad)}/{len(out)} ok in {time.time() - t0:.0f} s" + (f"; failing: {bad}" if bad else ""))


if __name__ == "__main__":
    sys.exit(main())
