"""Setup and hold by push-out, searched inside ngspice: one batch deck a flop, INSTANCES copies of
it, each running one search at a time; the bisection is the deck's own .control loop (alter the
searched pin's PWL, transient, meas, narrow), so the models are read and the flops expanded once.

A search: the setting edge leaves the watched output at y0; the side pins take their values; the
constrained pin makes its transition `x` before the measured clock edge (setup: 50 %-50 %; the hold
side ample, the pin stays) or `x` after it (hold: the pin at its captured value from well before).
Passing: the output crosses 50 % towards y1 no later than PUSHOUT x its clock-to-output with x at
the bracket's ample end, and is still at y1 at the end (long after the pin moved). The bracket is
+-SPAN clock-to-outputs; the lower end must fail (else the search says NaN); BISECTIONS halvings.
"""
import math
from pathlib import Path

from . import resim_decks as D

PUSHOUT = 1.10          # the file's criterion: clock-to-output pushed out 10 %
SPAN = 3.0              # bracket +-3 clock-to-outputs: the committed setups and holds lie within +-1.5
# the fallback bracket (an entry whose value the seeded one missed: it fails by more than the
# tolerance band, its value is for the report): the seeded bracket grown by FALLBACK clock-to-
# outputs on the side the value lies, bisected BISECTIONS times (~2 % of a clock-to-output); a value
# beyond its grown end is NaN (the entry fails with an infinite error)
FALLBACK = 1.0
BISECTIONS = 6
# a seeded bracket, 4 x the tolerance band wide, to 1/16 of it (1.25 % of the value); a search
# whose lower (upper) end never moved lies below (above) the band's outer eighth: out of tolerance
SEEDED_BISECTIONS = 4
# the searches' truncation-error control. A step looser (trtol 3 / reltol 3e-4) moved a
# clock-to-output by < 0.5 %, but a hold limited by push-out moves with it along a shallow curve:
# sdrff_1's holds at ss and ff read 4-6 % off, within 2 % at trtol 1 / reltol 1e-4. The tables'
# tighter control (resim_decks.TOLERANCES, for their lightest loads' 30-50 ps edges) is not needed
# here: the searches' output carries 4 fF, where trtol 1 / 1e-4 reads a transition within 1.2 % of
# trtol 0.1 / 3e-5, and the tighter one doubles the searches' CPU (393 -> 755 s at tt)
SEARCH_TOLERANCES = "trtol=1 reltol=1e-4"
INSTANCES = 8           # flops a deck: expansion grows faster than the count (30 flops: 31 s)
HELD = 0.2              # the output's final value within 20 % of VDD of its rail (the logic margin)
# The stimulus, as the file's header states it (the constraints of these flops move by 10-13 ps,
# 5 %, with the history before the edge at 125 C and at ss: a setting cycle's clock high 2.2 instead
# of 3 ns, the pin's prior value set 2 instead of 5 ns before; so the file states its stimulus and
# this bench follows it): the setting edge at TI, the clock high SET_HIGH; the side pins (and the
# searched pin's prior value) from SIDE_AT; the measured edge at EDGE_AT; the other side of the
# searched edge settled for SETTLED (a setup's pin goes back SETTLED after the edge, a hold's pin
# takes its captured value SETTLED before it), longer by a negative x.
TI = 1e-9
SET_HIGH = 3e-9
SIDE_AT = 3e-9
EDGE_AT = 8e-9
SETTLED = 2e-9


def _pwl(points) -> str:
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def run(key, net, c, searches, tcq, th, full, work: Path, tag: str, seeds, fallback=False) -> list[tuple]:
    """searches: [dict(y, pin, kind 'setup'/'hold', edge of the pin 'rise'/'fall', side, init, y1,
    clock_slew, data_slew, load, idle, clock, data)]; tcq: the flop's clock-to-output (s), which
    sizes the full bracket and the time line. seeds: per search (lo, hi) inside the full bracket,
    bisected SEEDED_BISECTIONS times (fallback: BISECTIONS times). Returns per search
    (value s, its clock-to-output s, status): 'in' (bracketed), 'below' (the lower end never
    moved: the value is at or under it), 'above' (the upper end never moved)."""
    deck = D.Deck(c, f"setup/hold searches of {key}", SEARCH_TOLERANCES)
    vdd = deck.vdd
    B = SPAN * tcq
    fc = max(full(s["clock_slew"], th) for s in searches)
    fd = max(full(s["data_slew"], th) for s in searches)
    H, TP, TE = SET_HIGH, SIDE_AT, EDGE_AT
    te50 = TE + th["in"] * fc
    # the bracket's ends keep the PWL times rising (a hold's captured value after TP)
    B = min(B, te50 - TP - SETTLED - 2 * fd)
    tend = TE + fc + B + 3 * tcq + 1e-9
    rounds = [searches[i:i + INSTANCES] for i in range(0, len(searches), INSTANCES)]
    idx = {id(s): i for i, s in enumerate(searches)}
    width = len(rounds[0])

    def waves(s):
        """The clock and the unsearched pins' PWLs, and the searched pin's fixed prefix."""
        clk = D.ramp_points([(0, 0), (TI, 1), (TI + H, 0), (TE, 1)], full(s["clock_slew"], th), vdd)
        fixed = {}
        for p in s["data"]:
            if p == s["pin"]:
                continue
            fixed[p] = D.ramp_points([(0, s["init"][p]), (TP, s["side"][p])], full(s["data_slew"], th), vdd)
        new = 1 if s["edge"] == "rise" else 0
        pre = 1 - new
        # a setup's pin holds its prior value from TP; a hold's holds the value after the searched
        # edge from TP and takes the captured one SETTLED before the clock edge
        first = pre if s["kind"] == "setup" else new
        pin = D.ramp_points([(0, s["init"][s["pin"]]), (TP, first)], full(s["data_slew"], th), vdd)
        return clk, fixed, pin, pre * vdd, new * vdd

    ks = []
    first = rounds[0]
    for i in range(width):
        s = first[i]
        clk, fixed, pin, a, b = waves(s)
        drive = dict(fixed, **s["idle"], **{s["clock"]: clk})
        fdi = full(s["data_slew"], th)
        x = B           # the deck's own source values: the ample end, replaced by `alter` anyway
        if s["kind"] == "setup":
            t = te50 - x - th["in"] * fdi
            tc = te50 + SETTLED - th["in"] * fdi
            drive[s["pin"]] = pin + [(t, a), (t + fdi, b), (tc, b), (tc + fdi, a)]
        else:
            tp = te50 - SETTLED - th["in"] * fdi
            t = te50 + x - th["in"] * fdi
            drive[s["pin"]] = pin + [(tp, b), (tp + fdi, a), (t, a), (t + fdi, b)]
        ks.append(deck.instance(key, net, drive, {}, s["load"]))
    outs = sorted({s["y"] for s in searches})
    C = [f"let te50 = {te50:.6e}"]
    for k in ks:
        C += [f"let {v}{k} = 0" for v in ("lo", "hi", "x", "ta", "tb", "tc", "td", "nx", "n", "ok", "bad", "up", "w", "l0", "h0")] + [f"let c{k} = 1"]

    def evaluate(r):
        """One transient of every instance at its x; leaves ok<k>."""
        L = []
        for k, s in zip(ks, r):
            fdk = full(s["data_slew"], th)
            sign = "-" if s["kind"] == "setup" else "+"
            _, _, pin, a, b = waves(s)
            L += [f"let ta{k} = te50 {sign} x{k} - {th['in'] * fdk:.6e}", f"let tb{k} = ta{k} + {fdk:.6e}",
                  f"let nx{k} = (x{k} lt 0) * (0 - x{k})"]
            if s["kind"] == "setup":     # back to the prior value SETTLED (+ a negative x) after the edge
                L += [f"let tc{k} = te50 + {SETTLED:.6e} + nx{k} - {th['in'] * fdk:.6e}", f"let td{k} = tc{k} + {fdk:.6e}",
                      f"alter @v{k}_{s['pin'].lower()}[pwl] = [ {_pwl(pin)} $&ta{k} {a:.6g} $&tb{k} {b:.6g} $&tc{k} {b:.6g} $&td{k} {a:.6g} ]"]
            else:                        # the captured value from SETTLED (+ a negative x) before it
                L += [f"let tc{k} = te50 - {SETTLED:.6e} - nx{k} - {th['in'] * fdk:.6e}", f"let td{k} = tc{k} + {fdk:.6e}",
                      f"alter @v{k}_{s['pin'].lower()}[pwl] = [ {_pwl(pin)} $&tc{k} {b:.6g} $&td{k} {a:.6g} $&ta{k} {a:.6g} $&tb{k} {b:.6g} ]"]
        L.append(D.tran(tend))
        for k, s in zip(ks, r):
            e = "rise" if s["y1"] else "fall"
            L += [f"meas tran c{k} when v(o{k}_{s['y']})={th['out'] * vdd} {e}=1 td={TE:.6e}",
                  f"meas tran f{k} find v(o{k}_{s['y']}) at={tend - 1e-12:.6e}",
                  f"let ok{k} = ((c{k} - te50) le ({PUSHOUT} * n{k})) * (abs(f{k} - w{k}) lt {HELD * vdd})"]
        return L + ["destroy all"]

    for ri, r in enumerate(rounds):
        r = r + [r[0]] * (width - len(r))
        for k, s in zip(ks, r):
            clk, fixed, _, _, _ = waves(s)
            C.append(f"alter @v{k}_{s['clock'].lower()}[pwl] = [ {_pwl(clk)} ]")
            C += [f"alter @v{k}_{p.lower()}[pwl] = [ {_pwl(w)} ]" for p, w in fixed.items()]
            lo, hi = seeds[idx[id(s)]]
            C += [f"let lo{k} = {max(lo, -B):.6e}", f"let hi{k} = {min(hi, B):.6e}", f"let x{k} = {B:.6e}",
                  f"let w{k} = {s['y1'] * vdd}", f"let n{k} = 1"]
        C += evaluate(r)[:-1]          # the ample end: its clock-to-output is the reference
        C += [f"let n{k} = c{k} - te50" for k in ks] + ["destroy all"]
        C += [f"let l0{k} = lo{k}" for k in ks] + [f"let h0{k} = hi{k}" for k in ks]
        loop = [f"let x{k} = (lo{k} + hi{k}) / 2" for k in ks] + evaluate(r)
        loop += [f"let hi{k} = ok{k} * x{k} + (1 - ok{k}) * hi{k}" for k in ks]
        loop += [f"let lo{k} = ok{k} * lo{k} + (1 - ok{k}) * x{k}" for k in ks]
        C += ["let it = 0", f"while it < {BISECTIONS if fallback else SEEDED_BISECTIONS}"] + loop + ["let it = it + 1", "end"]
        C += [f"let bad{k} = lo{k} eq l0{k}" for k in ks] + [f"let up{k} = hi{k} eq h0{k}" for k in ks]
        for i, k in enumerate(ks[:len(rounds[ri])]):
            C += [f"let r{ri}k{k} = (lo{k} + hi{k}) / 2", f"let n{ri}k{k} = n{k}", f"let b{ri}k{k} = bad{k}",
                  f"let u{ri}k{k} = up{k}"] + [f"print {v}{ri}k{k}" for v in "rnbu"]
    got = D.run(deck.text(C), work, tag)
    out = []
    for ri, r in enumerate(rounds):
        for k, s in zip(ks, r):
            v, n = got.get(f"r{ri}k{k}"), got.get(f"n{ri}k{k}")
            bad, up = got.get(f"b{ri}k{k}"), got.get(f"u{ri}k{k}")
            if v is None or n is None or not 0 < n < 1e-6:
                raise RuntimeError(f"{key} {s['pin']} {s['kind']} {s['edge']}: no capture with ample time "
                                   f"(clock-to-output {n}); see {work / tag}.log")
            status = "below" if bad > 0.5 else "above" if up > 0.5 else "in"
            out.append((v, n, status))
    return out
