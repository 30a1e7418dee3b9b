"""Proofs on Magic-extracted netlists at tt and ss, -40/27/125 C (`make proofs`): the
four-flop chain shifts through SQ while every Q stays still, captures, and keeps its state through
SAVE, footer off, RESTORE; the mux-scan reference's Q toggles during shift; the must-fail copies
made by the generator fail the way they should."""
import re

import pytest
from conftest import make

from zipret.sim.chain import PROOF, load
from zipret.sim.levels import footer_off, still, toggles

pytestmark = pytest.mark.xdist_group("proofs")
MIN_COMPARED = 100    # the chain stimulus visits every step: fewer compared values means a lost measurement


@pytest.fixture(scope="module")
def res():
    return make("proofs")


def _steps(bad):
    return sorted({int(re.match(r"step (\d+)", b).group(1)) for b in bad})


def sleep_step():
    return next(i for i, s in enumerate(load()) if "sleep" in s[2])


@pytest.mark.parametrize("c", PROOF)
def test_bpsdrff_chain_shifts_with_q_still_and_retains(res, c):
    r = res[f"chain|bpsdrff_1|{c}|"]
    assert r["compared"] > MIN_COMPARED
    assert not r["mismatches"], r["mismatches"][:10]
    assert all(still(s, r["vdd"]) for s in r["swing"].values()), r["swing"]
    # the footer really was off: the virtual ground rose to near VPWR in the sleep window
    assert footer_off(r["vgnd_sleep"], r["vdd"]), r["vgnd_sleep"]


@pytest.mark.parametrize("c", PROOF)
def test_reference_chain_works_and_its_q_toggles_during_shift(res, c):
    r = res[f"chain|sdrff_1|{c}|"]
    assert r["compared"] > MIN_COMPARED and not r["mismatches"], r["mismatches"][:10]
    assert toggles(max(r["swing"].values()), r["vdd"]), r["swing"]


@pytest.mark.parametrize("c", PROOF)
def test_d_si_swapped_copy_fails_the_chain(res, c):
    assert res[f"chain|bpsdrff_1|{c}|swap_d_si"]["mismatches"]


def test_d_si_swapped_copy_fails_the_functional_bench(res):
    for c in ("tt_027C_1v80", "ss_027C_1v60"):
        assert res[f"cell|bpsdrff_1|{c}|swap_d_si"]["mismatches"], c


@pytest.mark.parametrize("c", [c for c in PROOF if "125C" in c])
def test_shadow_latch_on_switched_ground_loses_retention_at_125c(res, c):
    bad = res[f"chain|bpsdrff_1|{c}|shadow_on_vgnd"]["mismatches"]
    assert bad
    # it works until the footer goes off and fails from then on: retention is what broke
    assert min(_steps(bad)) >= sleep_step(), bad[:5]
