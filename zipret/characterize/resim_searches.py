"""The re-simulation's searches other than setup/hold: CLK min_pulse_width, SAVE's hold_rising and
RESTORE's setup_falling, each the smallest x that passes, bisected inside ngspice as in
resim_constraints.py (one batch deck a flop, INSTANCES copies, every pin a PWL whose x-dependent
corners are `alter`ed each round), written apart from it because the time lines and the pass
criteria differ.

Time lines (fc, fd: the clock's and the other pin's full ramps; tcq: the flop's clock-to-output at
its lightest simulated point; B = SPAN x tcq, the bracket's ample end; 50 % = the input threshold):
- min pulse width, high (rise_constraint): an edge sets the output y to the opposite value; the
  data take the case's vector with the clock low; the capturing edge rises, the clock falls x
  after it (50 %-50 %) and stays low. Low (fall_constraint): the setting edge leaves the clock high,
  the data change while it is high, the clock falls x before the capturing edge (50 %-50 %), which
  ends the pulse; the clock stays high. Passing: y crosses 50 % towards its new value no later than
  PUSHOUT x its clock-to-output with x = B (the settled reference, measured in the same deck) and
  reads it (within HELD) 3 clock-to-outputs + 1 ns after the ample pulse's end. x is no shorter
  than fc (a triangle: a 50 %-50 % pulse cannot be shorter than one full ramp); the floor itself is
  simulated, and a floor that passes is the value.
- SAVE hold (fall_constraint): an edge captures 0 (SE = 0, D the data) and a save pulse with the
  clock high keeps that 0; with the clock low D goes 1, SAVE rises 1 ns before the capturing edge
  (50 %) and falls x after it (50 %-50 %), the clock high until every x of the bracket has passed;
  the clock falls, D goes 0, the next rise captures it and the clock stays high; a 2 ns RESTORE
  pulse; passing: Q reads 1 (within HELD) after it.
- RESTORE setup (rise_constraint): an edge captures 1 (SE = 0), a save pulse with the clock high
  keeps it; D goes 0 with the clock low, the next rise captures it and the clock stays high;
  RESTORE rises x before the clock falls (50 %-50 %) and its fall ramp starts with the clock's; the
  clock stays low; passing: Q reads 1 (within HELD) 2 ns after the clock's 50 %. x is no shorter
  than the two ramps' halves before and after 50 % (a triangle pulse).
Every larger x passes where a smaller one does (a longer pulse, a later SAVE fall, an earlier
RESTORE rise): bisection. The save pulses and the data move DATA_SLEW ramps; SAVE and RESTORE in
their own searches the entry's constrained_pin_transition, the clock the related_pin_transition.
"""
from pathlib import Path

from . import resim_decks as D
from .resim_bench import DATA_SLEW
from .resim_constraints import BISECTIONS, HELD, INSTANCES, PUSHOUT, SEARCH_TOLERANCES, SEEDED_BISECTIONS, SPAN

EPS = 1e-14             # the floor is simulated this much above it (PWL corners must rise strictly)
RESTORE_PULSE = 2e-9    # the SAVE-hold sequence's RESTORE pulse
RESTORE_READ = 2e-9     # Q read this long after the clock's fall (RESTORE setup)
SAVE_LEAD = 1e-9        # SAVE rises this long before the capturing edge (SAVE hold)


class Wave:
    """A pin's PWL corners, each (a, b, 0/1): at time a + b x (x the searched value)."""

    def __init__(self, v0):
        self.pts = [(0.0, 0.0, v0)]

    def ramp(self, a, b, v, full):
        """From the held value to v, the ramp starting at a + b x."""
        if v != self.pts[-1][2]:
            self.pts += [(a, b, self.pts[-1][2]), (a + full, b, v)]
        return self

    def at(self, x):
        return [(a + b * x, v) for a, b, v in self.pts]


def _ramp_start(t50, full, rising, th):
    """A ramp's start for its 50 % (input threshold) crossing at t50."""
    return t50 - (th["in"] if rising else 1 - th["in"]) * full


def pulse(s, tcq, th, full):
    """The time line of a min-pulse-width case: s has kind 'high'/'low', y, y1, init and vec (data
    vectors), clock_slew, data_slew. Returns (waves, te50, tend, floor) with x the pulse width."""
    fc, fd, B = full(s["clock_slew"], th), full(s["data_slew"], th), SPAN * tcq
    TI, H = 1e-9, max(1e-9, 4 * tcq)
    TP = TI + H + fc + 0.5e-9
    clk = Wave(0).ramp(TI, 0, 1, fc)
    if s["kind"] == "high":
        clk.ramp(TI + H, 0, 0, fc)
        TE = TP + fd + H           # the data well set up (the reference is a settled capture)
        te50 = TE + th["in"] * fc
        clk.ramp(TE, 0, 1, fc).ramp(_ramp_start(te50, fc, False, th), 1, 0, fc)
        tend = te50 + B + fc + 3 * tcq + 1e-9
    else:
        TE = TP + fd + B + fc + 0.5e-9
        te50 = TE + th["in"] * fc
        clk.ramp(_ramp_start(te50, fc, False, th), -1, 0, fc).ramp(TE, 0, 1, fc)
        tend = te50 + 3 * tcq + 1e-9
    waves = {s["clock"]: clk}
    for p in s["data"]:
        waves[p] = Wave(s["init"][p]).ramp(TP, 0, s["vec"][p], fd)
    for p in s["idle"]:
        waves[p] = Wave(s["idle"][p])
    return waves, te50, tend, fc


def _save_pulse(w: Wave, t0, t1, fd):
    return w.ramp(t0, 0, 1, fd).ramp(t1, 0, 0, fd)


def retention(s, tcq, th, full):
    """The time line of SAVE's hold (s['pin'] = the save pin) or RESTORE's setup (the restore pin):
    s has kind 'save'/'restore', clock, data, vectors {0: .., 1: ..} (the data vectors that capture
    0 and 1), save, restore, clock_slew, data_slew (the constrained pin's). Returns (waves, None,
    tend, floor); Q read at tend."""
    fc, fp, B = full(s["clock_slew"], th), full(s["data_slew"], th), SPAN * tcq
    fd = full(DATA_SLEW, th)
    TI, H = 1e-9, max(3e-9, 4 * tcq)
    settle = max(2e-9, 4 * tcq)
    first = 0 if s["kind"] == "save" else 1
    vec = s["vectors"]
    d, clk = {p: Wave(vec[first][p]) for p in s["data"]}, Wave(0).ramp(TI, 0, 1, fc)
    save = _save_pulse(Wave(0), TI + H / 3, TI + 2 * H / 3, fd)    # keeps the first value
    restore = Wave(0)
    clk.ramp(TI + H, 0, 0, fc)
    for p, w in d.items():
        w.ramp(TI + H + fc + 0.2e-9, 0, vec[1 - first][p], fd)
    TE = TI + H + fc + 2e-9
    te50 = TE + th["in"] * fc
    clk.ramp(TE, 0, 1, fc)
    if s["kind"] == "save":
        # SAVE 1 ns before the edge that captures 1 (the init pulse is over by then), falling x after
        save.ramp(_ramp_start(te50 - SAVE_LEAD, fp, True, th), 0, 1, fp).ramp(_ramp_start(te50, fp, False, th), 1, 0, fp)
        TF = te50 + B + 1e-9
        clk.ramp(TF, 0, 0, fc)
        for p, w in d.items():
            w.ramp(TF + fc + 0.2e-9, 0, vec[0][p], fd)
        TE1 = TF + fc + 2e-9
        clk.ramp(TE1, 0, 1, fc)
        TR = TE1 + settle
        restore.ramp(TR, 0, 1, fd).ramp(TR + RESTORE_PULSE, 0, 0, fd)
        tend = TR + RESTORE_PULSE + fd + max(1e-9, 2 * tcq)
        floor = -SAVE_LEAD + fp
    else:
        TF = TE + fc + settle + B + fp
        tf50 = TF + (1 - th["in"]) * fc
        clk.ramp(TF, 0, 0, fc)
        restore.ramp(_ramp_start(tf50, fp, True, th), -1, 1, fp).ramp(TF, 0, 0, fp)
        tend = tf50 + RESTORE_READ
        floor = (1 - th["in"]) * fc + (1 - th["in"]) * fp
    return dict(d, **{s["clock"]: clk, s["save"]: save, s["restore"]: restore}), None, tend, floor


def _pwl(points) -> str:
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def run(key, net, c, searches, tcq, th, full, work: Path, tag: str, seeds, fallback=False) -> list[tuple]:
    """searches: [dict(kind 'high'/'low'/'save'/'restore', y, y1, load, ... as pulse()/retention()
    take)]; seeds: per search (lo, hi). Returns per search (value s, its reference s, status): 'in',
    'below' (the lower end never moved and lies above the floor), 'above' (the upper end never
    moved); a search whose ample end fails gives NaN ('in'). The reference is the clock-to-output
    with the ample pulse (min pulse width) or tcq (retention: no clock-to-output in the sequence)."""
    deck = D.Deck(c, f"pulse-width and retention searches of {key}", SEARCH_TOLERANCES)
    vdd = deck.vdd
    B = SPAN * tcq
    lines = [pulse(s, tcq, th, full) if s["kind"] in ("high", "low") else retention(s, tcq, th, full) for s in searches]
    # the searches of one time line share rounds (each round runs as long as its longest)
    order = sorted(range(len(searches)), key=lambda i: (searches[i]["kind"], i))
    rounds = [order[i:i + INSTANCES] for i in range(0, len(order), INSTANCES)]
    width = len(rounds[0])
    pins = sorted(lines[0][0])
    ks = []
    for i in rounds[0]:
        waves = lines[i][0]
        ks.append(deck.instance(key, net, {p: [(t, v * vdd) for t, v in waves[p].at(B)] for p in pins}, {},
                                searches[i]["load"]))
    C = []
    for k in ks:
        C += [f"let {v}{k} = 0" for v in ("lo", "hi", "x", "ok", "n", "w", "l0", "h0", "fl", "amp")] + [f"let c{k} = 1"]

    def alter(k, i):
        """The PWL of every pin of search i on instance k, its x-dependent corners from x<k>."""
        L = []
        for p in pins:
            pts = []
            for j, (a, b, v) in enumerate(lines[i][0][p].pts):
                if b:
                    L.append(f"let t{k}{p.lower()}{j} = {a:.6e} + {b} * x{k}")
                    pts.append(f"$&t{k}{p.lower()}{j} {v * vdd:.6g}")
                else:
                    pts.append(f"{a:.6e} {v * vdd:.6g}")
            L.append(f"alter @v{k}_{p.lower()}[pwl] = [ {' '.join(pts)} ]")
        return L

    def evaluate(r):
        """One transient of every instance at its x; leaves ok<k>."""
        L = []
        for k, i in zip(ks, r):
            L += alter(k, i) + [f"let c{k} = 1"]
        L.append(D.tran(max(lines[i][2] for i in r)))
        for k, i in zip(ks, r):
            s, (_, te50, t_read, _) = searches[i], lines[i]
            e = "rise" if s["y1"] else "fall"
            L.append(f"meas tran f{k} find v(o{k}_{s['y']}) at={t_read - 1e-12:.6e}")
            held = f"(abs(f{k} - w{k}) lt {HELD * vdd})"
            if te50 is None:
                L.append(f"let ok{k} = {held}")
            else:
                L += [f"meas tran c{k} when v(o{k}_{s['y']})={th['out'] * vdd} {e}=1 td={te50 - full(s['clock_slew'], th):.6e}",
                      f"let ok{k} = ((c{k} - {te50:.6e}) le ({PUSHOUT} * n{k})) * {held}"]
        return L + ["destroy all"]

    for ri, r in enumerate(rounds):
        r = r + [r[0]] * (width - len(r))
        for k, i in zip(ks, r):
            lo, hi = seeds[i]
            floor = lines[i][3] + EPS
            C += [f"let lo{k} = {max(lo, floor):.6e}", f"let hi{k} = {min(hi, B):.6e}", f"let x{k} = {B:.6e}",
                  f"let w{k} = {searches[i]['y1'] * vdd}", f"let n{k} = 1"]
        C += evaluate(r)[:-1]          # the ample end: its clock-to-output is the reference
        for k, i in zip(ks, r):
            C.append(f"let amp{k} = ok{k}")
            C.append(f"let n{k} = c{k} - {lines[i][1]:.6e}" if lines[i][1] is not None else f"let n{k} = {tcq:.6e}")
        C += ["destroy all"] + [f"let l0{k} = lo{k}" for k in ks] + [f"let h0{k} = hi{k}" for k in ks]
        loop = [f"let x{k} = (lo{k} + hi{k}) / 2" for k in ks] + evaluate(r)
        loop += [f"let hi{k} = ok{k} * x{k} + (1 - ok{k}) * hi{k}" for k in ks]
        loop += [f"let lo{k} = ok{k} * lo{k} + (1 - ok{k}) * x{k}" for k in ks]
        C += ["let it = 0", f"while it < {BISECTIONS if fallback else SEEDED_BISECTIONS}"] + loop + ["let it = it + 1", "end"]
        # the lower end itself, where it is the floor and never moved: does it pass? (one more
        # transient only where some search needs it)
        at_floor = [k for k, i in zip(ks, r) if max(seeds[i][0], lines[i][3] + EPS) == lines[i][3] + EPS]
        C += [f"let fl{k} = 0" for k in ks]
        if at_floor:
            C += [f"let need = {' + '.join(f'(lo{k} eq l0{k})' for k in at_floor)}", "if need > 0"]
            C += [f"let x{k} = l0{k}" for k in ks] + evaluate(r)[:-1] + [f"let fl{k} = ok{k}" for k in ks]
            C += ["destroy all", "end"]
        for k, i in zip(ks, rounds[ri]):
            C += [f"let r{ri}k{k} = (lo{k} + hi{k}) / 2", f"let n{ri}k{k} = n{k}", f"let b{ri}k{k} = lo{k} eq l0{k}",
                  f"let u{ri}k{k} = hi{k} eq h0{k}", f"let f{ri}k{k} = fl{k}", f"let a{ri}k{k} = amp{k}"]
            C += [f"print {v}{ri}k{k}" for v in "rnbufa"]
    got = D.run(deck.text(C), work, tag)
    out = []
    for ri, r in enumerate(rounds):
        for k, i in zip(ks, r):
            g = {v: got.get(f"{v}{ri}k{k}") for v in "rnbufa"}
            floor = lines[i][3] + EPS
            lo0 = max(seeds[i][0], floor)
            if None in g.values() or g["a"] < 0.5 or not 0 < g["n"] < 1e-6:
                out.append((float("nan"), tcq, "in"))       # no capture with the ample end
            elif g["f"] > 0.5:
                # the lower end passes: at the floor that is the value; above it, the value is lower
                out.append((lines[i][3], g["n"], "in") if lo0 == floor else (g["r"], g["n"], "below"))
            elif g["b"] > 0.5 and lo0 != floor:
                out.append((g["r"], g["n"], "below"))
            else:
                out.append((g["r"], g["n"], "above" if g["u"] > 0.5 else "in"))
    return out
