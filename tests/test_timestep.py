"""The characterizer's time-step rule (measure.TOLERANCES, measure.TMAX) gives
delays and transitions within 1 % of a run at a 0.25 ps step; a coarser step (the old rule: 20 ps
at most, ngspice's default tolerances) does not. On buf_2 at tt: the corners and the middle of its
table (its fastest output edges are at the light loads, whatever the input slew)."""
from pathlib import Path

import pytest

from zipret.characterize import arcs as A
from zipret.characterize import measure as M
from zipret.characterize.run import netlist
from zipret.sim.spice import fresh_pool
from conftest import JOBS

KEY, CORNER = "buf_2", "tt_025C_1v80"
POINTS = {(0, 0), (0, 4), (4, 0), (4, 4), (2, 2), (1, 0)}
RULES = {"rule": (M.TOLERANCES, M.TMAX), "reference": ("", 0.25e-12), "old": ("", 20e-12)}


def _table(args):
    name, net, work = args
    tol, tmax = RULES[name]
    b = M.Bench(KEY, net, CORNER, work / name, tolerances=tol, tmax=tmax)
    return name, M.comb_table(b, A.comb_arcs(KEY)[0], POINTS)


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    work = tmp_path_factory.mktemp("timestep")
    net = netlist(KEY, work / "cells")
    with fresh_pool(min(3, JOBS)) as pool:
        return dict(pool.map(_table, [(n, net, work) for n in RULES]))


def test_the_rule_is_converged_within_1_percent(tables):
    assert M.worst_error(tables["rule"], tables["reference"]) <= M.CONVERGED


def test_the_old_coarser_step_fails_it(tables):
    assert M.worst_error(tables["old"], tables["reference"]) > M.CONVERGED


def test_the_gate_just_past_its_limit():
    ref = {k: [[1.0]] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for err, ok in ((0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)):
        got = dict(ref, rise_transition=[[1.0 + err]])
        assert (M.worst_error(got, ref) <= M.CONVERGED) == ok, err
