"""ngspice measurements on the Magic-extracted (C) netlists for the Liberty: NLDM delay, transition
and internal energy tables, clock-pin energy, setup/hold by bisection, input capacitance, leakage.

Every instance of a deck has its own supply source (VPWR and VPB together, as the in-cell taps of
the flops join them), so each table point's energy is read from its own source.
"""
import re
from pathlib import Path

from ..cells.recipes import RECIPES, cell_name
from ..sim.bench import subckt_ports
from ..sim.corners import corner
from ..sim.leak import settled_op
from ..sim.levels import LOGIC, holds
from ..sim.spice import cached, control, lib
from ..sim.seq import ramp_pwl as pwl
from . import arcs as A

GROUNDS = ("VGND", "VNB", "KAGND")
OTHER_LOAD = 1e-15      # on the outputs an arc does not measure


class Deck:
    def __init__(self, net: Path, sub: str, c: str):
        self.proc, self.vdd, self.temp = corner(c)
        self.ports = subckt_ports(net, sub)
        self.sub = sub
        self.L = [f"* {sub} at {c}", lib(self.proc),
                  f".include {net}", f".temp {self.temp}", ".option gmin=1e-15"]
        self.n = 0

    def inst(self, drive: dict, load=None, target=None):
        """drive: port -> 'PWL(...)' or 0/1; returns the instance number k. Outputs are o<k>_<pin>;
        `load` on the output `target` (on every output when target is None), OTHER_LOAD elsewhere."""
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
                cl = load if target is None or p == target else OTHER_LOAD
                if cl is not None:
                    self.L.append(f"C{node} {node} 0 {cl:.6e}")
                conn.append(node)
        self.L.append(f"X{k} {' '.join(conn)} {self.sub}")
        return k

    def text(self, analysis: list[str], meas: list[str]) -> str:
        return "\n".join(self.L + control(analysis + meas)) + "\n"


class _Got(dict):
    """ngspice prints measurement names in lower case."""
    def __getitem__(self, k):
        return dict.__getitem__(self, k.lower())

    def __contains__(self, k):
        return dict.__contains__(self, k.lower())

    def get(self, k, d=None):
        return dict.get(self, k.lower(), d)


def _num(out: str) -> dict:
    return _Got((k.lower(), float(v)) for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M))


def _need(got, keys, where):
    miss = [k for k in keys if k not in got]
    if miss:
        raise RuntimeError(f"{where}: ngspice gave no value for {miss[:6]}{' ...' if len(miss) > 6 else ''}")


def comb_table(key, net, c, arc, work: Path):
    """One arc (input a -> output y, sense, side inputs): 5 slews x 5 loads, both edges. Returns
    {cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power} as 5x5 lists."""
    a, y, sense, side, _ = arc
    d = Deck(net, cell_name(key), c)
    vdd = d.vdd
    settle = A.SETTLE.get(key, A.SETTLE_DEFAULT)
    t1 = 1e-9
    t2, tstop = t1 + settle, t1 + 2 * settle + 1e-9
    loads = A.loads(key)
    meas = []
    for i, s in enumerate(A.SLEWS):
        for j, cl in enumerate(loads):
            k = d.inst(dict(side, **{a: pwl([(0, 0), (t1, 1), (t2, 0)], s, vdd)}), cl, y)
            o, n = f"o{k}_{y}", f"i{k}_{a}"
            ein, eout = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
            # input rise at t1 -> output `first`; input fall at t2 -> the other edge
            first = "rise" if sense == "positive_unate" else "fall"
            second = "fall" if first == "rise" else "rise"
            for edge, t0, inedge in ((first, t1, "rise"), (second, t2, "fall")):
                lo, hi = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
                meas += [f"meas tran d_{edge}_{k} trig v({n}) val={vdd / 2} {inedge}=1 targ v({o}) val={vdd / 2} {edge}=1 td={t0:.4e}",
                         f"meas tran t_{edge}_{k} trig v({o}) val={lo * vdd} {edge}=1 td={t0:.4e} targ v({o}) val={hi * vdd} {edge}=1 td={t0:.4e}",
                         f"meas tran q_{edge}_{k} integ i(VP{k}) from={t0:.4e} to={(t2 if t0 == t1 else tstop):.4e}"]
    got, out = _tables(d, work, f"arc_{a}_{y}_{sense[:3]}", tstop, meas, loads)
    return out


def _tables(d, work, tag, tstop, meas, loads):
    """Run a 5 x 5 table deck; the delay, transition and internal energy tables of both edges."""
    work.mkdir(parents=True, exist_ok=True)
    got = _num(cached(work, tag, d.text([f"tran 2p {tstop:.4e} 0 20p"], meas)))
    _need(got, [m.split()[2] for m in meas], work / tag)
    out = {}
    for edge in ("rise", "fall"):
        out[f"cell_{edge}"] = [[got[f"d_{edge}_{i * 5 + j}"] for j in range(5)] for i in range(5)]
        out[f"{edge}_transition"] = [[got[f"t_{edge}_{i * 5 + j}"] for j in range(5)] for i in range(5)]
        out[f"{edge}_power"] = [[-got[f"q_{edge}_{i * 5 + j}"] * d.vdd - 0.5 * loads[j] * d.vdd ** 2
                                 for j in range(5)] for i in range(5)]
    return got, out


def flop_clock_table(key, net, c, y, work: Path):
    """CLK -> y at the rising edge: 5 clock slews x 5 loads, y rising at one edge and falling at
    the next; plus the clock pin's energy (y still) per clock slew."""
    data, side = A.FLOP[key]["clock_arcs"][y]
    d = Deck(net, cell_name(key), c)
    vdd = d.vdd
    T = [1e-9, 11e-9, 21e-9]            # rising edges; falling 5 ns after each
    clk = [(0, 0)] + [p for t in T for p in ((t, 1), (t + 5e-9, 0))]
    tstop = 27e-9
    loads = A.loads(key)
    meas = []
    for i, s in enumerate(A.SLEWS):
        for j, cl in enumerate(loads):
            k = d.inst(dict(side, CLK=pwl(clk, s, vdd), **{data: pwl([(0, 0), (8e-9, 1), (18e-9, 0)], 0.1e-9, vdd)}), cl, y)
            o, n = f"o{k}_{y}", f"i{k}_CLK"
            for edge, t0 in (("rise", T[1]), ("fall", T[2])):
                lo, hi = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
                meas += [f"meas tran d_{edge}_{k} trig v({n}) val={vdd / 2} rise=1 td={t0 - 0.1e-9:.4e} targ v({o}) val={vdd / 2} {edge}=1 td={t0:.4e}",
                         f"meas tran t_{edge}_{k} trig v({o}) val={lo * vdd} {edge}=1 td={t0:.4e} targ v({o}) val={hi * vdd} {edge}=1 td={t0:.4e}",
                         f"meas tran q_{edge}_{k} integ i(VP{k}) from={t0:.4e} to={t0 + 5e-9:.4e}"]
    base = d.n
    for i, s in enumerate(A.SLEWS):       # clock only: data held at 0, y stays 0
        k = d.inst(dict(side, CLK=pwl(clk, s, vdd), **{data: 0}), loads[0], y)
        meas += [f"meas tran c_rise_{i} integ i(VP{k}) from={T[1]:.4e} to={T[1] + 5e-9:.4e}",
                 f"meas tran c_fall_{i} integ i(VP{k}) from={T[1] + 5e-9:.4e} to={T[2]:.4e}"]
    got, out = _tables(d, work, f"clk_{y}", tstop, meas, loads)
    for edge in ("rise", "fall"):
        out[f"clk_{edge}_power"] = [-got[f"c_{edge}_{i}"] * vdd for i in range(5)]
    assert base == 25
    return out


def constraints(key, net, c, work: Path, step=3e-12):
    """Setup and hold of every FLOP constraint by bisection, all cases side by side (one deck a
    halving): the smallest time the pin may change before (setup) / after (hold) the 50 % point of
    the clock edge with the output still reaching its value no later than 10 % beyond its delay
    with ample time (the push-out criterion of the comparison bench)."""
    spec = A.FLOP[key]["constraints"]
    proc, vdd, _ = corner(c)
    s = A.CONSTRAINT_SLEW
    full = s / 0.6
    T0, T1 = 1e-9, 8e-9
    edge = T1 + full / 2
    ample = 2.0e-9

    def deck(points, tag):
        d = Deck(net, cell_name(key), c)
        meas = []
        for n, (ci, setup, hold) in enumerate(points):
            pin, v, side, init, y, want = spec[ci]
            drive = {}
            for p in set(side) | {pin} | set(init):
                after = v if p == pin else side[p]
                before = (1 - v) if p == pin else side[p]
                first = init.get(p, before)
                wave = [(0, first), (3e-9, before)]
                if p == pin:
                    wave += [(edge - setup - full / 2, v), (edge + hold - full / 2, 1 - v)]
                drive[p] = pwl(wave, s, vdd)
            drive["CLK"] = pwl([(0, 0), (T0, 1), (T0 + 3e-9, 0), (T1, 1), (T1 + 3e-9, 0)], s, vdd)
            k = d.inst(drive, 4e-15)
            o = f"o{k}_{y}"
            meas += [f"meas tran t{n} when v({o})={vdd / 2} {'rise' if want else 'fall'}=1 td={T1 - 0.5e-9:.4e}",
                     f"meas tran e{n} find v({o}) at={T1 + 2.9e-9:.4e}"]
        got = _num(cached(work, tag, d.text([f"tran 2p {T1 + 3e-9:.4e} 0 20p"], meas)))
        res = []
        for n, (ci, _, _) in enumerate(points):
            want = spec[ci][5]
            ok = f"t{n}" in got and holds(got.get(f"e{n}", -9), want, vdd, LOGIC)
            res.append(got[f"t{n}"] - edge if ok else None)
        return res

    work.mkdir(parents=True, exist_ok=True)
    nominal = deck([(ci, ample, ample) for ci in range(len(spec))], "cons_nominal")
    for ci, t in enumerate(nominal):
        if t is None:
            raise RuntimeError(f"{key} at {c}: constraint case {spec[ci][:2]} does not capture with ample time")
    cases = [(ci, kind) for ci in range(len(spec)) for kind in ("setup", "hold")]
    lo = {k: -1.0e-9 for k in cases}
    hi = {k: 2.0e-9 for k in cases}
    rnd = 0
    while max(hi[k] - lo[k] for k in cases) > step:
        mid = {k: (lo[k] + hi[k]) / 2 for k in cases}
        pts = [(ci, mid[(ci, kind)], ample) if kind == "setup" else (ci, ample, mid[(ci, kind)]) for ci, kind in cases]
        for k, t in zip(cases, deck(pts, f"cons_{rnd}")):
            if t is not None and t <= 1.1 * nominal[k[0]]:
                hi[k] = mid[k]
            else:
                lo[k] = mid[k]
        rnd += 1
    return [{"pin": spec[ci][0], "v": spec[ci][1], "setup": hi[(ci, "setup")], "hold": hi[(ci, "hold")],
             "related_output": spec[ci][4]} for ci in range(len(spec))]


def capacitance(key, net, c, work: Path):
    """Input capacitance: charge drawn by a 0.1 ns ramp on each input (up and down), others held."""
    ins = RECIPES[key].get("inputs", [])
    if not ins:
        return {}
    d = Deck(net, cell_name(key), c)
    vdd = d.vdd
    meas = []
    for p in ins:
        side = {q: 0 for q in ins if q != p}
        k = d.inst(dict(side, **{p: pwl([(0, 0), (1e-9, 1), (5e-9, 0)], 0.1e-9, vdd)}), 4e-15)
        meas += [f"meas tran qr_{p} integ i(Vi{k}_{p}) from=0.9e-9 to=4.9e-9",
                 f"meas tran qf_{p} integ i(Vi{k}_{p}) from=4.9e-9 to=9e-9"]
    work.mkdir(parents=True, exist_ok=True)
    got = _num(cached(work, "caps", d.text(["tran 2p 9e-9 0 20p"], meas)))
    _need(got, [m.split()[2] for m in meas], work / "caps")
    return {p: (abs(got[f"qr_{p}"]) + abs(got[f"qf_{p}"])) / 2 / vdd for p in ins}


def leakage(key, net, c, work: Path):
    """[(state dict, watts)]: combinational cells by one operating point (every state an instance);
    flops by the transient-then-op of sim.leak (Q captured at a clock edge, clock low)."""
    states = A.leakage_states(key)
    d = Deck(net, cell_name(key), c)
    vdd = d.vdd
    work.mkdir(parents=True, exist_ok=True)
    if key not in A.FLOP:
        for st in states:
            d.inst(st, 4e-15)
        probes = [f"i{k}" for k in range(len(states))]
        lets = [f"let i{k} = i(VP{k})" for k in range(len(states))]
        got = _num(cached(work, "leak", d.text(["op"] + lets, ["print " + " ".join(probes)])))
        _need(got, probes, work / "leak")
        return [(st, -got[f"i{k}"] * vdd) for k, st in enumerate(states)]
    data, side = A.FLOP[key]["clock_arcs"]["Q"]
    clk = [(0, 0), (1e-9, 1), (3e-9, 0)]
    tr, op = Deck(net, cell_name(key), c), Deck(net, cell_name(key), c)
    for st in states:
        tr.inst(dict(side, CLK=pwl(clk, 0.1e-9, vdd), **{data: st["q"]}), 4e-15)
        op.inst(dict(side, CLK=0, **{data: st["q"]}), 4e-15)
    prints = {f"i{k}": f"i(VP{k})" for k in range(len(states))}
    prints.update({f"q{k}": f"v(o{k}_Q)" for k in range(len(states))})
    got = settled_op(work, "leak", tr.text(["tran 5p 20e-9 0 50p"], []), op.text([], []), prints)
    out = []
    for k, st in enumerate(states):
        if not holds(got[f"q{k}"], st["q"], vdd):
            raise RuntimeError(f"{key} at {c}: leakage state Q={st['q']} not held ({got[f'q{k}']:.3f} V)")
        out.append((st, -got[f"i{k}"] * vdd))
    return out
