"""Re-simulate one arc of every cell at one table point and compare with what the Liberty says.

The bench is written apart from the characterizer's (one instance, its own sources, measures
typed here), so a table that does not match the cell (a damaged or stale Liberty) is caught."""
import re
from pathlib import Path

from ..cells.recipes import RECIPES, cell_name
from ..sim.bench import subckt_ports
from ..sim.corners import corner
from ..sim.spice import control, lib, ngspice
from . import arcs as A
from .reader import parse, table

POINT = (2, 2)          # the table point re-simulated: the middle slew and load
TOLERANCE = 0.10


def arcs_in(lib):
    """[(cell key, output, related pin, timing group)] the first timing arc of every cell."""
    out = []
    for c in lib.find("cell"):
        key = c.name.split("__", 1)[1]
        for p in c.find("pin"):
            ts = [t for t in p.find("timing") if "cell_rise" in {g.kind for g in t.groups}]
            if ts:
                out.append((key, p.name, ts[0].attrs["related_pin"], ts[0]))
                break
    return out


def _deck(key, net, c, y, a, slew, load, edge):
    """One instance; returns (deck text, measure name). edge: the output edge measured."""
    proc, vdd, temp = corner(c)
    name = cell_name(key)
    full = slew / 0.6
    L = [f"* re-simulation of {name} {a}->{y} {edge}", lib(proc),
         f".include {net}", f".temp {temp}", f"Vdd vdd 0 {vdd}"]
    conn = {p: "vdd" if p in ("VPWR", "VPB") else "0" for p in ("VPWR", "VPB", "VGND", "VNB", "KAGND")}
    if key in A.FLOP:
        data, side = A.FLOP[key]["clock_arcs"][y]
        t = 10e-9          # the measured clock edge; data set 4 ns before it, opposite before that
        v = 1 if edge == "rise" else 0
        L += [f"Vclk ck 0 PWL(0 0 2e-9 0 {2e-9 + full:.5e} {vdd} 5e-9 {vdd} {5e-9 + full:.5e} 0 {t:.5e} 0 {t + full:.5e} {vdd})",
              f"Vd dd 0 PWL(0 {(1 - v) * vdd} 6e-9 {(1 - v) * vdd} 6.1e-9 {v * vdd})"]
        conn.update({"CLK": "ck", data: "dd", y: "y"})
        for p, val in side.items():
            L.append(f"V{p} s_{p} 0 {val * vdd}")
            conn[p] = f"s_{p}"
        trig, tstop = f"v(ck) val={vdd / 2} rise=2", t + 6e-9
    else:
        arc = next(x for x in A.comb_arcs(key) if x[0] == a and x[1] == y)
        _, _, sense, side, _ = arc
        rising_in = (edge == "rise") == (sense == "positive_unate")
        lo, hi = (0, vdd) if rising_in else (vdd, 0)
        L.append(f"Va ina 0 PWL(0 {lo} 2e-9 {lo} {2e-9 + full:.5e} {hi})")
        conn.update({a: "ina", y: "y"})
        for p, val in side.items():
            L.append(f"V{p} s_{p} 0 {val * vdd}")
            conn[p] = f"s_{p}"
        trig, tstop = f"v(ina) val={vdd / 2} {'rise' if rising_in else 'fall'}=1", 12e-9
    ports = subckt_ports(Path(net), name)
    L += [f"Xdut {' '.join(conn.get(p, 'nc_' + p) for p in ports)} {name}", f"Cload y 0 {load:.5e}"]
    L += control([f"tran 1p {tstop:.5e} 0 10p", f"meas tran dly trig {trig} targ v(y) val={vdd / 2} {edge}=1"])
    return "\n".join(L) + "\n"


def error(liberty: float, simulated: float) -> float:
    """Relative to the simulation, the reference: a table 11 % high must read 11 %, not 9.9 %."""
    return abs(liberty - simulated) / abs(simulated) if simulated == simulated and simulated else float("inf")


def check(lib_path: Path, c: str, netlists: Path, work: Path, keys=None):
    """{cell: (liberty delay, simulated delay, relative error, ok)} for one arc a cell."""
    lib = parse(Path(lib_path).read_text())
    work.mkdir(parents=True, exist_ok=True)
    out = {}
    for key, y, a, t in arcs_in(lib):
        if keys and key not in keys:
            continue
        i1, i2, vals = table(t.one("cell_rise"))
        slew, load = i1[POINT[0]] * 1e-9, i2[POINT[1]] * 1e-12
        want = vals[POINT[0]][POINT[1]] * 1e-9
        net = Path(netlists).resolve() / f"{cell_name(key)}.spice"
        deck = work / f"resim_{key}_{c}.spice"
        deck.write_text(_deck(key, net, c, y, a, slew, load, "rise"))
        p = ngspice(deck)
        m = re.search(r"^dly\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)
        got = float(m.group(1)) if m else float("nan")
        err = error(want, got)
        out[key] = (want, got, err, err <= TOLERANCE)
    return out
