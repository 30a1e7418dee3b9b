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
import itertools
from pathlib import Path

from ..cells.recipes import RECIPES, cell_name
from ..sim.bench import subckt_ports
from ..sim.corners import corner
from ..sim.flop import PUSHOUT, SEARCH_ROUNDS, bracket, captured, near, pushout, settle
from ..sim.leak import settled_op
from ..sim.levels import LOGIC, holds
from ..sim.seq import ramp_pwl as pwl
from ..sim.seq import ramp_values
from ..sim.spice import Session, control, lib
from . import arcs as A

GROUNDS = ("VGND", "VNB", "KAGND")
OTHER_LOAD = 1e-15      # on the outputs a point does not measure
TOLERANCES = "trtol=0.1 reltol=3e-5"    # ngspice defaults: trtol=7, reltol=1e-3
TMAX = 5 * A.SLEWS[0]                  # 50 ps


# The supply's charge, integrated by the simulator: VP's current into a 1 pF capacitor (qint), whose
# charge the time-step control keeps accurate, read at an event's two ends. An `integ` of i(VP) over
# the time points was 3.4 % low on c12gen_1's light-load C1N fall energy at ff (a small difference
# of larger charges; the spikes of supply current fall between points the node voltages do not
# need); the meter's figure is within 0.6 % of a 2 ps, reltol 1e-7 run at no cost in time points.
# .ic holds qint at 0 V for the operating point of each transient: through its resistor alone the
# supply's leakage would stand on it (1 nA x 1e12 ohm = 1000 V at ss 100 C, where the reltol of the
# node's voltage swallowed a whole event's charge). The resistor is its DC path for a plain
# operating point (the leakage's, where .ic does not act), and bleeds it at a 1 s time constant.
CHARGE_C = 1e-12
CHARGE_METER = ["FQ 0 qint VP 1", f"CQ qint 0 {CHARGE_C:g}", "RQ qint 0 1e12", ".ic v(qint)=0"]


def charge(name, t0, t1):
    """Meas lines reading the supply charge meter at t0 and t1 (drawn() combines them)."""
    return [f"{name}_a find v(qint) at={t0:.4e}", f"{name}_b find v(qint) at={t1:.4e}"]


def drawn(got, name):
    """The charge through VP between a charge()'s two times (the sign of `integ i(VP)`)."""
    return (got[f"{name}_b"] - got[f"{name}_a"]) * CHARGE_C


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
             f".option gmin=1e-15 {TOLERANCES}", f"VP vp 0 {self.vdd}"] + CHARGE_METER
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
            *charge(f"q_{edge}", t0, t_end),
            f"s_{edge} find v({out}) at={t_end - 1e-12:.4e}"]


# an output must be within this share of VDD of its rail when an edge's window ends: the energy is
# the supply's charge over the window, and an edge still moving is cut short (c12gen_1's C1N at ss
# 100 C into 0.18 pF, in the 16 ns it once had, read its rise energy 14 % low and, the next edge
# starting from below the rail, its fall delay 11 % early)
SETTLED = 0.02


def _table_point(out: dict, got: dict, i, j, load, vdd):
    for edge in ("rise", "fall"):
        rail = vdd if edge == "rise" else 0.0
        if abs(got[f"s_{edge}"] - rail) > SETTLED * vdd:
            raise RuntimeError(f"point {i},{j}: the output's {edge} at {got[f's_{edge}']:.3f} V when its window "
                               f"ends, not within {100 * SETTLED:g} % of the rail (arcs.SETTLE)")
        out[f"cell_{edge}"][i][j] = got[f"d_{edge}"]
        out[f"{edge}_transition"][i][j] = got[f"t_{edge}"]
        # internal energy: the supply's energy over the event less the load's share
        out[f"{edge}_power"][i][j] = -drawn(got, f"q_{edge}") * vdd - 0.5 * load * vdd ** 2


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


CLOCK_LOW = 4e-9       # the clock tables' low phase: the data changes 3 ns before the next edge


def _clock_frame(key):
    """(rising edges, clock wave points, tstop) of the clock tables: the clock high for the cell's
    settle time (arcs.SETTLE: bpsdrff_1's SQ at ss with the slowest clock into the largest load
    takes 6.7 ns to its 50 % point and a 7.2 ns transition, past the 5 ns the tables once gave it,
    which cut its rise energy short), low for CLOCK_LOW."""
    high = A.SETTLE.get(key, A.SETTLE_DEFAULT)
    period = high + CLOCK_LOW
    T = [1e-9, 1e-9 + period, 1e-9 + 2 * period]
    clk = [(0, 0)] + [p for t in T for p in ((t, 1), (t + high, 0))]
    return T, high, clk, T[2] + high + 0.5e-9      # the charge meter is read at T[2] + high: inside


def flop_clock_table(b: Bench, y):
    """CLK -> y at the rising edge: 5 clock slews x 5 loads, y rising at one edge and falling at
    the next; the delay, transition and energy of each edge over the clock's high phase."""
    data, side = A.FLOP[b.key]["clock_arcs"][y]
    T, high, clk, tstop = _clock_frame(b.key)
    loads = A.loads(b.key)
    out = _empty()
    d = ([(0, 0), (T[1] - 3e-9, 1), (T[2] - 3e-9, 0)], 0.1e-9)
    for i, s in enumerate(A.SLEWS):
        for j, cl in enumerate(loads):
            b.set(dict(side, CLK=(clk, s), **{data: d}), cl, y)
            meas = []
            for edge, t0 in (("rise", T[1]), ("fall", T[2])):
                meas += _edges(b, "i_CLK", f"o_{y}", edge, "rise", t0, t0 + high, trig_td=t0 - 0.1e-9)
            got = b.tran(tstop, meas)
            _need(got, f"{b.s.log}: CLK->{y} point {i},{j}")
            _table_point(out, got, i, j, cl, b.vdd)
    return out


# A flop's retained copy (the balloon or shadow latch: what SAVE last took) is a state no `when`
# names, and it moves entries that the states name: sdrff_1's clock energy splits ~9 % differently
# between the edges with it at 0 and at 1 (a clock wire beside the balloon latch couples to it:
# the charge returns to VP at the rising edge with the latch's node high, at the falling edge with
# it low; the cycle's total is the same). Such an entry is measured with the copy at each value,
# set before the measurement (retain_prefix), and the larger taken (retained_worst). The sequence
# is timed for the slowest clock table slew (1.5 ns: a 2.5 ns ramp): the clock is high before the
# save pulse starts and low before the state's values are set.
RETAIN = 10e-9          # the setting sequence's end: the state's own values follow from here
RETAIN_LATCH = 13e-9    # ... with the second edge (the latches set apart from the copy)


def retain_prefix(h: int, latch: int | None = None) -> tuple[dict, float]:
    """The setting sequence of the retained copy: an edge at 1 ns capturing h (D = SI = h, SE = 0),
    a SAVE pulse (4 - 5.5 ns) with the clock high (the copy takes h), the clock low from 7 ns. With
    `latch`, a second edge at 11 ns captures it (the copy h, the latches `latch`) and the clock stays
    high, as a retention pin's capacitance states have it. Returns ({pin: [(t, 0/1)]} for CLK, SAVE,
    D, SI and SE, the time from which the state's own values follow)."""
    clk = [(0, 0), (1e-9, 1), (7e-9, 0)]
    d = [(0, h)]
    if latch is not None:
        clk.append((11e-9, 1))
        d.append((9.5e-9, latch))
    return ({"CLK": clk, "SAVE": [(0, 0), (4e-9, 1), (5.5e-9, 0)], "D": d, "SI": list(d), "SE": [(0, 0)]},
            RETAIN if latch is None else RETAIN_LATCH)


def retained_worst(runs: list) -> dict:
    """[{'rise': [..], 'fall': [..]}] of one state, one a value of the retained copy -> each edge's
    and point's largest (the worst: the figure must hold whatever the copy holds)."""
    return {e: [max(r[e][i] for r in runs) for i in range(len(runs[0][e]))] for e in runs[0]}


def clock_energy(b: Bench):
    """The clock pin's energy per clock slew, rising and falling edge, with every output still, in
    each of arcs.clock_states on its own (held through the clock frame, so the first edge captures
    and the measured second one moves nothing). The states differ: bpsdrff_1 draws ~60 % more with
    SE = 1 (C2 follows the clock) than with SE = 0, so one figure for every state (the worst, as the
    Liberty once had it) charges a flop in functional mode its scan-shift energy. The retained copy
    is set to 0 and to 1 before the frame (retain_prefix), each edge the larger (retained_worst).
    [(state, {'rise': [5], 'fall': [5]})] in arcs.clock_states order."""
    T, high, clk, tstop = _clock_frame(b.key)
    load = A.loads(b.key)[0]
    out = []
    for st in A.clock_states(b.key):
        runs = []
        for h in (0, 1):
            pre, t0 = retain_prefix(h)
            got = {"rise": [None] * 5, "fall": [None] * 5}
            for i, s in enumerate(A.SLEWS):
                drive = {p: (pre[p] + [(t0 - 0.5e-9, st[p])], 0.1e-9) for p in st}
                drive.update(A.Z, SAVE=(pre["SAVE"], 0.1e-9), CLK=(pre["CLK"] + [(t + t0, v) for t, v in clk[1:]], s))
                b.set(drive, load)
                q = b.tran(t0 + T[2] + 0.5e-9,
                           charge("c_rise", t0 + T[1], t0 + T[1] + high) + charge("c_fall", t0 + T[1] + high, t0 + T[2]))
                _need(q, f"{b.s.log}: clock energy {i} {st}, retained copy {h}")
                for e in got:
                    got[e][i] = -drawn(q, f"c_{e}") * b.vdd
            runs.append(got)
        out.append((st, retained_worst(runs)))
    return out


def constraints(b: Bench, step=3e-12, pins=A.DATA):
    """Setup and hold of every (pin, value) of arcs.constraint_cases by bisection, each case on
    the session's instance: the smallest time the pin may change before (setup) / after (hold) the
    50 % point of the clock edge with the output still reaching its value no later than 10 % beyond
    its delay with a settled setup and hold (sim.flop.settle: doubled until the delay moves < 1 %),
    the bisection's failing end grown until it fails (sim.flop.bracket: no fixed window edge is
    ever returned as a value): the push-out criterion of the comparison bench. The first case of a
    pin brackets from far out, the next ones about its answer (sim.flop.near). A case that never
    captures is an error naming the cell, corner and pin. Returns, per (pin, value), every case
    and the worst (largest) setup and hold over them: what the Liberty writes."""
    vdd, s = b.vdd, A.CONSTRAINT_SLEW
    full = s / 0.6
    T0 = 1e-9

    def run(pin, v, side, init, y, want, setup, hold, window=3e-9):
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
        b.set(drive, A.CONSTRAINT_LOAD)
        # the output is looked for `window` after the edge, the clock high all that time
        got = b.tran(t1 + window, [f"t when v(o_{y})={vdd / 2} {'rise' if want else 'fall'}=1 td={t1 - 0.5e-9:.4e}",
                                   f"e find v(o_{y}) at={t1 + window - 0.1e-9:.4e}"])
        return captured(got, want, vdd, edge)

    out = []
    for (pin, v), cases in A.constraint_cases(b.key).items():
        if pin not in pins:
            continue
        found, prev = [], {}
        for side, init, y, want in cases:
            case = (pin, v, side, init, y, want)
            shown = {k: x for k, x in side.items() if k in A.DATA}
            what = f"{b.s.log}: {b.key} at {b.proc}/{b.vdd}V/{b.temp}C, {pin} = {v}, {A.when(shown)}"
            nominal, su, ho = settle(lambda x, z: run(*case, x, z, max(3e-9, x)), what, start=(2.0e-9, 2.0e-9))
            w = max(3e-9, su)
            limit = PUSHOUT * nominal
            # the pin's pulse keeps the settled length beside the edge being searched (as sim.flop does)
            runs = {"setup": lambda x: run(*case, x, ho + max(0.0, -x), w),
                    "hold": lambda x: run(*case, su + max(0.0, -x), x, w)}
            got = {}
            for kind, fn in runs.items():
                if kind in prev:
                    lo, hi = near(fn, prev[kind], limit, f"{what}, {kind}")
                else:
                    lo, hi = bracket(fn, su if kind == "setup" else ho, limit, f"{what}, {kind}", lo=-1.0e-9)
                got[kind] = prev[kind] = pushout(fn, lo, hi, step, limit)
            found.append({"side": shown, "output": y, **got})
        out.append({"pin": pin, "v": v, "cases": found,
                    "setup": worst_case(found, "setup"), "hold": worst_case(found, "hold")})
    return out


def worst_case(cases: list, kind: str) -> dict:
    """The case whose `kind` (setup or hold) is largest: the hardest on the design, what a
    constraint must state; {'value', 'side', 'output', 'of'} (of: how many cases)."""
    # to 0.1 fs: two cases whose bisections ended on one value differ in the 17th digit only
    # (their brackets' arithmetic); the first of them is named
    c = max(cases, key=lambda c: round(c[kind], 16))
    return {"value": c[kind], "side": c["side"], "output": c["output"], "of": len(cases)}


def _search(fn, hi: float, lo: float, what: str, step=3e-12) -> float:
    """The smallest x in (lo, hi] with fn(x) true, by sim.flop.pushout's bisection to `step`: hi
    must pass (doubled out up to SEARCH_ROUNDS times, else an error naming `what`); a lo that
    passes is returned as it is (the search's floor: the quantity cannot be smaller, e.g. a pulse
    as short as its ramps)."""
    for _ in range(SEARCH_ROUNDS):
        if fn(hi):
            break
        hi *= 2
    else:
        raise RuntimeError(f"{what}: fails up to {hi * 1e9:.2f} ns ({SEARCH_ROUNDS} doublings)")
    if fn(lo):
        return lo
    return pushout(lambda x: 0.0 if fn(x) else None, lo, hi, step, 0.0)


PULSE_START = 1e-9      # a pulse width's search starts at [full ramp, 1 ns] (doubled while 1 ns fails)


def pulse_widths(b: Bench, step=3e-12):
    """CLK min_pulse_width: the shortest high pulse (the capturing edge starts it) and the shortest
    low pulse (the capturing edge ends it) with which each clock arc's output, set to the opposite
    value by an earlier edge, still reaches the new value no later than 10 % beyond its clock-to-
    output with long pulses and holds it 3 ns on (push-out, as the setup and hold); worst over
    the clock arcs' outputs and both values. Clock slew 0.1 ns; a pulse is measured 50 % to 50 %,
    so it is never shorter than one full ramp (0.1 / 0.6 ns), the search's floor.
    {'high': {'value', 'output', 'want'}, 'low': ...}."""
    vdd, s = b.vdd, A.CONSTRAINT_SLEW
    full = s / 0.6
    T0, t1, long_ = 1e-9, 8e-9, 3e-9

    def run(y, data, side, want, high, low):
        # init edge at T0 (data = !want), data = want from 3 ns; the measured edge at t1, CLK low
        # for `low` before it, high for `high` after it, then low to the end (tstop = t1 + 4 ns)
        edge = t1 + full / 2
        clk = [(0, 0), (T0, 1), (t1 - low, 0), (t1, 1), (t1 + high, 0)]
        b.set(dict(side, CLK=(clk, s), **{data: ([(0, 1 - want), (3e-9, want)], s)}), A.CONSTRAINT_LOAD)
        got = b.tran(t1 + 4e-9, [f"t when v(o_{y})={vdd / 2} {'rise' if want else 'fall'}=1 td={t1 - 0.1e-9:.4e}",
                                 f"e find v(o_{y}) at={t1 + 3.9e-9:.4e}"])
        return captured(got, want, vdd, edge)

    worst = {}
    for y, (data, side) in A.FLOP[b.key]["clock_arcs"].items():
        for want in (1, 0):
            what = f"{b.s.log}: {b.key} at {b.proc}/{b.vdd}V/{b.temp}C, CLK pulse, {y} = {want}"
            nominal = run(y, data, side, want, long_, long_)
            if nominal is None:
                raise RuntimeError(f"{what}: no capture with {long_ * 1e9:.0f} ns pulses")
            ok = lambda t: t is not None and t <= PUSHOUT * nominal
            for kind in ("high", "low"):
                fn = (lambda w: ok(run(y, data, side, want, w, long_))) if kind == "high" else \
                     (lambda w: ok(run(y, data, side, want, long_, w)))
                w = _search(fn, PULSE_START, full, f"{what}, {kind} pulse", step)
                if kind not in worst or w > worst[kind]["value"]:
                    worst[kind] = {"value": w, "output": y, "want": want}
    return worst


def retention_checks(b: Bench, step=3e-12):
    """SAVE and RESTORE against CLK, with the clock stopped high as the retention sequence has it
    (SE = 0):
    - save_hold: the shortest time from a CLK rising edge to SAVE falling (SAVE high from 1 ns
      before the edge) for which the value kept is that edge's: a first edge captures 0 and a save
      pulse with the clock high keeps it (the retained copy starts at 0, not where the operating
      point leaves it: bpsdrff_1's shadow latch settles at 1 in one layout, and every SAVE fall then
      passed), the measured edge captures 1 over it, the next edge a 0 and the clock stops high, a
      2 ns RESTORE pulse brings the kept value back and Q must show 1;
    - restore_setup: the shortest time RESTORE must rise before CLK falls (the clock resuming; the
      pulse ends with the falling edge) for Q to keep the restored value after it: a 1 is saved,
      a 0 captured, then RESTORE; Q must read 1 2 ns after the falling edge.
    Each passes or fails on Q's value (within 20 % of its rail); searched as _search does."""
    vdd, s = b.vdd, A.CONSTRAINT_SLEW
    full = s / 0.6
    end = lambda got: got["e"] is not None and holds(got["e"], 1, vdd, LOGIC)

    def save_hold(x):
        eb = 8e-9 + full / 2                         # 50 % of the edge whose value is kept
        clk = [(0, 0), (1e-9, 1), (4e-9, 0), (8e-9, 1), (11e-9, 0), (13e-9, 1)]
        d = [(0, 0), (3e-9, 1), (10e-9, 0)]
        save = [(0, 0), (2e-9, 1), (3e-9, 0), (eb - 1e-9 - full / 2, 1), (eb + x - full / 2, 0)]
        restore = [(0, 0), (16e-9, 1), (18e-9, 0)]
        b.set({"CLK": (clk, s), "D": (d, s), "SAVE": (save, s), "RESTORE": (restore, s)}, A.CONSTRAINT_LOAD)
        return end(b.tran(20e-9, ["e find v(o_Q) at=19.9e-9"]))

    def restore_setup(x):
        tf = 16e-9 + full / 2                        # 50 % of the falling edge that resumes the clock
        clk = [(0, 0), (1e-9, 1), (4e-9, 0), (6e-9, 1), (16e-9, 0), (19e-9, 1)]
        d = [(0, 1), (5e-9, 0)]
        save = [(0, 0), (2e-9, 1), (3e-9, 0)]
        restore = [(0, 0), (tf - x - full / 2, 1), (16e-9, 0)]
        b.set({"CLK": (clk, s), "D": (d, s), "SAVE": (save, s), "RESTORE": (restore, s)}, A.CONSTRAINT_LOAD)
        return end(b.tran(18.5e-9, ["e find v(o_Q) at=18.4e-9"]))

    what = f"{b.s.log}: {b.key} at {b.proc}/{b.vdd}V/{b.temp}C"
    return {"save_hold": _search(save_hold, 2e-9, -1e-9 + full, f"{what}, SAVE hold", step),
            "restore_setup": _search(restore_setup, 4e-9, full, f"{what}, RESTORE setup", step)}


def se_fall_table(b: Bench):
    """bpsdrff_1's Q when SE falls while CLK is high (C1 falls, T3 conducts: the function latch
    takes the main latch's value): the delay tables' slews x loads (5 x 5), Q rising and falling
    (cell_rise/fall and transitions from SE's 50 %), each entry the worst over the values of D and
    SI when SE falls (the arc's `when` leaves them free; Q rises 9 % later with D = 1, SI = 0 than
    with D = 0, SI = 1 at a light load). An edge in scan mode (SE = 1) gives the main latch the new
    value and leaves Q alone (C1 = 1); D and SI take the vector's values 0.5 ns later, SE falls at
    1 ns with the clock high for 7 ns more. Every SE ramp (up to 2.5 ns at the 1.5 ns slew) ends
    before the next clock edge. {kind: 5 x 5 rows, 'vector': {kind: the worst's (D, SI) at (1, 1)}}."""
    kinds = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    loads = A.loads(b.key)
    out = {k: [[None] * len(loads) for _ in A.SLEWS] for k in kinds}
    out["vector"] = {}
    fast = A.CONSTRAINT_SLEW
    # Q = 0 (D, SE = 0) at 1 ns; SI = 1 into the main latch at 6 ns; D, SI to the vector at 6.5 ns;
    # SE falls at 7 ns: Q rises. Q = 1 (D) at 15.5 ns; SI = 0 in at 20.5 ns; the vector at 21 ns;
    # SE falls at 21.5 ns: Q falls
    clk = [(0, 0), (1e-9, 1), (2.5e-9, 0), (6e-9, 1), (14e-9, 0), (15.5e-9, 1), (17e-9, 0), (20.5e-9, 1)]
    for i, sl in enumerate(A.SLEWS):
        se = ([(0, 0), (3e-9, 1), (7e-9, 0), (17.5e-9, 1), (21.5e-9, 0)], sl)
        for j, cl in enumerate(loads):
            got = {k: [] for k in kinds}
            for dv, sv in itertools.product((0, 1), repeat=2):
                d = ([(0, 0), (6.5e-9, dv), (14e-9, 1), (21e-9, dv)], fast)
                si = ([(0, 1), (6.5e-9, sv), (14e-9, 0), (21e-9, sv)], fast)
                b.set({"CLK": (clk, fast), "D": d, "SI": si, "SE": se}, cl, "Q")
                meas = (_edges(b, "i_SE", "o_Q", "rise", "fall", 7e-9, 14e-9)
                        + _edges(b, "i_SE", "o_Q", "fall", "fall", 21.5e-9, 28.5e-9))
                r = b.tran(28.5e-9, meas)
                _need(r, f"{b.s.log}: SE->Q point {i},{j}, D = {dv}, SI = {sv}")
                for k, m in zip(kinds, ("d_rise", "t_rise", "d_fall", "t_fall")):
                    got[k].append((r[m], {"D": dv, "SI": sv}))
            for k in kinds:
                v, vec = max(got[k], key=lambda g: g[0])
                out[k][i][j] = v
                if (i, j) == (1, 1):
                    out["vector"][k] = vec
    return out


def cap_states(key, pin):
    """The states of the other inputs a pin's capacitance is measured in: the states in which the
    pin is used. A cell's: every combination of the other inputs. A flop's: SAVE and RESTORE low
    (they act only with the clock stopped) and every combination of the rest; for SAVE and RESTORE
    themselves, the clock high (stopped), the other of the two low, every combination of D, SI and
    SE. The data inputs' levels count too: sdrff_1's SE gates the scan mux's switches, whose
    channels sit at D and SI, and its load is 16 % higher with them high than low."""
    ins = RECIPES[key].get("inputs", [])
    if key not in A.FLOP:
        fixed = {}
    elif pin in A.Z:
        fixed = dict({k: v for k, v in A.Z.items() if k != pin}, CLK=1)
    else:
        fixed = dict(A.Z)
    free = [p for p in ins if p != pin and p not in fixed]
    return [dict(fixed, **dict(zip(free, v))) for v in itertools.product((0, 1), repeat=len(free))]


def capacitance(b: Bench):
    """Input capacitance: charge drawn by a 0.1 ns ramp on each input (up and down), the other
    inputs held in each of cap_states; the worst (largest) over the states, which the Liberty
    writes (a pin's load is what its driver sees when the pin is in use: bpsdrff_1's SI with SE = 1
    drives the master through the scan mux, six times its load with SE = 0). A flop's SAVE and
    RESTORE each write a latch (the retained copy, the master) from another, and draw more when it
    flips (bpsdrff_1's RESTORE ~9 % at tt -40 C): their states are each taken with the copy and the
    latches set apart, at all four pairs of values (retain_prefix), the largest.
    {pin: {'value', 'state', 'of'}}."""
    out = {}
    for p in b.inputs:
        got = []
        for st in cap_states(b.key, p):
            if b.key in A.FLOP and p in A.Z:
                c = max(_cap(b, p, st, retain_prefix(h, latch)) for h in (0, 1) for latch in (0, 1))
            else:
                c = _cap(b, p, st)
            got.append((c, st))
        out[p] = worst_state(got)
    return out


def _cap(b: Bench, p, st, prefix=None):
    """One state's capacitance of pin p: its ramp up at 1 ns and down at 5 ns (after the prefix's
    setting sequence, when given), the charge of each edge over 4 ns, the mean of the two / VDD."""
    pre, t0 = prefix or ({}, 0.0)
    drive = {x: (pre.get(x, []) + [(max(t0 - 0.5e-9, 0), v)], 0.1e-9) for x, v in st.items()}
    drive[p] = (pre.get(p, [(0, 0)]) + [(t0 + 1e-9, 1), (t0 + 5e-9, 0)], 0.1e-9)
    b.set(drive, 4e-15)
    q = b.tran(t0 + 9e-9, [f"qr integ i(V_{p}) from={t0 + 0.9e-9:.5e} to={t0 + 4.9e-9:.5e}",
                           f"qf integ i(V_{p}) from={t0 + 4.9e-9:.5e} to={t0 + 9e-9:.5e}"])
    _need(q, f"{b.s.log}: capacitance of {p} at {st}" + (f" after {pre}" if pre else ""))
    return (abs(q["qr"]) + abs(q["qf"])) / 2 / b.vdd


def worst_state(got: list) -> dict:
    """[(capacitance, state)] -> the largest, with its state and how many were measured."""
    value, state = max(got, key=lambda g: g[0])
    return {"value": value, "state": state, "of": len(got)}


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
    """[(state dict, watts)]: the transient-then-op of sim.leak. Each state (arcs.leakage_states)
    is set by a first clock edge capturing h, a SAVE pulse with the clock high (the retained copy,
    the balloon or shadow latch, holds h), then an edge capturing the state's Q, the clock low and
    every input at the state's value; h = 0 and 1, the larger leakage (the retained copy is a state
    no pin names; sdrff_1 leaks ~10 % more with it opposite Q at tt)."""
    states = A.leakage_states(key)
    work.mkdir(parents=True, exist_ok=True)
    ins = RECIPES[key]["inputs"]
    data, _ = A.FLOP[key]["clock_arcs"]["Q"]
    clk = [(0, 0), (1e-9, 1), (5e-9, 0), (7e-9, 1), (9e-9, 0)]
    tr, op = Deck(net, cell_name(key), c), Deck(net, cell_name(key), c)
    vdd = tr.vdd
    insts = []
    for st in states:
        for h in (0, 1):
            drive = {p: st[p] for p in ins}
            wave = dict(drive, CLK=pwl(clk, 0.1e-9, vdd), SAVE=pwl([(0, 0), (2e-9, 1), (3.5e-9, 0)], 0.1e-9, vdd),
                        **{data: pwl([(0, h), (4.5e-9, st[data])], 0.1e-9, vdd)})
            tr.inst(wave, 4e-15)
            op.inst(drive, 4e-15)
            insts.append(st)
    prints = {f"i{k}": f"i(VP{k})" for k in range(len(insts))}
    prints.update({f"q{k}": f"v(o{k}_Q)" for k in range(len(insts))})
    got = settled_op(work, "leak", tr.text(["tran 5p 20e-9 0 50p"]), op.text([]), prints)
    out = []
    for n, st in enumerate(states):
        ws = []
        for k in (2 * n, 2 * n + 1):
            if not holds(got[f"q{k}"], st["Q"], vdd):
                raise RuntimeError(f"{key} at {c}: leakage state {st} not held (Q at {got[f'q{k}']:.3f} V)")
            ws.append(-got[f"i{k}"] * vdd)
        out.append((st, max(ws)))
    return out


def parts(key) -> list[str]:
    """A cell's characterization jobs: one, or for a flop 'base' (leakage, capacitance, clock
    tables, pulse widths, retention checks, SE -> Q) and one a constrained pin ('cons:<pin>'), so
    that a corner's flop work spreads over the workers; cell() of each, then merge()."""
    return ["base"] + [f"cons:{p}" for p in A.DATA] if key in A.FLOP else ["base"]


def cell(key, net: Path, c: str, work: Path, part: str = "base") -> dict:
    """One part (parts()) of what the Liberty lists of one cell at one corner, from one session
    (and, for a flop's base, the leakage decks)."""
    work = Path(work) / part.replace(":", "_")
    r = {}
    b = Bench(key, net, c, work)
    try:
        if part.startswith("cons:"):
            r["constraints"] = constraints(b, pins=(part.split(":", 1)[1],))
        elif key in A.FLOP:
            r["leakage"] = flop_leakage(key, net, c, work / "leak")
            r["caps"] = capacitance(b)
            r["clock"] = {y: flop_clock_table(b, y) for y in A.FLOP[key]["clock_arcs"]}
            r["clock_energy"] = clock_energy(b)
            r["pulse"] = pulse_widths(b)
            if A.FLOP[key].get("retention"):
                r["retention"] = retention_checks(b)
            if key in A.SE_FALL:
                r["se_fall"] = se_fall_table(b)
        else:
            r["caps"] = capacitance(b)
            r["leakage"] = comb_leakage(b)
            r["arcs"] = A.comb_arcs(key)
            r["tables"] = [comb_table(b, arc) for arc in r["arcs"]]
    finally:
        b.s.close()
    return r


def empty() -> dict:
    """A cell's result with nothing measured (a cell without logic: taps, fills)."""
    return {"arcs": [], "caps": {}, "leakage": [], "tables": [], "clock": {}, "constraints": []}


def merge(key, got: dict) -> dict:
    """One cell's result from its parts' ({part: result}); constraints in arcs.DATA order."""
    r = empty()
    for part in parts(key):
        g = dict(got[part])
        r["constraints"] += g.pop("constraints", [])
        r.update(g)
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
