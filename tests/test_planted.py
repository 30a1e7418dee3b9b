"""The planted-fault machinery itself (tests/planted.py): every patch of tests/faults/ applies to the
sources as they are and is planted by a test; a patch that no longer applies fails, naming itself;
the working tree is never touched."""
import re
import subprocess
from pathlib import Path

import planted
import pytest

ROOT = Path(__file__).resolve().parents[1]


def _tree_state() -> str:
    return subprocess.run(["git", "status", "--porcelain", "--", "zipret"], cwd=ROOT,
                          capture_output=True, text=True).stdout


@pytest.mark.parametrize("name", planted.patches())
def test_every_fault_applies_to_a_copy_and_is_planted_by_a_test(name):
    before = _tree_state()
    root = planted.copy_with(name, f"apply-{name}")
    assert _tree_state() == before, "the working tree changed"
    changed = [l[4:].split("/", 1)[1] for l in (planted.FAULTS / f"{name}.patch").read_text().splitlines()
               if l.startswith("+++ ")]
    assert changed and all((root / f).read_text() != (ROOT / f).read_text() for f in changed), changed
    users = [t.name for t in (ROOT / "tests").glob("test_*.py")
             if t.name != Path(__file__).name and re.search(rf"\b{name}\b", t.read_text())]
    print(f"{name}.patch: {', '.join(changed)}; planted by {', '.join(users)}")
    assert users, f"{name}.patch is planted by no test"


def test_a_patch_that_no_longer_applies_fails_naming_itself(tmp_path):
    """The swap patch with its context one line off the sources (as after an edit there) must stop
    the test that plants it, with the patch's name in the message."""
    text = (planted.FAULTS / "swap_d_si.patch").read_text()
    stale = tmp_path / "swap_d_si_stale.patch"
    stale.write_text(text.replace(' lines += inv("iin", "mi", "dib", sw, *TWO)', ' lines += inv("iin", "mi", "dib", ao, *TWO)'))
    assert stale.read_text() != text
    with pytest.raises(pytest.fail.Exception, match="swap_d_si_stale.patch no longer applies"):
        planted.copy_with(stale, "apply-stale")
