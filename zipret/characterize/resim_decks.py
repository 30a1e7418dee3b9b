"""Deck writing for the independent re-simulation (resim.py): instances of extracted cells with
their own sources and supply, ramps written from held values, and the .control text of a batch run.

Nothing here measures or judges; resim_bench.py says what to simulate and reads the numbers back.

- Every instance has its own supply source (VPWR and VPB together), so its energy and leakage are
  read from that source alone; all grounds (VGND, VNB, KAGND) are the true ground, as in the
  characterization.
- An input is a PWL of linear ramps; a ramp's 20-80 % time is the slew asked for (the full swing is
  slew / (upper - lower threshold)), read from the Liberty's thresholds by the caller.
- A PWL whose times do not rise is refused (ngspice would simulate another waveform without a word).
"""
import itertools
import re
from pathlib import Path

from ..cells.recipes import cell_name
from ..sim.bench import subckt_ports
from ..sim.corners import corner
from ..sim.spice import control, lib, ngspice

SUPPLIES = ("VPWR", "VPB")
GROUNDS = ("VGND", "VNB", "KAGND")
# gmin: ngspice's default 1e-12 S from every node to ground draws ~2 pA a node at 1.8 V, more than
# a whole inverter leaks at 25 C (0.1 pW); 1e-15 S keeps that far under the smallest leakage read
GMIN = 1e-15
# truncation-error control tightened from ngspice's defaults (trtol 7, reltol 1e-3) for decks that
# time edges: at the defaults sdrff_1's light-load Q rise transition read 62 ps, at trtol 3 /
# reltol 3e-4 54 ps, at trtol 1 / reltol 1e-4 50 ps. That held at the inner points (1, 1) and
# (3, 3); at the tables' lightest load it does not: bpsdrff_1's Q rise (0.5 fF) read 47.2 ps at
# trtol 1 / reltol 1e-4, 45.2 at trtol 0.3 / 1e-4, 44.4 at trtol 0.3 / 3e-5, 43.9 at trtol 0.1 /
# 3e-5 / 50 ps steps; inv_1's rise at 0.6 ns and 0.5 fF 97.5, 94.6, 94.6 and, at a 1 ps step and
# reltol 1e-6, 93.6 ps. trtol 0.3 / reltol 3e-5 keeps every point within ~1 % of the fine steps
# at 1.8 times the CPU of trtol 1 / 1e-4
TOLERANCES = "trtol=0.3 reltol=3e-5"
# decks that integrate charge (pin capacitance): ngspice's default reltol and a 100 ps largest step
# read bpsdrff_1's six pins within 2 % of trtol 1 / reltol 1e-4 / 50 ps at 40 % of its CPU (at 200 ps
# RESTORE read 4.7 % low)
CHARGE_TOLERANCES = "reltol=1e-3"
CHARGE_TMAX = 100e-12
# the largest time step (where nothing moves; the truncation-error control sets it on the edges).
# Measured on sdrff_1's clock arcs at tt: 42, 100 and 250 ps give delays, transitions and energies
# within 1 % of each other; on bpsdrff_1's, 100 and 200 ps within 0.5 % (200 ps: 20 % less CPU)
TMAX = 200e-12


def ramp_points(held, full: float, vdd: float) -> list[tuple[float, float]]:
    """held: [(t, 0/1)] values held from t on (the first at t = 0); each change is a linear ramp of
    `full` seconds starting at its t. Returns the PWL (time, volts) corners."""
    out, prev = [], None
    for t, v in held:
        if prev is None:
            out.append((0.0, v * vdd))
        elif v != prev:
            out += [(t, prev * vdd), (t + full, v * vdd)]
        prev = v
    for (a, _), (b, _) in zip(out, out[1:]):
        if not b > a:
            raise ValueError(f"PWL times do not rise: {out}")
    return out


def pwl_text(points) -> str:
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


class Deck:
    """One batch deck at one corner: any number of instances of any cells (several instances of a
    cell in one deck share the model load and the run)."""

    def __init__(self, c: str, title: str, tolerances: str = TOLERANCES, tags=None, tmax: float = TMAX):
        self.tmax = tmax
        # instance tags: a counter shared by decks whose results are merged into one dict
        self.tags = tags if tags is not None else itertools.count()
        self.proc, self.vdd, self.temp = corner(c)
        self.corner = c
        self.head = [f"* {title}", lib(self.proc), f".temp {self.temp}",
                     f".option gmin={GMIN:g} {tolerances}"]
        self.body: list[str] = []
        self.nets: dict[str, Path] = {}
        self.n = 0
        self.meas: list[str] = []           # the benches' meas lines, run after the transient
        self.tstop = 0.0
        self.prints: list[tuple[str, str]] = []     # (name, expression) printed after an op

    def instance(self, key: str, net: Path, drive: dict, loads: dict, other_load: float, group=None,
                 charge: bool = False) -> str:
        """drive: input pin -> a constant 0/1 or a list of PWL (t, volts) corners; loads: output
        pin -> F (an output not named gets other_load); group: DeckSet's (one deck: no meaning);
        charge: the supply's charge integrated by the simulator on node q<k> (charge_node()).
        Returns the instance tag k: supply VP<k>,
        input nodes i<k>_<pin> (sources V<k>_<pin>), output nodes o<k>_<pin>."""
        sub = cell_name(key)
        net = Path(net).resolve()
        self.nets[sub] = net
        k = f"{next(self.tags)}"
        self.n += 1
        self.body.append(f"VP{k} vp{k} 0 {self.vdd}")
        if charge:
            self.body += charge_node(k)
        conn = []
        for p in subckt_ports(net, sub):
            if p in SUPPLIES:
                conn.append(f"vp{k}")
            elif p in GROUNDS:
                conn.append("0")
            elif p in drive:
                v = drive[p]
                src = f"{v * self.vdd:.6g}" if isinstance(v, (int, float)) else pwl_text(v)
                self.body.append(f"V{k}_{p} i{k}_{p} 0 {src}")
                conn.append(f"i{k}_{p}")
            else:
                self.body.append(f"C{k}_{p} o{k}_{p} 0 {loads.get(p, other_load):.6e}")
                conn.append(f"o{k}_{p}")
        self.body.append(f"X{k} {' '.join(conn)} {sub}")
        return k

    def add(self, k, meas: list[str], tstop: float):
        """Meas lines of instance k and the time they need."""
        self.meas += meas
        self.tstop = max(self.tstop, tstop)

    def text(self, commands: list[str], extra: list[str] = ()) -> str:
        inc = [f".include {n}" for n in self.nets.values()]
        return "\n".join(self.head + inc + list(extra) + self.body + control(commands)) + "\n"


# The charge an instance's supply delivers, integrated by the simulator: VP<k>'s current into a
# QCAP capacitor, read as QCAP x (v(q<k>) at an event's end - at its start). A `meas integ` of
# i(VP<k>) sums the time points the waveforms' own error control chose, and a fast edge's current
# spike falls between them: c12gen_1's C2 at a 10 ps input into 25 fF read 20.57 fC at trtol 1 /
# reltol 1e-4 and 21.34 at a 1 ps step with reltol 1e-6; the charge node, whose own error control
# adds the time points its integral needs, read 21.337 at both. The node starts at 0 V (.ic: the
# operating point holds it there) and integrates everything the supply gives, leakage included, as
# the `integ` did (the characterizer's convention: a cell's leakage over the event is in its
# energy). QLEAK is only its DC path: a resistor small enough to bleed the operating point's current
# (1e9: a leaky cell's op current at 125 C put the node at 1.6 kV, and seven printed digits of that
# left 1 fC steps) is not used.
QCAP = 1e-12
QLEAK = 1e15


def charge_node(k: str) -> list[str]:
    return [f"Fq{k} q{k} 0 VP{k} 1", f"Cq{k} q{k} 0 {QCAP:g}", f"Rq{k} q{k} 0 {QLEAK:g}", f".ic v(q{k})=0"]


def charge_meas(name: str, k: str, t0: float, t1: float) -> list[str]:
    """Meas lines of the charge instance k's supply delivers from t0 to t1 (charge_read)."""
    return [f"meas tran {name}0 find v(q{k}) at={t0:.5e}", f"meas tran {name}1 find v(q{k}) at={t1:.5e}"]


def charge_read(got: dict, name: str) -> float:
    """The charge (C, positive when the supply delivers it) of charge_meas's lines."""
    return QCAP * (got[f"{name}1".lower()] - got[f"{name}0".lower()])


class DeckSet:
    """Instances spread over decks of at most `limit` each: ngspice's subcircuit expansion grows
    faster than the instance count (61 small cells in one deck: 16 s before the first time step),
    while a deck's model load costs ~0.1 s. Tags are unique over the set, so the decks' results
    merge into one dict."""

    def __init__(self, c: str, title: str, limit: int, tolerances: str = TOLERANCES, tags=None, tmax: float = TMAX):
        self.c, self.title, self.limit, self.tol, self.tmax = c, title, limit, tolerances, tmax
        self.tags = tags if tags is not None else itertools.count()
        self.decks: list[Deck] = []
        self.of: dict[str, Deck] = {}
        self.open: dict = {}
        self.vdd = corner(c)[1]

    def instance(self, *a, group=None, **kw) -> str:
        """An instance in the open deck of its group (a deck runs as long as its longest
        instance: instances of one length share decks)."""
        d = self.open.get(group)
        if d is None or d.n >= self.limit:
            d = self.open[group] = Deck(self.c, f"{self.title} {len(self.decks)}", self.tol, self.tags, self.tmax)
            self.decks.append(d)
        k = d.instance(*a, **kw)
        self.of[k] = d
        return k

    def add(self, k, meas, tstop):
        self.of[k].add(k, meas, tstop)


def tran(tstop: float, tmax: float = TMAX) -> str:
    return f"tran {tmax / 10:.4e} {tstop:.4e} 0 {tmax:.4e}"


NUMBER = re.compile(r"^(?:\w+\.)?(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)(?=\s|$)", re.M | re.I)


def run(deck_text: str, work: Path, tag: str) -> dict[str, float]:
    """Write and run one deck; every `name = value` line it prints (meas and print), by name."""
    import time
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    f = work / f"{tag}.spice"
    f.write_text(deck_text)
    t0 = time.time()
    p = ngspice(f)
    (work / f"{tag}.seconds").write_text(f"{time.time() - t0:.2f}\n")
    return {k.lower(): float(v) for k, v in NUMBER.findall(p.stdout)}


def nodesets(raw: Path, keep) -> list[str]:
    """.nodeset lines from the last point of an ascii rawfile, for the nodes keep(name) accepts
    (device-internal nodes left out: the op deck's devices make their own)."""
    lines = raw.read_text().splitlines()
    n = int(next(x for x in lines if x.startswith("No. Variables")).split(":")[1])
    i = lines.index("Variables:")
    names = [lines[i + 1 + k].split()[1] for k in range(n)]
    vals = [float(x.split()[-1]) for x in [x for x in lines[lines.index("Values:") + 1:] if x.strip()][-n:]]
    return [f".nodeset {nm}={v!r}" for nm, v in zip(names, vals)
            if nm.startswith("v(") and ".m" not in nm and not nm.startswith("v(m.") and keep(nm[2:-1])]
