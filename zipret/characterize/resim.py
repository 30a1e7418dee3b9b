"""An independent re-simulation of every entry type of a Liberty file, at two table points an arc
(the sign-off, `make liberty`) or at every point of every table (check(every=True)).

Independent of the characterizer: its own decks (resim_decks.py), benches (resim_bench.py,
resim_constraints.py, resim_searches.py) and logic (resim_logic.py); what to simulate (arcs, related pins, timing
types and senses, `when` states, edges, table indices, the flops' next_state and output functions,
thresholds and units) is read from the file itself.

Entry types: cell_rise, cell_fall, rise_transition, fall_transition (combinational, conditional
and flop clock arcs, and a flop output's arc from a data pin: bpsdrff_1's Q from SE), setup_rising /
hold_rising rise_constraint and fall_constraint of the data pins, the clock's min_pulse_width rise
and fall_constraint, the save pin's hold_rising fall_constraint and the restore pin's setup_falling
rise_constraint, internal_power rise_power / fall_power of output pins and the clock pin's own (1-D
over slew), pin capacitance, leakage_power per `when` and cell_leakage_power. A type the benches do
not know is listed as not simulated and fails the verdict.

Definitions of the searched entries beyond setup/hold (the smallest x that passes; time lines in
resim_searches.py):
- CLK min_pulse_width: the shortest clock pulse (50 %-50 %, at the index's related_pin_transition)
  with which an output, set to the opposite value by an earlier edge, still reaches its new value
  no later than PUSHOUT (1.10) x its clock-to-output with a long (settled) pulse and holds it after;
  rise_constraint a HIGH pulse (the capturing rising edge starts it, the clock low after it),
  fall_constraint a LOW pulse (the capturing rising edge ends it, the clock high before it, the
  data changed while it was high). No pulse is shorter than one full ramp (slew / (upper - lower
  threshold)): that floor is simulated, and where it passes it is the value.
- the save pin's hold_rising fall_constraint: SAVE high from 1 ns before a CLK rise (50 %) that
  captures 1 over a 0 (SE = 0, D the data), falling x after it (50 %-50 %); the clock falls, the
  next rise captures a 0 and the clock stops high; a 2 ns RESTORE pulse: Q must then read 1.
- the restore pin's setup_falling rise_constraint: a 1 captured and kept by a save pulse with the
  clock high, a 0 captured, the clock stopped high; RESTORE rises x before CLK falls (50 %-50 %),
  its fall ramp starting with the clock's: Q must read 1 2 ns after CLK's 50 %.
- a flop arc from a data pin (bpsdrff_1's Q from SE, `when` CLK): an edge with the pin at 0 sets
  the output's old value, an edge with the pin at 1 gives the first latch the new value (the pins
  its next states then read, SI, at it) and leaves the output alone, then with the clock high the
  pin falls (its table slew) and the output takes the new value: 50 %-50 % delay and 20-80 %
  transition at the table points, as a combinational arc's.

Every other attribute the file states (senses, limits, related supplies, power-down functions,
pg_pin groups, directions, functions, ...) is checked against the cell itself, without a
simulation, by resim_attrs.py (attributes()).

Points: the sign-off's, CASE_POINTS, (1, 1) and (3, 3) of a 5 x 5 table (clipped to the table: a
1 x 1 constraint has one; 1-D tables (1) and (3)). That sample checks nothing between its points: a
table transposed (its slew and load axes exchanged) agrees with itself on the diagonal, and one
wrong everywhere but at the sampled points passes it (issue 48). check(every=True) simulates every
point of every table (4720 entries a corner), a flop's clock-arc and data-pin-arc points in decks
of FLOP_LIMIT, each clock-energy slew alone in its deck; it is not the sign-off because at ff -40 C
and ss 100 C it finds bpsdrff_1's SQ fall energy off the tables' diagonal, where it crosses zero,
6-10 % of its floor from the characterizer's (README, What does not hold).

Reference and verdict: error = |liberty - simulated| / max(|simulated|, floor), the simulation being
the reference; an entry passes at error <= TOLERANCE. The floors, for entries that may sit near
zero (elsewhere the floor is 0):
- setup/hold and min_pulse_width: CONSTRAINT_FLOOR x the clock-to-output measured in the same
  search (a hold of -0.01 ns is judged against a quarter of a clock-to-output, not against 0.01 ns);
  the save/restore pins' constraints (no clock-to-output in their sequence): CONSTRAINT_FLOOR x
  the flop's clock-to-output at its lightest simulated point;
- internal energy: ENERGY_FLOOR x C_load VDD^2 / 2 at that point (the convention subtracts that
  share, so an energy can cross zero);
- delays: DELAY_FLOOR x the simulated output transition at that point (a 50 % delay can cross
  zero at a slow input and a light load);
- leakage (each state and the cell's mean): LEAK_FLOOR (a tie cell's leakage is 0 to the op's
  resolution).

Worst cases (every max goes through resim_logic.worst, over these, never a first or typical case):
- a combinational arc's delay and transition: the side states allowed by its `when` in which the
  output follows the input; its energy: of those, the states in which the input moves the fewest
  outputs (the arc's own event; a neighbour output that also moves is that neighbour's arc);
- a flop clock arc: every data vector (D, SI, SE; SAVE = RESTORE = 0) making the output rise (fall)
  at CASE_POINTS, and at the table's other points the vectors worst there (resim_bench.worst_cases:
  the worst of any of delay, transition and energy at any of them);
- a flop arc from a data pin: every side state of the other data pins its `when` allows, set with
  the clock high before the pin moves (at the other points, likewise, the states worst at
  CASE_POINTS);
- the clock's min_pulse_width: every output and both new values, every data vector making the
  output take that value at an edge (the flop clock arcs' cases);
- the save/restore pins' constraints: one sequence each (SE = 0, the data vectors of fewest 1s);
- a setup/hold: every combination of the other data pins in which the pin's value changes the
  next value of some output, that output set to the opposite value by an earlier edge;
- pin capacitance: every state of the other inputs in which the pin is used (resim_bench.cap_states:
  a flop's retention pins with the clock high, the other pins with the retention pins inactive),
  each the larger of a walk through the states and an instance started in the state (a retention
  pin's also on instances whose retained copy and latches are set first, at each pair of values:
  the latch it writes draws more when it flips);
- a flop's leakage state: the inputs its `when` names, the data pins that set the named outputs
  with the fewest at 1 (the rest 0; two edges where an output's ff holds in the named state, as
  bpsdrff_1's SQ with SE = SAVE = 0); the retained copy (what the save pin's latch holds, a state
  `when` does not name) set by a save pulse with the clock stopped high to 0 and to 1, the larger
  (a copy that the ff groups model and the `when` names, bpsdrff_1's SQ, is set by the edges).
State-dependent energy (a flop clock pin's own, one internal_power group a `when`): each data
vector whose second clock edge in a row moves no output is simulated on its own (SAVE = RESTORE
at their inactive values), after a save pulse has set the retained copy to 0 and, apart, to 1
(no `when` names it; each edge the larger: resim_bench.still_worst), and a group's value must hold in every such state it covers (clock_states:
its `when`; a group without one, Liberty's default, covers the states no other group's `when`
does): it is judged against the covered state farthest from it, not the worst (one figure for
states that differ is wrong in all but one of them: bpsdrff_1's SE = 0 and 1 differ by ~60 %).
A default that covers no state is judged against 0, its floor the pin's smallest state energy
(OpenSTA adds a state-less group to the conditional ones: anything in it is charged twice).
The searches (setup/hold and the ones above) are seeded with the file's value +- twice the tolerance band (the result
is the simulation's own crossing, found by bisection whatever the seed); a value outside that
band is searched again in a grown bracket (resim_constraints.py), for the report.
Conventions the file cannot state: an output an instance does not measure carries OTHER_LOAD; the
flop data pins' slew is resim_bench.DATA_SLEW (so is the clock's in a data-pin arc's bench and the
save/restore pulses that only set a sequence up); a constraint's output load and stimulus are the
ones the file's header states (CONSTRAINT_LOAD; resim_constraints: TI, SET_HIGH, SIDE_AT, EDGE_AT,
SETTLED).
Conventions (from the file's header and the Liberty standard): delays at the input/output
threshold (50 %), transitions between the slew thresholds (20-80 %), a ramp's full swing =
slew / (upper - lower threshold); setup/hold named by the constrained pin's transition
(rise_constraint: the pin rises; a hold's pin moves after the edge, so a hold rise_constraint
protects a captured 0); the push-out criterion of resim_constraints.py; internal energy = supply
energy over the event less C_load VDD^2 / 2; cell_leakage_power = the mean of the states.
"""
import itertools
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..cells.recipes import RECIPES, cell_name
from ..cells.schematics import schematic
from . import resim_attrs as RA
from . import resim_bench as RB
from . import resim_constraints as RC
from . import resim_decks as D
from . import resim_searches as RS
from .reader import parse, table
from .resim_logic import Flop, evaluate, worst

# flop instances a deck in the capacitance decks of a state an instance: the expansion and the
# operating point grow faster than the count (bpsdrff_1's 48 at tt: 74 CPU-s in decks of 16, 29 in
# decks of 4, 37 one a deck)
FRESH_LIMIT = 4
# the searches' output load: the file's header states 4 fF (a push-out-limited hold moves with the
# clock-to-output the load sets)
CONSTRAINT_LOAD = 4e-15
# 5 %: the benches agree with the committed tables within ~2 % where both are right (different
# time steps, tolerances, windows, 3 ps bisections); the faults to catch move an entry by far more:
# a factor 2 (50-100 %), a swapped edge or sense (rise vs fall: 10-40 % on these cells), setup
# written for hold (> 100 %), a best side case for the worst (>= 10 % where the cases differ)
TOLERANCE = 0.05
CONSTRAINT_FLOOR = 0.25
ENERGY_FLOOR = 0.1
DELAY_FLOOR = 0.25
LEAK_FLOOR = 1e-13              # W (0.1 pW): gmin (1e-15 S) currents stay under a tenth of it
ENERGY_UNIT = 1e-12             # Liberty has no energy unit; the kit's internal power is pJ
# on an output an instance does not measure: a convention the file cannot state (the committed
# tables were made with 1 fF; 0.5 fF moves c12gen_1's C1 light-load fall 7 %, C1 being C1N inverted)
OTHER_LOAD = 1e-15
COMB_LIMIT = 8                  # instances a combinational deck (see resim_decks.DeckSet)
# flop instances a clock-arc or data-pin-arc deck (an instance a table point: 25 an output)
FLOP_LIMIT = 4
# the table points at which a flop's clock arcs and data-pin arcs are simulated in every case (data
# vector, side state); every other point is simulated in the cases worst at any of these for any of
# delay, transition and energy (resim_bench.worst_cases): sdrff_1's Q has four data vectors an
# edge, bpsdrff_1's Q and SQ two, and bpsdrff_1's Q from SE four side states an edge
CASE_POINTS = ((1, 1), (3, 3))

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _unit(text, base):
    m = re.fullmatch(r"\s*([0-9.]+)\s*([fpnum]?)" + base + r"\s*", text, re.I)
    return float(m.group(1)) * _SCALE[m.group(2)]


def units(lib) -> dict:
    cap = lib.attrs["capacitive_load_unit"]
    return {"time": _unit(lib.attrs["time_unit"], "s"), "leak": _unit(lib.attrs["leakage_power_unit"], "W"),
            "cap": float(cap[0]) * _SCALE[cap[1].lower()[0]], "energy": ENERGY_UNIT}


def thresholds(lib) -> dict:
    a = lib.attrs
    th = {"in": float(a["input_threshold_pct_rise"]) / 100, "out": float(a["output_threshold_pct_rise"]) / 100,
          "slew_lo": float(a["slew_lower_threshold_pct_rise"]) / 100, "slew_hi": float(a["slew_upper_threshold_pct_rise"]) / 100}
    for e in ("fall",):
        if (float(a[f"input_threshold_pct_{e}"]) / 100, float(a[f"slew_lower_threshold_pct_{e}"]) / 100) != (th["in"], th["slew_lo"]):
            raise ValueError("rise and fall thresholds differ: the benches take one set")
    return th


def _templates(lib) -> dict:
    out = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.find(kind):
            out[g.name] = [g.attrs.get(f"variable_{i}") for i in (1, 2)]
    return out


def _points(g, tmpl, u, every: bool = False):
    """[(point indices, {variable: SI value}, liberty value)] of a table group: at CASE_POINTS
    (clipped to the table: a 1 x 1 constraint has one; 1-D tables (1) and (3)), or, every, at each
    point of the table (a sample checks nothing between its points: a table transposed, its slew
    and load axes exchanged, agrees with itself on the diagonal; one wrong everywhere but at the
    sampled points passes the sample)."""
    i1, i2, vals = table(g)
    var = tmpl[g.name] if g.name in tmpl else [None, None]
    scale = {"input_net_transition": u["time"], "input_transition_time": u["time"], "related_pin_transition": u["time"],
             "constrained_pin_transition": u["time"], "total_output_net_capacitance": u["cap"]}
    flat = [v for r in vals for v in r]
    if len(flat) != len(i1) * max(len(i2), 1):
        raise ValueError(f"{g.kind}: {len(flat)} values for a {len(i1)} x {max(len(i2), 1)} table")
    n2 = max(len(i2), 1)
    pts = ([(i, j) for i in range(len(i1)) for j in range(n2)] if every else
           list(dict.fromkeys((min(i, len(i1) - 1), min(j, n2 - 1)) for i, j in CASE_POINTS)))
    out = []
    for i, j in pts:
        ax = {var[0]: i1[i] * scale[var[0]]}
        if i2:
            ax[var[1]] = i2[j] * scale[var[1]]
        v = vals[i][j] if i2 else (flat[i] if len(vals) == 1 else vals[i][0])
        out.append(((i, j) if i2 else (i,), ax, v))
    return out


def entries(lib, every: bool = False) -> list[dict]:
    """Every checkable entry of the file at its points: dict(id, type, cell (key), pin, related,
    when, timing_type, axes, point, liberty (file units))."""
    tmpl, u = _templates(lib), units(lib)
    out = []

    def add(key, typ, pin, liberty, **kw):
        ident = "/".join(str(x) for x in (key, pin, typ, kw.get("related") or "", kw.get("when") or "",
                                          ",".join(map(str, kw.get("point", ())))))
        out.append(dict(id=ident, type=typ, cell=key, pin=pin, liberty=float(liberty), **kw))

    for cg in lib.find("cell"):
        key = cg.name.split("__", 1)[1]
        if "cell_leakage_power" in cg.attrs:
            add(key, "cell_leakage_power", "", cg.attrs["cell_leakage_power"])
        for g in cg.find("leakage_power"):
            add(key, "leakage_power", "", g.attrs["value"], when=g.attrs.get("when"))
        for p in cg.find("pin"):
            if p.attrs.get("direction") == "input" and "capacitance" in p.attrs:
                add(key, "capacitance", p.name, p.attrs["capacitance"])
            for ip in p.find("internal_power"):
                for tg in ip.groups:
                    own = p.attrs.get("direction") == "input"
                    for pt, ax, v in _points(tg, tmpl, u, every):
                        add(key, ("pin " if own else "") + tg.kind, p.name, v, related=ip.attrs.get("related_pin"),
                            when=ip.attrs.get("when"), point=pt, axes=ax,
                            siblings=tuple(g.attrs.get("when") for g in p.find("internal_power")))
            for t in p.find("timing"):
                tt = t.attrs.get("timing_type", "combinational")
                for tg in t.groups:
                    typ = f"{tt} {tg.kind}" if tg.kind.endswith("_constraint") else tg.kind
                    for pt, ax, v in _points(tg, tmpl, u, every):
                        add(key, typ, p.name, v, related=t.attrs.get("related_pin"), when=t.attrs.get("when"),
                            timing_type=tt, sense=t.attrs.get("timing_sense"), point=pt, axes=ax)
    return out


SLEW_VARS = ("input_net_transition", "input_transition_time", "related_pin_transition")
LOAD_VAR = "total_output_net_capacitance"


def _slew(e):
    return next(e["axes"][v] for v in SLEW_VARS if v in e["axes"])


def _arc_key(e):
    return (e["pin"], e["related"], e["when"], _slew(e), e["axes"].get(LOAD_VAR))


def simulate(lib, es: list[dict], c: str, netlists: Path, work: Path, jobs: int = 2) -> dict:
    """({entry id: (simulated value in SI units, floor in SI units)} for every entry it can
    simulate, {capacitance entry id: {state: F}})."""
    th = thresholds(lib)
    cells = {g.name.split("__", 1)[1]: g for g in lib.find("cell")}
    net = lambda k: Path(netlists).resolve() / f"{cell_name(k)}.spice"
    tags = itertools.count()        # one numbering for every deck whose results are merged
    comb = D.DeckSet(c, "combinational arcs and pin capacitances", COMB_LIMIT, tags=tags)
    flop_arcs, flop_energy, flop_caps, leaks, clocks, pin_arcs, fresh_caps, idles = {}, {}, {}, {}, {}, {}, {}, {}
    readers = []
    later = []          # (cell, kind, bench on a deck set): a flop's points beyond CASE_POINTS
    for key, cg in cells.items():
        mine = [e for e in es if e["cell"] == key]
        if not mine:
            continue
        pins = {p.name: p for p in cg.find("pin")}
        is_flop = bool(cg.find("ff"))
        if any("leakage" in e["type"] for e in mine):
            tr, op = leaks[key] = (D.Deck(c, f"{key} leakage: states set", RB.LEAK_TOLERANCES),
                                   D.Deck(c, f"{key} leakage: operating points", RB.LEAK_TOLERANCES))
            readers.append(("leak", key, RB.leakage(tr, op, key, net(key), cg, pins, OTHER_LOAD)))
        if not any(p.attrs.get("direction") == "input" for p in pins.values()):
            continue
        if any(e["type"] == "capacitance" for e in mine):
            capdeck = comb if not is_flop else flop_caps.setdefault(key, D.Deck(c, f"{key} pin capacitances", D.CHARGE_TOLERANCES, tags, D.CHARGE_TMAX))
            walk = RB.capacitance(capdeck, key, net(key), pins, th, OTHER_LOAD)
            if is_flop:
                fd = fresh_caps.setdefault(key, D.DeckSet(c, f"{key} pin capacitances, a state an instance",
                                                          FRESH_LIMIT, D.CHARGE_TOLERANCES, tags, D.CHARGE_TMAX))
                fresh = RB.capacitance_fresh(fd, key, net(key), pins, th, OTHER_LOAD, Flop(cg))
                readers.append((capdeck, key, "cap", lambda got, w=walk, f=fresh: RB.capacitance_worst(w(got), f(got))))
            else:
                readers.append((capdeck, key, "cap", walk))
        needs_arcs = any("axes" in e and not e["type"].endswith("_constraint") for e in mine)
        cons_only = any(e["type"].endswith("_constraint") for e in mine) and not any(
            e.get("timing_type") == "rising_edge" for e in mine)
        if is_flop and cons_only:       # the searches are sized by the lightest clock arc alone
            light = min((e for e in entries(lib) if e["cell"] == key and e.get("timing_type") == "rising_edge"),
                        key=lambda e: (e["axes"][LOAD_VAR], _slew(e)))
            mine = mine + [light]
            needs_arcs = True
        if not needs_arcs:
            continue
        if is_flop:
            clock = Flop(cg).clock
            side = case_split({(e["pin"], e["related"], e["when"], _slew(e), e["axes"][LOAD_VAR]): e["point"] for e in mine
                               if e.get("timing_type") == "combinational" and e["related"] != clock})
            if side[0]:
                sd = pin_arcs.setdefault(key, D.DeckSet(c, f"{key} arcs from data pins", FLOP_LIMIT, tags=tags))
                chosen = {}
                readers.append((sd, key, "pinarc", RB.flop_pin_arcs(sd, key, net(key), cg, side[0], th, OTHER_LOAD, chosen=chosen)))
                if side[1]:
                    later.append((key, "pinarc", lambda d, key=key, cg=cg, rest=side[1], ch=chosen: RB.flop_pin_arcs(
                        d, key, net(key), cg, rest, th, OTHER_LOAD, only=_only(ch))))
            arcs = case_split({(e["pin"], _slew(e), e["axes"][LOAD_VAR]): e["point"] for e in mine
                               if e.get("timing_type") in ("rising_edge",) or e["type"] in ("rise_power", "fall_power")})
            clk = {_slew(e) for e in mine if e["type"].startswith("pin ")}
            deck = flop_arcs.setdefault(key, D.DeckSet(c, f"{key} clock arcs", FLOP_LIMIT, tags=tags))
            energy = flop_energy.setdefault(key, D.DeckSet(c, f"{key} clock energy", 1, tags=tags))
            clocks[key] = Flop(cg).clock
            idles[key] = Flop(cg).idle
            chosen = {}
            readers.append((deck, key, "flop", RB.flop_arcs(deck, key, net(key), cg, arcs[0], clk, th, OTHER_LOAD, energy,
                                                            chosen=chosen)))
            if arcs[1]:
                later.append((key, "flop", lambda d, key=key, cg=cg, rest=arcs[1], ch=chosen: RB.flop_arcs(
                    d, key, net(key), cg, rest, set(), th, OTHER_LOAD, only=_only(ch))))
        else:
            arcs = {}
            for e in mine:
                if e.get("timing_type") == "combinational" or e["type"] in ("rise_power", "fall_power"):
                    arcs.setdefault((e["pin"], e["related"], e["when"]), set()).add((_slew(e), e["axes"][LOAD_VAR]))
            readers.append((comb, key, "comb", RB.comb(comb, key, net(key), pins, arcs, th, OTHER_LOAD)))
    sets = list(flop_energy.values()) + list(flop_arcs.values()) + list(pin_arcs.values()) + list(fresh_caps.values())
    # the longest first (a clock-energy host runs ~50 cycles), so that none is left running alone
    decks = [d for ds in sets for d in ds.decks] + list(flop_caps.values()) + comb.decks
    names = {id(d): f"d{i}" for i, d in enumerate(decks)}

    def go(d):
        return D.run(d.text([D.tran(d.tstop, d.tmax)] + d.meas), work, names[id(d)])

    with ThreadPoolExecutor(jobs) as ex:
        futs = [ex.submit(go, d) for d in decks if d.n]
        lf = {k: ex.submit(RB.run_leakage, tr, op, work, f"leak_{k}") for k, (tr, op) in leaks.items()}
        got = {}
        for f in futs:
            got.update(f.result())
        leak_got = {k: f.result() for k, f in lf.items()}
    res = {}
    sim = {(k, "clock"): v for k, v in clocks.items()}
    stage2 = []
    for key, kind, bench in later:
        ds = D.DeckSet(c, f"{key} {'clock arcs' if kind == 'flop' else 'arcs from data pins'}, their worst cases",
                       FLOP_LIMIT, tags=tags)
        stage2.append((ds, key, kind, bench))
    sim.update({(k, "idle"): v for k, v in idles.items()})
    for r in readers:
        if r[0] == "leak":
            sim[(r[1], "leak")] = r[2](leak_got[r[1]])
        else:
            _, key, kind, read = r
            sim[(key, kind)] = read(got)
    # the flops' other points, each in the cases worst at CASE_POINTS (their readers filled `chosen`)
    stage2 = [(ds, key, kind, bench(ds)) for ds, key, kind, bench in stage2]
    decks2 = [d for ds, *_ in stage2 for d in ds.decks]
    names.update({id(d): f"e{i}" for i, d in enumerate(decks2)})
    with ThreadPoolExecutor(jobs) as ex:
        got = {}
        for f in [ex.submit(go, d) for d in decks2 if d.n]:
            got.update(f.result())
    for ds, key, kind, read in stage2:
        more = read(got)
        if kind == "flop":
            sim[(key, kind)][0].update(more[0])
        else:
            sim[(key, kind)].update(more)
    vdd = comb.vdd
    # constraints, sized by the flops' own simulated clock-to-output
    cons = [e for e in es if e["type"].endswith("_constraint")]
    searches = _constraint_searches(lib, cells, cons, sim, th)
    tcq = {k: _tcq(sim[(k, "flop")][0]) for k in searches}

    def band(e):
        """The seed: the Liberty value +- twice the tolerance band (the result is the simulation's
        crossing whatever the seed; a seed that misses it sends the entry to the full bracket)."""
        d = 2 * TOLERANCE * max(abs(e["liberty"] * units(lib)["time"]), CONSTRAINT_FLOOR * tcq[e["cell"]])
        return e["liberty"] * units(lib)["time"] - d, e["liberty"] * units(lib)["time"] + d

    def search(todo, tag, fallback):
        """todo: {flop: [(search, entry, (lo, hi))]}; its rows with each search's result (setup/hold
        by resim_constraints.py, pulse widths and the retention pins by resim_searches.py)."""
        jobs_ = []
        for k, v in todo.items():
            # a deck each: setup/hold, pulse widths, the retention pins (their time lines differ)
            for mod, name, kinds in ((RC, "", ("setup", "hold")), (RS, "pulse_", ("high", "low")),
                                     (RS, "retention_", ("save", "restore"))):
                mine = [row for row in v if row[0]["kind"] in kinds]
                if mine:
                    jobs_.append((k, mod, f"{tag}_{name}{k}", mine))
        with ThreadPoolExecutor(jobs) as ex:
            futs = [(k, rows, ex.submit(mod.run, k, net(k), c, [s for s, _, _ in rows], tcq[k], th, RB.full, work, t,
                                        [b for _, _, b in rows], fallback)) for k, mod, t, rows in jobs_]
            out = {}
            for k, rows, f in futs:
                out.setdefault(k, []).extend((s, e, r) for (s, e, _), r in zip(rows, f.result()))
            return out

    def by_entry(rows):
        out = {}
        for s, e, r in rows:
            out.setdefault(e["id"], []).append((s, e, r))
        return out

    first = search({k: [(s, e, band(e)) for s, e in v] for k, v in searches.items()}, "cons", False)
    again = {}
    for k, rows in first.items():
        for ident, rs in by_entry(rows).items():
            st = [r[2] for _, _, r in rs]
            lo, hi = band(rs[0][1])
            if "above" in st:           # the worst case lies above the band: search those again
                again.setdefault(k, []).extend((dict(s, grown="above"), e, (lo, hi + RC.FALLBACK * tcq[k]))
                                               for s, e, r in rs if r[2] == "above")
            elif "in" not in st:        # every case below the band: search them all again
                again.setdefault(k, []).extend((dict(s, grown="below"), e, (lo - RC.FALLBACK * tcq[k], hi)) for s, e, _ in rs)
            else:                       # the worst is in the band (the cases below it are smaller)
                res[ident] = (_worst_or_nan(r[0] for _, _, r in rs if r[2] == "in"),
                              CONSTRAINT_FLOOR * worst(r[1] for _, _, r in rs))
    for k, rows in search(again, "cons_full", True).items():
        for ident, rs in by_entry(rows).items():
            # a value beyond the grown end is out of reach: NaN (the entry fails, error infinite)
            vals = [math.nan if r[2] == s["grown"] else r[0] for s, _, r in rs]
            res[ident] = (_worst_or_nan(vals), CONSTRAINT_FLOOR * worst(r[1] for _, _, r in rs))
    for e in es:
        if e["id"] in res:
            continue
        v = _value(e, sim, vdd)
        if v is not None:
            res[e["id"]] = v
    cases = {e["id"]: sim[(e["cell"], "cap")][e["pin"]][1] for e in es if e["type"] == "capacitance"}
    return res, cases


def case_split(arcs: dict) -> tuple[set, set]:
    """{arc point: table point} -> (the arc points at CASE_POINTS, simulated in every case; the
    rest, simulated in the cases worst there). Where none is at CASE_POINTS (a filtered run),
    every point is simulated in every case."""
    first = {a for a, pt in arcs.items() if tuple(pt) in CASE_POINTS}
    return (first, set(arcs) - first) if first else (set(arcs), set())


def _only(chosen: dict) -> dict:
    return {k: [dict(v) for v in sorted(vs)] for k, vs in chosen.items()}


def _worst_or_nan(values) -> float:
    """The worst case, NaN where any case has no value (a search that never captured)."""
    values = list(values)
    return math.nan if any(math.isnan(v) for v in values) else worst(values)


def _tcq(arcs) -> float:
    """The flop's clock-to-output at its lightest simulated point (the largest over outputs and edges)."""
    light = min(k[2] for k in arcs)
    return max(r[0] for k, v in arcs.items() if k[2] == light for r in v.values())


def _constraint_searches(lib, cells, cons, sim, th):
    out = {}
    for e in cons:
        fl = Flop(cells[e["cell"]])
        kind = "setup" if e["timing_type"].startswith("setup") else "hold"
        light = min(k[2] for k in sim[(e["cell"], "flop")][0])
        more = _more_searches(e, fl, light)
        if more is not None:
            out.setdefault(e["cell"], []).extend((s, e) for s in more)
            continue
        if not e["timing_type"].endswith("_rising") or e["related"] != fl.clock or e["pin"] in fl.idle:
            continue        # not yet simulated: it stays out of the result and fails the verdict
        edge = "rise" if e["type"].endswith("rise_constraint") else "fall"
        new = 1 if edge == "rise" else 0
        captured = new if kind == "setup" else 1 - new
        for y, side, y1 in fl.constraint_cases(e["pin"], captured):
            s = dict(y=y, pin=e["pin"], kind=kind, edge=edge, side=side, init=fl.init(y, 1 - y1), y1=y1,
                     clock_slew=e["axes"]["related_pin_transition"], data_slew=e["axes"]["constrained_pin_transition"],
                     load=CONSTRAINT_LOAD, idle=fl.idle, clock=fl.clock, data=fl.data)
            out.setdefault(e["cell"], []).append((s, e))
    return out


def _more_searches(e, fl, light):
    """The searches of resim_searches.py for entry e (None: not one of its types): the clock's
    min_pulse_width, one a (output, new value, data vector making that output take it at an edge),
    over every output (the worst of them); the save pin's hold_rising fall_constraint and the
    restore pin's setup_falling rise_constraint, one each, on the output that reads the first ff
    (Q), with the data vectors of fewest 1s that capture 0 and 1 (SE = 0, D the data)."""
    tt, rise = e["timing_type"], e["type"].endswith("rise_constraint")
    common = dict(clock=fl.clock, data=fl.data, idle=fl.idle, load=CONSTRAINT_LOAD, clock_slew=e["axes"]["related_pin_transition"])
    if tt == "min_pulse_width" and e["pin"] == fl.clock and e["related"] == fl.clock:
        return [dict(common, kind="high" if rise else "low", y=y, y1=y1, init=fl.init(y, 1 - y1), vec=vec,
                     data_slew=RB.DATA_SLEW) for y in fl.outputs for y1 in (1, 0) for vec in fl.edge_cases(y, y1)]
    restore = next((p for p in fl.idle if p != fl.save), None)
    retained = (tt == "hold_rising" and e["pin"] == fl.save and not rise) or \
        (tt == "setup_falling" and e["pin"] == restore and rise)
    if not retained or e["related"] != fl.clock:
        return None
    y = next(o for o, f in fl.outputs.items() if f == fl.ffs[0][0])
    return [dict(common, kind="save" if e["pin"] == fl.save else "restore", y=y, y1=1, save=fl.save, restore=restore,
                 vectors={v: fl.setting({y: v})[0] for v in (0, 1)}, data_slew=e["axes"]["constrained_pin_transition"])]


def _value(e, sim, vdd):
    """(simulated SI value, floor) of a non-constraint entry, None when no bench measured it."""
    t, key = e["type"], e["cell"]
    if t == "capacitance":
        return sim[(key, "cap")][e["pin"]][0], 0.0
    if t in ("leakage_power", "cell_leakage_power"):
        leaks = sim[(key, "leak")]
        if t == "cell_leakage_power":
            return sum(w for _, w in leaks) / len(leaks), LEAK_FLOOR
        return next(w for wh, w in leaks if wh == e["when"]), LEAK_FLOOR
    if t.startswith("pin "):
        if (key, "clock") not in sim or e["pin"] != sim[(key, "clock")]:
            return None         # a data pin's own energy: not simulated yet (fails the verdict)
        edge = t.split()[1].split("_")[0]
        got = [(vec, en[edge]) for vec, en in sim[(key, "flop")][1][_slew(e)]]
        return clock_state_value(e, got, sim[(key, "idle")])
    edge = "rise" if "rise" in t else "fall"
    load = e["axes"].get(LOAD_VAR)
    if (key, "flop") in sim:
        if e["related"] != sim[(key, "clock")]:
            got = sim.get((key, "pinarc"), {}).get((e["pin"], e["related"], e["when"], _slew(e), load))
        else:
            got = sim[(key, "flop")][0].get((e["pin"], _slew(e), load))
    else:
        got = sim[(key, "comb")].get((e["pin"], e["related"], e["when"], _slew(e), load))
    if got is None or edge not in got:
        return None
    d, tr, en = got[edge]
    if t.startswith("cell_"):
        return d, DELAY_FLOOR * tr
    if t.endswith("_transition"):
        return tr, 0.0
    return en, ENERGY_FLOOR * 0.5 * load * vdd ** 2


def clock_states(when, siblings, vectors, idle) -> list:
    """The still data vectors (of `vectors`) a clock-pin internal_power group covers: those its
    `when` holds in (the retention pins at their inactive values); a group without one, those no
    sibling group's `when` holds in (Liberty's default)."""
    holds = lambda w, v: bool(evaluate(w, dict(idle, **v)))
    if when is not None:
        return [v for v in vectors if holds(when, v)]
    return [v for v in vectors if not any(holds(w, v) for w in siblings if w is not None)]


def clock_state_value(e, got, idle):
    """(simulated energy, floor) of a clock-pin energy entry: got [(vector, energy)] a still vector
    each; the covered state farthest from the entry's value (clock_states); a default covering
    none: 0 with the smallest state energy as floor. None when a `when` covers no simulated state."""
    covered = clock_states(e["when"], e.get("siblings", ()), [v for v, _ in got], idle)
    if not covered:
        if e["when"] is not None:
            return None
        return 0.0, min(abs(x) for _, x in got)
    lib = e["liberty"] * ENERGY_UNIT
    vals = [x for v, x in got if v in covered]
    return max(vals, key=lambda x: error(lib, x)), 0.0


def error(liberty: float, simulated: float, floor: float = 0.0) -> float:
    """Relative to the simulation, the reference (or to the floor where it is larger): a table 11 %
    high reads 11 %, not 9.9 %."""
    den = max(abs(simulated), floor)
    return abs(liberty - simulated) / den if simulated == simulated and den else float("inf")


def attributes(lib, c: str, cells=None) -> tuple[int, list[dict]]:
    """Every attribute the file states beside its tables, against the cells' own schematics, the
    recipes, the corner and the tables' own indices (resim_attrs.py; no simulation): (count,
    faults, each naming cell, pin and attribute). The schematic, not the extracted netlist: the
    extraction merges the supplies a cell's layout ties together (bpsdrff_1's KAGND and VNB)."""
    return RA.faults(lib, c, schematic, cells)


def check(lib_path: Path, c: str, netlists: Path, work: Path, cells=None, jobs: int = 2, only=None,
          every: bool = False) -> dict:
    """Every entry of the file (of `cells` only, when given; only: a test's filter on the entry
    dicts) re-simulated at corner c, and its other attributes checked (attributes(): of `cells`
    and the library's own): {"ok", "count", "cpu_s", "types": {type: {count, failed,
    worst_error}}, "entries": {id: {type, liberty, simulated, error, ok[, cases]}}, "attributes":
    {count, failing: [text naming cell, pin and attribute]}} in the file's units (cases: a
    capacitance's value in each state of the other inputs). ok: every entry and every attribute."""
    import resource
    t0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    w0 = time.time()
    lib = parse(Path(lib_path).read_text())
    u = units(lib)
    es = [e for e in entries(lib, every) if (cells is None or e["cell"] in cells) and (only is None or only(e))]
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    n_attrs, bad_attrs = attributes(lib, c, cells)
    sim, cases = simulate(lib, es, c, netlists, work, jobs)
    unit = lambda e: (u["time"] if ("cell_" in e["type"] or "transition" in e["type"] or "constraint" in e["type"])
                      else u["cap"] if e["type"] == "capacitance" else u["leak"] if "leakage" in e["type"] else u["energy"])
    out, types = {}, {}
    for e in es:
        s, floor = sim.get(e["id"], (math.nan, 0.0))
        s, floor = s / unit(e), floor / unit(e)
        err = error(e["liberty"], s, floor)
        ok = err <= TOLERANCE
        out[e["id"]] = {"type": e["type"], "liberty": e["liberty"], "simulated": s, "error": err, "ok": ok}
        if e["id"] in cases:
            out[e["id"]]["cases"] = {k: v / unit(e) for k, v in cases[e["id"]].items()}
        t = types.setdefault(e["type"], {"count": 0, "failed": 0, "worst_error": 0.0})
        t["count"] += 1
        t["failed"] += not ok
        t["worst_error"] = max(t["worst_error"], err)
    t1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"ok": bool(out) and all(v["ok"] for v in out.values()) and not bad_attrs, "count": len(out),
            "types": types, "entries": out, "attributes": {"count": n_attrs, "failing": [RA.text(f) for f in bad_attrs]},
            "cpu_s": round(t1.ru_utime + t1.ru_stime - t0.ru_utime - t0.ru_stime, 1),
            "wall_s": round(time.time() - w0, 1)}
