"""netgen LVS of a Magic-extracted netlist against the hand-written schematic."""
from pathlib import Path

from .tools import PDK, require, run


def lvs(ext: Path, ref: Path, cell: str, report: Path) -> tuple[bool, str]:
    """Clean means 'Circuits match uniquely.' and no property errors (a width mismatch still
    prints the match line)."""
    require("netgen")
    report = Path(report).resolve()
    report.unlink(missing_ok=True)
    run(["netgen", "-batch", "lvs", f"{Path(ext).resolve()} {cell}", f"{Path(ref).resolve()} {cell}",
         str(PDK / "libs.tech/netgen/sky130A_setup.tcl"), str(report)],
        cwd=report.parent, log=report.with_suffix(".log"))
    text = report.read_text()
    final = [l for l in text.splitlines() if l.startswith("Final result:")]
    ok = bool(final) and "Circuits match uniquely." in final[-1] and "Property errors were found" not in text
    return ok, (final[-1] if final else "no final result")
