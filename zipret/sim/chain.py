"""Proof benches on Magic-extracted netlists: a four-flop scan chain whose Q outputs drive
inverters (the combinational logic, D = !Q), shifted, captured, put to sleep with the footer off and
restored (tests/cases/chain.stim). The chain's Verilog model (the cells' models from lib/, run by
iverilog on the same stimulus) gives the expected chain output and every Q at the end of every step;
ngspice runs the extracted cells (with C) at the corner. Also measured: each Q's swing inside the
shift window, the energy drawn from VPWR in it, and VGND at the end of the sleep window."""
import re
from pathlib import Path

from ..cells.generate import build, write_gds
from ..cells.recipes import cell_name
from ..checks.extract import extract
from ..checks.tools import require, run
from .bench import subckt_ports
from .corners import corner
from .levels import level
from .spice import control, lib, ngspice
from .seq import FOOTER_W, RISE_R, pwl_sources

STAGES = 4
# every supply the chain's cells draw from, at its voltage in VDD: the shift energy is the sum over
# all of them (the extracted flops join VPWR to VPB through their in-cell taps and return the
# always-on parts' current through KAGND; the grounds deliver nothing but are integrated all the same)
SUPPLIES = {"VPWR": 1, "VPB": 1, "VNB": 0, "KAGND": 0}
PERIOD = 4.0         # ns: the stimulus' clock period (two 2 ns steps)
SETTLE = 0.2         # ns: a window's stillness is judged this long after its first step's edges
LOAD = "inv_1"
CONE_FANOUT = 4
CONE_LEVELS = 2      # the shift-energy benches' logic cone on Q: 4 + 16 inv_1 (cone)
# temperatures of the proofs, at tt and ss
PROOF = ("tt_n40C_1v80", "tt_027C_1v80", "tt_125C_1v80", "ss_n40C_1v60", "ss_027C_1v60", "ss_125C_1v60")
KIT_SCAN = "sky130_fd_sc_hd__sdfxtp_1"     # the kit's scan flop, on the same chain (energy only)
SCAN_OUT = {"bpsdrff_1": "SQ", "sdrff_1": "Q", KIT_SCAN: "Q"}
STIM = Path(__file__).resolve().parents[2] / "tests" / "cases" / "chain.stim"
INPUTS = ("CLK", "SE", "SAVE", "RESTORE", "SIN", "FOOT")


def load(path=STIM):
    """[(ns, {pin: 0/1}, opens, closes)]: '[name' opens a window at the step's start, ']name' closes
    it at the step's end."""
    steps = []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        dur, *rest = line.split()
        vals, opens, closes = {}, [], []
        for tok in rest:
            if tok[0] == "[":
                opens.append(tok[1:])
            elif tok[0] == "]":
                closes.append(tok[1:])
            else:
                k, _, v = tok.partition("=")
                if k not in INPUTS or v not in ("0", "1"):
                    raise ValueError(f"{path}:{n}: bad token {tok!r}")
                vals[k] = int(v)
        steps.append((float(dur), vals, opens, closes))
    return steps


def netlists(flop: str, work: Path) -> dict:
    """Magic 'rc' netlists of the flop and of the load inverter."""
    work.mkdir(parents=True, exist_ok=True)
    out = {}
    for key in (flop, LOAD):
        if key == KIT_SCAN:
            from .delay import extract_kit_cell
            out[key] = extract_kit_cell(key, work / f"{key}.spice")
            continue
        v = build(key)
        g = work / f"{v.name}.gds"
        write_gds(v, g)
        out[key] = extract(g, v.name, g.with_suffix(".spice"), "rc")
    return out


def _nets(flop, k):
    si = "SIN" if k == 0 else f"{SCAN_OUT[flop].lower()}{k - 1}"
    return {"CLK": "CLK", "D": f"d{k}", "SI": si, "SCD": si, "SCE": "SE", "SE": "SE", "SAVE": "SAVE", "RESTORE": "RESTORE",
            "Q": f"q{k}", "SQ": f"sq{k}", "KAGND": "KAGND", "VGND": "VGND", "VNB": "VNB", "VPB": "VPB",
            "VPWR": "VPWR"}


def outputs(flop):
    return [f"q{k}" for k in range(STAGES)] + [f"{SCAN_OUT[flop].lower()}{STAGES - 1}"]


def model(flop: str, verilog: Path, steps, work: Path):
    """Expected outputs at the end of every step from the cells' Verilog models."""
    require("iverilog")
    outs = outputs(flop)
    tb = ["`timescale 1ns / 1ps", "module tb;", "reg CLK, SE, SAVE, RESTORE, SIN, vg;", "wire VGND = vg;",
          "supply1 VPWR, VPB; supply0 VNB, KAGND;",
          f"wire {', '.join(f'd{k}, q{k}, sq{k}' for k in range(STAGES))};"]
    for k in range(STAGES):
        n = _nets(flop, k)
        pins = ["CLK", "D", "RESTORE", "SAVE", "SE", "SI", "Q"] + (["SQ"] if flop == "bpsdrff_1" else [])
        tb.append(f"{cell_name(flop)} f{k} (.KAGND(KAGND), .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR), "
                  + ", ".join(f".{p}({n[p]})" for p in pins) + ");")
        tb.append(f"{cell_name(LOAD)} i{k} (.VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR), .A(q{k}), .Y(d{k}));")
    tb.append("initial begin")
    for dur, vals, _, _ in steps:
        for k, v in vals.items():
            tb.append(f"  {'vg' if k == 'FOOT' else k} = {1 - v if k == 'FOOT' else v};")
        tb.append(f"  #{dur};")
        tb.append('  $display("OUT ' + " ".join("%b" for _ in outs) + '"' + "".join(f", {o}" for o in outs) + ");")
    tb += ["  $finish;", "end", "endmodule"]
    work.mkdir(parents=True, exist_ok=True)
    (work / "chain_tb.v").write_text("\n".join(tb) + "\n")
    run(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", str(work / "chain.vvp"), str(work / "chain_tb.v"),
         str(verilog)], log=work / "iverilog.log")
    p = run(["vvp", "-n", str(work / "chain.vvp")], log=work / "vvp.log")
    rows = [l.split()[1:] for l in p.stdout.splitlines() if l.startswith("OUT")]
    if len(rows) != len(steps):
        raise RuntimeError(f"chain model gave {len(rows)} rows for {len(steps)} steps")
    return rows


def cone(k: int, levels: int, iname: str, ip: list[str], wire_c: float) -> list[str]:
    """The logic cone on q<k> for the shift-energy bench: a fan-out-of-CONE_FANOUT tree of inv_1,
    `levels` deep (4 + 16 inverters for two levels), each net loaded by `wire_c` of wire."""
    lines, front = [], [f"q{k}"]
    for lev in range(levels):
        nxt = []
        for a in front:
            for j in range(CONE_FANOUT):
                y = f"{a}_c{j}"
                m = {"A": a, "Y": y, "VGND": "VGND", "VNB": "VNB", "VPB": "VPB", "VPWR": "VPWR"}
                lines += [f"Xcone_{y} {' '.join(m[p] for p in ip)} {iname}", f"Cw_{y} {y} 0 {wire_c}"]
                nxt.append(y)
        front = nxt
    return lines


def deck(flop: str, nets: dict, steps, corner_name: str, load_c=2e-15, levels=0, probes=None):
    proc, vdd, temp = corner(corner_name)
    fname, iname = (flop if flop == KIT_SCAN else cell_name(flop)), cell_name(LOAD)
    lines = [f"* {STAGES}-flop chain of {fname} at {corner_name}",
             lib(proc),
             f".include {nets[flop]}", f".include {nets[LOAD]}", f".temp {temp}", ".option gmin=1e-15",
             *[f"V{n} {n} 0 {v * vdd}" for n, v in SUPPLIES.items()],
             f"* footer nfet W={FOOTER_W} um between the cells' VGND and ground; with it off, the rest of the",
             f"* gated block's leakage is lumped as {RISE_R / 1e3:.0f} kohm from VGND to a source of its own",
             "* (VRISE, at VDD): the gated block's current, never counted as the chain's",
             f"Xfoot VGND FOOT 0 0 sky130_fd_pr__nfet_01v8 w={FOOTER_W} l=0.15", f"VRISE rise 0 {vdd}",
             f"Rrise VGND rise {RISE_R}"]
    sources, ends = pwl_sources(INPUTS, [(d, v) for d, v, _, _ in steps], vdd)
    lines += sources
    t, win = ends[-1], {}
    for (dur, _, opens, closes), end in zip(steps, ends):
        for w in opens:
            win[w] = [end - dur, None]     # whole steps: the energy of whole clock periods
        for w in closes:
            win[w][1] = end
    fp, ip = subckt_ports(nets[flop], fname), subckt_ports(nets[LOAD], iname)
    for k in range(STAGES):
        n = _nets(flop, k)
        lines.append(f"Xf{k} {' '.join(n[p] for p in fp)} {fname}")
        m = {"A": f"q{k}", "Y": f"d{k}", "VGND": "VGND", "VNB": "VNB", "VPB": "VPB", "VPWR": "VPWR"}
        lines.append(f"Xi{k} {' '.join(m[p] for p in ip)} {iname}")
        lines.append(f"Cq{k} q{k} 0 {load_c}")
        lines += cone(k, levels, iname, ip, load_c)
    outs = outputs(flop)
    meas = [f"meas tran v_{o}_{i} find v({o}) at={(te - 0.05) * 1e-9:.4e}" for i, te in enumerate(ends) for o in outs]
    for w, (a, b) in win.items():
        for k in range(STAGES):
            # the swing from SETTLE after the first step's start: its own edges have settled
            meas += [f"meas tran {w}_max_q{k} max v(q{k}) from={(a + SETTLE) * 1e-9:.4e} to={b * 1e-9:.4e}",
                     f"meas tran {w}_min_q{k} min v(q{k}) from={(a + SETTLE) * 1e-9:.4e} to={b * 1e-9:.4e}"]
        meas += [f"meas tran {w}_q_{n} integ i(V{n}) from={a * 1e-9:.4e} to={b * 1e-9:.4e}" for n in SUPPLIES]
        meas += [f"meas tran {w}_vgnd find v(VGND) at={(b - 0.05) * 1e-9:.4e}"]
    a, b = win["shift"]
    for i, exprs in enumerate((probes or {}).values()):
        meas += [f"meas tran probe{i}_{j} integ {x} from={a * 1e-9:.4e} to={b * 1e-9:.4e}" for j, x in enumerate(exprs)]
    # max step 100 ps: the edges are breakpoints of the PWL sources, the long sleep needs no 10 ps steps
    lines += control([f"tran 10p {t * 1e-9:.4e} 0 100p"] + meas)
    return "\n".join(lines) + "\n", vdd, win


def run_chain(flop: str, corner_name: str, work: Path, verilog: Path, nets=None, levels=0, probes=None):
    """Returns a dict: mismatches (list), compared, swing (V per Q in the shift window), shift_energy
    (J per clock cycle of the chain over the shift window's whole periods, from every supply:
    SUPPLIES; shift_supplies: each supply's part), vgnd_sleep (V), vdd. levels: the depth of
    a logic cone of inv_1 on every Q (the shift-energy bench; 0 for the proofs). probes: {name:
    [current expressions]} integrated over the shift window and summed, x VDD, J per clock cycle
    (sim/breakdown.py: a class's supply in every flop) -> result["probes"]."""
    require("ngspice")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    steps = load()
    nets = nets or netlists(flop, work / "cells")
    # the kit flop has no retention and no model here: its chain is run for the shift energy only
    exp = model(flop, verilog, steps, work) if flop != KIT_SCAN else []
    text, vdd, win = deck(flop, nets, steps, corner_name, levels=levels, probes=probes)
    sp = work / f"chain_{corner_name}{f'_cone{levels}' if levels else ''}.spice"
    sp.write_text(text)
    p = ngspice(sp)
    vals = {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)}
    bad, n = [], 0
    for i, row in enumerate(exp):
        for o, want in zip(outputs(flop), row):
            v = vals.get(f"v_{o}_{i}")
            if v is None:
                bad.append(f"step {i}: {o} not measured")
                continue
            if want in "01":
                n += 1
                got = level(v, vdd)
                if got != want:
                    bad.append(f"step {i}: {o} = {v:.3f} V, model {want}")
    swing = {f"q{k}": vals[f"shift_max_q{k}"] - vals[f"shift_min_q{k}"] for k in range(STAGES)}
    a, b = win["shift"]
    cycles = round((b - a) / PERIOD)           # whole clock periods in the window
    # what each supply delivered (a source's current is positive into its + node: delivered = -integral)
    delivered = {s: -vals[f"shift_q_{s.lower()}"] * vdd * SUPPLIES[s] / cycles for s in SUPPLIES}
    probed = {name: sum(vals[f"probe{i}_{j}"] for j in range(len(x))) * vdd / cycles
              for i, (name, x) in enumerate((probes or {}).items())}
    return dict(mismatches=bad, compared=n, swing=swing, vdd=vdd, shift_supplies=delivered,
                shift_energy=sum(delivered.values()), vgnd_sleep=vals["sleep_vgnd"], probes=probed)
