"""Transistor placement: complementary pairs chained into one diffusion row (Euler path).

A pair is one finger: an nfet and a pfet on one gate. Two neighbours share a contact column when
the nets on both rows agree; otherwise the row breaks (a diffusion gap of BREAK_PITCH).
"""
from dataclasses import dataclass, replace

from ..devices.mos import DeviceError, check_width, fold
from ..tech import template as T


@dataclass(frozen=True)
class Pair:
    gate: str
    n: tuple[str, str]        # (left, right) diffusion nets of the nfet
    p: tuple[str, str]
    wn: float
    wp: float
    hvt: bool = False
    name: str = ""

    def flipped(self) -> "Pair":
        return replace(self, n=self.n[::-1], p=self.p[::-1])


@dataclass
class Column:
    kind: str                 # "c" contact or "g" gate
    x: float
    n: str | None = None      # contact: nfet diffusion net; gate: gate net
    p: str | None = None
    wn: float = 0.0
    wp: float = 0.0
    hvt: bool = False
    run: int = 0              # shared-diffusion run index
    bridge: str = ""          # "n"/"p": that row's diffusion runs on from the previous contact column


def expand(units) -> list[Pair]:
    """Recipe units (gate, n=(s,d), p=(s,d), wn, wp total widths) into folded fingers."""
    out = []
    for u in units:
        nf_n, wn = fold("n", u["wn"], u.get("name", u["gate"]))
        pk = "phvt" if u.get("hvt") else "p"
        nf_p, wp = fold(pk, u["wp"], u.get("name", u["gate"]))
        nf = max(nf_n, nf_p, u.get("fingers", 1))
        wn, wp = check_width("n", round(u["wn"] / nf, 3)), check_width(pk, round(u["wp"] / nf, 3), u["gate"])
        if abs(wn * nf - u["wn"]) > 1e-6 or abs(wp * nf - u["wp"]) > 1e-6:
            raise DeviceError(f"unit {u.get('name', u['gate'])}: widths {u['wn']}/{u['wp']} do not split "
                              f"into {nf} equal on-grid fingers")
        base = Pair(u["gate"], tuple(u["n"]), tuple(u["p"]), wn, wp, u.get("hvt", False), u.get("name", ""))
        out += [base if k % 2 == 0 else base.flipped() for k in range(nf)]
    return out


def _shares(a: Pair, b: Pair) -> bool:
    return a.n[1] == b.n[0] and a.p[1] == b.p[0]


def _half(a: Pair, b: Pair) -> str:
    """The row ("n" or "p") whose diffusion can run on across the break between a and b."""
    if a.n[1] == b.n[0]:
        return "n"
    if a.p[1] == b.p[0]:
        return "p"
    return ""


def wirelength(seq: list[Pair]) -> int:
    """Sum over signal nets of the span (in pairs) of their terminals: the router's demand."""
    at = {}
    for i, p in enumerate(seq):
        for n in (p.gate,) + p.n + p.p:
            at.setdefault(n, []).append(i)
    return sum(max(v) - min(v) for n, v in at.items() if n not in ("VGND", "VPWR", "KAGND"))


def orderings(pairs: list[Pair], limit: int = 400, expansions: int = 400000, restarts: int = 20):
    """Sequences of (flipped) pairs, fewest diffusion breaks first, then shortest wiring.

    Depth-first over distinct pairs, continuations that share a diffusion tried first, pruned by
    the best break count found so far (a sequence may tie it, to give the router choices). A plain
    depth-first search only varies the tail of one sequence, so it restarts from seeded shuffles of
    the pair order (restart 0 keeps the sorted order) for sequences that differ throughout."""
    import random
    found = []
    base = sorted(set(pairs), key=repr)
    count = {k: pairs.count(k) for k in base}
    best = [len(pairs)]

    def dfs(seq, breaks, keys, work, quota):
        work[0] -= 1
        if len(found) >= quota or work[0] <= 0 or breaks > best[0]:
            return
        if len(seq) == len(pairs):
            found.append((breaks, list(seq)))
            best[0] = min(best[0], breaks)
            return
        cands = []
        for k in keys:
            if count[k] == 0:
                continue
            for o in ([k] if k.flipped() == k else [k, k.flipped()]):
                share = bool(seq) and _shares(seq[-1], o)
                cands.append((0 if share or not seq else 1, k, o))
        cands.sort(key=lambda c: c[0])
        for b, k, o in cands:
            count[k] -= 1
            seq.append(o)
            dfs(seq, breaks + (b if seq[:-1] else 0), keys, work, quota)
            seq.pop()
            count[k] += 1

    for r in range(restarts):
        keys = list(base)
        if r:
            random.Random(r).shuffle(keys)
        dfs([], 0, keys, [expansions // restarts], len(found) + limit // restarts)
    found.sort(key=lambda t: (t[0], wirelength(t[1])))
    seen = set()
    for b, seq in found:
        key = tuple((s.gate, s.n, s.p) for s in seq)
        mirror = tuple((s.gate, s.n[::-1], s.p[::-1]) for s in reversed(seq))
        if key in seen or mirror in seen:
            continue
        seen.add(key)
        yield b, seq


def columns(seq: list[Pair], wide: bool = False, spread: float = 0.0) -> list[Column]:
    """Columns of a sequence. wide: a shared contact between gates of different nets gets the
    wider half pitch, so that both gates can take a pad in the channel side by side.
    spread: extra room between every contact and gate, for metal to change level between them."""
    cols, run = [], 0
    for i, pr in enumerate(seq):
        if i == 0 or not _shares(seq[i - 1], pr):
            run += i > 0
            # a break on one row only: the other row's diffusion bridges the gap (no wire needed);
            # the bridged row's net is drawn at the left column only
            b = _half(seq[i - 1], pr) if i else ""
            cols.append(Column("c", 0.0, None if b == "n" else pr.n[0], None if b == "p" else pr.p[0],
                               run=run, bridge=b))
        cols.append(Column("g", 0.0, pr.gate, pr.gate, pr.wn, pr.wp, pr.hvt, run=run))
        cols.append(Column("c", 0.0, pr.n[1], pr.p[1], run=run))
    x = T.EDGE_TO_CONTACT
    for i, c in enumerate(cols):
        if i:
            a = cols[i - 1]
            if a.kind == c.kind == "c":
                x += T.BREAK_PITCH
            else:
                con = c if c.kind == "c" else a
                j = cols.index(con)
                gates = [cols[k].n for k in (j - 1, j + 1) if 0 <= k < len(cols) and cols[k].kind == "g"]
                x += (T.HALF_PITCH_WIDE if wide and len(gates) == 2 and gates[0] != gates[1] else T.HALF_PITCH) + spread
        c.x = round(x, 3)
    return cols


TAP_LANES = 5     # an in-cell tap between two contact columns: 0.26 + 0.92 (a tap cell) + 0.26 <= 5 x 0.34


def lane_columns(seq: list[Pair], taps_before=(), extra: float = 0) -> tuple[list[Column], list[float]]:
    """Columns on the grid router's lanes: every contact and gate column one met1 pitch (0.34 um)
    from the next, a diffusion break two (0.68 >= BREAK_PITCH), so each column owns a vertical
    met1 lane and an li1 column of its own (li1 0.17 wide at 0.34 pitch holds li.3).
    taps_before: pair indices whose break gets an in-cell tap; returns the taps' centres too.
    extra: empty lanes added per diffusion break without a tap, on average (0.5: one at every
    second break), room for the router (pin chimneys)."""
    cols = columns(seq)
    x, gates, taps, breaks = T.EDGE_TO_CONTACT, 0, [], 0
    for i, c in enumerate(cols):
        if i:
            if cols[i - 1].kind == c.kind == "c":
                if gates in taps_before:
                    if c.bridge:
                        raise DeviceError(f"no tap fits the bridged break before pair {gates}")
                    taps.append(round(x + TAP_LANES * T.M1_PITCH / 2, 3))
                    x += TAP_LANES * T.M1_PITCH
                else:
                    breaks += 1
                    x += (2 + int(breaks * extra + 1e-9) - int((breaks - 1) * extra + 1e-9)) * T.M1_PITCH
            else:
                x += T.M1_PITCH
        gates += c.kind == "g"
        c.x = round(x, 3)
    return cols, taps


def tap_plan(seq: list[Pair], extra: float = 0) -> tuple[list[Column], list[float]]:
    """Lane columns with as few in-cell taps as keep every diffusion within reach of a tie on its
    own: no more than TAP_EDGE from a cell edge to the nearest tap, TAP_PITCH_MAX between taps.
    A cell narrower than TAP_PITCH_MAX stays tapless (the row's tap cells serve it)."""
    cols, _ = lane_columns(seq, extra=extra)
    w = cols[-1].x + T.EDGE_TO_CONTACT
    if w <= T.TAP_PITCH_MAX:
        return cols, []
    # candidate breaks: pair index -> x of the break in the tapless layout
    cands, gates = {}, 0
    for i, c in enumerate(cols):
        if i and cols[i - 1].kind == c.kind == "c" and not c.bridge:
            cands[gates] = (cols[i - 1].x + c.x) / 2
        gates += c.kind == "g"
    # greedy from the left: each tap at the last break still in reach of the previous tie
    # (a tap moves what follows it right by TAP_LANES - 2 - extra lanes)
    shift = (TAP_LANES - 2 - extra) * T.M1_PITCH
    order = sorted(cands, key=cands.get)
    pick, last = [], None
    for j, p in enumerate(order):
        here = cands[p] + shift * len(pick) + shift / 2
        nxt = cands[order[j + 1]] + shift * (len(pick) + 1) + shift / 2 if j + 1 < len(order) else None
        reach = T.TAP_EDGE if last is None else last + T.TAP_PITCH_MAX
        rest = w + shift * (len(pick) + 1) - here
        if nxt is None or nxt > reach or (rest <= T.TAP_EDGE and here <= reach):
            if here <= reach:
                pick.append(p)
                last = here
                if rest <= T.TAP_EDGE:
                    break
    if pick:
        cols, taps = lane_columns(seq, set(pick), extra)
        wk = cols[-1].x + T.EDGE_TO_CONTACT
        inner = [b - a for a, b in zip(taps, taps[1:])]
        if taps[0] <= T.TAP_EDGE and wk - taps[-1] <= T.TAP_EDGE and all(d <= T.TAP_PITCH_MAX for d in inner):
            return cols, taps
    raise DeviceError(f"no in-cell tap plan keeps a {w:.2f} um cell within latch-up reach")


RAIL_NETS = ("VGND", "VPWR", "KAGND")
W_VT_SHARED = 50.0
W_HALF = 0.3          # a break bridged on one row saves that net a wire


def density(seq: list[Pair]) -> tuple[int, int]:
    """(largest number of signal nets crossing any gap between pairs, total span): how many
    horizontal tracks the router needs at the worst place, and its overall demand."""
    at = {}
    for i, p in enumerate(seq):
        for n in (p.gate,) + p.n + p.p:
            if n not in RAIL_NETS:
                at.setdefault(n, []).append(i)
    cut = [0] * max(len(seq), 1)
    span = 0
    for v in at.values():
        lo, hi = min(v), max(v)
        span += hi - lo
        for k in range(lo, hi):
            cut[k] += 1
    return max(cut), span


def breaks(seq: list[Pair]) -> int:
    return sum(1 for a, b in zip(seq, seq[1:]) if not _shares(a, b))


def anneal(pairs: list[Pair], seed: int = 0, steps: int = 30000, w_break=1.0, w_cut=3.0, w_span=0.15):
    """Sequence for a large cell: simulated annealing on breaks (width), the worst cut (tracks)
    and the total span, from a seeded shuffle. Moves: swap two pairs, reverse a segment (which
    flips every pair in it), flip one pair."""
    import math
    import random
    rng = random.Random(seed)
    seq = list(pairs)
    rng.shuffle(seq)

    # devices on one gate net may swap partners: the n of one pair with the p of another
    count = {}
    for p in seq:
        count[p.gate] = count.get(p.gate, 0) + 1
    swappable = sorted(g for g, k in count.items() if k > 1)

    def cost(s):
        c, sp = density(s)
        # a VT change inside a shared diffusion leaves no room for the hvtp edge: near-forbidden
        vt = sum(W_VT_SHARED if a.p[1] == b.p[0] else 1.0 for a, b in zip(s, s[1:]) if a.hvt != b.hvt)
        half = sum(1 for a, b in zip(s, s[1:]) if not _shares(a, b) and _half(a, b))
        return w_break * (breaks(s) - W_HALF * half) + w_cut * c + w_span * sp + vt

    cur = cost(seq)
    best, best_seq = cur, list(seq)
    t0, t1 = 3.0, 0.05
    n = len(seq)
    for k in range(steps):
        t = t0 * (t1 / t0) ** (k / steps)
        new = list(seq)
        m = rng.random()
        i, j = sorted(rng.sample(range(n), 2))
        if m < 0.15 and swappable:
            # re-pair: positions of pairs on one gate net (the gate never moves in the sequence)
            gate = swappable[rng.randrange(len(swappable))]
            g = [k for k in range(n) if new[k].gate == gate]
            i, j = rng.sample(g, 2)
            a, b = new[i], new[j]
            new[i] = replace(a, p=b.p, wp=b.wp, hvt=b.hvt)
            new[j] = replace(b, p=a.p, wp=a.wp, hvt=a.hvt)
        elif m < 0.5:
            new[i], new[j] = new[j], new[i]
        elif m < 0.85:
            new[i:j + 1] = [p.flipped() for p in reversed(new[i:j + 1])]
        else:
            new[i] = new[i].flipped()
        c = cost(new)
        if c <= cur or rng.random() < math.exp((cur - c) / t):
            seq, cur = new, c
            if c < best:
                best, best_seq = c, list(new)
    return best_seq
