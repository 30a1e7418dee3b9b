"""Every energy figure against a bench of its own (tests/indep_energy.py: its own stimulus, deck and
measurement, sharing no code with zipret.sim), within targets.toml's energy-independent limit: the
flop bench's energy per cycle at 500 MHz and per scan-shift cycle with a logic cone on Q
(sim/flop.py: energy, shift; the kit comparison and the sizing loop report them), on our flops and
the kit's scan flop, at tt 27 C. The scan chain's energy is checked beside the proofs
(tests/test_proofs.py)."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import indep_energy as ie
from indep_energy import agrees, limit
import pytest
from conftest import JOBS

from zipret.sim import flop

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "energy"
CORNER = "tt_027C_1v80"
CELLS = ("bpsdrff_1", "sdrff_1", "sky130_fd_sc_hd__sdfxtp_1")
pytestmark = pytest.mark.xdist_group("energy")


def _both(cell):
    _, e = flop.energy((cell, CORNER))
    _, s = flop.shift((cell, CORNER))
    net, sub = flop.netlist(cell)
    return cell, {"energy": (e["energy"], ie.flop(net, sub, CORNER, OUT / cell / "energy")),
                  "shift": (s["shift_energy"], ie.flop(net, sub, CORNER, OUT / cell / "shift",
                                                       shift_load=flop.netlist(flop.LOAD_CELL)))}


@pytest.fixture(scope="module")
def figures():
    for cell in CELLS + (flop.LOAD_CELL,):       # extracted once, before the threads
        flop.netlist(cell)
    with ThreadPoolExecutor(JOBS) as ex:
        return dict(ex.map(_both, CELLS))


@pytest.mark.parametrize("what", ["energy", "shift"])
@pytest.mark.parametrize("cell", CELLS)
def test_flop_bench_energy_matches_the_independent_bench(figures, cell, what):
    got, indep = figures[cell][what]
    print(f"{cell} {what} at {CORNER}: flop bench {got * 1e15:.1f} fJ, independent {indep * 1e15:.1f} fJ "
          f"({100 * (got / indep - 1):+.1f} %)")
    assert agrees(got, indep)


@pytest.mark.parametrize("side", [-1, 1], ids=["below", "above"])
@pytest.mark.parametrize("where,ok", [(0.98, True), (1.02, False)], ids=["inside", "past"])
def test_the_agreement_gate_just_inside_and_past(side, where, ok):
    assert agrees(100e-15 * (1 + side * where * limit()), 100e-15) == ok
