"""`python -m zipret.unmet [--release]`: the one list of what is not yet met, from targets.toml and
this run's files only, into reports/unmet.md; printed last by `make test`.

A figure is met only when this run measured it (a file newer than the run's start stamp, written
by a stage that passed) and it meets its limit; a stage row stands until the stage joins `make
test` and the row is deleted. --release exits 1 while the list holds a row."""
import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "targets.toml"
SIGNOFF = ROOT / "build" / "signoff"
STAMP = SIGNOFF / ".session"          # written when a `make test` session starts (tests/conftest.py)
REPORT = ROOT / "reports" / "unmet.md"


def this_run(f: Path) -> bool:
    """A file counts only when it was written after this run started."""
    return f.exists() and STAMP.exists() and f.stat().st_mtime >= STAMP.stat().st_mtime


def _stage_ok(step: str) -> bool:
    f = SIGNOFF / f"{step}.json"
    return this_run(f) and all(r.get("ok", True) for r in json.loads(f.read_text())["results"].values())


def _lef_sizes() -> dict:
    """{cell key: (width, height)} from the committed LEF. Read only when this run's views check
    passed (_stage_ok): it found the file equal to the regenerated one and each MACRO's SIZE equal
    to the cell's prBoundary in its layout (signoff lefmacro items), so the figures are the layout's."""
    from .tech.template import LIB
    text = (ROOT / "lib" / f"{LIB}.lef").read_text()
    return {m[0]: (float(m[1]), float(m[2]))
            for m in re.findall(rf"MACRO {LIB}__(\S+).*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S)}


def _area(key):
    if not _stage_ok("views"):
        return None
    w, h = _lef_sizes()[key]
    return w * h


def _sites(key):
    from .tech.template import SITE_W
    if not _stage_ok("views"):
        return None
    return round(_lef_sizes()[key][0] / SITE_W)


def _area_ratio(_):
    from .report import HD, hd_sizes
    from .cells.recipes import RECIPES
    if not _stage_ok("views"):
        return None
    hd, mine = hd_sizes(), _lef_sizes()
    rows = [k for k, r in RECIPES.items() if "netlist" not in r and k in HD]
    return max(mine[k][0] * mine[k][1] / hd[HD[k]] for k in rows)


def _leak(key):
    """Worst leakage_power over the cell's states in this run's re-characterized tt 125 C Liberty."""
    from .characterize.reader import parse
    from .characterize.run import OUT, lib_name
    from .tech.template import LIB
    f = ROOT / OUT / "lib" / lib_name("tt_125C_1v80")
    if not this_run(f):
        return None
    cell = parse(f.read_text()).one("cell", f"{LIB}__{key}")
    return max(float(g.attrs["value"]) for g in cell.find("leakage_power"))


def _flops():
    """This run's compare bench results (make flops-compare), or None."""
    return json.loads((SIGNOFF / "flops-compare.json").read_text())["results"] if _stage_ok("flops-compare") else None


def _worst(res, cell, *keys):
    from .sim.compare import worst_of
    v = [worst_of(res, cell, k) for k in keys]
    return None if None in v else max(v)


def _dq(key):
    """Worst D-to-Q (ps) over the six points and both edges, each point's own setup + clk-to-Q."""
    from .sim.compare import worst_dq
    res = _flops()
    v = None if res is None else [worst_dq(res, key, e) for e in "rf"]
    return None if v is None or None in v else max(v) * 1e12


def _hold(key):
    res = _flops()
    v = None if res is None else _worst(res, key, "hold_r", "hold_f")
    return None if v is None else v * 1e12


def _energy_ratio(key):
    """Worst energy per cycle over sdfxtp_1's worst, both from this run's bench."""
    res = _flops()
    if res is None:
        return None
    a, b = _worst(res, key, "energy"), _worst(res, "sky130_fd_sc_hd__sdfxtp_1", "energy")
    return None if a is None or b is None else a / b


def _sleep_ratio(key):
    """Worst sleep leakage (either stored value, any point) over sdrff_1's."""
    res = _flops()
    if res is None:
        return None
    a, b = _worst(res, key, "sleep_q0", "sleep_q1"), _worst(res, "sdrff_1", "sleep_q0", "sleep_q1")
    return None if a is None or b is None else a / b


def _rowcell_delay(_):
    """Worst row-cell delay against its kit cell (%), over cells, corners and edges (make compare)."""
    if not _stage_ok("compare"):
        return None
    res = json.loads((SIGNOFF / "compare.json").read_text())["results"]
    return max(r["worst"] for r in res.values()) * 100 if res else None


TWO_CORES = 2        # the specification's CI machine


def _test_minutes(_):
    """The whole check's minutes on the specification's CI machine (two cores): this run's `make
    test` wall time where it ran on two cores or fewer; on more, its CPU minutes / 2, the least two
    cores can do that work in (cores: what the run could use, the meter's `nproc`). That bound is a
    figure only when it is already past the limit: under it, the run on more cores measured
    nothing about two (None: not measured)."""
    f = SIGNOFF / "test.cost.json"
    if not this_run(f):
        return None
    c = json.loads(f.read_text())
    if (c.get("cores") or TWO_CORES + 1) <= TWO_CORES:
        return c["wall"] / 60
    bound = c["cpu"] / TWO_CORES / 60
    return bound if bound > _limit("test-minutes") else None


def _limit(figure: str) -> float:
    return next(f["limit"] for f in tomllib.loads(TARGETS.read_text())["figure"] if f["id"] == figure)


def _liberty_entries(_):
    """Largest error (%) of the independent re-simulation over every entry of every Liberty corner
    (build/signoff/liberty-<corner>.json of this run; a corner not run this time: not measured)."""
    from .sim.corners import LIBERTY
    worst = 0.0
    for c in LIBERTY:
        f = SIGNOFF / f"liberty-{c}.json"
        if not this_run(f):
            return None
        r = [v for k, v in json.loads(f.read_text())["results"].items() if k.startswith("resim:")]
        if not r or not r[0].get("types"):
            return None
        worst = max(worst, max(t["worst_error"] for t in r[0]["types"].values()))
    return worst * 100


MEASURES = {"area": _area, "sites": _sites, "area_ratio": _area_ratio, "leak": _leak, "dq": _dq,
            "hold": _hold, "energy_ratio": _energy_ratio, "sleep_ratio": _sleep_ratio,
            "rowcell_delay": _rowcell_delay, "test_minutes": _test_minutes, "liberty-entries": _liberty_entries}


def rows(targets: dict | None = None) -> tuple[list, list]:
    """(unmet, met): each a dict with id, what, target, got, why."""
    t = targets if targets is not None else tomllib.loads(TARGETS.read_text())
    stages = {s["id"]: s for s in t.get("stage", [])}
    unmet, met = [], []
    for f in t.get("figure", []):
        want = f"{'<=' if f['sense'] == 'max' else '>='} {f['limit']:g} {f['unit']}"
        kind, _, arg = f["source"].partition(":")
        row = dict(id=f["id"], what=f["what"], target=want, got="-")
        if kind not in MEASURES:
            row["why"] = (f"not measured in this run: {f['source']} is not in make test" if f["source"] in stages
                          else f"unknown source {f['source']!r}")
            unmet.append(row)
            continue
        v = MEASURES[kind](arg)
        if v is None:
            row["why"] = f"not measured in this run ({f['source']})"
            unmet.append(row)
            continue
        row["got"] = f"{v:.4g} {f['unit']}"
        ok = v <= f["limit"] if f["sense"] == "max" else v >= f["limit"]
        (met if ok else unmet).append(dict(row, why="" if ok else "over the limit" if f["sense"] == "max" else "under the limit"))
    for s in stages.values():
        unmet.append(dict(id=s["id"], what=s["what"], target="in make test", got="-", why="not in make test"))
    return unmet, met


def markdown(unmet, met) -> str:
    L = ["# Not yet met", "",
         "Written by `python -m zipret.unmet` (the end of `make test`) from `targets.toml` and this run's",
         "files only. No release while a row stands.", "",
         "| id | what | target | this run | why |", "|---|---|---|---|---|"]
    L += [f"| {r['id']} | {r['what']} | {r['target']} | {r['got']} | {r['why']} |" for r in unmet]
    L += ["", f"Met in this run: {', '.join(r['id'] + ' (' + r['got'] + ')' for r in met) or 'none'}.", "",
          f"unmet: {len(unmet)} rows, {len(met)} figures met"]
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--release", action="store_true", help="exit 1 while the list holds a row")
    a = ap.parse_args(argv)
    unmet, met = rows()
    text = markdown(unmet, met)
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text(text)
    print(text, end="")
    if a.release and unmet:
        print(f"no release: {len(unmet)} rows not met")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
