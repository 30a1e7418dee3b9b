"""The characterizer's time-step rule (measure.TOLERANCES, measure.TMAX) gives delays and
transitions within 1 % (measure.CONVERGED) of a run at a 0.25 ps step; a coarser step (the rule it
once had: 20 ps at most, ngspice's default tolerances) does not. On buf_2 at tt: the corners and the
middle of its table. The reference and the coarse rule are the same characterizer run from copies
of the sources with a patch (tests/cases/fine_timestep.patch, tests/faults/coarse_timestep.patch),
all three on one extracted netlist."""
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import planted
import pytest
from conftest import JOBS, ROOT
from timestep_table import KEY

from zipret.characterize import measure as M
from zipret.characterize.run import netlist

# one worker computes the tables (the copies' folders are fixed names)
pytestmark = pytest.mark.xdist_group("timestep")
# name -> the patch its copy carries (None: the working tree's own rule)
RUNS = {"rule": None, "reference": ROOT / "tests" / "cases" / "fine_timestep.patch", "old": "coarse_timestep"}


def _table(name, net, work):
    patch = RUNS[name]
    root = ROOT if patch is None else planted.copy_with(patch, f"timestep-{name}")
    p = planted.run(root, "tests/timestep_table.py", str(net), str(work / name))
    planted.check(p, f"the {name} table")
    return name, json.loads(p.stdout.strip().splitlines()[-1])


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    work = tmp_path_factory.mktemp("timestep")
    net = netlist(KEY, work / "cells")
    with ThreadPoolExecutor(min(3, JOBS)) as ex:
        return dict(ex.map(lambda n: _table(n, net, work), RUNS))


def test_the_rule_is_converged_within_1_percent(tables):
    err = M.worst_error(tables["rule"], tables["reference"])
    print(f"rule against the 0.25 ps reference: {100 * err:.2f} %")
    assert err <= M.CONVERGED


def test_the_old_coarser_step_fails_it(tables):
    err = M.worst_error(tables["old"], tables["reference"])
    print(f"coarse_timestep.patch against the 0.25 ps reference: {100 * err:.1f} %")
    assert err > M.CONVERGED


def test_the_gate_just_past_its_limit():
    ref = {k: [[1.0]] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for err, ok in ((0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)):
        got = dict(ref, rise_transition=[[1.0 + err]])
        assert (M.worst_error(got, ref) <= M.CONVERGED) == ok, err
