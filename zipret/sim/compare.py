"""The flops beside sky130_fd_sc_hd__sdfxtp_1 and __dfxtp_1 on one bench (issue 4, item 4); writes
reports/compare.md and build/signoff/compare.json.

  python -m zipret.sim.compare [-j N]

Every cell is Magic-extracted (C) the same way, the kit's from its GDS where it lies. Bench:
combined models, ideal 60 ps (20-80 %) ramps, 4 fF on Q, scan/retention controls held inactive,
footer on. Measured per corner:
- clk-to-Q rise/fall (CLK 50 % to Q 50 %) with 1 ns of setup;
- setup and hold by bisection (to 3 ps): the smallest time D may change before (setup) or after
  (hold) the clock edge with the captured value still reaching Q no more than 10 % later than with
  ample time (push-out criterion); worst D-to-Q = setup + clk-to-Q;
- energy per cycle at 500 MHz with D toggling every cycle (VPWR charge x VDD, 4 fF load included);
- leakage from VPWR + VPB holding Q = 0 and Q = 1 (clock low); for the retention flops also the sleep
  state: clock stopped high, SAVE pulse, then the switched domain collapsed (VGND driven to VPWR, as
  a long sleep leaves it) and the current drawn from VPWR, VPB and VGND (all at VDD) into the true
  ground by operating point. VGND is held, not left to float: a floating VGND is set by the balance
  of the footer's and the cell's leakage and its operating point has more than one solution
  (a clean-clone rerun found 22366 nW where the committed figure was 26.4 nW);
- the four-flop chain's energy per shift cycle (tests/cases/chain.stim, Q loaded by inv_1) for the
  scan flops, from the proof benches (make proofs) for ours and from the same chain for sdfxtp_1;
  and the same chain with a logic cone of inv_1 on every Q (what a block's combinational logic
  spends while the chain shifts, which BPS-DRFF saves by keeping Q still).
"""
import argparse
import json
import re
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..cells.generate import build, write_gds
from ..checks.extract import extract
from ..checks.tools import require
from .bench import subckt_ports
from .chain import CONE_FANOUT, PROOF
from .corners import corner
from .delay import extract_kit_cell
from .leak import settled_op
from .levels import LOGIC, holds
from .spice import cached, control, lib
from .seq import ramp_pwl

RAMP = 60e-12
LOAD = 4e-15
OURS = ("bpsdrff_1", "sdrff_1")
KIT = ("sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__dfxtp_1")
HOLD_LOW = {"SE": 0, "SAVE": 0, "RESTORE": 0, "SI": 0, "SCD": 0, "SCE": 0}
OUT = Path("build/compare")


class Netlist(tuple):
    """(spice path, subckt name, work folder): a cell this module did not build (a sizing candidate)."""


def workdir(cell, c: str) -> Path:
    return (Path(cell[2]) if isinstance(cell, Netlist) else OUT / cell).resolve() / c


def netlist(cell) -> tuple[Path, str]:
    if isinstance(cell, Netlist):
        return Path(cell[0]), cell[1]
    d = (OUT / "cells").resolve()
    d.mkdir(parents=True, exist_ok=True)
    if cell in OURS:
        v = build(cell)
        g = d / f"{v.name}.gds"
        if not (d / f"{v.name}.spice").exists():
            write_gds(v, g)
            extract(g, v.name, d / f"{v.name}.spice", "rc")
        return d / f"{v.name}.spice", v.name
    out = d / f"{cell}.spice"
    if not out.exists():
        extract_kit_cell(cell, out)
    return out, cell


def _pwl(points, vdd, dc=False):
    """[(t, 0/1)] held values -> a PWL with RAMP edges (dc: the final value as a DC source)."""
    return f"{points[-1][1] * vdd}" if dc else ramp_pwl(points, RAMP, vdd)


def _deck(cell, c, clk, ds, tstop, meas, sleep=False, dc=False):
    """One deck, one DUT per entry of ds (its D waveform), nodes D<k>/Q<k>; a shared clock.
    dc: every source at its final value and `meas` is the whole analysis (the leakage op)."""
    net, sub = netlist(cell)
    proc, vdd, temp = corner(c)
    ports = subckt_ports(net, sub)
    L = [f"* {sub} at {c}", lib(proc), f".include {net}",
         f".temp {temp}", ".option gmin=1e-15", f"VPWR VPWR 0 {vdd}", f"VPB VPB 0 {vdd}", "VNB VNB 0 0",
         "VKAGND KAGND 0 0", f"VCLK CLK 0 {_pwl(clk, vdd, dc)}"]
    if sleep:        # SAVE pulse with the clock high, then the switched domain collapses to VPWR
        L.append(f"VVGND VGND 0 {vdd if dc else f'PWL(0 0 {SLEEP_T:.4e} 0 {SLEEP_T + 1e-9:.4e} {vdd})'}")
        L.append(f"VSAVE SAVE 0 {_pwl([(0, 0), (2e-9, 1), (4e-9, 0)], vdd, dc)}")
    else:
        L.append("VVGND VGND 0 0")
    L += [f"V{p} {p} 0 0" for p in ports if p in HOLD_LOW and not (sleep and p == "SAVE")]
    for k, d in enumerate(ds):
        m = {p: p for p in ports}
        m.update(D=f"D{k}", Q=f"Q{k}")
        L += [f"VD{k} D{k} 0 {_pwl(d, vdd, dc)}", f"CQ{k} Q{k} 0 {LOAD}", f"X{k} {' '.join(m[p] for p in ports)} {sub}"]
    L += control(([] if dc else [f"tran 5p {tstop:.4e} 0 50p"]) + meas)
    return "\n".join(L) + "\n", vdd


def _run(tag, cell, c, text):
    work = workdir(cell, c)
    work.mkdir(parents=True, exist_ok=True)
    out = cached(work, tag, text)     # an identical deck already run: its log is the result
    return {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}


T0 = 2e-9           # first (initialising) clock edge; the measured edge is at T1
SLEEP_T = 6e-9      # the switched domain starts to collapse (after the SAVE pulse)
HOLD = 1.0          # s: each leakage state is held this long before its operating point (sim.leak)
T1 = 6e-9
FULL = RAMP / 0.6
EDGE = T1 + FULL / 2        # 50 % of the measured clock edge
CASES = (("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0))


def _d(value, setup, hold):
    """D = value from EDGE - setup to EDGE + hold (50 % points), !value elsewhere."""
    return [(0, 1 - value), (EDGE - setup - FULL / 2, value), (EDGE + hold - FULL / 2, 1 - value)]


def sweep(cell, c, points, tag):
    """points: [(value, setup, hold)] -> clk-to-Q of each (None where Q does not get there)."""
    clk = [(0, 0), (T0, 1), (T0 + 2e-9, 0), (T1, 1), (T1 + 2e-9, 0)]
    proc, vdd, _ = corner(c)
    meas = []
    for k, (value, _, _) in enumerate(points):
        meas += [f"meas tran t{k} when v(Q{k})={vdd / 2} {'rise' if value else 'fall'}=1 td={T1 - 0.5e-9:.4e}",
                 f"meas tran e{k} find v(Q{k}) at={T1 + 1.9e-9:.4e}"]
    text, vdd = _deck(cell, c, clk, [_d(*p) for p in points], T1 + 2e-9, meas)
    r = _run(tag, cell, c, text)
    out = []
    for k, (value, _, _) in enumerate(points):
        ok = f"t{k}" in r and holds(r.get(f"e{k}", -9), value, vdd, LOGIC)
        out.append(r[f"t{k}"] - EDGE if ok else None)
    return out


GRID = 8
ROUNDS = 3


def timing(job):
    """clk-to-Q, then setup and hold by ROUNDS rounds of parallel bisection (a grid of GRID offsets,
    then finer grids inside the bracket: 1.5 ns / 8 / 8 / 8 = 3 ps): the smallest offset whose clk-to-Q is within 10 %."""
    cell, c = job
    nominal = sweep(cell, c, [(1, 1e-9, 1.5e-9), (0, 1e-9, 1.5e-9)], "nominal")
    out = {"tcq_r": nominal[0], "tcq_f": nominal[1]}
    lo = {k: -0.5e-9 for k in CASES}
    hi = {k: 1.0e-9 for k in CASES}
    for rnd in range(ROUNDS):
        pts, idx = [], []
        for (kind, value) in CASES:
            if nominal[1 - value] is None:
                continue
            for i in range(GRID + 1):
                x = lo[(kind, value)] + (hi[(kind, value)] - lo[(kind, value)]) * i / GRID
                pts.append((value, x, 1.5e-9) if kind == "setup" else (value, 1e-9, x))
                idx.append(((kind, value), x))
        got = sweep(cell, c, pts, f"sweep{rnd}")
        for k in CASES:
            xs = [(x, t) for (kk, x), t in zip(idx, got) if kk == k]
            lim = 1.1 * nominal[1 - k[1]] if nominal[1 - k[1]] is not None else None
            good = [x for x, t in xs if t is not None and t <= lim] if xs else []
            if not good:
                lo[k] = hi[k] = None
                continue
            first = min(good)
            step = (hi[k] - lo[k]) / GRID
            lo[k], hi[k] = max(first - step, lo[k]), first
    for (kind, value) in CASES:
        out[f"{kind}_{'r' if value else 'f'}"] = hi[(kind, value)]
    return job, out


def bisect_timing(job, step=5e-12):
    """clk-to-Q, then setup and hold by plain bisection, the four cases side by side in one
    four-instance deck per halving (1.5 ns / 2^9 = 3 ps at the default step; cheaper in CPU than
    timing()'s grids, which the kit comparison keeps). Same push-out criterion."""
    cell, c = job
    nominal = sweep(cell, c, [(1, 1e-9, 1.5e-9), (0, 1e-9, 1.5e-9)], "nominal")
    out = {"tcq_r": nominal[0], "tcq_f": nominal[1]}
    cases = [k for k in CASES if nominal[1 - k[1]] is not None]
    lo = {k: -0.5e-9 for k in cases}
    hi = {k: 1.0e-9 for k in cases}
    rnd = 0
    while cases and max(hi[k] - lo[k] for k in cases) > step:
        mid = {k: (lo[k] + hi[k]) / 2 for k in cases}
        pts = [(k[1], mid[k], 1.5e-9) if k[0] == "setup" else (k[1], 1e-9, mid[k]) for k in cases]
        got = sweep(cell, c, pts, f"bisect{rnd}")
        for k, t in zip(cases, got):
            if t is not None and t <= 1.1 * nominal[1 - k[1]]:
                hi[k] = mid[k]
            else:
                lo[k] = mid[k]
        rnd += 1
    for (kind, value) in CASES:
        out[f"{kind}_{'r' if value else 'f'}"] = hi[(kind, value)] if (kind, value) in hi else None
    return job, out


def power(job):
    """Energy per cycle at 500 MHz (D toggling each cycle) and leakage per state."""
    cell, c = job
    proc, vdd, _ = corner(c)
    per = 2e-9
    clk = [(0, 0)] + [p for k in range(8) for p in ((k * per + per / 2, 1), ((k + 1) * per, 0))]
    d = [(0, 0)] + [(k * per + per / 8, (k + 1) % 2) for k in range(8)]
    a, b = 3 * per, 7 * per
    # VPWR and VPB both: a cell with in-cell taps has one port for the two
    meas = [f"meas tran q integ i(VPWR) from={a:.4e} to={b:.4e}", f"meas tran qb integ i(VPB) from={a:.4e} to={b:.4e}"]
    text, _ = _deck(cell, c, clk, [d], 8 * per, meas)
    r = _run("energy", cell, c, text)
    out = {"energy": -(r["q"] + r["qb"]) * vdd / 4}
    work = workdir(cell, c)
    probe = {"ip": "i(VPWR)", "ib": "i(VPB)", "q": "v(Q0)"}
    for q in (0, 1):     # clock low after capturing q: the leakage op
        clk = [(0, 0), (1e-9, 1), (3e-9, 0)]
        tran, _ = _deck(cell, c, clk, [[(0, q)]], 20e-9, [])
        op, _ = _deck(cell, c, clk, [[(0, q)]], 0, [], dc=True)
        r = settled_op(work, f"leak{q}", tran, op, probe, hold=HOLD)
        _state(r["q"], q, vdd, work / f"leak{q}")
        out[f"leak_q{q}"] = -(r["ip"] + r["ib"]) * vdd
    if cell in OURS or isinstance(cell, Netlist):
        # retained state (1 and 0): captured at 1 ns, SAVE pulse, switched domain collapsed from 6 ns
        ports = subckt_ports(*netlist(cell))
        for q in (0, 1):
            clk = [(0, 0), (1e-9, 1)]
            tran, _ = _deck(cell, c, clk, [[(0, q)]], 20e-9, [], sleep=True)
            op, _ = _deck(cell, c, clk, [[(0, q)]], 0, [], sleep=True, dc=True)
            sq = {"sq": "v(SQ)"} if "SQ" in ports else {}
            r = settled_op(work, f"sleep{q}", tran, op, dict(probe, ig="i(VVGND)", **sq), hold=HOLD)
            if sq:      # the shadow latch must still hold the saved state
                _state(r["sq"], q, vdd, work / f"sleep{q}")
            out[f"sleep_q{q}"] = -(r["ip"] + r["ib"] + r["ig"]) * vdd
    return job, out


def _state(v, q, vdd, where):
    if not holds(v, q, vdd):
        raise RuntimeError(f"{where}: the leakage op left state {q} ({v:.3f} V)")


CONE_LEVELS = 2      # the shift-energy bench's logic cone on every Q: 4 + 16 inv_1 (chain.cone)


def kit_chain(job):
    from .chain import run_chain
    cell, c = job
    r = run_chain(cell, c, (OUT / "chain" / c).resolve(), None)
    return job, {"chain_shift_energy": r["shift_energy"]}


def cone_chain(job):
    """The proof chain (same stimulus) with a logic cone on every Q: the energy per shift cycle the
    block's combinational logic sees. Our flops are still checked against the chain's model."""
    from ..cells.verilog import library_verilog
    from .chain import KIT_SCAN, run_chain
    cell, c = job
    work = (OUT / "cone" / cell / c).resolve()
    work.mkdir(parents=True, exist_ok=True)
    verilog = work / "zipret7t.v"
    verilog.write_text(library_verilog())
    r = run_chain(cell, c, work, None if cell == KIT_SCAN else verilog, levels=CONE_LEVELS)
    if r["mismatches"]:
        raise RuntimeError(f"cone chain of {cell} at {c}: {r['mismatches'][:5]}")
    return job, {"cone_shift_energy": r["shift_energy"]}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("-j", type=int, default=4)
    a = ap.parse_args(argv)
    require("ngspice")
    t = time.time()
    cells = OURS + KIT
    for cell in cells:
        netlist(cell)
    jobs = [(cell, c) for cell in cells for c in PROOF]
    res = {f"{k}|{c}": {} for k, c in jobs}
    with ProcessPoolExecutor(a.j) as ex:
        for (k, c), r in ex.map(kit_chain, [(KIT[0], c) for c in PROOF]):
            res[f"{k}|{c}"].update(r)
        for (k, c), r in ex.map(cone_chain, [(k, c) for k in OURS + KIT[:1] for c in PROOF]):
            res[f"{k}|{c}"].update(r)
            print(f"compare cone chain {k} {c}: {r}", flush=True)
        for fn in (bisect_timing, power):
            for (k, c), r in ex.map(fn, jobs):
                res[f"{k}|{c}"].update(r)
                print(f"compare {fn.__name__} {k} {c}: {r}", flush=True)
    out = Path("build/signoff/compare.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"seconds": round(time.time() - t, 1), "results": res}, indent=1))
    print(f"compare: {len(jobs)} cell-corners in {time.time() - t:.1f} s")



def report():
    """reports/compare.md from build/signoff/compare.json and proofs.json of this run."""
    res = json.loads(Path("build/signoff/compare.json").read_text())["results"]
    proofs = json.loads(Path("build/signoff/proofs.json").read_text())["results"]
    ps, fj, nw = 1e12, 1e15, 1e9

    def worst(cell, key, scale, pick=max):
        v = [res[f"{cell}|{c}"].get(key) for c in PROOF]
        return "fail" if any(x is None for x in v) else f"{pick(v) * scale:.0f}"

    def dq(cell, e):
        v = [(res[f"{cell}|{c}"].get(f"setup_{e}"), res[f"{cell}|{c}"].get(f"tcq_{e}")) for c in PROOF]
        return "fail" if any(None in x for x in v) else f"{max(a + b for a, b in v) * ps:.0f}"
    cells = OURS + KIT
    L = ["# Flops beside the kit's (generated by `python -m zipret.sim.compare`, this run)", "",
         "Worst case over tt and ss at -40, 27 and 125 C (1.80 / 1.60 V); every cell Magic-extracted with C;",
         "60 ps ramps, 4 fF on Q; setup/hold by bisection with a 10 % clk-to-Q push-out; energy per cycle at",
         "500 MHz with D toggling; leakage at the worst point (125 C) holding Q = 0 / 1; sleep: clock high, SAVE",
         "pulse, switched domain collapsed (VGND at VPWR), current into the true ground by operating point.", "",
         "| cell | area um2 | clk-Q r/f ps | setup r/f ps | hold r/f ps | D-to-Q r/f ps | energy fJ/cycle | leak Q0/Q1 nW | sleep nW |",
         "|---|---|---|---|---|---|---|---|---|"]
    from ..report import hd_sizes
    hd = hd_sizes()
    for cell in cells:
        area = build(cell).area if cell in OURS else hd[cell.split("__")[1]]
        sleep = (f"{max(max(res[f'{cell}|{c}']['sleep_q0'], res[f'{cell}|{c}']['sleep_q1']) for c in PROOF) * nw:.3f}"
                 if cell in OURS else "-")
        L.append(f"| {cell if cell in KIT else 'zipret7t__' + cell} | {area:.2f} | {worst(cell, 'tcq_r', ps)}/{worst(cell, 'tcq_f', ps)} | "
                 f"{worst(cell, 'setup_r', ps)}/{worst(cell, 'setup_f', ps)} | {worst(cell, 'hold_r', ps)}/{worst(cell, 'hold_f', ps)} | "
                 f"{dq(cell, 'r')}/{dq(cell, 'f')} | {worst(cell, 'energy', fj)} | "
                 f"{float(worst(cell, 'leak_q0', nw * 1000)) / 1000:.3f}/{float(worst(cell, 'leak_q1', nw * 1000)) / 1000:.3f} | {sleep} |")
    L += ["", "## Four-flop scan chain, energy per shift cycle (Q loaded by inv_1, D = !Q)", "",
          "| point | zipret7t__bpsdrff_1 fJ | zipret7t__sdrff_1 fJ | sky130_fd_sc_hd__sdfxtp_1 fJ | BPS-DRFF saving vs sdrff_1 | max Q swing in shift, bpsdrff_1 / sdrff_1 mV |",
          "|---|---|---|---|---|---|"]
    for c in PROOF:
        b, s = proofs[f"chain|bpsdrff_1|{c}|"], proofs[f"chain|sdrff_1|{c}|"]
        k = res[f"{KIT[0]}|{c}"]["chain_shift_energy"]
        L.append(f"| {c} | {b['shift_energy'] * fj:.1f} | {s['shift_energy'] * fj:.1f} | {k * fj:.1f} | "
                 f"{(1 - b['shift_energy'] / s['shift_energy']) * 100:.1f} % | "
                 f"{max(b['swing'].values()) * 1e3:.0f} / {max(s['swing'].values()) * 1e3:.0f} |")
    L += ["", f"## The same chain with a logic cone on every Q (inv_1, fan-out {CONE_FANOUT}, {CONE_LEVELS} levels: "
          f"{sum(CONE_FANOUT ** (i + 1) for i in range(CONE_LEVELS))} inverters a Q, 2 fF a net), energy per shift cycle", "",
          "| point | zipret7t__bpsdrff_1 fJ | zipret7t__sdrff_1 fJ | sky130_fd_sc_hd__sdfxtp_1 fJ | BPS-DRFF saving vs sdrff_1 | vs sdfxtp_1 |",
          "|---|---|---|---|---|---|"]
    for c in PROOF:
        b, s, k = (res[f"{x}|{c}"]["cone_shift_energy"] for x in (OURS[0], OURS[1], KIT[0]))
        L.append(f"| {c} | {b * fj:.1f} | {s * fj:.1f} | {k * fj:.1f} | {(1 - b / s) * 100:.1f} % | {(1 - b / k) * 100:.1f} % |")
    L += ["", "## Each point", "",
          "| cell | point | clk-Q r/f | setup r/f | hold r/f | energy fJ | leak Q0/Q1 nW |", "|---|---|---|---|---|---|---|"]
    for cell in cells:
        for c in PROOF:
            r = res[f"{cell}|{c}"]

            def f(k, s=ps):
                return "fail" if r.get(k) is None else f"{r[k] * s:.0f}"
            L.append(f"| {cell} | {c} | {f('tcq_r')}/{f('tcq_f')} | {f('setup_r')}/{f('setup_f')} | "
                     f"{f('hold_r')}/{f('hold_f')} | {f('energy', fj)} | {r['leak_q0'] * nw:.3f}/{r['leak_q1'] * nw:.3f} |")
    Path("reports/compare.md").write_text("\n".join(L) + "\n")
    print("\n".join(L))


if __name__ == "__main__":
    import sys
    report() if sys.argv[1:] == ["report"] else main()
