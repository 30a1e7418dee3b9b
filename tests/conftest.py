import json
import os
import subprocess
from pathlib import Path

import pytest

from zipret.meter import STAGES
from zipret.unmet import STAMP, this_run

ROOT = Path(__file__).resolve().parents[1]
# processes a test may run at once: its share of the cores (`make test` sets JOBS; see the Makefile)
JOBS = int(os.environ.get("JOBS") or os.cpu_count() or 1)


def make(target: str, name: str | None = None, **variables) -> dict:
    """Run a sign-off Make target (with Make variables) and return its JSON results
    (build/signoff/<name or target>.json)."""
    cmd = ["make", "-s", target] + [f"{k}={v}" for k, v in variables.items()]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, f"{' '.join(cmd)} failed:\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"
    return json.loads((ROOT / "build" / "signoff" / f"{name or target}.json").read_text())["results"]


@pytest.fixture(scope="session")
def root():
    return ROOT


def pytest_sessionstart(session):
    """Mark the run's start (the controller only, not each xdist worker): a stage's JSON counts as
    this run's only when it is newer."""
    if not hasattr(session.config, "workerinput"):
        STAMP.parent.mkdir(parents=True, exist_ok=True)
        STAMP.write_text("")


def pytest_terminal_summary(terminalreporter):
    """Each sign-off stage's wall time, from the JSON the Make targets wrote in this run."""
    rows = []
    for step in STAGES:
        f = ROOT / "build" / "signoff" / f"{step}.json"
        cost = ROOT / "build" / "signoff" / f"{step}.cost.json"
        if this_run(f):
            row = f"{step} {json.loads(f.read_text())['seconds']} s"
            if this_run(cost):
                row += f" ({json.loads(cost.read_text())['cpu']:.0f} CPU-s)"
            rows.append(row)
    if rows:
        terminalreporter.write_line("stage wall times: " + ", ".join(rows))
