"""Pre-layout proof of the hand-written flop schematics (their layout is not generated yet):
ngspice on the schematic against the Verilog model, over a stimulus visiting every mode and every
transition (tests/cases/*_modes.stim), at tt and ss; and the variants that must fail do fail."""
from pathlib import Path

import pytest

from zipret.cells.flops import PORTS, device_count, schematic
from zipret.sim.bench import MIN_COMPARED
from zipret.sim.corners import SIGNOFF
from zipret.sim.seq import compare, load_steps

ROOT = Path(__file__).resolve().parents[1]
INPUTS = ["CLK", "D", "RESTORE", "SAVE", "SE", "SI"]


def bench(key, corner, variant=""):
    d = ROOT / "build" / "prelayout" / f"{key}{('_' + variant) if variant else ''}_{corner}"
    d.mkdir(parents=True, exist_ok=True)
    net = d / "schematic.spice"
    net.write_text(schematic(key, variant))
    ports = PORTS[key].split()
    outs = [p for p in ("Q", "SQ") if p in ports]
    steps = load_steps(ROOT / "tests" / "cases" / f"{key.split('_')[0]}_modes.stim")
    return compare(f"zipret7t__{key}", ports, net, ROOT / "zipret" / "cells" / "flops.v", INPUTS, outs,
                   steps, corner, d)


@pytest.mark.parametrize("corner", SIGNOFF)
@pytest.mark.parametrize("key", ["bpsdrff_1", "sdrff_1"])
def test_schematic_matches_model_in_every_mode(key, corner):
    bad, n, _ = bench(key, corner)
    print(f"{key} @ {corner}: {n} compared, {len(bad)} mismatches")
    assert n >= MIN_COMPARED
    assert not bad, bad


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "tt_125C_1v80"])
def test_shadow_latch_on_switched_ground_loses_retention(corner):
    bad, n, _ = bench("bpsdrff_1", corner, "shadow_on_vgnd")
    print(f"shadow on VGND @ {corner}: {bad}")
    assert any("SQ" in b for b in bad)


def test_d_and_si_swapped_fails():
    bad, n, _ = bench("bpsdrff_1", "tt_025C_1v80", "swap_d_si")
    assert any(": Q " in b for b in bad) and any(": SQ " in b for b in bad)


def test_device_counts():
    # our own cells' counts; A Bypassable Scan Flip-Flop for Low Power Testing With Data Retention
    # Capability, sec. III-A, states 68 for its BPS-DRFF and 52 for its SDRFF (why ours differ: cells/flops.md)
    assert device_count("bpsdrff_1") == 66
    assert device_count("sdrff_1") == 58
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
