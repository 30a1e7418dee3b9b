"""Magic extraction of a cell GDS: 'lvs' netlist for netgen, 'rc' netlist (parasitic C) for ngspice."""
import os
from pathlib import Path

from .tools import PDK, require, run

TCL = Path(__file__).parent / "tcl"


def extract(gds: Path, top: str, out: Path, mode: str = "lvs") -> Path:
    if mode not in ("lvs", "rc"):
        raise ValueError(f"unknown extraction mode {mode!r} (lvs | rc)")
    require("magic")
    gds, out = Path(gds).resolve(), Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    env = dict(os.environ, GDS=str(gds), TOP=top, OUT=str(out), MODE=mode)
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(PDK / "libs.tech/magic/sky130A.magicrc"),
         str(TCL / "extract.tcl")], env=env, cwd=out.parent, log=out.with_suffix(".log"))
    if not out.exists():
        raise RuntimeError(f"Magic wrote no netlist for {top}: see {out.with_suffix('.log')}")
    # Magic tags caps on nodes without a port "**FLOATING"; ngspice reads that as a parameter
    out.write_text(out.read_text().replace(" **FLOATING", ""))
    return out
