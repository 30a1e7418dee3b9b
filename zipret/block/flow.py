"""`python -m zipret.block [-j N]`: the zipret7t block flow.

netlist (Python, structural) -> OpenROAD (floorplan, taps, PDN, place, route, fill; pnr.tcl)
-> Magic merge with the cells' GDS -> Magic + KLayout DRC, Magic extraction + netgen LVS,
OpenSTA timing, KLayout picture, in parallel -> build/block/block.json. Pins TritonRoute finds no
access point for (DRT-0073) are listed under pnr.unreachable; place and route has then failed."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..checks.drc import klayout_drc, magic_drc
from ..checks.extract import extract
from ..checks.lvs import lvs
from ..build import write_cells
from ..cells.recipes import RECIPES, cell_name
from ..checks.tools import PDK, require, run
from ..tech import template as T
from ..tech.template import LIB
from . import netlist, sdc
from .reference import reference_spice

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "block"
TCL = Path(__file__).parent / "tcl"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
TECH_LEF = FLOW_HOME / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"   # the kit's, read where it lies
RCX_RULES = FLOW_HOME / "platforms/sky130hd/rcx_patterns.rules"        # sky130hd RC patterns (same stack)
LIB_DIR = ROOT / "lib"
CORNER = "tt_025C_1v80"
LIBERTY = LIB_DIR / f"{LIB}__{CORNER}.lib"
LYP = PDK / "libs.tech/klayout/tech/sky130A.lyp"

# Floorplan: rows of ROW_H, a core of CORE_SITES x CORE_ROWS; the margin holds the power ring and
# the pins. The five flops sit fixed at the left of every other row (they are wider than the tap
# pitch, so tapcell must see them first); the other cells are placed around them.
CORE_SITES = 131
CORE_ROWS = 10
MARGIN_SITES = 16
MARGIN_ROWS = 3
FLOP_ROWS = {"u_bit0": 1, "u_bit1": 3, "u_bit2": 5, "u_bit3": 7, "u_tail": 9}
DENSITY = 0.6
# tapcell -distance d puts a tap every 2d in a row, rows offset by d (checkerboard): 2d is the
# tap pitch the cells were signed off with
TAP_DIST = T.TAP_PITCH_MAX / 2
# PDN: ring on met3 (horizontal) / met2 (vertical); KAGND on met3 in every row, no met4 (pdn.tcl)
RING_W, RING_S, RING_OFF = 1.0, 0.5, 0.6
RAIL_W = T.RAIL_W
# TritonRoute's iteration cap: a routable block converges in a few; unfixable violations (a pin
# without access) would otherwise run the default 64 iterations for many minutes. Counted, never waived.
DRT_ITERS = 12
# TritonRoute's own random choices (rip-up order): fixed, so one netlist routes one way on every run
DRT_SEED = 1


def _env(**kw):
    return dict(os.environ, **{k: str(v) for k, v in kw.items()})


def openroad(script: Path, log: Path, env: dict) -> tuple[str, int]:
    """OpenROAD's own errors (e.g. DRT-0073) are results here: return the log and the exit code.
    The log is written as OpenROAD runs (tail it to follow the router)."""
    require("openroad")
    with open(log, "w") as f:
        p = subprocess.run(["openroad", "-no_init", "-exit", str(script)], env=env, cwd=log.parent,
                           stdout=f, stderr=subprocess.STDOUT, text=True)
    return log.read_text(), p.returncode


def stage_times(text: str) -> dict:
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^ZIPRET_STAGE (\S+) ([\d.]+)", text, re.M)}


def pnr(d: Path, verilog: Path, cell_lef: Path, liberty: Path, threads: int) -> dict:
    d.mkdir(parents=True, exist_ok=True)
    for f in d.glob("*"):
        f.unlink()
    site_w = 0.46
    flops = " ".join(f"{k} {v}" for k, v in FLOP_ROWS.items())
    env = _env(TECH_LEF=TECH_LEF, SITE_LEF=LIB_DIR / f"{LIB}_site.lef", CELL_LEF=cell_lef,
               TRACKS=LIB_DIR / f"{LIB}.tracks", LIBERTY=liberty if liberty.exists() else "",
               VERILOG=verilog, TOP=netlist.TOP, OUT=d, SITE=T.SITE,
               CORE_W=round(CORE_SITES * site_w, 3), CORE_ROWS=CORE_ROWS,
               MARGIN_X=round(MARGIN_SITES * site_w, 3), MARGIN_Y=round(MARGIN_ROWS * T.ROW_H, 3),
               ROW_H=T.ROW_H, TAP_DIST=TAP_DIST, KAGND_Y=T.KAGND_Y, KAGND_W=T.KAGND_W,
               RING_W=RING_W, RING_S=RING_S, RING_OFF=RING_OFF,
               RAIL_W=RAIL_W, THREADS=threads, FLOPS=flops, PDN_TCL=TCL / "pdn.tcl", DENSITY=DENSITY,
               DRT_ITERS=DRT_ITERS, DRT_SEED=DRT_SEED, RCX_RULES=RCX_RULES)
    text, rc = openroad(TCL / "pnr.tcl", d / "openroad.log", env)
    unreachable = sorted({(m.group(2), m.group(1)) for m in
                          re.finditer(rf"DRT-0073\] No access point for \S+/(\S+) \({LIB}__(\S+)\)", text)})
    res = {"ok": rc == 0 and "ZIPRET_STAGE done" in text, "stages": stage_times(text),
           "unreachable": [f"{c}/{p}" for c, p in unreachable], "log": str(d / "openroad.log")}
    if not res["ok"]:
        err = [l for l in text.splitlines() if "ERROR" in l or l.startswith("Error")]
        res["error"] = err[-5:]
        return res
    m = re.search(r"^ZIPRET_DIE (\d+) (\d+)", text, re.M)
    res["die_um"] = [int(m.group(1)) / 1000, int(m.group(2)) / 1000]
    m = re.search(r"^ZIPRET_CORE (\d+) (\d+)", text, re.M)
    res["core_um"] = [int(m.group(1)) / 1000, int(m.group(2)) / 1000]
    cells = {}
    for m in re.finditer(r"^ZIPRET_INST (\S+) (\S+)", text, re.M):
        cells[m.group(1)] = cells.get(m.group(1), 0) + 1
    res["cells"] = dict(sorted(cells.items()))
    res["power_grid"] = {m.group(1): m.group(2) == "connected"
                         for m in re.finditer(r"^ZIPRET_PG (\S+) (\S+)", text, re.M)}
    m = re.search(r"^ZIPRET_UTIL ([\d.]+) ([\d.]+)", text, re.M)
    res["utilisation"] = {"logic": float(m.group(1)), "with_taps": float(m.group(2))}
    drc = re.findall(r"Number of violations = (\d+)", text)
    res["droute_violations"] = int(drc[-1]) if drc else None
    rpt = d / "droute_drc.rpt"
    res["droute_report_violations"] = rpt.read_text().count("violation type") if rpt.exists() else 0
    return res


def cell_gds(d: Path) -> list[str]:
    """Every cell's GDS, generated here into d (the layouts the committed LEF is checked against):
    the block reads no other stage's files, which in a clean tree may not exist yet or be written
    beside it (make test runs the stages side by side)."""
    return sorted(str((d / f"{v.name}.gds").resolve()) for v in write_cells(d).values())


def merge(d: Path) -> Path:
    """Magic: DEF + the cells' GDS (cell_gds) -> one GDS."""
    require("magic")
    gds = d / f"{netlist.TOP}.gds"
    cells = cell_gds(d / "gds")
    env = _env(CELLS_GDS=" ".join(cells), TECH_LEF=TECH_LEF, DEF=(d / "pnr" / f"{netlist.TOP}.def").resolve(),
               TOP=netlist.TOP, OUT=gds.resolve())
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(PDK / "libs.tech/magic/sky130A.magicrc"),
         str(TCL / "merge.tcl")], env=env, cwd=d, log=d / "merge.log")
    if not gds.exists():
        raise RuntimeError(f"Magic wrote no merged GDS: see {d / 'merge.log'}")
    return gds


def drc_magic(gds: Path, d: Path):
    d.mkdir(parents=True, exist_ok=True)
    n, text = magic_drc(gds, netlist.TOP, d / "magic.rpt")
    return {"count": n, "rules": [l for l in text.splitlines() if l.startswith("rule")]}


def drc_klayout(gds: Path, d: Path):
    d.mkdir(parents=True, exist_ok=True)
    n, cats = klayout_drc(gds, netlist.TOP, d / "klayout.lyrdb")
    return {"count": n, "rules": cats}


def lvs_block(gds: Path, d: Path, pg_verilog: Path):
    d.mkdir(parents=True, exist_ok=True)
    ext = extract(gds, netlist.TOP, d / f"{netlist.TOP}.spice", "lvs")
    ref = d / "reference.spice"
    ref.write_text(reference_spice(pg_verilog, LIB_DIR / f"{LIB}.spice", ext))
    ok, final = lvs(ext, ref, netlist.TOP, d / "lvs.rpt", by_position=False)
    return {"ok": ok, "result": final, "report": str(d / "lvs.rpt")}


def sta(d: Path, routed_v: Path, spef: Path):
    """OpenSTA at every Liberty corner on the routed netlist and its SPEF, under the SDC written from
    zipret.block.sdc (checked against its values before and, as OpenSTA read it, after)."""
    d.mkdir(parents=True, exist_ok=True)
    libs = [LIB_DIR / f"{LIB}__{c}.lib" for c in sdc.values()["corners"][0]]
    missing = [str(p) for p in libs if not p.exists()]
    if missing:
        return {"ok": False, "error": f"no Liberty at {', '.join(missing)}"}
    require("sta")
    sdc_file, corners = sdc.write(d, str(spef.resolve()))
    bad = sdc.check(sdc_file.read_text(), corners.read_text())
    if bad:
        return {"ok": False, "error": "the written SDC is not the block's: " + "; ".join(bad)}
    env = _env(CORNERS_TCL=corners.resolve(), SDC=sdc_file.resolve(), VERILOG=routed_v, TOP=netlist.TOP)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL / "sta.tcl")], env=env, cwd=d,
                       capture_output=True, text=True)
    text = p.stdout + "\n--- stderr ---\n" + p.stderr
    (d / "sta.log").write_text(text)
    unit = re.search(r"^ time (\S+)", text, re.M)
    read_back = d / "zipret_read.sdc"
    res = {"ok": p.returncode == 0 and bool(unit) and unit.group(1) == "1ns", "liberty": [str(p) for p in libs],
           "clock_ns": sdc.CLOCK_NS, "time_unit": unit.group(1) if unit else None,
           "sdc_as_read": sdc.check_read(read_back.read_text()) if read_back.exists() else ["no write_sdc output"]}
    res["ok"] = res["ok"] and not res["sdc_as_read"]

    def num(s):
        return float(s) if s not in ("INF", "-INF") else None

    for k in ("setup", "hold"):
        m = re.search(rf"^ZIPRET_WNS_{k} (\S+)", text, re.M)
        res[f"worst_{k}_slack_ns"] = num(m.group(1)) if m else None
        m = re.search(rf"^ZIPRET_TNS_{k} (\S+)", text, re.M)
        res[f"total_negative_{k}_slack_ns"] = num(m.group(1)) if m else None
        m = re.search(rf"^ZIPRET_PATHS_{k} (\d+)", text, re.M)
        res[f"{k}_endpoints"] = int(m.group(1)) if m else 0
        res[f"{k}_by_corner"] = {m.group(1): {"wns": num(m.group(2)), "tns": num(m.group(3))}
                                 for m in re.finditer(rf"^ZIPRET_CORNER_{k} (\S+) (\S+) (\S+)", text, re.M)}
    m = re.search(r"^ZIPRET_LIMITS (\d+) (\d+)", text, re.M)
    res["max_slew_violations"], res["max_capacitance_violations"] = (int(m.group(1)), int(m.group(2))) if m else (None, None)
    res["warnings"] = sorted({l.strip() for l in text.splitlines() if l.startswith("Warning")})[:20]
    if not res["ok"]:
        res["error"] = text[-1500:] + "".join(f"\nSDC as read: {b}" for b in res["sdc_as_read"])
    return res


def picture(gds: Path, png: Path, die):
    require("klayout")
    env = _env(GDS=gds.resolve(), LYP=LYP, PNG=png.resolve(), ASPECT=die[1] / die[0])
    run(["klayout", "-zz", "-r", str(TCL / "png.py")], env=env, cwd=png.parent, log=png.with_suffix(".log"))
    return {"ok": png.exists() and png.stat().st_size > 0, "png": str(png.relative_to(ROOT))}


def timing_met(sta: dict) -> bool:
    """Setup and hold both met at every corner (worst_slack over them): each worst slack measured
    and >= 0 (a slack of exactly 0.0 ns is met; it once read as unmet, `0.0 or -1`); and no pin
    over the SDC's max transition or a Liberty max capacitance (each count measured and 0)."""
    return (all(sta.get(f"worst_{k}_slack_ns") is not None and sta[f"worst_{k}_slack_ns"] >= 0
                for k in ("setup", "hold"))
            and all(sta.get(f"max_{k}_violations") == 0 for k in ("slew", "capacitance")))


def verdict(res: dict) -> list[str]:
    """Each term of the block's sign-off that fails, by name (empty: the block holds): placed and
    routed with every pin reached, no TritonRoute violation (its count and its report's), every
    supply net connected, every cell of the library placed, the merged GDS clean in Magic and in KLayout, LVS matching, OpenSTA run
    and timing met (timing_met), the picture written. A stage that did not run fails its term."""
    p = res.get("pnr", {})
    bad = []
    if p.get("unreachable"):
        bad.append(f"pins without access: {', '.join(p['unreachable'])}")
    if not p.get("ok"):
        bad.append(f"place and route failed: {p.get('error')}")
    if res.get("droute_violations") != 0:
        bad.append(f"router violations: {res.get('droute_violations')}")
    if p.get("droute_report_violations", 0) != 0:
        bad.append(f"router report violations: {p.get('droute_report_violations')}")
    missing = sorted({cell_name(k) for k in RECIPES} - set(res.get("cells") or {}))
    if missing:
        bad.append(f"cells not in the block: {', '.join(missing)}")
    grid = p.get("power_grid") or {}
    if not grid or not all(grid.values()):
        bad.append(f"supply nets not connected: {grid}")
    for k in ("magic_drc", "klayout_drc"):
        if res.get(k, {}).get("count") != 0:
            bad.append(f"{k}: {res.get(k, {}).get('count', 'not run')}")
    if not res.get("lvs", {}).get("ok"):
        bad.append(f"lvs: {res.get('lvs', {}).get('result', 'not run')}")
    s = res.get("sta", {})
    if not s.get("ok"):
        bad.append(f"sta: {s.get('error', 'not run')}")
    elif not timing_met(s):
        bad.append("timing not met: " + ", ".join(f"{k} {s.get(k)}" for k in (
            "worst_setup_slack_ns", "worst_hold_slack_ns", "max_slew_violations", "max_capacitance_violations")))
    if not res.get("png", {}).get("ok"):
        bad.append("no picture")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("-j", type=int, default=os.cpu_count() or 4)
    ap.add_argument("--liberty", type=Path, default=LIBERTY, help=f"default {LIBERTY.relative_to(ROOT)}")
    a = ap.parse_args(argv)
    a.liberty = a.liberty.resolve()
    t0 = time.time()
    OUT.mkdir(parents=True, exist_ok=True)
    # no result of an earlier run may survive a failed stage of this one
    for old in ("pnr", "drc", "lvs", "sta", "gds"):
        shutil.rmtree(OUT / old, ignore_errors=True)
    for old in OUT.glob(f"{netlist.TOP}.*"):
        old.unlink()
    (OUT / "block.json").unlink(missing_ok=True)
    times = {}
    res = {"top": netlist.TOP, "netlist": "structural Verilog written by zipret.block.netlist (no synthesis)"}

    cell_lef = LIB_DIR / f"{LIB}.lef"      # the committed library LEF, as any user reads it
    t = time.time()
    v = OUT / f"{netlist.TOP}.v"
    v.write_text(netlist.verilog())
    p = pnr(OUT / "pnr", v, cell_lef, a.liberty, a.j)
    times["pnr"] = round(time.time() - t, 1)
    times.update({f"openroad.{k}": v for k, v in p["stages"].items() if k != "done"})
    res["pnr"] = p
    if p["ok"]:
        res.update({k: p[k] for k in ("die_um", "core_um", "cells", "utilisation")})
        res["droute_violations"] = p["droute_violations"]
        t = time.time()
        gds = merge(OUT)
        times["merge"] = round(time.time() - t, 1)
        pnr_d = OUT / "pnr"

        def timed(name, fn, *args):
            s = time.time()
            try:
                r = fn(*args)
            except Exception as e:       # a failed check is a result, reported like the others
                r = {"ok": False, "error": f"{type(e).__name__}: {e}"}
            times[name] = round(time.time() - s, 1)
            return name, r

        jobs = [("magic_drc", drc_magic, gds, OUT / "drc"), ("klayout_drc", drc_klayout, gds, OUT / "drc"),
                ("lvs", lvs_block, gds, OUT / "lvs", pnr_d / f"{netlist.TOP}.pg.v"),
                ("sta", sta, OUT / "sta", pnr_d / f"{netlist.TOP}.routed.v", pnr_d / f"{netlist.TOP}.spef"),
                ("png", picture, gds, OUT / f"{netlist.TOP}.png", p["die_um"])]
        with ThreadPoolExecutor(max_workers=max(1, min(a.j, len(jobs)))) as ex:
            for name, r in ex.map(lambda j: timed(*j), jobs):
                res[name] = r
    times["total"] = round(time.time() - t0, 1)
    res["stage_seconds"] = times
    res["failed"] = verdict(res)
    (OUT / "block.json").write_text(json.dumps(res, indent=1) + "\n")
    ok = not res["failed"]
    print(json.dumps({k: res.get(k) for k in ("die_um", "cells", "utilisation", "droute_violations",
                                                "stage_seconds")}, indent=1))
    for k in ("magic_drc", "klayout_drc", "lvs", "sta"):
        if k in res:
            print(k, {x: y for x, y in res[k].items() if x not in ("rules", "warnings")})
    if not p["ok"]:
        print("place and route failed:", p.get("error"), "unreachable pins:", p["unreachable"], file=sys.stderr)
    if not ok:
        print("block fails:", "; ".join(res["failed"]), file=sys.stderr)
    return 0 if ok else 1
