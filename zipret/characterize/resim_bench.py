"""The re-simulation's benches: what each entry type is measured from (resim.py reads the entries
and judges them; resim_decks.py writes the decks). Every value comes back in SI units.

- Combinational arcs: an instance a (arc, side state, table point); the related input rises at T1
  and falls at T2, both output edges measured (50 %-50 % delay, the file's slew thresholds,
  supply energy over each event less C_load VDD^2 / 2, the file's convention); the worst (largest)
  over the side states that the arc's `when` allows and in which the output follows the input.
- Flop clock arcs: an instance a (output, table point) clocked once a CYCLE: a setting edge, then
  for every data vector that makes the output rise (fall) at an edge, an edge that does; worst over
  the vectors. The clock pin's own energy: the second of two edges with the same data vector (no
  output moves), each such vector on its own.
- A flop output's arc from a data pin (bpsdrff_1's Q from SE, the clock high): an instance a table
  point, a measurement every SIDE_PERIOD: an edge sets the old value, an edge with the pin at 1
  loads the first latch with the new one, the side pins take a side state, the pin falls; the
  worst over the side states the `when` allows.
- Pin capacitance: the pin's own source charge over a CAP_SLEW ramp up and down, in every state of
  the other inputs in which the pin is used (cap_states): one instance a pin walking through the
  states, and for a flop one instance a state started in it (capacitance_fresh); the largest.
- Leakage: an operating point a `when` state (flops: the state set by a clock edge in a transient,
  whose last point seeds the op's .nodeset).
- Setup/hold: resim_constraints.py; the clock's pulse widths and the retention pins' constraints:
  resim_searches.py.
"""
from pathlib import Path

from . import resim_decks as D
from .resim_logic import Flop, evaluate, names, sensitizing, states, worst

T1 = 1e-9               # first input edge of the arc instances (the op at t = 0 has settled)
# time each comb edge leaves its output to settle: the C1/C2 generator's hvt stacks at ss into the
# (3, 3) point's 68 fF take ~3 ns delay and ~4 ns slew; SETTLED checks it is enough
WINDOW = 12e-9
# and more at heavier loads, in proportion to the load (the table's heaviest gets all of it): at
# every point of the tables the heaviest column's slowest outputs (c12gen_1's C1N/C2N, bpsdrff_1's
# SQ into 0.18 pF: 5 ns to 50 % and 6 ns 20-80 % at tt, a time constant of ~4 ns, twice that at
# ss -40 C) need ~30 ns after the input's edge to come within SETTLED of the rail
HEAVY_WINDOW = 36e-9
SETTLED = 0.05          # an output is settled within 5 % of VDD of its rail at a window's end
# flop benches: data changes at a cycle's start, the clock rises a quarter in and falls at three
# quarters; bpsdrff_1's SQ (always-on hvt driver) at ss into the (3, 3) point's 68 fF takes 3.3 ns
# to 50 % and 2.7 ns 20-80 %: the clock stays high 10 ns so that every output settles (SETTLED)
CYCLE = 20e-9
CAP_SLEW = 0.1e-9       # 20-80 %, the pins' capacitance ramp (the charge of a full swing hardly
                        # depends on it: the kit's middle slew)
CAP_PHASE = 2e-9        # each state: its side values, then the pin up, then down, each this long
DATA_SLEW = 0.1e-9      # the flop data inputs' slew in the clock-arc bench (not a table variable)
# the flop leakage transient: the state set (by 13 ns), then held on to LEAK_SETTLE (Gear, steps of
# at most LEAK_SETTLE / SETTLE_STEPS) before its last point seeds the op: nodes only leakage sets (a stack's middle; on bpsdrff_1 at ff -40 C a node an
# edge pushed to -0.14 V, still there at 30 ns, +0.04 V settled) take far longer than the events
# when cold, and the op seeded at 30 ns converged to the latch's other state (Q 0 in a state that
# held Q = 1 all through the transient; seeded after 1 s it holds, its current within 0.01 % of
# the 30 ns-seeded op where that one holds)
LEAK_SETTLE = 1.0
SETTLE_STEPS = 1000
# the leakage decks' truncation-error control: the edges' tighter one (resim_decks.TOLERANCES)
# left c12gen_1 at tt -40 C in a state drawing 0.4 uW and bpsdrff_1 at ff -40 C with Q lost in
# the hold; no edge is timed here, and at this one every state held at every corner
LEAK_TOLERANCES = "trtol=1 reltol=1e-4"


def full(slew, th):
    """Full-swing ramp time of a 20-80 % (the file's thresholds) slew."""
    return slew / (th["slew_hi"] - th["slew_lo"])


def window(load, heaviest) -> float:
    """The time an edge leaves its output to settle at this load (WINDOW, HEAVY_WINDOW)."""
    return WINDOW + HEAVY_WINDOW * load / heaviest


def _edge_meas(k, inp, out, in_edge, out_edge, t0, t_end, vdd, th, tag):
    lo, hi = (th["slew_lo"], th["slew_hi"]) if out_edge == "rise" else (th["slew_hi"], th["slew_lo"])
    return [f"meas tran d{tag} trig v({inp}) val={th['in'] * vdd} {in_edge}=1 td={t0:.5e} "
            f"targ v({out}) val={th['out'] * vdd} {out_edge}=1 td={t0:.5e}",
            f"meas tran t{tag} trig v({out}) val={lo * vdd} {out_edge}=1 td={t0:.5e} "
            f"targ v({out}) val={hi * vdd} {out_edge}=1 td={t0:.5e}",
            *D.charge_meas(f"q{tag}", k, t0, t_end - 1e-12),
            f"meas tran s{tag} find v({out}) at={t_end - 1e-12:.5e}"]


def _read_edge(got, tag, load, vdd, want, where):
    """(delay, transition, internal energy) of one measured edge; an unsettled output is an error."""
    for x in ("d", "t", "q", "s"):
        name = f"{x}{tag}" + ("1" if x == "q" else "")
        if name.lower() not in got:
            raise RuntimeError(f"{where}: ngspice gave no {name}")
    if abs(got[f"s{tag}"] - want * vdd) > SETTLED * vdd:
        raise RuntimeError(f"{where}: output at {got[f's{tag}']:.3f} V at the window's end, not settled")
    return got[f"d{tag}"], got[f"t{tag}"], D.charge_read(got, f"q{tag}") * vdd - 0.5 * load * vdd ** 2


def moved(funcs, a, side) -> int:
    """How many outputs follow input a in this side state."""
    return sum(evaluate(f, dict(side, **{a: 0})) != evaluate(f, dict(side, **{a: 1})) for f in funcs.values())


def comb(deck: D.Deck, key, net, cell_pins, arcs, th, other_load):
    """arcs: {(y, a, when): {(slew, load)}}. Adds the instances; returns a reader: got -> {(y, a,
    when, slew, load): {edge: (delay, transition, energy)}}: delay and transition the worst over
    the side states; the energy the worst over the side states in which a moves the fewest
    outputs (the arc's own event: where a also moves a neighbour output whose function does not
    follow this one, that energy is the neighbour's arc's)."""
    ins = [p for p, g in cell_pins.items() if g.attrs.get("direction") == "input"]
    funcs = {p: g.attrs["function"] for p, g in cell_pins.items() if g.attrs.get("direction") == "output"}
    vdd = deck.vdd
    todo = []
    for (y, a, when), points in sorted(arcs.items(), key=str):
        cases = sensitizing(funcs[y], a, [p for p in ins if p != a], when)
        if not cases:
            raise ValueError(f"{key}: {a} never moves {y} under {when!r}")
        heaviest = max(load for _, load in points)
        for slew, load in sorted(points):
            f = full(slew, th)
            t2 = T1 + window(load, heaviest)
            t3 = t2 + window(load, heaviest)
            for side, first in cases:
                wave = D.ramp_points([(0, 0), (T1, 1), (t2, 0)], f, vdd)
                # instances of one window length share decks (a deck runs as long as its longest)
                k = deck.instance(key, net, dict(side, **{a: wave}), {y: load}, other_load, group=round(t3 * 1e9),
                                  charge=True)
                second = "fall" if first == "rise" else "rise"
                meas = (_edge_meas(k, f"i{k}_{a}", f"o{k}_{y}", "rise", first, T1, t2, vdd, th, f"{k}a")
                        + _edge_meas(k, f"i{k}_{a}", f"o{k}_{y}", "fall", second, t2, t3, vdd, th, f"{k}b"))
                todo.append(((y, a, when, slew, load), k, load, first, second, meas,
                             moved(funcs, a, side) == min(moved(funcs, a, x) for x, _ in cases), t3))
    for t in todo:
        deck.add(t[1], t[5], t[7])

    def read(got):
        rows = {}
        for arc, k, load, first, second, _, own, _ in todo:
            where = f"{key} {arc}"
            r = {first: _read_edge(got, f"{k}a", load, vdd, first == "rise", where),
                 second: _read_edge(got, f"{k}b", load, vdd, second == "rise", where)}
            rows.setdefault(arc, []).append((r, own))
        return {arc: {e: (worst(r[e][0] for r, _ in rs), worst(r[e][1] for r, _ in rs),
                          worst(r[e][2] for r, own in rs if own)) for e in ("rise", "fall")}
                for arc, rs in rows.items()}
    return read


def cap_states(cell_pins, pin) -> list[dict]:
    """The states of the other inputs a pin's capacitance is taken over: those in which the pin is
    used. A flop's retention pins (retention_pin) act only with the clock (clock : true) stopped
    high: for a retention pin, the clock 1 and the other retention pins at their inactive value;
    for any other pin, the retention pins inactive; every combination of the rest."""
    ins = [p for p, g in cell_pins.items() if g.attrs.get("direction") == "input"]
    ret = {p: 1 - int(g.attrs["retention_pin"][1]) for p, g in cell_pins.items() if "retention_pin" in g.attrs}
    clock = next((p for p, g in cell_pins.items() if g.attrs.get("clock") == "true"), None)
    fixed = dict({k: v for k, v in ret.items() if k != pin}, **({clock: 1} if pin in ret and clock else {}))
    free = [p for p in ins if p != pin and p not in fixed]
    return [dict(fixed, **s) for s in states(free, None)]


def capacitance(deck: D.Deck, key, net, cell_pins, th, other_load):
    """Every input pin: its charge over a ramp up and down in every state of the other inputs.
    Returns a reader: got -> {pin: (largest C over the states, {state text: C})}."""
    ins = [p for p, g in cell_pins.items() if g.attrs.get("direction") == "input"]
    vdd, f = deck.vdd, full(CAP_SLEW, th)
    todo = []
    for p in ins:
        others = [x for x in ins if x != p]
        sts = cap_states(cell_pins, p)
        held = {x: [(0, 0)] for x in others}
        pin = [(0, 0)]
        meas = []
        for n, s in enumerate(sts):
            w = T1 + n * 3 * CAP_PHASE
            for x in others:
                held[x].append((w, s[x]))
            pin += [(w + CAP_PHASE, 1), (w + 2 * CAP_PHASE, 0)]
        drive = {x: D.ramp_points(h, f, vdd) for x, h in held.items()}
        k = deck.instance(key, net, dict(drive, **{p: D.ramp_points(pin, f, vdd)}), {}, other_load)
        for n in range(len(sts)):
            w = T1 + n * 3 * CAP_PHASE
            meas += [f"meas tran c{k}r{n} integ i(V{k}_{p}) from={w + CAP_PHASE:.5e} to={w + 2 * CAP_PHASE:.5e}",
                     f"meas tran c{k}f{n} integ i(V{k}_{p}) from={w + 2 * CAP_PHASE:.5e} to={w + 3 * CAP_PHASE:.5e}"]
        deck.add(k, meas, T1 + len(sts) * 3 * CAP_PHASE)
        todo.append((p, k, sts))

    def read(got):
        out = {}
        for p, k, sts in todo:
            per = {}
            for n, s in enumerate(sts):
                c = (abs(got[f"c{k}r{n}"]) + abs(got[f"c{k}f{n}"])) / 2 / vdd
                per[" & ".join(f"{x}={v}" for x, v in s.items()) or "-"] = c
            out[p] = (worst(per.values()), per)
        return out
    return read


def capacitance_fresh(decks: D.DeckSet, key, net, cell_pins, th, other_load, flop=None):
    """A flop's input pins again, each state of the other inputs on an instance of its own: the
    other inputs constant, so the latches start where the operating point at t = 0 puts them,
    then the pin up and down once. A latch the pin writes (SAVE's retained copy, RESTORE's master)
    draws more when it flips; in capacitance()'s walk through the states it is left as the state
    before set it, here as the operating point sets it, and for the save and restore pins (flop:
    the cell's Flop) also as retained_setting sets it, the copy and the latches at each pair of
    values: the entry is the largest (capacitance_worst). Returns a reader: got -> {pin: {state
    text: C}}."""
    ins = [p for p, g in cell_pins.items() if g.attrs.get("direction") == "input"]
    vdd, f = decks.vdd, full(CAP_SLEW, th)
    todo = []
    for p in ins:
        for s in cap_states(cell_pins, p):
            st = " & ".join(f"{x}={v}" for x, v in s.items()) or "-"
            sets = [None]
            if flop is not None and flop.save and p in flop.idle:
                sets += [(h, l) for h in (0, 1) for l in (0, 1)]
            for hl in sets:
                if hl is None:
                    t0, drive, pin = 0.0, dict(s), [(0, 0)]
                else:
                    t0, drive = RETAIN_SET, retained_setting(flop, s, *hl, f, vdd)
                    pin = list(SAVE_SET) if p == flop.save else [(0, flop.idle[p])]
                drive[p] = D.ramp_points(pin + [(t0 + T1, 1), (t0 + T1 + CAP_PHASE, 0)], f, vdd)
                k = decks.instance(key, net, drive, {}, other_load)
                decks.add(k, [f"meas tran c{k}r integ i(V{k}_{p}) from={t0 + T1 - 0.1e-9:.5e} to={t0 + T1 + CAP_PHASE - 0.1e-9:.5e}",
                              f"meas tran c{k}f integ i(V{k}_{p}) from={t0 + T1 + CAP_PHASE - 0.1e-9:.5e} to={t0 + T1 + 2 * CAP_PHASE:.5e}"],
                          t0 + T1 + 2 * CAP_PHASE)
                todo.append((p, st, k))

    def read(got):
        out = {}
        for p, st, k in todo:
            c = (abs(got[f"c{k}r"]) + abs(got[f"c{k}f"])) / 2 / vdd
            out.setdefault(p, {})[st] = worst([c, out[p][st]]) if st in out.get(p, {}) else c
        return out
    return read


# the retained-copy setting of a save or restore pin's capacitance instance (retained_setting): a
# clock edge at 1 ns, a save pulse 3 - 5 ns with the clock high, the clock low from 7 ns, a second
# edge at 10 ns with the data of the latches' value, the state's own inputs from 12 ns; the pin's
# measurement ramp RETAIN_SET later than an unset instance's
RETAIN_SET = 12e-9
# the output whose value the latches are set by: the data output both flops' files name Q (the
# save pin's latch takes the captured value in both: sdrff_1's balloon the slave's, bpsdrff_1's
# shadow the master's)
SETTING_OUTPUT = "Q"
SAVE_SET = [(0, 0), (3e-9, 1), (5e-9, 0)]


def retained_setting(flop, state: dict, h: int, latch: int, f, vdd) -> dict:
    """PWL drives of an instance whose retained copy holds h and whose latches hold `latch` (data
    vectors that leave Q at the value, Flop.setting), then the inputs of `state` (the clock high,
    the save and restore pins inactive): the copy taken by a save pulse after an edge capturing h,
    the latches by the next edge."""
    vh, vl = flop.setting({SETTING_OUTPUT: h})[0], flop.setting({SETTING_OUTPUT: latch})[0]
    drive = {}
    for x in flop.data:
        drive[x] = D.ramp_points([(0, vh[x]), (8e-9, vl[x]), (RETAIN_SET, state.get(x, vl[x]))], f, vdd)
    drive[flop.clock] = D.ramp_points([(0, 0), (1e-9, 1), (7e-9, 0), (10e-9, 1), (RETAIN_SET, state.get(flop.clock, 1))], f, vdd)
    drive[flop.save] = D.ramp_points(SAVE_SET + [(RETAIN_SET, state.get(flop.save, flop.idle[flop.save]))], f, vdd)
    for x in flop.idle:
        if x != flop.save:
            drive[x] = D.ramp_points([(0, flop.idle[x]), (RETAIN_SET, state.get(x, flop.idle[x]))], f, vdd)
    return drive


def capacitance_worst(walk: dict, fresh: dict) -> dict:
    """{pin: (largest C, {state: C})} from capacitance()'s walk and capacitance_fresh()'s
    instances: each state the larger of the two, the pin the largest state."""
    out = {}
    for p, (_, per) in walk.items():
        both = {st: worst([c, fresh.get(p, {}).get(st, c)]) for st, c in per.items()}
        out[p] = (worst(both.values()), both)
    return out


# a save pulse in a setting cycle (flop_arcs): from 3 to 6 ns after the clock's rise starts, the
# clock high 10 ns (CYCLE / 2) and its slowest ramp (2.5 ns) over before it
SAVE_AT = (3e-9, 6e-9)


def still_worst(runs: list) -> dict:
    """[{'rise': J, 'fall': J}] of one still vector, one a value of the retained copy -> each
    edge's larger (the figure must hold whatever the copy holds)."""
    return {e: worst(r[e] for r in runs) for e in ("rise", "fall")}


def _clock_wave(n_cycles, f, vdd, cycle=CYCLE):
    held = [(0, 0)]
    for c in range(n_cycles):
        t = T1 + c * cycle
        held += [(t + cycle / 4, 1), (t + 3 * cycle / 4, 0)]
    return D.ramp_points(held, f, vdd)


def worst_cases(rows) -> set:
    """rows: [(case, (delay, transition, energy))] of one arc point and edge -> the cases that
    give the worst (resim_logic.worst) of any of the three: the cases the other points of the
    table need (resim.CASE_POINTS)."""
    rows = list(rows)
    return {rows[[r[1][i] for r in rows].index(worst(r[1][i] for r in rows))][0] for i in range(3)}


def flop_arcs(deck: D.Deck, key, net, cell, arcs, clock_slews, th, other_load, energy: D.Deck | None = None,
              only: dict | None = None, chosen: dict | None = None):
    """arcs: {(y, slew, load)}; clock_slews: the clock pin's energy table slews; energy: the deck
    (set) of the clock-energy instances (deck's when not given); only: {(y, edge): [data vector]}
    the edge cases simulated (every one, Flop.edge_cases, when not given); chosen: filled by the
    reader, {(y, edge): {data vector as a sorted tuple}} the worst cases (worst_cases) at any arc
    point. Returns a reader:
    got -> ({(y, slew, load): {edge: (delay, transition, energy)}}, {slew: [(data vector, {edge:
    energy})]}): the clock pin's energy in each still vector on its own (resim.clock_states
    judges each `when` against the vectors it covers)."""
    fl = Flop(cell)
    vdd, fd = deck.vdd, full(DATA_SLEW, th)
    todo, still_todo = [], []
    # an instance an arc point (its edge cycles) and one a clock-energy slew (its still cycles, on
    # the first output at other_load): a deck runs as long as its longest instance, so the short
    # arc instances are not made to wait through the energy hosts' cycles
    y0 = next(iter(fl.outputs))
    plan = [(a, None) for a in sorted(arcs)] + [((y0, s, other_load), s) for s in sorted(clock_slews)]
    heaviest = max([load for _, _, load in arcs] + [other_load])
    for (y, slew, load), energy_slew in plan:
        # each phase of an arc point's cycle longer by its load's share of HEAVY_WINDOW (window())
        cyc = CYCLE + 2 * (window(load, heaviest) - WINDOW) if energy_slew is None else CYCLE
        cycles = [(fl.init(y, 0), None)]
        if energy_slew is None:
            rise, fall = [(only or {}).get((y, e)) or fl.edge_cases(y, v) for e, v in (("rise", 1), ("fall", 0))]
            for n in range(max(len(rise), len(fall))):
                cycles += [(rise[n % len(rise)], "rise"), (fall[n % len(fall)], "fall")]
        saves = []          # the cycles whose clock-high phase carries a save pulse
        if energy_slew is not None:
            # the retained copy (no `when` names it) set to 0 and to 1 before each still vector's
            # pair: an edge capturing the value, a save pulse while the clock is high; the reader
            # takes each edge's larger energy of the two (still_worst)
            for vec in fl.still():
                for h in ((0, 1) if fl.save else (None,)):
                    if h is not None:
                        last, first = fl.setting({SETTING_OUTPUT: h})
                        cycles += ([(first, None)] if first != last else []) + [(last, None)]
                        saves.append(len(cycles) - 1)
                    cycles += [(vec, None), (vec, ("still", h))]
        held = {p: [(0, cycles[0][0][p])] for p in fl.data}
        for c, (vec, _) in enumerate(cycles):
            for p in fl.data:
                held[p].append((T1 + c * cyc, vec[p]))
        drive = {p: D.ramp_points(h, fd, vdd) for p, h in held.items()}
        drive.update(fl.idle)
        if saves:
            on = 1 - fl.idle[fl.save]
            pulse = [(0, fl.idle[fl.save])]
            for c in saves:
                rise_at = T1 + c * cyc + cyc / 4
                pulse += [(rise_at + SAVE_AT[0], on), (rise_at + SAVE_AT[1], fl.idle[fl.save])]
            drive[fl.save] = D.ramp_points(pulse, fd, vdd)
        drive[fl.clock] = _clock_wave(len(cycles), full(slew, th), vdd, cyc)
        dk = deck if energy_slew is None or energy is None else energy
        k = dk.instance(key, net, drive, {y: load}, other_load, group=round(cyc * 1e9), charge=True)
        for c, (vec, what) in enumerate(cycles):
            t0 = T1 + c * cyc
            rise_at, fall_at, end = t0 + cyc / 4, t0 + 3 * cyc / 4, t0 + cyc
            if what in ("rise", "fall"):
                dk.add(k, _edge_meas(k, f"i{k}_{fl.clock}", f"o{k}_{y}", "rise", what, rise_at, fall_at, vdd, th, f"{k}c{c}"), 0)
                todo.append(((y, slew, load), k, c, what, load, tuple(sorted(vec.items()))))
            elif isinstance(what, tuple):
                dk.add(k, D.charge_meas(f"er{k}c{c}", k, rise_at, fall_at) + D.charge_meas(f"ef{k}c{c}", k, fall_at, end - 1e-12), 0)
                for o in fl.outputs:
                    dk.add(k, [f"meas tran sa{k}c{c}{o} find v(o{k}_{o}) at={rise_at:.5e}",
                                 f"meas tran sb{k}c{c}{o} find v(o{k}_{o}) at={end - 1e-12:.5e}"], 0)
                still_todo.append((energy_slew, k, c, list(fl.outputs), vec, what[1]))
        dk.add(k, [], T1 + len(cycles) * cyc)

    def read(got):
        out, clk = {}, {}
        for arc, k, c, what, load, vec in todo:
            r = _read_edge(got, f"{k}c{c}", load, vdd, what == "rise", f"{key} {arc} cycle {c}")
            out.setdefault(arc, {}).setdefault(what, []).append((vec, r))
        if chosen is not None:
            for arc, v in out.items():
                for e, rs in v.items():
                    chosen.setdefault((arc[0], e), set()).update(worst_cases(rs))
        out = {arc: {e: tuple(worst(r[i] for _, r in rs) for i in range(3)) for e, rs in v.items()} for arc, v in out.items()}
        runs = {}
        for s, k, c, outs, vec, h in still_todo:
            for o in outs:
                if abs(got[f"sa{k}c{c}{o}".lower()] - got[f"sb{k}c{c}{o}".lower()]) > SETTLED * vdd:
                    raise RuntimeError(f"{key}: {o} moved in a clock-only cycle {c}")
            runs.setdefault(s, {}).setdefault(tuple(sorted(vec.items())), []).append(
                {"rise": D.charge_read(got, f"er{k}c{c}") * vdd, "fall": D.charge_read(got, f"ef{k}c{c}") * vdd})
        for s, by in runs.items():
            clk[s] = [(dict(v), still_worst(rs)) for v, rs in by.items()]
        return out, clk
    return read


def leakage_states(cell, cell_pins):
    """[(when text, inputs or None, flop output state or None)] from the leakage_power groups."""
    ins = [p for p, g in cell_pins.items() if g.attrs.get("direction") == "input"]
    outs = [p for p, g in cell_pins.items() if g.attrs.get("direction") == "output"]
    out = []
    for g in cell.find("leakage_power"):
        when = g.attrs.get("when")
        if when is None:
            out.append((None, {p: 0 for p in ins}, {}))
            continue
        named = [p for p in ins + outs if p in names(when)]
        sts = list(states(named, when))
        if len(sts) != 1:
            raise ValueError(f"{cell.name}: leakage when {when!r} is not one state of {named}")
        s = sts[0]
        out.append((when, {p: v for p, v in s.items() if p in ins}, {p: v for p, v in s.items() if p in outs}))
    return out


def leakage(tr: D.Deck, op: D.Deck, key, net, cell, cell_pins, other_load):
    """Adds one instance a leakage state to the op deck (a flop's also to the transient deck, where
    a clock edge sets its outputs). Returns a reader: got (op prints) -> [(when, watts)]."""
    vdd = op.vdd
    todo = []
    flop = Flop(cell) if cell.find("ff") else None
    for when, ins, outs in leakage_states(cell, cell_pins):
        if flop and outs:
            # the setting edges: a data vector that leaves every named output at its value from any
            # state, held after; where none does (an output whose ff holds in the named state, as
            # bpsdrff_1's SQ with SE = SAVE = 0), a first edge's vector that sets it, then the last
            vec, pre = flop.setting(outs, ins)
            final = dict(flop.idle, **vec)
            final.update({p: v for p, v in ins.items() if p not in vec})
            clk_end = final.get(flop.clock, 0)
            f = full(DATA_SLEW, TH_DEFAULT)
            kt = []
            # a retained copy (the save pin's latch) that the `when` does not name is a state of its
            # own: each value of it set by a save pulse with the clock stopped high, the larger
            # leakage taken; a copy the ff groups model and the `when` names is set by the edges
            for h in ((0, 1) if flop.save and not flop.names_retained(outs) else (None,)):
                drive = dict(final)
                clk = [(0, 0), (T1, 1), (T1 + 6e-9, 0), (T1 + 9e-9, 1)] + ([] if clk_end else [(T1 + 12e-9, 0)])
                drive[flop.clock] = D.ramp_points(clk, f, vdd)
                first = flop.setting({y: h for y in outs})[0] if h is not None else pre
                for p in flop.data:
                    drive[p] = D.ramp_points([(0, first[p]), (T1 + 7e-9, final[p])], f, vdd)
                if h is not None:
                    drive[flop.save] = D.ramp_points([(0, 0), (T1 + 2e-9, 1), (T1 + 4e-9, 0)], f, vdd)
                kt.append(tr.instance(key, net, drive, {}, other_load))
            ko = [op.instance(key, net, final, {}, other_load) for _ in kt]
            if kt != ko:
                raise RuntimeError("the transient and op decks must number their instances alike")
            todo.append((when, ko, outs))
        else:
            # in the transient too, DC: the two decks number their instances (and nodes) alike
            kt = tr.instance(key, net, ins, {}, other_load)
            ko = op.instance(key, net, ins, {}, other_load)
            if kt != ko:
                raise RuntimeError("the transient and op decks must number their instances alike")
            todo.append((when, [ko], outs))

    def read(got):
        res = []
        for when, ks, outs in todo:
            for k in ks:
                for y, q in outs.items():
                    v = got[f"l{k}{y.lower()}"]
                    if abs(v - q * vdd) > 0.1 * vdd:
                        raise RuntimeError(f"{key}: leakage state {when} not held ({y} at {v:.3f} V)")
            res.append((when, worst(-got[f"l{k}i"] * vdd for k in ks)))
        return res
    op.prints += [(f"l{k}i", f"i(VP{k})") for _, ks, _ in todo for k in ks]
    op.prints += [(f"l{k}{y.lower()}", f"v(o{k}_{y})") for _, ks, outs in todo for k in ks for y in outs]
    return read


# thresholds when a deck has no Liberty to read them from (the leakage transient's clock edge)
TH_DEFAULT = {"in": 0.5, "out": 0.5, "slew_lo": 0.2, "slew_hi": 0.8}


def run_leakage(tr: D.Deck, op: D.Deck, work: Path, tag: str) -> dict:
    """The transient (when any instance needs a clock edge) held on to LEAK_SETTLE, its last point
    as .nodeset, the op."""
    work = Path(work).resolve()
    extra = []
    if any("PWL" in l for l in tr.body):
        raw = work / f"{tag}-tran.raw"
        hold = (f"tran {D.TMAX / 10:.4e} {LEAK_SETTLE:.4e} {LEAK_SETTLE * 0.99:.4e} "
                f"{LEAK_SETTLE / SETTLE_STEPS:.4e}")
        # Gear: trapezoidal integration rings on long steps
        text = tr.text([hold, "set filetype=ascii", f"write {raw.name}"], [".option method=gear"])
        D.run(text, work, f"{tag}-tran")
        extra = D.nodesets(raw, lambda n: True)
    text = op.text(["op"] + [f"let {n} = {e}" for n, e in op.prints] + [f"print {n}" for n, _ in op.prints], extra)
    return D.run(text, work, f"{tag}-op")


SIDE_PERIOD = 30e-9     # a flop data-pin arc's measurement: two clock edges, then the pin's edge


def flop_pin_arcs(deck: D.Deck, key, net, cell, arcs, th, other_load, only: dict | None = None,
                  chosen: dict | None = None):
    """A flop output's arc from a data pin a with the clock stopped high (bpsdrff_1's Q from SE,
    `when` CLK): arcs {(y, a, when, slew, load)}. A measurement: an edge with a = 0 sets y to its
    old value (the fewest 1s); an edge with a = 1 and the pins that its next states then read at
    the new value gives the first latch the new value and leaves y alone; with the clock high the
    other data pins take a side state (every one `when` allows), then a falls (the table's slew)
    and y takes the new value. only: {(y, a, when, edge): [side state]} the side states simulated
    (every one `when` allows, when not given); chosen: filled by the reader, {(y, a, when, edge):
    {side state as a sorted tuple}} the worst (worst_cases) at any point. Returns a reader: got ->
    {arc: {edge: (delay, transition, energy)}}, each the worst over the side states."""
    fl = Flop(cell)
    vdd, fd = deck.vdd, full(DATA_SLEW, th)
    todo = []
    heaviest = max(load for *_, load in arcs)
    for (y, a, when, slew, load) in sorted(arcs, key=str):
        period = SIDE_PERIOD + window(load, heaviest) - WINDOW     # the pin's edge has window() to the clock's fall
        others = [p for p in fl.data if p != a]
        # the pins an edge with a = 1 writes into a state (a scan input): they carry the new value
        feeds = [p for p in others if any(fl.next(s, dict(v, **{a: 1})) != fl.next(s, dict(v, **{a: 1, p: 1 - v[p]}))
                                          for s in fl.all_states() for v in states(others, None))]
        sides = [s for s in states(others, None) if _allowed(when, s)]
        plan = []
        for new in (1, 0):
            old = 1 - new
            first = fl.setting({y: old}, {a: 0})[0]
            second = dict(first, **{a: 1}, **{p: new for p in feeds})
            edge = "rise" if new else "fall"
            plan += [(first, second, side, edge) for side in ((only or {}).get((y, a, when, edge)) or sides)]
        held = {p: [(0, plan[0][0][p])] for p in fl.data}
        clk = [(0, 0)]
        meas = []
        for m, (first, second, side, what) in enumerate(plan):
            t0 = T1 + m * period
            clk += [(t0 + 2e-9, 1), (t0 + 8e-9, 0), (t0 + 12e-9, 1), (t0 + period - 2e-9, 0)]
            for p in fl.data:
                held[p] += [(t0, first[p]), (t0 + 9e-9, second[p])]
                held[p].append((t0 + 15e-9, side[p]) if p != a else (t0 + 16e-9, 0))
            meas.append((m, t0 + 16e-9, t0 + period - 2e-9, what, tuple(sorted(side.items()))))
        drive = {p: D.ramp_points(h, full(slew, th) if p == a else fd, vdd) for p, h in held.items()}
        drive.update(fl.idle)
        drive[fl.clock] = D.ramp_points(clk, fd, vdd)
        k = deck.instance(key, net, drive, {y: load}, other_load, group=round(period * 1e9), charge=True)
        for m, t_a, t_end, what, side in meas:
            deck.add(k, _edge_meas(k, f"i{k}_{a}", f"o{k}_{y}", "fall", what, t_a, t_end, vdd, th, f"{k}s{m}"), t_end)
            todo.append(((y, a, when, slew, load), k, m, what, load, side))
        deck.add(k, [], T1 + len(plan) * period)

    def read(got):
        out = {}
        for arc, k, m, what, load, side in todo:
            r = _read_edge(got, f"{k}s{m}", load, vdd, what == "rise", f"{key} {arc} measurement {m}")
            out.setdefault(arc, {}).setdefault(what, []).append((side, r))
        if chosen is not None:
            for arc, v in out.items():
                for e, rs in v.items():
                    chosen.setdefault(arc[:3] + (e,), set()).update(worst_cases(rs))
        return {arc: {e: tuple(worst(r[i] for _, r in rs) for i in range(3)) for e, rs in v.items()} for arc, v in out.items()}
    return read


def _allowed(when, side) -> bool:
    """Whether a side state of data pins agrees with the `when` (its names outside the side free)."""
    if not when:
        return True
    free = [n for n in names(when) if n not in side]
    return any(evaluate(when, dict(side, **f)) for f in states(free, None))

