"""The flop bench shared by the kit comparison (sim/compare.py) and the sizing loop: clk-to-Q, setup
and hold by a push-out bisection, energy per cycle, leakage holding Q and in sleep.

Every cell is Magic-extracted (C) the same way, the kit's from its GDS where it lies. Bench:
combined models, ideal 60 ps (20-80 %) ramps, 4 fF on Q, scan/retention controls held inactive,
footer on.
- clk-to-Q rise/fall (CLK 50 % to Q 50 %) with 1 ns of setup;
- setup and hold by bisection (to 5 ps): the smallest time D may change before (setup) or after
  (hold) the clock edge with the captured value still reaching Q no more than 10 % later than with
  ample time (push-out criterion); worst D-to-Q = setup + clk-to-Q. One libngspice session a cell
  and corner (one instance, D's source changed by `alter`): a deck a halving re-read the models and
  re-expanded four flops each time (1.8 s of CPU a halving for bpsdrff_1, 16 of a corner's 22 s);
- energy per cycle at 500 MHz with D toggling every cycle (VPWR charge x VDD, 4 fF load included);
- leakage from VPWR + VPB holding Q = 0 and Q = 1 (clock low); for the retention flops also the sleep
  state: clock stopped high, SAVE pulse, then the switched domain collapsed (VGND driven to VPWR, as
  a long sleep leaves it) and the current drawn from VPWR, VPB and VGND (all at VDD) into the true
  ground by operating point. VGND is held, not left to float: a floating VGND is set by the balance
  of the footer's and the cell's leakage and its operating point has more than one solution
  (a clean-clone rerun found 22366 nW where the committed figure was 26.4 nW). Leakage needs .nodeset
  (sim.leak) and stays in decks.
"""
import os
import re
from pathlib import Path

from ..cells.generate import _source_digest, build, write_gds
from ..checks.extract import extract
from .bench import subckt_ports
from .chain import CONE_LEVELS, LOAD as LOAD_CELL, cone
from .corners import corner
from .delay import extract_kit_cell
from .leak import settled_op
from .levels import LOGIC, holds
from .seq import ramp_pwl, ramp_values
from .spice import Session, cached, control, lib

RAMP = 60e-12
LOAD = 4e-15
OURS = ("bpsdrff_1", "sdrff_1")
HOLD_LOW = {"SE": 0, "SAVE": 0, "RESTORE": 0, "SI": 0, "SCD": 0, "SCE": 0}
OUT = Path("build/compare")


class Netlist(tuple):
    """(spice path, subckt name, work folder): a cell this module did not build (a sizing candidate)."""


def _name(cell) -> str:
    return cell[1] if isinstance(cell, Netlist) else cell


def workdir(cell, c: str) -> Path:
    return (Path(cell[2]) if isinstance(cell, Netlist) else OUT / cell).resolve() / c


def netlist(cell) -> tuple[Path, str]:
    if isinstance(cell, Netlist):
        return Path(cell[0]), cell[1]
    d = (OUT / "cells").resolve()
    d.mkdir(parents=True, exist_ok=True)
    if cell in OURS or cell == LOAD_CELL:
        v = build(cell)
        # named by the layout code's digest: a netlist extracted from an older layout is never reused
        out = d / f"{v.name}.{_source_digest()}.spice"
        if not out.exists():        # parallel workers may all ask: each extracts apart, one file lands
            tmp = d / f".{v.name}.{os.getpid()}"
            tmp.mkdir(exist_ok=True)
            write_gds(v, tmp / f"{v.name}.gds")
            os.replace(extract(tmp / f"{v.name}.gds", v.name, tmp / f"{v.name}.spice", "rc"), out)
        return out, v.name
    out = d / f"{cell}.spice"
    if not out.exists():
        extract_kit_cell(cell, out)
    return out, cell


def _pwl(points, vdd, dc=False):
    """[(t, 0/1)] held values -> a PWL with RAMP edges (dc: the final value as a DC source)."""
    return f"{points[-1][1] * vdd}" if dc else ramp_pwl(points, RAMP, vdd)


def _deck(cell, c, clk, ds, tstop, meas, sleep=False, dc=False, drive=None, extra=()):
    """One deck, one DUT per entry of ds (its D waveform), nodes D<k>/Q<k>; a shared clock.
    dc: every source at its final value and `meas` is the whole analysis (the leakage op).
    drive: {pin: [(t, 0/1)]} for inputs otherwise held low (HOLD_LOW); extra: more lines (a load
    and the .include of its cells)."""
    net, sub = netlist(cell)
    proc, vdd, temp = corner(c)
    ports = subckt_ports(net, sub)
    drive = {p: w for p, w in (drive or {}).items() if p in ports}
    L = [f"* {sub} at {c}", lib(proc), f".include {net}", *extra,
         f".temp {temp}", ".option gmin=1e-15", f"VPWR VPWR 0 {vdd}", f"VPB VPB 0 {vdd}", "VNB VNB 0 0",
         "VKAGND KAGND 0 0", f"VCLK CLK 0 {_pwl(clk, vdd, dc)}"]
    if sleep:        # SAVE pulse with the clock high, then the switched domain collapses to VPWR
        L.append(f"VVGND VGND 0 {vdd if dc else f'PWL(0 0 {SLEEP_T:.4e} 0 {SLEEP_T + 1e-9:.4e} {vdd})'}")
        L.append(f"VSAVE SAVE 0 {_pwl([(0, 0), (2e-9, 1), (4e-9, 0)], vdd, dc)}")
    else:
        L.append("VVGND VGND 0 0")
    L += [f"V{p} {p} 0 {_pwl(drive[p], vdd, dc)}" for p in drive]
    L += [f"V{p} {p} 0 0" for p in ports if p in HOLD_LOW and p not in drive and not (sleep and p == "SAVE")]
    for k, d in enumerate(ds):
        m = {p: p for p in ports}
        m.update(D=f"D{k}", Q=f"Q{k}")
        L += [f"VD{k} D{k} 0 {_pwl(d, vdd, dc)}", f"CQ{k} Q{k} 0 {LOAD}", f"X{k} {' '.join(m[p] for p in ports)} {sub}"]
    L += control(([] if dc else [tran(tstop)]) + meas)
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


def _d(value, setup, hold, edge=EDGE):
    """D = value from edge - setup to edge + hold (50 % points), !value elsewhere."""
    return [(0, 1 - value), (edge - setup - FULL / 2, value), (edge + hold - FULL / 2, 1 - value)]


def frame(setup: float, window: float = 2e-9) -> float:
    """The measured clock edge's start: T1, or later when D must change earlier than T1 allows (D
    changes `window` after the initialising edge at the soonest: that edge has captured !D and Q
    has had the time the measured edge gets)."""
    return max(T1, T0 + window + FULL + setup)


WINDOW = 2e-9           # Q is looked for this long after the edge, longer as settle() doubles
SETTLE_TOL = 0.01       # the reference clk-to-Q: doubled setup and hold move it by less than 1 %
SETTLE_ROUNDS = 5       # doublings from 1 ns: a flop not settled with 32 ns of setup is an error
SEARCH_ROUNDS = 5       # doublings of a bisection bracket's failing end (from -0.5 ns)


class NoCapture(RuntimeError):
    """A flop that does not capture (or whose clk-to-Q does not settle) within the stated bound."""


def settle(run, what: str, start=(1e-9, 1.5e-9)):
    """The reference of the push-out criterion: run(setup, hold) (an output time, None where the
    value is not captured) with setup and hold doubled from `start` until a run and the next
    agree within SETTLE_TOL. Returns the first of the two (time, setup, hold); NoCapture naming
    `what` when SETTLE_ROUNDS doublings do not settle it. Shared with the characterizer's setup/hold."""
    setup, hold = start
    t = run(setup, hold)
    for _ in range(SETTLE_ROUNDS):
        t2 = run(2 * setup, 2 * hold)
        if t is not None and t2 is not None and abs(t2 - t) <= SETTLE_TOL * abs(t2):
            return t, setup, hold          # the first of the two that agree: it is settled
        setup, hold, t = 2 * setup, 2 * hold, t2
    raise NoCapture(f"{what}: {'no capture' if t is None else 'clk-to-Q still moving'} with setup "
                    f"{setup * 1e9:.0f} ns and hold {hold * 1e9:.0f} ns ({SETTLE_ROUNDS} doublings)")


def bracket(run, hi: float, limit: float, what: str, lo=-0.5e-9):
    """[lo, hi] for pushout: hi passes (the settled time), lo must fail; lo is doubled away until it
    does (SEARCH_ROUNDS), else NoCapture naming `what`."""
    for _ in range(SEARCH_ROUNDS):
        t = run(lo)
        if t is None or t > limit:
            return lo, hi
        lo *= 2
    raise NoCapture(f"{what}: still captured with {lo / 2 * 1e9:.1f} ns ({SEARCH_ROUNDS} doublings)")


NEAR = 64e-12       # near(): the first bracket's half width about a guess


def near(run, guess: float, limit: float, what: str):
    """[lo, hi] for pushout about a guess (a neighbouring case's answer): hi = guess + NEAR must
    pass and lo = guess - NEAR fail; an end that does not is moved out by doubling steps
    (SEARCH_ROUNDS), else NoCapture naming `what`. Saves the runs of a bracket from far out when
    the cases of one pin differ by tens of ps (the characterizer's side-input cases)."""
    ok = lambda t: t is not None and t <= limit
    hi, step = guess + NEAR, NEAR
    for _ in range(SEARCH_ROUNDS):
        if ok(run(hi)):
            break
        hi, step = hi + 2 * step, 2 * step
    else:
        raise NoCapture(f"{what}: not captured up to {hi * 1e9:.2f} ns ({SEARCH_ROUNDS} doublings)")
    lo, step = guess - NEAR, NEAR
    for _ in range(SEARCH_ROUNDS):
        if not ok(run(lo)):
            return lo, hi
        lo, step = lo - 2 * step, 2 * step
    raise NoCapture(f"{what}: still captured with {lo * 1e9:.2f} ns ({SEARCH_ROUNDS} doublings)")


def tran(tstop):
    return f"tran 5p {tstop:.4e} 0 50p"


def captured(got: dict, want: int, vdd: float, edge: float):
    """The output's time after `edge` from a capture's measures (t: its 50 % crossing, e: its value
    at the end), None where it did not reach `want`. Shared with the characterizer's setup/hold."""
    ok = got["t"] is not None and got["e"] is not None and holds(got["e"], want, vdd, LOGIC)
    return got["t"] - edge if ok else None


PUSHOUT = 1.10      # setup and hold: where clk-to-Q has grown by 10 % over its settled value


def pushout(run, lo, hi, step, limit):
    """Bisection on [lo, hi] to `step`: the smallest x whose run(x) (an output time, None when the
    value is not captured) is no later than `limit`; returns the upper end of the last bracket.
    Shared with the characterizer's setup/hold (characterize/measure.py)."""
    while hi - lo > step:
        mid = (lo + hi) / 2
        t = run(mid)
        if t is not None and t <= limit:
            hi = mid
        else:
            lo = mid
    return hi


class Bench:
    """The comparison bench's circuit (one DUT) in a libngspice session; `clk_to_q(value, setup,
    hold)` runs one capture with D's source altered."""

    def __init__(self, cell, c):
        self.vdd = corner(c)[1]
        clk = [(0, 0), (T0, 1), (T0 + 2e-9, 0), (T1, 1), (T1 + 2e-9, 0)]
        text, _ = _deck(cell, c, clk, [_d(1, 1e-9, 1.5e-9)], T1 + 2e-9, [])
        circuit = text.split("\n.control\n")[0].splitlines()
        self.s = Session(circuit, workdir(cell, c) / "timing.log")

    def clk_to_q(self, value, setup, hold, window=WINDOW):
        """Q's 50 % time after the clock edge's 50 %; None where Q does not reach the value within
        `window` of the edge, the clock high all that time (a latch written only while the clock
        is high gets the whole window), and so for the initialising edge. The measured edge moves
        out (frame) when the setup or the window asks."""
        t1 = frame(setup, window)
        edge = t1 + FULL / 2
        clk = [(0, 0), (T0, 1), (T0 + window, 0), (t1, 1), (t1 + window, 0)]
        self.s.alter_pwl("VCLK", ramp_values(clk, RAMP, self.vdd))
        self.s.alter_pwl("VD0", ramp_values(_d(value, setup, hold, edge), RAMP, self.vdd))
        got = self.s.measure(tran(t1 + window),
                             [f"t when v(Q0)={self.vdd / 2} {'rise' if value else 'fall'}=1 td={t1 - 0.5e-9:.4e}",
                              f"e find v(Q0) at={t1 + window - 0.1e-9:.4e}"])
        return captured(got, value, self.vdd, edge)


def bisect_timing(job, step=5e-12):
    """clk-to-Q at a settled setup and hold (settle), then setup and hold of both D values by
    bisection on one session, each bracket grown until its far end fails (bracket). A flop that
    captures always gets numbers; one that does not is a NoCapture naming cell, corner and edge.
    Run it in a process of its own (sim.spice.fresh_pool)."""
    cell, c = job
    name = _name(cell)
    b = Bench(cell, c)
    try:
        out, ref = {}, {}
        for value, e in ((1, "r"), (0, "f")):
            # Q is looked for as long after the edge as D was set up before it (at least WINDOW)
            t, su, ho = settle(lambda x, y, v=value: b.clk_to_q(v, x, y, max(WINDOW, x)),
                               f"{name} at {c}, D = {value} (Q {'rise' if value else 'fall'})")
            out[f"tcq_{e}"], ref[value] = t, (t, su, ho, max(WINDOW, su))
        for kind, value in CASES:
            nom, su, ho, w = ref[value]
            # D's pulse keeps the settled length beside the edge being searched: a far negative
            # setup (hold) moves the other end out with it, never past it
            run = ((lambda x, v=value: b.clk_to_q(v, x, ho + max(0.0, -x), w)) if kind == "setup"
                   else (lambda x, v=value: b.clk_to_q(v, su + max(0.0, -x), x, w)))
            hi = su if kind == "setup" else ho
            lo, hi = bracket(run, hi, PUSHOUT * nom, f"{name} at {c}, {kind} of D = {value}")
            out[f"{kind}_{'r' if value else 'f'}"] = pushout(run, lo, hi, step, PUSHOUT * nom)
    finally:
        b.s.close()
    return job, out


def _per_cycle(cell, c, tag, per, ds, drive=None, extra=(), follows=None) -> float:
    """J per cycle over cycles 3-7 of 8 at period `per` (the clock rising at half a period): VPWR
    and VPB charge x VDD, both (a cell with in-cell taps has one port for the two).
    follows: Q0's value after each clock edge k of the window (edges 3-6), read just before edge
    k + 1; a flop that misses one is a NoCapture naming cell, corner and cycle (its energy would
    be another circuit's)."""
    vdd = corner(c)[1]
    clk = [(0, 0)] + [p for k in range(8) for p in ((k * per + per / 2, 1), ((k + 1) * per, 0))]
    a, b = 3 * per, 7 * per
    meas = [f"meas tran q integ i(VPWR) from={a:.4e} to={b:.4e}", f"meas tran qb integ i(VPB) from={a:.4e} to={b:.4e}"]
    edges = range(3, 7)
    if follows:
        meas += [f"meas tran qe{k} find v(Q0) at={(k + 1) * per + per / 2 - RAMP:.4e}" for k in edges]
    text, _ = _deck(cell, c, clk, ds, 8 * per, meas, drive=drive, extra=extra)
    r = _run(tag, cell, c, text)
    for k in edges if follows else ():
        if abs(r[f"qe{k}"] - follows(k) * vdd) > vdd / 2:
            raise NoCapture(f"{_name(cell)} at {c}: Q is {r[f'qe{k}']:.2f} V after clock edge {k} of the "
                            f"{tag} bench, D was {follows(k)}: the flop does not run at {1e-6 / per:.0f} MHz")
    return -(r["q"] + r["qb"]) * vdd / 4


def _toggling(per):
    """Low, then changing an eighth of a period into each of the 8 cycles."""
    return [(0, 0)] + [(k * per + per / 8, (k + 1) % 2) for k in range(8)]


def energy(job):
    """Energy per cycle at 500 MHz (D toggling each cycle)."""
    cell, c = job
    return job, {"energy": _per_cycle(cell, c, "energy", 2e-9, [_toggling(2e-9)], follows=lambda k: (k + 1) % 2)}


def power(job):
    """Energy per cycle at 500 MHz (energy()) and leakage per state."""
    cell, c = job
    proc, vdd, _ = corner(c)
    _, out = energy(job)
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


SHIFT_PERIOD = 4e-9       # the scan chain's clock (tests/cases/chain.stim)
SCAN_LOAD = 4e-15         # on SQ: the next flop's SI
CONE_WIRE = 2e-15         # on every net of the logic cone (chain.cone)
SCAN = {"SE": "SI", "SCE": "SCD"}      # scan enable -> scan data, ours and the kit's


def shift(job):
    """Energy per cycle in scan shift (J): scan enable high, scan data toggling every cycle at
    SHIFT_PERIOD, D low, Q loaded by a logic cone besides its 4 fF (chain.cone: inv_1, fan-out 4,
    CONE_LEVELS deep, CONE_WIRE a net: 4 + 16 inverters), SQ by SCAN_LOAD; VPWR and VPB charge x VDD
    over cycles 3-7 of 8, the cone's included (what a shifting flop costs with logic on its Q).
    None for a flop without scan."""
    cell, c = job
    net, sub = netlist(cell)
    ports = subckt_ports(net, sub)
    scan = [(se, si) for se, si in SCAN.items() if se in ports and si in ports]
    if not scan:
        return job, {"shift_energy": None}
    (se, si), = scan
    inv_net, inv = netlist(LOAD_CELL)
    # node names fold case: the cone's root q0 is the DUT's Q0
    extra = ([f".include {inv_net}"] + cone(0, CONE_LEVELS, inv, subckt_ports(inv_net, inv), CONE_WIRE)
             + ([f"CSQ SQ 0 {SCAN_LOAD}"] if "SQ" in ports else []))
    e = _per_cycle(cell, c, "shift", SHIFT_PERIOD, [[(0, 0)]],
                   drive={se: [(0, 1)], si: _toggling(SHIFT_PERIOD)}, extra=extra)
    return job, {"shift_energy": e}


def _state(v, q, vdd, where):
    if not holds(v, q, vdd):
        raise RuntimeError(f"{where}: the leakage op left state {q} ({v:.3f} V)")


