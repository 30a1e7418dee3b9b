"""One way to run ngspice for every bench and the characterizer.

Batch mode with `-n`: no user init file, so a developer's ~/.spiceinit cannot change a result that
CI (empty HOME) would not see. No clock limit: a run is bounded by the deck itself (stop time,
ngspice's Newton iteration limits itl1/itl2/itl4 and its smallest time step, past which it aborts
with "timestep too small")."""
from pathlib import Path

from ..checks.tools import require, run


def ngspice(deck: Path, log: Path | None = None):
    """Run one deck in its own folder; returns the finished process (stdout holds prints and meas)."""
    require("ngspice")
    deck = Path(deck)
    return run(["ngspice", "-n", "-b", str(deck)], cwd=deck.parent, log=log or deck.with_suffix(".log"))


def cached(work: Path, tag: str, text: str) -> str:
    """Write <tag>.spice in work and run it; an identical deck already run is not run again (its
    log is the result)."""
    f, log = work / f"{tag}.spice", work / f"{tag}.log"
    if f.exists() and log.exists() and f.read_text() == text and "--- stderr ---" in log.read_text():
        return log.read_text()
    f.write_text(text)
    return ngspice(f, log).stdout
