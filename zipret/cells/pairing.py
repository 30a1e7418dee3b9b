"""Complementary pairing of a hand-written transistor schematic into placement units.

Each nfet is paired with a pfet on the same gate net (one column of the row). A transmission
gate's two devices have complementary gates, so they land in different columns: T1.n (nclk) sits
with another device gated by nclk. A schematic whose n and p gate nets do not pair up is refused.
"""
from .flops import N, P, PH, body


class PairingError(ValueError):
    pass


def parse(lines):
    devs = []
    for l in lines:
        if not l.startswith("X"):
            continue
        f = l.split()
        name, d, g, s, _b, model = f[:6]
        w = float(next(t for t in f if t.startswith("w="))[2:])
        devs.append(dict(name=name[1:], d=d, g=g, s=s, model=model, w=w))
    return devs


def units(key, sizing=None):
    devs = parse(body(key, sizing))
    ns = [d for d in devs if d["model"] == N]
    ps = [d for d in devs if d["model"] in (P, PH)]
    out = []
    for g in sorted({d["g"] for d in devs}):
        gn = [d for d in ns if d["g"] == g]
        gp = [d for d in ps if d["g"] == g]
        if len(gn) != len(gp):
            raise PairingError(f"{key}: gate net {g} has {len(gn)} nfets and {len(gp)} pfets; "
                               "the one-row placement needs them in pairs")
        # pair devices that share a diffusion net first (they can share a contact column)
        gp = list(gp)
        for dn in gn:
            best = max(gp, key=lambda dp: len({dn["s"], dn["d"]} & {dp["s"], dp["d"]}))
            gp.remove(best)
            out.append(dict(gate=g, n=(dn["s"], dn["d"]), p=(best["s"], best["d"]), wn=dn["w"], wp=best["w"],
                            hvt=best["model"] == PH, name=f"{dn['name']}+{best['name']}"))
    return out
