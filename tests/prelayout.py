"""Test code: the pre-layout bench of a flop schematic (ngspice on zipret.cells.flops.schematic against
the Verilog model, over tests/cases/<family>_modes.stim). Imported by tests/test_flops_prelayout.py,
and run as a script from a copy of the sources with a planted fault (tests/planted.py):

  python tests/prelayout.py KEY CORNER      -> JSON {"mismatches": [...], "compared": n} on stdout

It reads the package and the cases of the tree it sits in, so a copy benches its own schematic."""
import json
import sys
from pathlib import Path

from zipret.cells.flops import PORTS, schematic
from zipret.sim.seq import compare, load_steps

ROOT = Path(__file__).resolve().parents[1]
INPUTS = ["CLK", "D", "RESTORE", "SAVE", "SE", "SI"]


def bench(key, corner):
    d = ROOT / "build" / "prelayout" / f"{key}_{corner}"
    d.mkdir(parents=True, exist_ok=True)
    net = d / "schematic.spice"
    net.write_text(schematic(key))
    ports = PORTS[key].split()
    outs = [p for p in ("Q", "SQ") if p in ports]
    steps = load_steps(ROOT / "tests" / "cases" / f"{key.split('_')[0]}_modes.stim")
    return compare(f"zipret7t__{key}", ports, net, ROOT / "zipret" / "cells" / "flops.v", INPUTS, outs,
                   steps, corner, d)


if __name__ == "__main__":
    bad, n, _ = bench(sys.argv[1], sys.argv[2])
    print(json.dumps({"mismatches": bad, "compared": n}))
