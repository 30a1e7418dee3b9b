"""Pre-layout proof of the hand-written flop schematics: ngspice on the schematic against the
Verilog model, over a stimulus visiting every mode and every transition (tests/cases/*_modes.stim),
at tt and ss; and the schematics with a planted fault (tests/faults/*.patch, on a copy of the
sources) fail it."""
import json
from pathlib import Path

import planted
import pytest
from prelayout import bench

from zipret.cells.flops import PORTS, device_count, schematic
from zipret.sim.bench import MIN_COMPARED
from zipret.sim.corners import SIGNOFF
from zipret.sim.seq import compare, load_steps

ROOT = Path(__file__).resolve().parents[1]


def planted_bench(fault, key, corner):
    """The pre-layout bench run from a copy of the sources with tests/faults/<fault>.patch applied."""
    root = planted.copy_with(fault, f"prelayout-{fault}-{corner}")
    p = planted.run(root, "tests/prelayout.py", key, corner)
    planted.check(p, f"the pre-layout bench of the copy with {fault}.patch")
    r = json.loads(p.stdout.strip().splitlines()[-1])
    return r["mismatches"], r["compared"]


@pytest.mark.parametrize("corner", SIGNOFF)
@pytest.mark.parametrize("key", ["bpsdrff_1", "sdrff_1"])
def test_schematic_matches_model_in_every_mode(key, corner):
    bad, n, _ = bench(key, corner)
    print(f"{key} @ {corner}: {n} compared, {len(bad)} mismatches")
    assert n >= MIN_COMPARED
    assert not bad, bad


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "tt_125C_1v80"])
def test_shadow_latch_on_switched_ground_loses_retention(corner):
    bad, n = planted_bench("shadow_on_vgnd", "bpsdrff_1", corner)
    print(f"shadow_on_vgnd.patch @ {corner}: {bad}")
    assert any("SQ" in b for b in bad)


def test_d_and_si_swapped_fails():
    bad, n = planted_bench("swap_d_si", "bpsdrff_1", "tt_025C_1v80")
    print(f"swap_d_si.patch @ tt_025C_1v80: {len(bad)} mismatches, first {bad[:2]}")
    assert any(": Q " in b for b in bad) and any(": SQ " in b for b in bad)


def test_device_counts():
    # our own cells' counts; A Bypassable Scan Flip-Flop for Low Power Testing With Data Retention
    # Capability, sec. III-A, states 68 for its BPS-DRFF and 52 for its SDRFF (why ours differ: cells/flops.md)
    assert device_count("bpsdrff_1") == 66
    assert device_count("sdrff_1") == 46
    assert device_count("c12gen_1") == 22


@pytest.mark.parametrize("corner", SIGNOFF)
def test_c12gen_schematic_matches_equations(corner):
    """C1 = SAVE + SE, C2 = SE*bclk + NSE*SAVE, also with the footer off (always-on)."""
    d = ROOT / "build" / "prelayout" / f"c12gen_1_{corner}"
    d.mkdir(parents=True, exist_ok=True)
    net = d / "schematic.spice"
    net.write_text(schematic("c12gen_1"))
    steps = load_steps(ROOT / "tests" / "cases" / "c12gen_modes.stim")
    bad, n, _ = compare("zipret7t__c12gen_1", PORTS["c12gen_1"].split(), net,
                        ROOT / "zipret" / "cells" / "flops.v", ["CLK", "SAVE", "SE"],
                        ["C1", "C1N", "C2", "C2N"], steps, corner, d)
    assert n == 4 * len(steps)
    assert not bad, bad


@pytest.mark.parametrize("key", sorted(PORTS))
def test_every_pfet_is_hvt(key):
    """Device choice (cells/flops.py): one regular-VT pfet that is off leaks more than a flop's
    whole leakage limit at tt 125 C, so the flops have none."""
    pfets = [l.split() for l in schematic(key).splitlines() if l.startswith("X") and "pfet" in l]
    assert pfets and all(f[5] == "sky130_fd_pr__pfet_01v8_hvt" for f in pfets), \
        [f[0] for f in pfets if f[5] != "sky130_fd_pr__pfet_01v8_hvt"]
