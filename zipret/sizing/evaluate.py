"""One sizing candidate: layout -> DRC/LVS -> Magic extraction -> ngspice metrics.

layout(key, sizing) regenerates the cell with the project's generator, puts it between tap cells
for Magic (full) and KLayout DRC, runs netgen LVS against the hand-written schematic with the
candidate's widths, and extracts it with parasitic C. A candidate that does not route, or is not
clean, is rejected with the reason and never measured. measure(...) gives one corner's figures.
Results are cached in build/sizing/<key>/<tag>/ by sizing and source digest, so a rerun is cheap.
"""
import json
import time
from pathlib import Path

from ..cells import flops
from ..cells.generate import RouteError, _source_digest, build, build_sized, write_gds
from ..cells.recipes import cell_name
from ..checks.assemble import between_taps_view
from ..checks.drc import klayout_drc, magic_drc
from ..checks.extract import extract
from ..checks.lvs import lvs
from ..devices.mos import DeviceError
from ..signoff import tied_reference
from ..checks.tools import cpu_seconds
from ..sim import flop
from . import space

ROOT = Path("build/sizing")
CORNERS = ("tt_n40C_1v80", "tt_027C_1v80", "tt_125C_1v80")


def _sim_digest() -> str:
    """Layout digest plus the benches' source: a cached measurement is reused only while neither changed."""
    import hashlib
    h = hashlib.sha256(_source_digest().encode())
    root = Path(__file__).resolve().parents[1]
    for f in sorted((root / "sim").glob("*.py")):
        h.update(f.read_bytes())
    return h.hexdigest()[:16]


def folder(key, sizing) -> Path:
    return (ROOT / key / space.tag(sizing)).resolve()


def layout(job):
    """(key, sizing) -> (key, sizing, {status, area, netlist, seconds, drc, lvs})."""
    key, sizing = job
    space.check(key, sizing)
    d = folder(key, sizing)
    d.mkdir(parents=True, exist_ok=True)
    memo = d / "layout.json"
    if memo.exists():
        got = json.loads(memo.read_text())
        if got.get("digest") == _source_digest():
            return key, sizing, got
    t, cpu = time.time(), cpu_seconds()
    name = cell_name(key)
    out = {"digest": _source_digest()}
    try:
        v = build(key) if sizing == space.default(key) else build_sized(key, sizing)
    except (RouteError, DeviceError) as e:
        out.update(status="unroutable", reason=str(e)[:300], seconds=round(time.time() - t, 1),
                   cpu=round(cpu_seconds() - cpu, 1))
        memo.write_text(json.dumps(out))
        return key, sizing, out
    out["area"] = round(v.area, 4)
    out["width"] = v.width
    g = d / "between_taps.gds"
    top = between_taps_view(v, g)
    out["drc"] = {"magic": magic_drc(g, top, d / "magic.rpt")[0], "klayout": klayout_drc(g, top, d / "klayout.lyrdb")[0]}
    cg = d / f"{name}.gds"
    write_gds(v, cg)
    e = extract(cg, name, d / f"{name}.lvs.spice", "lvs")
    ref = d / "ref.spice"
    ref.write_text(tied_reference(flops.schematic(key, sizing=sizing), name, e))
    ok, final = lvs(e, ref, name, d / "lvs.rpt")
    out["lvs"] = final
    if out["drc"]["magic"] or out["drc"]["klayout"]:
        out["status"] = "drc"
    elif not ok:
        out["status"] = "lvs"
    else:
        out["status"] = "clean"
        out["netlist"] = str(extract(cg, name, d / f"{name}.rc.spice", "rc"))
    out["seconds"] = round(time.time() - t, 1)
    out["cpu"] = round(cpu_seconds() - cpu, 1)
    memo.write_text(json.dumps(out))
    return key, sizing, out


def measure(job):
    """(key, sizing, corner) -> one corner's clk-to-Q, setup, hold, energy, scan-shift energy
    (flop.shift: a logic cone on Q), leakage, sleep. Run it
    in a process of its own (sim.spice.fresh_pool: the timing is a libngspice session)."""
    key, sizing, c = job
    d = folder(key, sizing)
    memo = d / f"{c}.json"
    if memo.exists():
        got = json.loads(memo.read_text())
        if got.get("digest") == _sim_digest():
            return job, got
    t, cpu = time.time(), cpu_seconds()
    net = json.loads((d / "layout.json").read_text())["netlist"]
    cell = flop.Netlist((net, cell_name(key), str(d)))
    _, r = flop.bisect_timing((cell, c))
    _, p = flop.power((cell, c))
    _, sh = flop.shift((cell, c))
    r.update(p, **sh, digest=_sim_digest(), seconds=round(time.time() - t, 1), cpu=round(cpu_seconds() - cpu, 1))
    memo.write_text(json.dumps(r))
    return job, r


def summary(lay: dict, per: dict[str, dict]) -> dict:
    """Worst case over the corners: the loop's objectives and what the report shows."""
    def worst(k, pick=max):
        v = [per[c].get(k) for c in per]
        return None if any(x is None for x in v) else pick(v)
    dq = [per[c][f"setup_{e}"] + per[c][f"tcq_{e}"] for c in per for e in "rf"
          if per[c].get(f"setup_{e}") is not None and per[c].get(f"tcq_{e}") is not None]
    full = len(dq) == 2 * len(per)
    return {"area": lay["area"],
            "dq": max(dq) if full else None,
            "hold": max(worst("hold_r"), worst("hold_f")) if worst("hold_r") is not None and worst("hold_f") is not None else None,
            "energy": worst("energy"),
            "shift": worst("shift_energy"),
            "leak": max(worst("leak_q0"), worst("leak_q1")),
            "sleep": max(worst("sleep_q0"), worst("sleep_q1"))}
