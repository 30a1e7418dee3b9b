"""Checks on the committed views as text and as a tool reads them: a committed file must equal the
regenerated text exactly (the views sign-off and the Liberty sign-off both compare this way), and
OpenROAD must read the LEF views."""
import os
from pathlib import Path

from .tools import require, run

SHOWN = 120          # characters of a differing line quoted in the message
FLOW = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
TECH_LEF = FLOW / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"      # the layers; our LEF has none
READ_LEF = Path(__file__).resolve().parents[1] / "views" / "tcl" / "read_lef.tcl"


def same(committed: Path, text: str) -> dict:
    """{"ok", "result"}: the committed file equals the regenerated text, character for character
    (tools read these files: one changed digit is a different view); otherwise the result names the
    file and its first differing line."""
    committed = Path(committed)
    if not committed.exists():
        return {"ok": False, "result": f"{committed} is missing"}
    old = committed.read_text()
    if old == text:
        return {"ok": True, "result": "equal"}
    a, b = old.splitlines(), text.splitlines()
    n = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
    was = a[n][:SHOWN] if n < len(a) else "(end of file)"
    now = b[n][:SHOWN] if n < len(b) else "(end of file)"
    if was == now:          # same lines, different line endings
        was, now = repr(old[-SHOWN:]), repr(text[-SHOWN:])
    return {"ok": False, "result": f"{committed} differs from the regenerated one at line {n + 1}: "
                                   f"committed {was!r}, regenerated {now!r}"}


def openroad_reads(cell_lef: Path, site_lef: Path, work: Path) -> dict:
    """OpenROAD reads the kit's sky130hd tech LEF, the SITE fragment and the cell LEF
    (views/tcl/read_lef.tcl): ok when it exits 0 without an ERROR line and lists the cell LEF's
    masters as {name: (width, height, site)} in database units."""
    require("openroad")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TECH_LEF=str(TECH_LEF), SITE_LEF=str(Path(site_lef).resolve()),
               CELL_LEF=str(Path(cell_lef).resolve()))
    p = run(["openroad", "-no_init", "-exit", str(READ_LEF)], cwd=work, env=env,
            log=work / f"read_lef_{Path(cell_lef).stem}.log", check=False)
    out = p.stdout + p.stderr
    masters = {t[1]: tuple(t[2:]) for t in (l.split() for l in out.splitlines()) if t[:1] == ["ZIPRET_MASTER"]}
    errors = [l for l in out.splitlines() if "ERROR" in l or "Error:" in l]
    return {"ok": p.returncode == 0 and not errors and bool(masters), "returncode": p.returncode,
            "masters": masters, "errors": errors[:5]}
