"""Logic read from a Liberty cell for the re-simulation: boolean functions, `when` states, and the
flop's cases (which input vectors make an output change at a clock edge), all derived from the
file's own function, next_state and when strings, never from the characterizer's tables."""
import itertools
import re

_TOK = re.compile(r"\s*([A-Za-z_][A-Za-z_0-9]*|[01]|[!&|()*+^']|\S)")


def evaluate(expr: str, values: dict) -> int:
    """A Liberty boolean (! & | ^ * + ' and parentheses) at the given 0/1 values."""
    toks = _TOK.findall(expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom():
        t = take()
        if t == "!":
            v = 1 - atom()
        elif t == "(":
            v = orx()
            if take() != ")":
                raise ValueError(f"unbalanced: {expr!r}")
        elif t in ("0", "1"):
            v = int(t)
        elif t in values:
            v = int(values[t])
        else:
            raise ValueError(f"{expr!r}: no value for {t!r}")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def andx():
        v = atom()
        while peek() in ("&", "*") or (peek() not in (None, "|", "+", ")", "^")):
            if peek() in ("&", "*"):
                take()
            v = v & atom()
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v ^= andx()
        return v

    def orx():
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v |= xorx()
        return v

    v = orx()
    if pos != len(toks):
        raise ValueError(f"trailing text in {expr!r}")
    return v


def worst(values) -> float:
    """The largest of the cases' values: what the Liberty must state (every worst case goes
    through here, so one test in both orders covers them)."""
    values = list(values)
    if not values:
        raise ValueError("no case to take the worst of")
    return max(values)


def names(expr: str) -> set:
    return {t for t in _TOK.findall(expr) if re.match(r"[A-Za-z_]", t)}


def states(pins, when: str | None):
    """Every 0/1 assignment of `pins` that satisfies `when` (all of them without one)."""
    pins = list(pins)
    for vals in itertools.product((0, 1), repeat=len(pins)):
        s = dict(zip(pins, vals))
        if when is None or evaluate(when, s):
            yield s


def sensitizing(function: str, a: str, others, when: str | None):
    """[(side state, output edge at a's rise)] the side states (within `when`) in which the output
    follows a; the edge is 'rise' (positive) or 'fall' (negative)."""
    out = []
    for s in states(others, when):
        lo, hi = evaluate(function, dict(s, **{a: 0})), evaluate(function, dict(s, **{a: 1}))
        if lo != hi:
            out.append((s, "rise" if hi else "fall"))
    return out


class Flop:
    """A flop cell as its Liberty states it: ff groups (state, inverted state, next_state), output
    functions, the clock, the data pins and the retention pins (held at their inactive value)."""

    def __init__(self, cell):
        self.ffs = [(g.name.split(", ")[0], g.name.split(", ")[1], g.attrs["next_state"], g.attrs["clocked_on"])
                    for g in cell.find("ff")]
        pins = {p.name: p for p in cell.find("pin")}
        self.clock = next(n for n, p in pins.items() if p.attrs.get("clock") == "true")
        # a retention pin's inactive level: the opposite of the level retention_pin names
        self.idle = {n: 1 - int(p.attrs["retention_pin"][1]) for n, p in pins.items() if "retention_pin" in p.attrs}
        self.save = next((n for n, p in pins.items() if p.attrs.get("retention_pin", [""])[0] == "save"), None)
        self.data = [n for n, p in pins.items() if p.attrs.get("direction") == "input"
                     and n != self.clock and n not in self.idle]
        self.outputs = {n: p.attrs["function"] for n, p in pins.items() if p.attrs.get("direction") == "output"}

    def _state_vars(self, state: dict) -> dict:
        v = dict(state)
        for q, qn, _, _ in self.ffs:
            v[qn] = 1 - state[q]
        return v

    def output(self, y: str, state: dict) -> int:
        return evaluate(self.outputs[y], self._state_vars(state))

    def next(self, state: dict, inputs: dict) -> dict:
        env = dict(self._state_vars(state), **self.idle, **inputs)
        return {q: evaluate(nxt, env) for q, _, nxt, _ in self.ffs}

    def all_states(self):
        for vals in itertools.product((0, 1), repeat=len(self.ffs)):
            yield {q: v for (q, _, _, _), v in zip(self.ffs, vals)}

    def init(self, y: str, value: int) -> dict:
        """A data vector whose clock edge leaves y at `value` from any state (the setting edge)."""
        for vec in states(self.data, None):
            if all(self.output(y, self.next(s, vec)) == value for s in self.all_states()):
                return vec
        raise ValueError(f"no data vector sets {y} to {value}")

    def edge_cases(self, y: str, y1: int) -> list[dict]:
        """Data vectors whose clock edge moves y from the opposite value to y1 (from every state
        the setting edge can leave; the other ffs' states taken as they come)."""
        out = []
        for vec in states(self.data, None):
            if all(self.output(y, self.next(s, vec)) == y1 for s in self.all_states() if self.output(y, s) != y1):
                out.append(vec)
        return out

    def constraint_cases(self, pin: str, captured: int) -> list[tuple[str, dict, int]]:
        """[(output, side vector, y1)]: the combinations of the other data pins in which the value
        of `pin` at the edge changes some output's next value, the output having been set to the
        opposite value (y1 = its value when `pin` = captured is taken)."""
        out = []
        others = [p for p in self.data if p != pin]
        for y in self.outputs:
            for side in states(others, None):
                for y0 in (0, 1):
                    got, other = set(), set()
                    for s in self.all_states():
                        if self.output(y, s) != y0:
                            continue
                        got.add(self.output(y, self.next(s, dict(side, **{pin: captured}))))
                        other.add(self.output(y, self.next(s, dict(side, **{pin: 1 - captured}))))
                    if got == {1 - y0} and other == {y0}:
                        out.append((y, side, 1 - y0))
        return out

    def still(self) -> list[dict]:
        """Data vectors whose second clock edge in a row changes no output (the clock pin's own
        energy): every vector is tried, and those that would still move an output are left out."""
        out = []
        for vec in states(self.data, None):
            ok = True
            for s in self.all_states():
                s1 = self.next(s, vec)
                s2 = self.next(s1, vec)
                ok &= all(self.output(y, s1) == self.output(y, s2) for y in self.outputs)
            if ok:
                out.append(vec)
        return out

    def _after(self, vecs, y: str) -> set:
        """y's values after clock edges with these data vectors, from every state."""
        out = set()
        for s in self.all_states():
            for v in vecs:
                s = self.next(s, v)
            out.add(self.output(y, s))
        return out

    def setting(self, want: dict, ins: dict | None = None) -> tuple[dict, dict]:
        """(last, first): the data vectors of two clock edges that leave every output of `want` at
        its value from any state, the last agreeing with `ins` on the data pins it names; one vector
        (first = last) where one does it; the fewest 1s (the last's first)."""
        vecs = sorted(states(self.data, None), key=lambda v: sum(v.values()))
        last = [v for v in vecs if all(v[p] == ins[p] for p in self.data if ins and p in ins)]
        for seq in [[v] for v in last] + [[u, v] for v in last for u in vecs]:
            if all(self._after(seq, y) == {q} for y, q in want.items()):
                return seq[-1], seq[0]
        raise ValueError(f"no two clock edges set {want}")

    def names_retained(self, named) -> bool:
        """Whether the save pin's latch is an ff of the groups (the save pin in a next_state) and
        every output, so every ff state, is named: then the retained copy is no free state."""
        return any(self.save and self.save in names(n) for _, _, n, _ in self.ffs) and set(named) >= set(self.outputs)
