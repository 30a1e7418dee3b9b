import json
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make(target: str) -> dict:
    """Run a sign-off Make target and return its JSON results."""
    p = subprocess.run(["make", "-s", target], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, f"make {target} failed:\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"
    return json.loads((ROOT / "build" / "signoff" / f"{target}.json").read_text())["results"]


@pytest.fixture(scope="session")
def root():
    return ROOT
