"""Transistor placement: complementary pairs chained into one diffusion row (Euler path).

A pair is one finger: an nfet and a pfet on one gate. Two neighbours share a contact column when
the nets on both rows agree; otherwise the row breaks (a diffusion gap of BREAK_PITCH).
"""
from dataclasses import dataclass, replace
from itertools import product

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


def expand(units) -> list[Pair]:
    """Recipe units (gate, n=(s,d), p=(s,d), wn, wp total widths) into folded fingers."""
    out = []
    for u in units:
        nf_n, wn = fold("n", u["wn"], u.get("name", u["gate"]))
        nf_p, wp = fold("p", u["wp"], u.get("name", u["gate"]))
        nf = max(nf_n, nf_p, u.get("fingers", 1))
        wn, wp = check_width("n", round(u["wn"] / nf, 3)), check_width("p", round(u["wp"] / nf, 3), u["gate"])
        if abs(wn * nf - u["wn"]) > 1e-6 or abs(wp * nf - u["wp"]) > 1e-6:
            raise DeviceError(f"unit {u.get('name', u['gate'])}: widths {u['wn']}/{u['wp']} do not split "
                              f"into {nf} equal on-grid fingers")
        base = Pair(u["gate"], tuple(u["n"]), tuple(u["p"]), wn, wp, u.get("hvt", False), u.get("name", ""))
        out += [base if k % 2 == 0 else base.flipped() for k in range(nf)]
    return out


def orderings(pairs: list[Pair], limit: int = 4000):
    """Sequences of (flipped) pairs, fewest diffusion breaks first (DFS over distinct elements)."""
    found = []
    keys = sorted(set(pairs), key=repr)
    count = {k: pairs.count(k) for k in keys}

    def dfs(seq, breaks):
        if len(found) >= limit:
            return
        if len(seq) == len(pairs):
            found.append((breaks, list(seq)))
            return
        for k in keys:
            if count[k] == 0:
                continue
            for o in ([k] if k.flipped() == k else [k, k.flipped()]):
                b = breaks + (0 if not seq or (seq[-1].n[1] == o.n[0] and seq[-1].p[1] == o.p[0]) else 1)
                count[k] -= 1
                seq.append(o)
                dfs(seq, b)
                seq.pop()
                count[k] += 1

    dfs([], 0)
    found.sort(key=lambda t: t[0])
    seen = set()
    for b, seq in found:
        key = tuple((s.gate, s.n, s.p) for s in seq)
        mirror = tuple((s.gate, s.n[::-1], s.p[::-1]) for s in reversed(seq))
        if key in seen or mirror in seen:
            continue
        seen.add(key)
        yield b, seq


def columns(seq: list[Pair]) -> list[Column]:
    cols, x, run = [], T.EDGE_TO_CONTACT, 0
    for i, pr in enumerate(seq):
        if i == 0:
            cols.append(Column("c", x, pr.n[0], pr.p[0], run=run))
        elif not (seq[i - 1].n[1] == pr.n[0] and seq[i - 1].p[1] == pr.p[0]):
            run += 1
            x += T.BREAK_PITCH
            cols.append(Column("c", x, pr.n[0], pr.p[0], run=run))
        x += T.HALF_PITCH
        cols.append(Column("g", x, pr.gate, pr.gate, pr.wn, pr.wp, pr.hvt, run=run))
        x += T.HALF_PITCH
        cols.append(Column("c", x, pr.n[1], pr.p[1], run=run))
    for c in cols:
        c.x = round(c.x, 3)
    return cols
