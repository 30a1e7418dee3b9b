"""Test code: a flop timing and leakage bench of its own, sharing no code with zipret.sim (its own
stimulus, deck, measurement and search; the deck header, PWL writer, port reader and ngspice call
are tests/indep_energy.py's), that reports/compare.md's flop figures are checked against. Only the
extracted netlists (a .spice path and a subckt name: nothing is extracted here) and the kit's models
are shared.

Bench (compare.md's header): 60 ps 20-80 % ramps (100 ps 0-100 %, as zipret's benches write
them), 4 fF on Q and on SQ, SE = SAVE = RESTORE = SI = SCE = SCD = 0, VGND at ground, gmin 1e-15.
- timing() (tcq(), setup(), hold(), dq() read it): one flop in one ngspice process in pipe mode
  (the models, 8-10 s of a run's CPU, read once), D's PWL altered between transients.
  clk-to-Q: clock 50 % to Q 50 %, D set 2 ns before the edge (settled: 1 ns must agree within
  1 %); "r"/"f": Q (and D) rising/falling. Setup and hold of each D value by bisection (a fixed
  count of halvings) to the 10 % push-out limit (1.1 x clk-to-Q), the last bracket interpolated
  linearly in clk-to-Q. Setup "r": D rises at edge - s and stays. Hold "r": D = 1 captured (it
  rose 1 ns before the edge, or 1 ns before it falls when that is earlier) and falls at edge + h:
  compare.md's hold r is D falling after the edge, hold f is D rising after it. Largest time step
  10 ps (zipret's bench allows 50 ps: see TMAX).
- leakage(), sleep(): one deck, one run (_rest), a flop per state and mode, each on supplies, clock
  and D of its own, held 1 ms in a Gear transient; the current averaged over its last 5 us.
  Leakage: the state captured by one clock pulse, clock low; (VPWR + VPB) x VDD. Sleep (cells with
  SAVE): clock high, D captured, a SAVE pulse, then VGND driven to VDD (6-7 ns); the current drawn
  from VPWR, VPB and VGND (all at VDD) into the true ground, x VDD, the worse stored state.
STATS: per function, [ngspice processes, their CPU seconds (children's rusage), transients].
Cost a cell and point (this machine, two at a time): timing() 1 process, 46 transients, 16-27 CPU s
for the kit's flops, 35 s sdrff_1, 41-50 s bpsdrff_1; leakage() with sleep() 1 run, 8-10 s the kit's,
15-20 s ours (8-10 s of any run is ngspice reading the kit's models).
"""
import functools
import re
import resource
import subprocess
from pathlib import Path

import indep_energy as IE

FULL = 100e-12          # s, 0-100 % of a 60 ps 20-80 % ramp
LOAD = 4e-15
LOW = ("SE", "SI", "SAVE", "RESTORE", "SCE", "SCD")
TE = 5.2e-9             # measured clock edge start: after the init edge (1 ns), its 2 ns high and fall
EDGE = TE + FULL / 2    # its 50 % point, the origin of setup, hold and clk-to-Q
WINDOW = 2e-9           # the clock stays high this long after the edge; Q must settle within it
LONG = (2e-9, 1e-9)     # settled setup, and the shorter one that must agree with it
HOLD_SU = 1e-9          # hold: D's captured pulse is this long (compare.md's settled setup)
PUSH = 1.10
# s, largest time step: 4 ps moves nothing by more than 0.2 ps; 50 ps (zipret's bench) moves clk-to-Q
# up to 1 %, hold up to 10 ps and makes clk-to-Q against setup jagged (dfxtp_1 at tt_125C)
TMAX = 10e-12
STATS = {}


def _run(what: str, deck: str, work: Path) -> dict:
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        return IE.run(deck, work)
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        s = STATS.setdefault(what, [0, 0.0, 0])
        s[0] += 1
        s[1] += after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        s[2] += 1


def _dut(net, cell, k, conn, vdd):
    """One instance: CLK/D/Q/SQ on nodes of instance k unless `conn` names them; held pins low."""
    pins = IE.ports(net, cell)
    m = {"CLK": "clk", "D": f"d{k}", "Q": f"q{k}", "SQ": f"sq{k}", **{p: "lo" for p in LOW}, **conn}
    out = [f"X{k} {' '.join(m.get(p, p) for p in pins)} {cell}", f"Cq{k} {m['Q']} 0 {LOAD}"]
    return out + ([f"Csq{k} {m['SQ']} 0 {LOAD}"] if "SQ" in pins else [])


def _head(net, corner):
    lines, vdd = IE._head(corner, [net])
    return lines + [".option gmin=1e-15", "Vlo lo 0 0", "Vs_VGND VGND 0 0"], vdd


class _Session:
    """One ngspice process in pipe mode on one deck (models read once): each capture alters D's
    PWL, runs the transient and measures, the search deciding the next from the last."""

    def __init__(self, deck: str, work: Path):
        work.mkdir(parents=True, exist_ok=True)
        (work / "deck.spice").write_text(deck)
        self.log = open(work / "deck.log", "w")
        self.p = subprocess.Popen(["ngspice", "-n", "-p", "deck.spice"], cwd=work, text=True,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.runs = 0

    def do(self, cmds: list[str]) -> dict:
        self.p.stdin.write("\n".join(cmds + ["echo @@done"]) + "\n")
        self.p.stdin.flush()
        got = {}
        for line in self.p.stdout:
            self.log.write(line)
            if line.startswith("@@done"):
                return got
            m = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if m:
                got[m[1]] = float(m[2])
        raise RuntimeError(f"ngspice ended: see {self.log.name}")

    def close(self, what):
        self.p.stdin.write("quit\n")
        self.p.stdin.close()
        self.p.wait()
        self.log.close()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        s = STATS.setdefault(what, [0, 0.0, 0])
        s[0] += 1
        s[1] += after.ru_utime + after.ru_stime - self.before.ru_utime - self.before.ru_stime
        s[2] += self.runs


def _d_values(v, a, b, vdd):
    """D = !v, v from edge + a to edge + b (50 % points; b None: to the end), as PWL pairs."""
    b = 1.0 if b is None else b
    t = [0, EDGE + a - FULL / 2, EDGE + a + FULL / 2, EDGE + b - FULL / 2, EDGE + b + FULL / 2]
    return [x for pair in zip(t, [1 - v, 1 - v, v, v, 1 - v]) for x in (pair[0], pair[1] * vdd)]


def _bench(net, cell, corner, work):
    """One flop; the clock's init edge at 1 ns (high 2 ns: it captures !v), the measured edge's
    50 % at EDGE, the clock high to the end. -> (session, capture(v, a, b): clk-to-Q or None)."""
    lines, vdd = _head(net, corner)
    clk = [(0, 0), (1e-9, 1), (3e-9, 0), (TE, 1)]
    d0 = _d_values(1, -LONG[0], None, vdd)
    lines += [f"Vclk clk 0 {IE.pwl(clk, vdd, FULL)}", f"Vd0 d0 0 PWL({' '.join(f'{x:.6e}' for x in d0)})"]
    lines += _dut(net, cell, 0, {}, vdd) + [".end"]
    s = _Session("\n".join(lines) + "\n", work)
    s.do(["set num_threads=1"])

    def capture(v, a, b):
        """Q's 50 % after the edge's (None: Q not at v, or not staying, by WINDOW after it)."""
        # D must move after the init edge's clock has fallen (it has captured !v by then)
        assert EDGE + a - FULL / 2 >= 3e-9 + FULL - 1e-15
        s.runs += 1
        got = s.do([f"alter @vd0[pwl] = [ {' '.join(f'{x:.6e}' for x in _d_values(v, a, b, vdd))} ]",
                    f"tran 2p {EDGE + WINDOW:.4e} 0 {TMAX:.0e}",
                    f"meas tran t when v(q0)={vdd / 2} {'rise' if v else 'fall'}=1 td={TE - 0.5e-9:.4e}",
                    f"meas tran e find v(q0) at={EDGE + WINDOW - 0.1e-9:.4e}", "destroy all"])
        ok = "t" in got and "e" in got and abs(got["e"] - v * vdd) < 0.1 * vdd
        return got["t"] - EDGE if ok else None
    return s, capture


RANGE = {"setup": (-0.2e-9, 1.0e-9), "hold": (-0.6e-9, 0.3e-9)}   # where the flops' thresholds lie
HALVINGS = 9            # 1.2 ns (0.9 ns) -> 2.3 ps (1.8 ps), then interpolated


def _case(kind, v, x):
    """(value, D's 50 % start, its 50 % end) rel. the edge. Setup x: D changes to v at edge - x and
    stays. Hold x: D = v for HOLD_SU, back to !v at edge + x (compare.md's pulse: the settled setup
    kept beside a negative hold)."""
    return (v, -x, None) if kind == "setup" else (v, min(x, 0) - HOLD_SU, x)


@functools.lru_cache(maxsize=None)
def timing(net, cell, corner, work) -> dict:
    """{"tcq", "setup", "hold": {"r", "f"}} (s), one ngspice session, one flop: 4 reference captures,
    then per case (setup/hold x D value) the ends of its RANGE checked (setup's passing end is the
    1 ns reference) and HALVINGS bisection steps; the threshold interpolated linearly in clk-to-Q
    between the last failing and passing ends (the passing end where the failing did not capture)."""
    s, capture = _bench(net, cell, corner, Path(work))
    try:
        out = {"tcq": {}, "setup": {}, "hold": {}}
        for v, e in ((1, "r"), (0, "f")):
            long, short = (capture(v, -x, None) for x in LONG)
            if long is None or short is None or abs(short / long - 1) > 0.01:
                raise RuntimeError(f"{cell} {corner} {e}: clk-to-Q not settled ({long}, {short})")
            out["tcq"][e] = long
            limit = PUSH * long
            for kind in ("setup", "hold"):
                run = lambda x: capture(*_case(kind, v, x))
                (lo, hi), t_lo = RANGE[kind], run(RANGE[kind][0])
                t_hi = short if kind == "setup" else run(hi)     # setup's passing end: the 1 ns reference
                if (t_lo is not None and t_lo <= limit) or t_hi is None or t_hi > limit:
                    raise RuntimeError(f"{cell} {corner} {kind} {e}: not fail at {lo:.2e} and pass at {hi:.2e}")
                for _ in range(HALVINGS):
                    mid = (lo + hi) / 2
                    t = run(mid)
                    if t is not None and t <= limit:
                        hi, t_hi = mid, t
                    else:
                        lo, t_lo = mid, t
                out[kind][e] = hi if t_lo is None else lo + (limit - t_lo) * (hi - lo) / (t_hi - t_lo)
    finally:
        s.close("timing")
    return out


def tcq(net, cell, corner, work) -> dict:
    """Settled clk-to-Q, {"r": Q rising, "f": Q falling} (s) (timing(): its runs serve all three)."""
    return timing(net, cell, corner, work)["tcq"]


def setup(net, cell, corner, work) -> dict:
    """Setup, {"r": D rising, "f": D falling} (s)."""
    return timing(net, cell, corner, work)["setup"]


def hold(net, cell, corner, work) -> dict:
    """Hold, compare.md's columns: {"r": D = 1 captured, falling after the edge; "f": D = 0
    captured, rising after it} (s)."""
    return timing(net, cell, corner, work)["hold"]


def dq(net, cell, corner, work) -> dict:
    """D-to-Q per D edge: setup + settled clk-to-Q."""
    t = timing(net, cell, corner, work)
    return {e: t["setup"][e] + t["tcq"][e] for e in "rf"}


HOLD_T = 1e-3           # s, each state held in a Gear transient before the current is read


@functools.lru_cache(maxsize=None)
def _rest(net, cell, corner, work) -> dict:
    """One deck, one run: a flop for each state q of leakage ("leak", q) and, for a cell with SAVE,
    of sleep ("sleep", q), each on supplies, clock and D of its own (so each one's current is read
    apart), held HOLD_T. -> {(mode, q): (W drawn from its VDD-side sources, v(Q), v(SQ) or None)}."""
    lines, vdd = _head(net, corner)
    pins = IE.ports(net, cell)
    modes = [(m, q) for m in ("leak", "sleep") if m == "leak" or "SAVE" in pins for q in (0, 1)]
    meas, src = [], {}
    for k, (mode, q) in enumerate(modes):
        sleep = mode == "sleep"
        # leakage: one clock pulse captures q, clock left low; sleep: the clock stays high, a SAVE
        # pulse, then the switched domain collapses (VGND to VDD), as a long sleep leaves it
        clk = [(0, 0), (1e-9, 1)] + ([] if sleep else [(3e-9, 0)])
        vgnd = f"PWL(0 0 6e-9 0 7e-9 {vdd})" if sleep else "0"
        lines += [f"Vp{k} vpwr{k} 0 {vdd}", f"Vb{k} vpb{k} 0 {vdd}", f"Vg{k} vgnd{k} 0 {vgnd}",
                  f"Vclk{k} clk{k} 0 {IE.pwl(clk, vdd, FULL)}", f"Vd{k} d{k} 0 {q * vdd}"]
        conn = {"VPWR": f"vpwr{k}", "VPB": f"vpb{k}", "VGND": f"vgnd{k}", "CLK": f"clk{k}"}
        if sleep:
            lines.append(f"Vsave{k} save{k} 0 {IE.pwl([(0, 0), (2e-9, 1), (4e-9, 0)], vdd, FULL)}")
            conn["SAVE"] = f"save{k}"
        lines += _dut(net, cell, k, conn, vdd)
        # what zipret's figures count: VPWR + VPB in leakage, and VGND too in sleep (all at VDD)
        src[k] = [f"vp{k}", f"vb{k}"] + ([f"vg{k}"] if sleep else [])
        meas += [f"meas tran i_{v} avg i({v}) from={HOLD_T - 5e-6:.4e} to={HOLD_T:.4e}" for v in src[k]]
        meas += [f"meas tran vq{k} find v(q{k}) at={HOLD_T:.4e}"]
        meas += [f"meas tran vsq{k} find v(sq{k}) at={HOLD_T:.4e}"] if "SQ" in pins else []
    # Gear: trapezoidal rings on the long steps of a ms hold; only the last 1 % is kept
    lines += [".option method=gear", ".control", "set num_threads=1",
              f"tran 10p {HOLD_T:.4e} {0.99 * HOLD_T:.4e} {HOLD_T / 1000:.4e}", *meas, ".endc", ".end"]
    got = _run("rest", "\n".join(lines) + "\n", Path(work) / "rest")
    return {mode: (-sum(got[f"i_{v}"] for v in src[k]) * vdd, got[f"vq{k}"], got.get(f"vsq{k}"))
            for k, mode in enumerate(modes)}


def leakage(net, cell, corner, work) -> dict:
    """{"q0", "q1"}: W from VPWR + VPB holding Q = 0 / 1, clock low (_rest's one run)."""
    out = {}
    for q in (0, 1):
        w, vq, _ = _rest(net, cell, corner, work)[("leak", q)]
        if abs(vq - q * IE.point(corner)[2]) > 0.2:
            raise RuntimeError(f"{cell} {corner}: Q left state {q} ({vq:.3f} V)")
        out[f"q{q}"] = w
    return out


def sleep(net, cell, corner, work) -> float:
    """W into the true ground in sleep, the worse stored state; SQ (where the cell has it) must
    still hold it (_rest's one run)."""
    worst = 0.0
    for q in (0, 1):
        w, _, vsq = _rest(net, cell, corner, work)[("sleep", q)]
        if vsq is not None and abs(vsq - q * IE.point(corner)[2]) > 0.2:
            raise RuntimeError(f"{cell} {corner}: SQ lost state {q} in sleep ({vsq:.3f} V)")
        worst = max(worst, w)
    return worst
