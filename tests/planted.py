"""Planted faults: a copy of the sources under build/faults/<tag>/ with one patch applied, and the
project's own commands run from that copy. The working tree is never patched, and nothing in
zipret/ knows about a fault: each is a unified diff in tests/faults/ (applied with `patch -p1`)
that a must-fail test plants in its own copy. A patch that no longer applies fails its test with
the patch's name."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
OUT = ROOT / "build" / "faults"
# what a copy holds: the package, the tests' cases and helpers (the benches read tests/cases), the
# committed views and the project file
COPIED = ("zipret", "tests", "lib", "pyproject.toml")
SKIP = shutil.ignore_patterns("__pycache__", "*.pyc", ".pytest_cache")


def patches() -> list[str]:
    return sorted(p.stem for p in FAULTS.glob("*.patch"))


def copy_with(patch: Path | str, tag: str) -> Path:
    """A fresh copy of the sources in build/faults/<tag>/ with `patch` applied: a name in
    tests/faults/ (without .patch) or a path. Fails the calling test, naming the patch, when it does
    not apply cleanly."""
    p = Path(patch) if Path(patch).suffix == ".patch" else FAULTS / f"{patch}.patch"
    if not p.is_file():
        pytest.fail(f"no patch {p}")
    dst = OUT / tag
    shutil.rmtree(dst, ignore_errors=True)
    dst.mkdir(parents=True)
    for item in COPIED:
        src = ROOT / item
        if src.is_dir():
            shutil.copytree(src, dst / item, ignore=SKIP)
        else:
            shutil.copy2(src, dst / item)
    # --forward: a patch already in the sources is an error, not a silent reverse; no fuzz: a patch
    # must land exactly where it was made
    r = subprocess.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "--no-backup-if-mismatch",
                        "-i", str(p)], cwd=dst, capture_output=True, text=True)
    if r.returncode:
        pytest.fail(f"{p.name} no longer applies to the sources:\n{r.stdout}{r.stderr}")
    # the layouts already built: a cache entry is keyed by the digest of the layout code, so a
    # patch that changes that code misses it and the copy routes its own cell
    cache = ROOT / "build" / "cache"
    if cache.is_dir():
        shutil.copytree(cache, dst / "build" / "cache", ignore=shutil.ignore_patterns("*.tmp"))
    return dst


def run(root: Path, *argv: str) -> subprocess.CompletedProcess:
    """`python argv...` with the copy's package first on the path, in the copy (its build/ is its
    own: layout caches, models, results)."""
    env = dict(os.environ, PYTHONPATH=str(root))
    return subprocess.run([sys.executable, *argv], cwd=root, env=env, capture_output=True, text=True)


def check(p: subprocess.CompletedProcess, what: str):
    assert p.returncode == 0, f"{what} failed ({p.returncode}):\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"
