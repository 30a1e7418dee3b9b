"""ngspice measurements on the Magic-extracted (C) netlists for the Liberty: NLDM delay, transition
and internal energy tables, clock-pin energy, setup/hold by bisection, input capacitance, leakage.

One cell at one corner is one libngspice session (sim.spice.Session): one instance of the cell,
a PWL source on every input and a capacitor on every output, loaded and expanded once; each table
point is a transient of its own, its sources and load changed by `alter`. Measured at tt against
one deck a table (25 instances): the expansion of 30 flop instances alone cost 58 s of a 92 s
clock table; a session pays it once for the cell (0.3-0.5 s) and each point simulates only its own
edges. The supply source feeds VPWR and VPB together (the flops' in-cell taps join them), so a
point's energy is read from it. Flop leakage needs .nodeset and stays a pair of decks (Deck).

Time step (every transient here): ngspice's truncation-error control, tightened (TOLERANCES), sets
the step where the waveforms move, and the step is never more than TMAX, five times the smallest
table slew, where they rest. Measured on buf_2 (tests/test_timestep.py): every delay and transition
of the table's corners within 1 % of a run at a 0.25 ps step; the old rule (20 ps maximum step,
default tolerances) overstated a light-load transition by 43 %. A fixed 2 ps step (the smallest slew
/ 5) also converges, at 14 times the time points; a step tied to each point's own input slew does
not (a buffer's output edge at a slow input is as fast as at a fast one).
"""
from pathlib import Path

from ..cells.recipes import RECIPES, cell_name
from ..sim.bench import subckt_ports
from ..sim.corners import corner
from ..sim.flop import PUSHOUT, bracket, captured, pushout, settle
from ..sim.leak import settled_op
from ..sim.levels import holds
from ..sim.seq import ramp_pwl as pwl
from ..sim.seq import ramp_values
from ..sim.spice import Session, control, lib
from . import arcs as A

GROUNDS = ("VGND", "VNB", "KAGND")
OTHER_LOAD = 1e-15      # on the outputs a point does not measure
TOLERANCES = "trtol=0.1 reltol=3e-5"    # ngspice defaults: trtol=7, reltol=1e-3
TMAX = 5 * A.SLEWS[0]                  # 50 ps


class Bench:
    """One instance of `key` in a session at corner c. Inputs i_<pin> (source V_<pin>), outputs
    o_<pin> (capacitor C_<pin>), supply VP."""

    def __init__(self, key, net: Path, c: str, work: Path):
        self.key, self.sub = key, cell_name(key)
        self.proc, self.vdd, self.temp = corner(c)
        ports = subckt_ports(net, self.sub)
        self.inputs = [p for p in ports if p in RECIPES[key].get("inputs", [])]
        self.outputs = [p for p in ports if p in RECIPES[key].get("outputs", [])]
        L = [f"* {self.sub} at {c}", lib(self.proc), f".include {net}", f".temp {self.temp}",
             f".option gmin=1e-15 {TOLERANCES}", f"VP vp 0 {self.vdd}"]
        conn = []
        for p in ports:
            if p in ("VPWR", "VPB"):
                conn.append("vp")
            elif p in GROUNDS:
                conn.append("0")
            elif p in self.inputs:
                L.append(f"V_{p} i_{p} 0 PWL(0 0 1 0)")
                conn.append(f"i_{p}")
            else:
                L.append(f"C_{p} o_{p} 0 {OTHER_LOAD:.6e}")
                conn.append(f"o_{p}")
        L.append(f"X0 {' '.join(conn)} {self.sub}")
        self.s = Session(L, Path(work) / "session.log")
        self._loads = {p: OTHER_LOAD for p in self.outputs}

    def set(self, drive: dict, load=None, target=None):
        """drive: every input -> [(t, 0/1)] held values (or a constant 0/1), with its slew: (points,
        slew); `load` on `target` (every output when None), OTHER_LOAD on the others."""
        for p in self.inputs:
            v = drive.get(p, 0)
            vals = ramp_values(*v, self.vdd) if isinstance(v, tuple) else [0.0, v * self.vdd, 1.0, v * self.vdd]
            self.s.alter_pwl(f"V_{p}", vals)
        for p in self.outputs:
            c = OTHER_LOAD if load is None or (target is not None and p != target) else load
            if self._loads[p] != c:
                self.s.cmd(f"alter C_{p} = {c:.6e}")
                self._loads[p] = c

    def tran(self, tstop, meas):
        return self.s.measure(f"tran 1p {tstop:.4e} 0 {TMAX:.4e}", meas)


def _need(got, where):
    miss = [k for k, v in got.items() if v is None]
    if miss:
        raise RuntimeError(f"{where}: ngspice gave no value for {miss[:6]}{' ...' if len(miss) > 6 else ''}")


def _edges(b: Bench, inp, out, edge, inedge, t0, t_end, trig_td=None):
    """Delay (input 50 % to output 50 %), 20-80 % transition and supply charge of one output edge;
    the input's crossing is looked for from trig_td (default t0)."""
    v = b.vdd
    lo, hi = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    return [f"d_{edge} trig v({inp}) val={v / 2} {inedge}=1 td={t0 if trig_td is None else trig_td:.4e} targ v({out}) val={v / 2} {edge}=1 td={t0:.4e}",
            f"t_{edge} trig v({out}) val={lo * v} {edge}=1 td={t0:.4e} targ v({out}) val={hi * v} {edge}=1 td={t0:.4e}",
            f"q_{edge} integ i(VP) from={t0:.4e} to={t_end:.4e}"]


def _table_point(out: dict, got: dict, i, j, load, vdd):
    for edge in ("rise", "fall"):
        out[f"cell_{edge}"][i][j] = got[f"d_{edge}"]
        out[f"{edge}_transition"][i][j] = got[f"t_{edge}"]
        # internal energy: the supply's energy over the event less the load's share
        out[f"{edge}_power"][i][j] = -got[f"q_{edge}"] * vdd - 0.5 * load * vdd ** 2


def _empty():
    return {k: [[None] * 5 for _ in range(5)] for k in
            ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}


def comb_table(b: Bench, arc, points=None):
    """One arc (input a -> output y, sense, side inputs): 5 slews x 5 loads, both edges. Returns
    {cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power} as 5x5 lists
    (points: only these (slew, load) indices, the others None)."""
    a, y, sense, side, _ = arc
    settle = A.SETTLE.get(b.key, A.SETTLE_DEFAULT)
    t1 = 1e-9
    t2, tstop = t1 + settle, t1 + 2 * settle + 1e-9
    loads = A.loads(b.key)
    out = _empty()
    first = "rise" if sense == "positive_unate" else "fall"     # the output edge at the input's rise
    second = "fall" if first == "rise" else "rise"
    for i, s in enumerate(A.SLEWS):
        for j, cl in enumerate(loads):
            if points is not None and (i, j) not in points:
                continue
            b.set(dict(side, **{a: ([(0, 0), (t1, 1), (t2, 0)], s)}), cl, y)
            meas = (_edges(b, f"i_{a}", f"o_{y}", first, "rise", t1, t2)
                    + _edges(b, f"i_{a}", f"o_{y}", second, "fall", t2, tstop))
            got = b.tran(tstop, meas)
            _need(got, f"{b.s.log}: {a}->{y} point {i},{j}")
            _table_point(out, got, i, j, cl, b.vdd)
    return out


def flop_clock_table(b: Bench, y):
    """CLK -> y at the rising edge: 5 clock slews x 5 loads, y rising at one edge and falling at
    the next; plus the clock pin's energy (y still) per clock slew."""
    data, side = A.FLOP[b.key]["clock_arcs"][y]
    T = [1e-9, 11e-9, 21e-9]            # rising edges; falling 5 ns after each
    clk = [(0, 0)] + [p for t in T for p in ((t, 1), (t + 5e-9, 0))]
    tstop = 27e-9
    loads = A.loads(b.key)
    out = _empty()
    d = ([(0, 0), (8e-9, 1), (18e-9, 0)], 0.1e-9)
    for i, s in enumerate(A.SLEWS):
        for j, cl in enumerate(loads):
            b.set(dict(side, CLK=(clk, s), **{data: d}), cl, y)
            meas = []
            for edge, t0 in (("rise", T[1]), ("fall", T[2])):
                meas += _edges(b, "i_CLK", f"o_{y}", edge, "rise", t0, t0 + 5e-9, trig_td=t0 - 0.1e-9)
            got = b.tran(tstop, meas)
            _need(got, f"{b.s.log}: CLK->{y} point {i},{j}")
            _table_point(out, got, i, j, cl, b.vdd)
    for e in ("rise", "fall"):
        out[f"clk_{e}_power"] = [None] * 5
    for i, s in enumerate(A.SLEWS):       # clock only: data held at 0, y stays 0
        b.set(dict(side, CLK=(clk, s), **{data: 0}), loads[0], y)
        got = b.tran(tstop, [f"c_rise integ i(VP) from={T[1]:.4e} to={T[1] + 5e-9:.4e}",
                             f"c_fall integ i(VP) from={T[1] + 5e-9:.4e} to={T[2]:.4e}"])
        _need(got, f"{b.s.log}: clock energy {i}")
        for e in ("rise", "fall"):
            out[f"clk_{e}_power"][i] = -got[f"c_{e}"] * b.vdd
    return out


def constraints(b: Bench, step=3e-12):
    """Setup and hold of every FLOP constraint by bisection, one case at a time on the session's
    instance: the smallest time the pin may change before (setup) / after (hold) the 50 % point of
    the clock edge with the output still reaching its value no later than 10 % beyond its delay
    with a settled setup and hold (sim.flop.settle: doubled until the delay moves < 1 %), the
    bisection's failing end grown until it fails (sim.flop.bracket): the push-out criterion of the
    comparison bench. A case that never captures is an error naming the cell, corner and pin."""
    spec = A.FLOP[b.key]["constraints"]
    vdd, s = b.vdd, A.CONSTRAINT_SLEW
    full = s / 0.6
    T0 = 1e-9

    def run(ci, setup, hold, window=3e-9):
        pin, v, side, init, y, want = spec[ci]
        # the measured edge at 8 ns, later when the setup or the window asks for it: the pin
        # settles at 3 ns, after the initialising edge, which gets the window too (>= 3 ns)
        t1 = max(8e-9, T0 + window + 1e-9 + full + setup)
        edge = t1 + full / 2
        drive = {"CLK": ([(0, 0), (T0, 1), (T0 + window, 0), (t1, 1), (t1 + window, 0)], s)}
        for p in set(side) | {pin} | set(init):
            before = (1 - v) if p == pin else side[p]
            wave = [(0, init.get(p, before)), (3e-9, before)]
            if p == pin:
                wave += [(edge - setup - full / 2, v), (edge + hold - full / 2, 1 - v)]
            drive[p] = (wave, s)
        b.set(drive, 4e-15)
        # the output is looked for `window` after the edge, the clock high all that time
        got = b.tran(t1 + window, [f"t when v(o_{y})={vdd / 2} {'rise' if want else 'fall'}=1 td={t1 - 0.5e-9:.4e}",
                                   f"e find v(o_{y}) at={t1 + window - 0.1e-9:.4e}"])
        return captured(got, want, vdd, edge)

    out = []
    for ci in range(len(spec)):
        what = f"{b.s.log}: {b.key} at {b.proc}/{b.vdd}V/{b.temp}C, {spec[ci][0]} = {spec[ci][1]}"
        nominal, su, ho = settle(lambda x, y: run(ci, x, y, max(3e-9, x)), what, start=(2.0e-9, 2.0e-9))
        w = max(3e-9, su)
        # the pin's pulse keeps the settled length beside the edge being searched (as sim.flop does)
        runs = {"setup": lambda x: run(ci, x, ho + max(0.0, -x), w), "hold": lambda x: run(ci, su + max(0.0, -x), x, w)}
        found = {}
        for kind, fn in runs.items():
            lo, hi = bracket(fn, su if kind == "setup" else ho, PUSHOUT * nominal, f"{what}, {kind}", lo=-1.0e-9)
            found[kind] = pushout(fn, lo, hi, step, PUSHOUT * nominal)
        out.append({"pin": spec[ci][0], "v": spec[ci][1], "setup": found["setup"], "hold": found["hold"],
                    "related_output": spec[ci][4]})
    return out


def capacitance(b: Bench):
    """Input capacitance: charge drawn by a 0.1 ns ramp on each input (up and down), others held."""
    out = {}
    for p in b.inputs:
        b.set({p: ([(0, 0), (1e-9, 1), (5e-9, 0)], 0.1e-9)}, 4e-15)
        got = b.tran(9e-9, [f"qr integ i(V_{p}) from=0.9e-9 to=4.9e-9", f"qf integ i(V_{p}) from=4.9e-9 to=9e-9"])
        _need(got, f"{b.s.log}: capacitance of {p}")
        out[p] = (abs(got["qr"]) + abs(got["qf"])) / 2 / b.vdd
    return out


def comb_leakage(b: Bench):
    """[(state dict, watts)] by an operating point a state (every input a DC level)."""
    out = []
    for st in A.leakage_states(b.key):
        b.set(st, 4e-15)
        b.s.cmd("op")
        i = b.s.vec("i(VP)")
        b.s.cmd("destroy all")
        out.append((st, -i[0] * b.vdd))
    return out


class Deck:
    """A batch deck of one or more instances (flop leakage: a transient, then an op seeded with
    .nodeset from its last point, which a session cannot take)."""

    def __init__(self, net: Path, sub: str, c: str):
        self.proc, self.vdd, self.temp = corner(c)
        self.ports = subckt_ports(net, sub)
        self.sub = sub
        self.L = [f"* {sub} at {c}", lib(self.proc), f".include {net}", f".temp {self.temp}", ".option gmin=1e-15"]
        self.n = 0

    def inst(self, drive: dict, load):
        """drive: port -> 'PWL(...)' or 0/1; returns the instance number k. Outputs o<k>_<pin>."""
        k = self.n
        self.n += 1
        self.L.append(f"VP{k} vp{k} 0 {self.vdd}")
        conn = []
        for p in self.ports:
            if p in ("VPWR", "VPB"):
                conn.append(f"vp{k}")
            elif p in GROUNDS:
                conn.append("0")
            elif p in drive:
                v = drive[p]
                node = f"i{k}_{p}"
                self.L.append(f"V{node} {node} 0 " + (v if isinstance(v, str) else f"{v * self.vdd}"))
                conn.append(node)
            else:
                node = f"o{k}_{p}"
                self.L.append(f"C{node} {node} 0 {load:.6e}")
                conn.append(node)
        self.L.append(f"X{k} {' '.join(conn)} {self.sub}")
        return k

    def text(self, analysis: list[str]) -> str:
        return "\n".join(self.L + control(analysis)) + "\n"


def flop_leakage(key, net, c, work: Path):
    """[(state dict, watts)]: the transient-then-op of sim.leak (Q captured at a clock edge, clock low)."""
    states = A.leakage_states(key)
    work.mkdir(parents=True, exist_ok=True)
    data, side = A.FLOP[key]["clock_arcs"]["Q"]
    clk = [(0, 0), (1e-9, 1), (3e-9, 0)]
    tr, op = Deck(net, cell_name(key), c), Deck(net, cell_name(key), c)
    vdd = tr.vdd
    for st in states:
        tr.inst(dict(side, CLK=pwl(clk, 0.1e-9, vdd), **{data: st["q"]}), 4e-15)
        op.inst(dict(side, CLK=0, **{data: st["q"]}), 4e-15)
    prints = {f"i{k}": f"i(VP{k})" for k in range(len(states))}
    prints.update({f"q{k}": f"v(o{k}_Q)" for k in range(len(states))})
    got = settled_op(work, "leak", tr.text(["tran 5p 20e-9 0 50p"]), op.text([]), prints)
    out = []
    for k, st in enumerate(states):
        if not holds(got[f"q{k}"], st["q"], vdd):
            raise RuntimeError(f"{key} at {c}: leakage state Q={st['q']} not held ({got[f'q{k}']:.3f} V)")
        out.append((st, -got[f"i{k}"] * vdd))
    return out


def cell(key, net: Path, c: str, work: Path) -> dict:
    """Everything the Liberty lists of one cell at one corner, from one session (and, for a flop,
    the leakage decks)."""
    work = Path(work)
    r = {"arcs": [], "caps": {}, "leakage": [], "tables": [], "clock": {}, "constraints": []}
    if key in A.FLOP:
        r["leakage"] = flop_leakage(key, net, c, work / "leak")
    b = Bench(key, net, c, work)
    try:
        r["caps"] = capacitance(b)
        if key in A.FLOP:
            r["clock"] = {y: flop_clock_table(b, y) for y in A.FLOP[key]["clock_arcs"]}
            r["constraints"] = constraints(b)
        else:
            r["leakage"] = comb_leakage(b)
            r["arcs"] = A.comb_arcs(key)
            r["tables"] = [comb_table(b, arc) for arc in r["arcs"]]
    finally:
        b.s.close()
    return r


CONVERGED = 0.01        # a table value within 1 % of the fine-step reference


def worst_error(got: dict, ref: dict) -> float:
    """The largest relative difference of delay and transition values present in both tables."""
    worst = 0.0
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        for row_g, row_r in zip(got[k], ref[k]):
            for g, r in zip(row_g, row_r):
                if g is not None and r is not None:
                    worst = max(worst, abs(g - r) / abs(r))
    return worst
