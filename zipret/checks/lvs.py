"""netgen LVS of a Magic-extracted netlist against the hand-written schematic."""
import os
from pathlib import Path

from .tools import PDK, require, run

SETUP = Path(__file__).parent / "tcl" / "lvs_setup.tcl"     # the kit's setup, widths held to 0.01 %


def lvs(ext: Path, ref: Path, cell: str, report: Path) -> tuple[bool, str]:
    """Clean means 'Circuits match uniquely.' and no property errors (a width mismatch still
    prints the match line). The setup is the kit's with the cells' device tolerances tightened
    (tcl/lvs_setup.tcl)."""
    require("netgen")
    report = Path(report).resolve()
    report.unlink(missing_ok=True)
    env = dict(os.environ, ZIPRET_KIT_NETGEN_SETUP=str(PDK / "libs.tech/netgen/sky130A_setup.tcl"))
    run(["netgen", "-batch", "lvs", f"{Path(ext).resolve()} {cell}", f"{Path(ref).resolve()} {cell}",
         str(SETUP), str(report)], cwd=report.parent, env=env, log=report.with_suffix(".log"))
    text = report.read_text()
    final = [l for l in text.splitlines() if l.startswith("Final result:")]
    ok = bool(final) and "Circuits match uniquely." in final[-1] and "Property errors were found" not in text
    return ok, (final[-1] if final else "no final result")
