"""What the Liberty says about each cell, as data: functions, arcs with their side inputs, flop
state, constraints and the states whose leakage is listed. Measured by measure.py."""
import itertools

from ..cells.recipes import RECIPES

# 20-80 % slews, 50 % delays (the kit's thresholds); the kit's ranges: 0.01-1.5 ns, 0.5-181 fF at x1
SLEWS = (0.01e-9, 0.05e-9, 0.2e-9, 0.6e-9, 1.5e-9)
LOADS_X1 = (0.0005e-12, 0.0035653e-12, 0.0254232e-12, 0.0678884e-12, 0.1812843e-12)
DRIVE = {"inv_1": 1, "inv_2": 2, "inv_4": 4, "buf_2": 2, "buf_4": 4, "aobuf_2": 2, "c12gen_1": 1,
         "bpsdrff_1": 1, "sdrff_1": 1, "tiehi_1": 1, "tielo_1": 1}
CONSTRAINT_SLEW = 0.1e-9      # clock and data slew of the (1 x 1) setup/hold tables
# the output load of the setup/hold and pulse-width searches (the file's header states it; the
# independent re-simulation, resim.py, keeps its own copy of that statement)
CONSTRAINT_LOAD = 4e-15
# time an input edge leaves the output to settle in the arc decks (a flop's: the clock's high
# phase in its clock tables), within measure.SETTLED of its rail at every point (the
# characterizer stops where one does not): the C1/C2 generator's hvt stacks into 181 fF at ss need
# more than the default (measured: 7.2 ns delay, 8.8 ns slew; with 16 ns C1N's rise energy at ss
# 100 C into 0.18 pF read 14 % under the re-simulation's), and so does bpsdrff_1's SQ driver (6.7
# ns, 7.2 ns; with 16 ns its rise at point (0, 4) stood at 1.542 V of 1.6 V when the window ended)
SETTLE = {"c12gen_1": 30e-9, "bpsdrff_1": 24e-9}
SETTLE_DEFAULT = 11e-9

# combinational functions in Liberty syntax
FUNCTION = {
    "inv_1": {"Y": "!A"}, "inv_2": {"Y": "!A"}, "inv_4": {"Y": "!A"},
    "buf_2": {"X": "A"}, "buf_4": {"X": "A"}, "aobuf_2": {"X": "A"},
    "tiehi_1": {"HI": "1"}, "tielo_1": {"LO": "0"},
    "c12gen_1": {"C1": "(SAVE | SE)", "C1N": "!(SAVE | SE)", "C2": "((SE & CLK) | (!SE & SAVE))",
                 "C2N": "!((SE & CLK) | (!SE & SAVE))"},
}
# pins whose driver / load sits on the always-on ground (their related_ground_pin is KAGND)
ALWAYS_ON = {"aobuf_2": {"A", "X"}, "c12gen_1": {"CLK", "SE", "SAVE", "C1", "C1N", "C2", "C2N"},
             "bpsdrff_1": {"CLK", "SE", "SAVE", "RESTORE", "SQ"}, "sdrff_1": {"SAVE", "RESTORE"}}

# Flops. ff: (state, inverted state, clocked_on, next_state); function: output -> state; each
# clock arc: output, the side inputs held, the data pin toggled so the output rises at one edge and
# falls at the next. Constraints are derived from the ff groups (constraint_cases).
Z = {"SAVE": 0, "RESTORE": 0}
FLOP = {
    "bpsdrff_1": dict(
        ff=[("IQ", "IQN", "CLK", "(D & !SE & !SAVE) | (IQ & (SE | SAVE))"),
            ("ISQ", "ISQN", "CLK", "(SE & SI) | (!SE & SAVE & D) | (!SE & !SAVE & ISQ)")],
        function={"Q": "IQ", "SQ": "ISQ"},
        clock_arcs={"Q": ("D", dict(Z, SE=0, SI=0)), "SQ": ("SI", dict(Z, SE=1, D=0))},
        retention=True),
    "sdrff_1": dict(
        ff=[("IQ", "IQN", "CLK", "(D & !SE) | (SI & SE)")],
        function={"Q": "IQ"},
        clock_arcs={"Q": ("D", dict(Z, SE=0, SI=0))},
        retention=True),
}
# flops whose Q changes when SE falls with CLK high (C1 falls and the function latch takes the main
# latch's value): an SE -> Q arc, when "CLK"
SE_FALL = {"bpsdrff_1"}
SE_FALL_WHEN = "CLK & !SAVE & !RESTORE"
# the inputs a setup/hold is searched for, and over which the other two are side inputs; SAVE and
# RESTORE act with the clock stopped (their own checks: RETENTION_CHECKS)
DATA = ("D", "SI", "SE")


def _next(key, y, values):
    """The value output y's state takes at a clock edge with `values` (inputs and states)."""
    state = A_STATE[key][y]
    nxt = next(n for q, _, _, n in FLOP[key]["ff"] if q == state)
    return evaluate(nxt, values)


def _init(key, y, value):
    """Inputs at an initialising edge that set y's state to `value` whatever it held: the first
    assignment of DATA (SAVE = RESTORE = 0) in counting order."""
    states = [q for q, *_ in FLOP[key]["ff"]]
    for vals in itertools.product((0, 1), repeat=len(DATA)):
        ins = dict(Z, **dict(zip(DATA, vals)))
        got = {_next(key, y, dict(ins, **{s: prev for s in states})) for prev in (0, 1)}
        if got == {value}:
            return dict(zip(DATA, vals))
    raise ValueError(f"{key}: no inputs set {y} to {value} at one edge")


def clock_states(key):
    """The states a flop's clock-pin energy is listed in, each a `when` of its own: every
    combination of DATA (SAVE = RESTORE = 0: they act with the clock stopped, and the `when`s leave
    them out, so that the states cover every input state) whose second clock edge in a row moves no
    output from any state (the pin's own energy; an edge that moves an output is that output's
    internal power)."""
    states = [q for q, *_ in FLOP[key]["ff"]]
    out = []
    for vals in itertools.product((0, 1), repeat=len(DATA)):
        ins = dict(Z, **dict(zip(DATA, vals)))
        still = True
        for prev in itertools.product((0, 1), repeat=len(states)):
            first = {q: evaluate(n, dict(ins, **dict(zip(states, prev)))) for q, _, _, n in FLOP[key]["ff"]}
            second = {q: evaluate(n, dict(ins, **first)) for q, _, _, n in FLOP[key]["ff"]}
            still &= first == second
        if still:
            out.append(dict(zip(DATA, vals)))
    return out


def constraint_cases(key):
    """{(pin, v): [(side, init, output, want)]}: every case in which pin's value v at the edge
    decides an output. side: the other DATA inputs (every combination) with SAVE = RESTORE = 0;
    a case counts when the output's next state differs between pin = v and pin = 1 - v and, with
    pin = v, differs from the value it held (set by the initialising edge's inputs `init`), so the
    output transitions at the measured edge. The Liberty takes the worst over a (pin, v)'s cases."""
    states = [q for q, *_ in FLOP[key]["ff"]]
    out = {}
    for pin in DATA:
        others = [p for p in DATA if p != pin]
        for v in (1, 0):
            cases = []
            for vals in itertools.product((0, 1), repeat=len(others)):
                side = dict(Z, **dict(zip(others, vals)))
                for y in FLOP[key]["function"]:
                    for prev in (0, 1):
                        st = {s: prev for s in states}
                        want = _next(key, y, dict(side, **st, **{pin: v}))
                        if want != prev and want != _next(key, y, dict(side, **st, **{pin: 1 - v})):
                            cases.append((side, _init(key, y, prev), y, want))
            out[(pin, v)] = cases
    return out


def when(side: dict) -> str:
    """A state as a Liberty `when`: its pins in order, a 0 negated."""
    return " & ".join(p if v else f"!{p}" for p, v in sorted(side.items()))


def evaluate(expr: str, values: dict) -> int:
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(py, {}, dict(values))))


# output -> the ff state it shows
A_STATE = {k: f["function"] for k, f in FLOP.items()}


def comb_arcs(key):
    """[(input, output, sense, side values, conditional)]: one per input, output and side-input
    vector that sensitises it (conditional: the input has more than one such vector for that
    output, so each arc carries its vector as `when`; the arcs of one input differ by up to 27 %
    on c12gen_1, where a single arc would state one of them for all)."""
    ins = RECIPES[key].get("inputs", [])
    out = []
    for y, f in FUNCTION[key].items():
        for a in ins:
            others = [p for p in ins if p != a]
            found = []
            for vals in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, vals))
                lo, hi = evaluate(f, dict(side, **{a: 0})), evaluate(f, dict(side, **{a: 1}))
                if lo != hi:
                    found.append(("positive_unate" if hi else "negative_unate", side))
            for sense, side in found:
                out.append((a, y, sense, side, len(found) > 1))
    return out


def leakage_states(key):
    """Input vectors whose leakage is listed: every combination (a flop: clock low, Q = 0 and 1
    with D equal to it and the other inputs low; its retained copy, a state no pin names, is taken
    at its worse value: measure.flop_leakage)."""
    if key in FLOP:
        data, side = FLOP[key]["clock_arcs"]["Q"]
        return [dict(side, CLK=0, **{data: q}, Q=q) for q in (0, 1)]
    ins = RECIPES[key].get("inputs", [])
    return [dict(zip(ins, v)) for v in itertools.product((0, 1), repeat=len(ins))]


def loads(key):
    return tuple(c * DRIVE.get(key, 1) for c in LOADS_X1)
