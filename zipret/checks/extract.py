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
    tidy(out)
    return out


def tidy(net: Path):
    """A Magic netlist as ngspice and every comparison read it, in place: Magic tags caps on nodes
    without a port "**FLOATING" (ngspice reads that as a parameter), and the capacitors canonical."""
    net.write_text(canonical(net.read_text().replace(" **FLOATING", "")))


def canonical(text: str) -> str:
    """The parasitic capacitors sorted and renumbered. ext2spice writes them in another order from
    one run to the next; another element order changes ngspice's round-off and step sequence, and
    a characterized figure moved in its fifth digit between two runs of the same layout."""
    lines = text.splitlines()
    caps = [i for i, l in enumerate(lines) if l.startswith("C")]
    if not caps:
        return text
    body = sorted(lines[i].split(None, 1)[1] for i in caps)
    rest = [l for l in lines if not l.startswith("C")]
    at = caps[0]
    out = rest[:at] + [f"C{k} {b}" for k, b in enumerate(body)] + rest[at:]
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")
