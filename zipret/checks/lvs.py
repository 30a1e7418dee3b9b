"""netgen LVS of a Magic-extracted netlist against the hand-written schematic.

netgen matches a top cell's pins by name, never by position ("Cell pin lists are equivalent" for
any order), but the library's SPICE view is instantiated by position: a `.subckt` line with two
ports swapped is a wrong view that a by-name comparison passes. So a cell is compared inside a
wrapper, `<cell>__pins`, written into both netlists: its ports are the extracted cell's, in the
extracted order, and it instantiates the cell by position. netgen compares the cell itself first
(devices, nets, properties), then the wrapper, whose pins then match only if both netlists list the
cell's ports in the same order; a swap ends in "Top level cell failed pin matching" with the two
pins marked **Mismatch**.
"""
import os
import re
from pathlib import Path

from .tools import PDK, require, run

SETUP = Path(__file__).parent / "tcl" / "lvs_setup.tcl"     # the kit's setup, widths held to 0.01 %
WRAPPER = "{cell}__pins"
# any of these anywhere in the report fails the comparison, whatever the last line says: a flat
# comparison ends "Property errors were found."; a hierarchical one prints "... with property
# errors." for the cell and "had property errors" at the end, never the first
FAULTS = ("Property errors were found", "with property errors", "had property errors",
          "Netlists do not match", "failed pin matching")


def subckt_ports(text: str, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {cell} in the netlist")
    return m.group(1).split()


def _wrapped(src: Path, dst: Path, cell: str, ports: list[str]) -> Path:
    """src with the wrapper appended: WRAPPER(ports) instantiating `cell` by position."""
    dst.write_text(src.read_text().rstrip("\n") + f"\n\n* pin order: {cell} instantiated by position\n"
                   f".subckt {WRAPPER.format(cell=cell)} {' '.join(ports)}\n"
                   f"X0 {' '.join(ports)} {cell}\n.ends\n")
    return dst


def lvs(ext: Path, ref: Path, cell: str, report: Path, by_position: bool = True) -> tuple[bool, str]:
    """Clean means 'Circuits match uniquely.' and no property errors (a width mismatch still
    prints the match line). The setup is the kit's with the cells' device tolerances tightened
    (tcl/lvs_setup.tcl). by_position: the cell's ports are compared in order as well (module doc);
    a block's ports have no positional use (its views name them) and are compared by name only."""
    require("netgen")
    report = Path(report).resolve()
    report.unlink(missing_ok=True)
    ext, ref = Path(ext).resolve(), Path(ref).resolve()
    top = cell
    if by_position:
        ports = subckt_ports(ext.read_text(), cell)
        ext = _wrapped(ext, report.with_name(report.stem + ".layout.spice"), cell, ports)
        ref = _wrapped(ref, report.with_name(report.stem + ".reference.spice"), cell, ports)
        top = WRAPPER.format(cell=cell)
    env = dict(os.environ, ZIPRET_KIT_NETGEN_SETUP=str(PDK / "libs.tech/netgen/sky130A_setup.tcl"))
    run(["netgen", "-batch", "lvs", f"{ext} {top}", f"{ref} {top}", str(SETUP), str(report)],
        cwd=report.parent, env=env, log=report.with_suffix(".log"))
    text = report.read_text()
    final = [l for l in text.splitlines() if l.startswith("Final result:")]
    ok = bool(final) and "Circuits match uniquely." in final[-1] and not any(m in text for m in FAULTS)
    return ok, (final[-1] if final else "no final result")
