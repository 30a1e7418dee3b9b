"""Magic (full style) and KLayout (sky130A_mr.drc, feol+beol+offgrid) DRC; counts read from reports."""
import os
import re
from pathlib import Path

from .tools import PDK, require, run

TCL = Path(__file__).parent / "tcl"


def magic_drc(gds: Path, top: str, report: Path) -> tuple[int, str]:
    gds, report = Path(gds).resolve(), Path(report).resolve()
    report.unlink(missing_ok=True)
    require("magic")
    env = dict(os.environ, GDS=str(gds), TOP=top, REPORT=str(report))
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(PDK / "libs.tech/magic/sky130A.magicrc"),
         str(TCL / "drc.tcl")], env=env, cwd=report.parent, log=report.with_suffix(".log"))
    text = report.read_text()
    return magic_count(text, f"{top}: see {report}"), text


def magic_count(text: str, where: str = "report") -> int:
    """The larger of the report's total and the sum of its per-rule counts (either may undercount:
    the total is Magic's tile count, a rule line its error count)."""
    m = re.search(r"^total (\d+)", text, re.M)
    if not m:
        raise RuntimeError(f"Magic DRC wrote no total for {where}")
    rules = sum(int(x) for x in re.findall(r"^rule: .*\((\d+)\)$", text, re.M))
    return max(int(m.group(1)), rules)


def klayout_drc(gds: Path, top: str, report: Path) -> tuple[int, str]:
    gds, report = Path(gds).resolve(), Path(report).resolve()
    report.unlink(missing_ok=True)
    require("klayout")
    deck = PDK / "libs.tech/klayout/drc/sky130A_mr.drc"
    run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={top}",
         "-rd", f"report={report.resolve()}", "-rd", "feol=true", "-rd", "beol=true",
         "-rd", "offgrid=true", "-rd", "thr=1"], cwd=report.parent, log=report.with_suffix(".log"))
    if not report.exists():
        raise RuntimeError(f"KLayout DRC wrote no report for {top}")
    text = report.read_text()
    n = text.count("<item>")
    cats = sorted(set(re.findall(r"<category>'?([^<']+)'?</category>", text.split("<items>")[-1])))
    return n, " ".join(cats)
