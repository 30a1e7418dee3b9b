"""The block of every cell (make block: OpenROAD place and route, the merged GDS in Magic and
KLayout DRC, Magic extraction + netgen LVS, OpenSTA at the five Liberty corners) and its verdict
(zipret.block.flow.verdict), each term failing alone on a planted result."""
import copy
import json
import subprocess

import pytest

from conftest import ROOT
from zipret.block.flow import verdict
from zipret.cells.recipes import RECIPES, cell_name

JSON = ROOT / "build" / "block" / "block.json"


@pytest.fixture(scope="module")
def block():
    JSON.unlink(missing_ok=True)
    p = subprocess.run(["make", "-s", "block"], cwd=ROOT, capture_output=True, text=True)
    assert JSON.exists(), f"make block wrote no results:\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"
    res = json.loads(JSON.read_text())
    print("block:", json.dumps({k: res.get(k) for k in ("die_um", "utilisation", "droute_violations",
                                                         "stage_seconds", "failed")}))
    return res, p.returncode


@pytest.mark.xdist_group("block")
def test_block_holds(block):
    """Every term of the verdict holds and make block says so (exit 0)."""
    res, rc = block
    assert res["failed"] == verdict(res)
    assert not res["failed"], res["failed"]
    assert rc == 0


@pytest.mark.xdist_group("block")
def test_block_figures(block):
    """What the verdict rests on, read back: every library cell placed, TritonRoute's count and report
    at zero, both DRC decks at zero, netgen's match, timing measured at every corner."""
    res, _ = block
    assert set(res["cells"]) == {cell_name(k) for k in RECIPES}, res["cells"]
    assert res["pnr"]["unreachable"] == [] and res["droute_violations"] == 0
    assert res["pnr"]["droute_report_violations"] == 0
    assert res["magic_drc"]["count"] == 0 and res["klayout_drc"]["count"] == 0
    assert "Circuits match uniquely." in res["lvs"]["result"]
    s = res["sta"]
    assert s["setup_endpoints"] > 0 and s["hold_endpoints"] > 0
    assert len(s["setup_by_corner"]) == len(s["liberty"]) == 5, s["setup_by_corner"]


def good() -> dict:
    """A result in which every term holds."""
    return {"pnr": {"ok": True, "unreachable": [], "droute_report_violations": 0,
                    "power_grid": {"VPWR": True, "VGND": True, "KAGND": True}},
            "droute_violations": 0, "cells": {cell_name(k): 1 for k in RECIPES},
            "magic_drc": {"count": 0}, "klayout_drc": {"count": 0},
            "lvs": {"ok": True, "result": "Circuits match uniquely."},
            "sta": {"ok": True, "worst_setup_slack_ns": 0.0, "worst_hold_slack_ns": 0.0,
                    "max_slew_violations": 0, "max_capacitance_violations": 0},
            "png": {"ok": True}}


def _set(d, path, v):
    for k in path[:-1]:
        d = d[k]
    if v is KeyError:
        del d[path[-1]]
    else:
        d[path[-1]] = v


PLANTED = [
    (("pnr", "unreachable"), ["u_bit0/CLK"], "pins without access"),
    (("pnr", "ok"), False, "place and route failed"),
    (("droute_violations",), 1, "router violations"),
    (("droute_violations",), None, "router violations"),
    (("pnr", "droute_report_violations"), 1, "router report violations"),
    (("pnr", "power_grid", "KAGND"), False, "supply nets not connected"),
    (("pnr", "power_grid"), {}, "supply nets not connected"),
    (("cells", cell_name("fill_1")), KeyError, "cells not in the block: zipret7t__fill_1"),
    (("magic_drc", "count"), 1, "magic_drc"),
    (("magic_drc",), {"ok": False, "error": "x"}, "magic_drc"),
    (("klayout_drc", "count"), 1, "klayout_drc"),
    (("lvs", "ok"), False, "lvs"),
    (("sta", "ok"), False, "sta"),
    (("sta", "worst_setup_slack_ns"), -0.001, "timing not met"),
    (("sta", "worst_hold_slack_ns"), -0.001, "timing not met"),
    (("sta", "worst_setup_slack_ns"), None, "timing not met"),
    (("sta", "max_slew_violations"), 1, "timing not met"),
    (("sta", "max_capacitance_violations"), 1, "timing not met"),
    (("png", "ok"), False, "no picture"),
]


def test_a_good_result_passes():
    assert verdict(good()) == []


@pytest.mark.parametrize("path,value,term", PLANTED, ids=[f"{'.'.join(p)}={v}" for p, v, _ in PLANTED])
def test_one_term_failing_alone_is_named(path, value, term):
    r = copy.deepcopy(good())
    _set(r, path, value)
    bad = verdict(r)
    assert len(bad) == 1 and bad[0].startswith(term), bad


@pytest.mark.parametrize("stage", ["magic_drc", "klayout_drc", "lvs", "sta", "png"])
def test_a_stage_that_did_not_run_fails(stage):
    r = good()
    del r[stage]
    assert len(verdict(r)) == 1
