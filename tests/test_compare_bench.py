"""The compare bench's timing search (sim/flop.py: settle, bracket, bisect_timing) on damaged copies
of bpsdrff_1's extracted netlist: a flop made slow on purpose (300 fF on the scan mux's output, the
node the D path charges; 400 fF on Q, on the clock-to-Q path) is measured, its setup
or clk-to-Q far beyond the windows the bench once had (1 ns, 2 ns), not failed; a flop
whose D is not wired never captures and is an error naming the cell, corner and edge. The same
search serves the characterizer's setup/hold (characterize/measure.py: constraints)."""
import re
from pathlib import Path

import pytest

from zipret.cells import flops
from zipret.sim import flop
from zipret.sim.breakdown import correspond
from zipret.sim.spice import fresh_pool

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "compare_bench"
CORNER = "tt_027C_1v80"
pytestmark = pytest.mark.xdist_group("compare_bench")


def _copy(tag: str, edit) -> flop.Netlist:
    net, sub = flop.netlist("bpsdrff_1")
    d = OUT / tag
    d.mkdir(parents=True, exist_ok=True)
    out = d / f"{sub}.spice"
    out.write_text(edit(net.read_text(), sub))
    return flop.Netlist((str(out), sub, str(d)))


def _slow(text, sub):
    """300 fF from the scan mux's output (the gate of iin, found by matching the devices to the
    schematic) to VGND."""
    ports = re.search(rf"^\.subckt {sub} (.*)$", text, re.M).group(1).split()
    m = correspond(flops.body("bpsdrff_1"), text, ports)
    dev = next(e for e, s in m.items() if s == "Xiin_n")
    node = next(l.split()[2] for l in text.splitlines() if l.split()[:1] == [dev])
    return re.sub(r"^\.ends", f"Cslow {node} VGND 300e-15\n.ends", text, flags=re.M)


def _slow_q(text, sub):
    """400 fF from Q to VGND inside the cell: clk-to-Q beyond the bench's first 2 ns. (A load on an
    inner node of the clock-to-Q path, the function latch, upsets the master by charge sharing
    instead: that flop never captures, and is reported so.)"""
    return re.sub(r"^\.ends", "Cslow Q VGND 400e-15\n.ends", text, flags=re.M)


def _open_d(text, sub):
    """D left unwired inside the cell: every device terminal on D moved to a node of its own."""
    lines = []
    for l in text.splitlines():
        f = l.split()
        if f and f[0].startswith("X") and "D" in f[1:5]:
            f[1:5] = ["d_open" if t == "D" else t for t in f[1:5]]
            l = " ".join(f)
        lines.append(l)
    return "\n".join(lines) + "\n"


def timing(cell):
    """bisect_timing in a process of its own (one libngspice circuit a process)."""
    with fresh_pool(1) as pool:
        return pool.apply(flop.bisect_timing, ((cell, CORNER),))[1]


def test_the_flop_as_built_is_measured_as_before():
    r = timing("bpsdrff_1")
    print({k: round(v * 1e12) for k, v in r.items()})
    assert all(v is not None for v in r.values())
    assert 0 < r["setup_r"] < 1e-9 and 0 < r["setup_f"] < 1e-9


def test_a_flop_made_slow_is_measured_not_failed():
    cell = _copy("slow", _slow)
    r = timing(cell)
    print("300 fF on the mux output:", {k: round(v * 1e12) for k, v in r.items()})
    assert all(v is not None for v in r.values()), r
    assert max(r["setup_r"], r["setup_f"]) > 1e-9      # beyond the window the bench once searched


def test_a_flop_with_a_slow_clk_to_q_is_measured_not_failed():
    cell = _copy("slow_q", _slow_q)
    r = timing(cell)
    print("400 fF on Q:", {k: round(v * 1e12) for k, v in r.items()})
    assert all(v is not None for v in r.values()), r
    assert max(r["tcq_r"], r["tcq_f"]) > 2e-9          # beyond the 2 ns the bench once looked


def test_a_flop_that_never_captures_is_an_error_naming_it():
    cell = _copy("open_d", _open_d)
    with pytest.raises(flop.NoCapture) as e:
        timing(cell)
    print(e.value)
    assert "zipret7t__bpsdrff_1" in str(e.value) and CORNER in str(e.value) and "D = " in str(e.value)


def test_the_energy_bench_reads_q_every_cycle():
    """Energy per cycle at 500 MHz is only a figure while Q follows D: the flop as built does, the
    copy made slow (setup beyond the 750 ps D leaves before each edge) does not, and is named."""
    _, r = flop.energy(("bpsdrff_1", CORNER))
    assert 20e-15 < r["energy"] < 1e-12, r
    with pytest.raises(flop.NoCapture) as e:
        flop.energy((_copy("slow", _slow), CORNER))
    print(e.value)
    assert "zipret7t__bpsdrff_1" in str(e.value) and CORNER in str(e.value) and "500 MHz" in str(e.value)
