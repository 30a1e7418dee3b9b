"""PENDING (not in `make test` until the block routes; run with `make block-accept`). The zipret7t block placed and routed with OpenROAD and signed off
(`python -m zipret.block`, results in build/block/block.json)."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from zipret.block.flow import timing_met
from zipret.cells.recipes import RECIPES, cell_name

ROOT = Path(__file__).resolve().parents[2]
JSON = ROOT / "build" / "block" / "block.json"
JOBS = min(4, os.cpu_count() or 1)    # the suite runs -n 4: share the machine

pytestmark = pytest.mark.xdist_group("block")


@pytest.fixture(scope="module")
def block():
    JSON.unlink(missing_ok=True)
    p = subprocess.run([sys.executable, "-m", "zipret.block", "-j", str(JOBS)], cwd=ROOT,
                       capture_output=True, text=True)
    assert JSON.exists(), f"the block flow wrote no results:\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"
    return json.loads(JSON.read_text())


def _stage(block, name):
    """A later stage's results; absent when place and route stopped (its error is the message)."""
    assert name in block, f"no {name} results: place and route stopped: {block['pnr'].get('error')}"
    return block[name]


def test_routed_without_violations(block):
    p = block["pnr"]
    assert not p["unreachable"], f"pins without router access (DRT-0073): {p['unreachable']}"
    assert p["ok"], p.get("error")
    assert _stage(block, "droute_violations") == 0
    assert p["droute_report_violations"] == 0


def test_every_cell_in_the_block(block):
    assert set(_stage(block, "cells")) == {cell_name(k) for k in RECIPES}, _stage(block, "cells")


def test_floorplan_numbers(block):
    (dw, dh), (cw, ch) = _stage(block, "die_um"), _stage(block, "core_um")
    assert 0 < cw < dw and 0 < ch < dh
    u = _stage(block, "utilisation")
    assert 0 < u["logic"] < u["with_taps"] < 1, u


def test_supplies_reach_every_cell(block):
    assert block["pnr"].get("power_grid") == {"VPWR": True, "VGND": True, "KAGND": True}


def test_magic_drc_clean(block):
    assert _stage(block, "magic_drc").get("count") == 0, _stage(block, "magic_drc")


def test_klayout_drc_clean(block):
    assert _stage(block, "klayout_drc").get("count") == 0, _stage(block, "klayout_drc")


def test_lvs_matches_routed_netlist(block):
    r = _stage(block, "lvs")
    assert r.get("ok") and "Circuits match uniquely." in r["result"], r


def test_timing_met_at_10ns(block):
    s = _stage(block, "sta")
    assert s.get("ok"), s
    assert s["setup_endpoints"] > 0 and s["hold_endpoints"] > 0, s
    assert timing_met(s), s


def test_picture(block):
    r = _stage(block, "png")
    assert r.get("ok") and (ROOT / r["png"]).stat().st_size > 10_000, r
