"""Extracted-netlist benches: ngspice drives every input pattern; iverilog runs the Verilog model
on the same patterns for the expected values (the truth table is never retyped)."""
import itertools
import re
from pathlib import Path

from ..cells.recipes import RECIPES, cell_name
from ..checks.tools import require, run
from .corners import corner
from .levels import LOGIC, TIE, level
from .spice import control, lib, ngspice

STEP = 2.0e-9      # each pattern is held this long
RAMP = 60e-12
LOAD = 4e-15       # on every output


def patterns(key):
    ins = RECIPES[key].get("inputs", [])
    # every pattern, and every single-input transition in and out of each: a walk over the cube
    pats = list(itertools.product((0, 1), repeat=len(ins)))
    walk = []
    for p in pats:
        walk += [p] + [tuple(b ^ (j == i) for j, b in enumerate(p)) for i in range(len(ins))] + [p]
    return ins, walk or [()]


def expected(key, verilog: Path, work: Path):
    """Run the Verilog model under iverilog on the walk; returns a list of {output: 0/1}."""
    require("iverilog")
    ins, walk = patterns(key)
    outs = RECIPES[key].get("outputs", [])
    name = cell_name(key)
    tb = [f"module tb; reg {', '.join(ins) if ins else 'unused'}; wire {', '.join(outs)};",
          f"{name} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});", "initial begin"]
    for pat in walk:
        tb += [f"  {p} = {v};" for p, v in zip(ins, pat)]
        tb.append("  #1 $display(\"OUT " + " ".join("%b" for _ in outs) + "\"" +
                  "".join(f", {o}" for o in outs) + ");")
    tb += ["  $finish;", "end", "endmodule"]
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb.v").write_text("\n".join(tb) + "\n")
    run(["iverilog", "-g2012", "-o", str(work / "tb.vvp"), str(work / "tb.v"), str(verilog)],
        log=work / "iverilog.log")
    p = run(["vvp", "-n", str(work / "tb.vvp")], log=work / "vvp.log")
    rows = [l.split()[1:] for l in p.stdout.splitlines() if l.startswith("OUT")]
    if len(rows) != len(walk):
        raise RuntimeError(f"{name}: iverilog gave {len(rows)} rows for {len(walk)} patterns")
    return walk, [{o: (v if v in "01" else "x") for o, v in zip(outs, r)} for r in rows]


def subckt_ports(netlist: Path, name: str):
    text = netlist.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"{netlist}: no .subckt {name}")
    ports = m.group(1).split()
    # continuation lines
    rest = text[m.end():].splitlines()[1:]
    for l in rest:
        if l.startswith("+"):
            ports += l[1:].split()
        else:
            break
    return ports


def deck(key, netlist: Path, corner_name: str, walk, vgnd_off=False):
    proc, vdd, temp = corner(corner_name)
    name = cell_name(key)
    ins = RECIPES[key].get("inputs", [])
    outs = RECIPES[key].get("outputs", [])
    lines = [f"* {name} at {corner_name}" + (" with VGND off (footer open)" if vgnd_off else ""),
             lib(proc),
             f".include {netlist}", f".temp {temp}", ".option gmin=1e-15",
             f"VPWR VPWR 0 {vdd}", f"VPB VPB 0 {vdd}", "VNB VNB 0 0", "VKAGND KAGND 0 0"]
    # footer open: the switched ground floats up; model the worst case, tied to VPWR
    lines.append(f"VVGND VGND 0 {vdd if vgnd_off else 0}")
    t_end = STEP * len(walk)
    for i, p in enumerate(ins):
        pts, prev = [], walk[0][i]
        pts.append(f"0 {prev * vdd}")
        for k, pat in enumerate(walk[1:], 1):
            if pat[i] != prev:
                t = k * STEP
                pts.append(f"{t:.4e} {prev * vdd} {t + RAMP:.4e} {pat[i] * vdd}")
                prev = pat[i]
        lines.append(f"V{p} {p} 0 PWL({' '.join(pts)})")
    for o in outs:
        lines.append(f"C{o} {o} 0 {LOAD}")
    ports = subckt_ports(netlist, name)
    lines.append(f"Xdut {' '.join(ports)} {name}")
    meas = []
    for k in range(len(walk)):
        t = (k + 0.95) * STEP
        for o in outs:
            meas.append(f"meas tran v_{o}_{k} find v({o}) at={t:.4e}")
    meas.append("meas tran ivdd avg i(VPWR) from=0 to={:.4e}".format(t_end))
    lines += control([f"tran 5p {t_end:.4e}"] + meas)
    return "\n".join(lines) + "\n", vdd


MIN_COMPARED = 40    # a flop stimulus shorter than this cannot visit every mode and transition
LEAK_LIMIT = 10e-12   # A: a tap or fill cell must not draw more than this from any supply


def leakage(key, netlist: Path, corner_name: str, work: Path):
    """Device-less cells: DC current from each supply with the cell powered."""
    proc, vdd, temp = corner(corner_name)
    name = cell_name(key)
    ports = subckt_ports(netlist, name)
    src = {"VPWR": vdd, "VPB": vdd, "VGND": 0, "VNB": 0, "KAGND": 0}
    lines = [f"* {name} supply leakage at {corner_name}",
             lib(proc), f".include {netlist}",
             f".temp {temp}", ".option gmin=1e-15"]
    lines += [f"V{p} {p} 0 {src[p]}" for p in ports]
    lines += [f"Xdut {' '.join(ports)} {name}"] + control(["op"] + [f"print i(V{p})" for p in ports])
    work.mkdir(parents=True, exist_ok=True)
    sp = work / f"{corner_name}.spice"
    sp.write_text("\n".join(lines) + "\n")
    p = ngspice(sp)
    cur = {m[0].upper(): float(m[1]) for m in re.findall(r"i\(v(\w+)\)\s*=\s*([-+0-9.eE]+)", p.stdout, re.I)}
    return supply_faults(cur, ports), [f"I({k}) = {v:.3e} A" for k, v in cur.items()]


def supply_faults(cur: dict, ports: list) -> list[str]:
    """Each supply on its own over LEAK_LIMIT, and every port measured (a supply not read proves
    nothing)."""
    bad = [f"{k}: {v:.3e} A" for k, v in cur.items() if abs(v) > LEAK_LIMIT]
    if sorted(cur) != sorted(p.upper() for p in ports):
        bad.append(f"measured {sorted(cur)} of {ports}")
    return bad


STIMULI = Path(__file__).resolve().parents[2] / "tests" / "cases"


def sequential(key, netlist: Path, verilog: Path, corner_name: str, work: Path):
    """A flop: the recipe's stimulus (every mode and transition, footer off included) on the
    extracted netlist against the Verilog model."""
    from .seq import compare, load_steps
    r = RECIPES[key]
    name = cell_name(key)
    steps = load_steps(STIMULI / r["stimulus"])
    bad, n, rep = compare(name, subckt_ports(netlist, name), netlist, verilog, r["inputs"], r["outputs"],
                          steps, corner_name, work)
    return bad + count_faults(n), rep


def count_faults(n: int) -> list[str]:
    """A flop's bench compared fewer than MIN_COMPARED values: too short to prove the modes."""
    return [f"only {n} values compared: the stimulus is too short to prove the modes"] if n < MIN_COMPARED else []


def simulate(key, netlist: Path, verilog: Path, corner_name: str, work: Path, vgnd_off=False):
    """Returns (mismatches, report lines)."""
    require("ngspice")
    work = Path(work).resolve()
    if not RECIPES[key].get("outputs"):
        return leakage(key, Path(netlist).resolve(), corner_name, work)
    if RECIPES[key].get("stimulus"):
        return sequential(key, Path(netlist).resolve(), verilog, corner_name, work)
    walk, exp = expected(key, verilog, work)
    text, vdd = deck(key, Path(netlist).resolve(), corner_name, walk, vgnd_off)
    tag = corner_name + ("_vgndoff" if vgnd_off else "")
    work = Path(work).resolve()
    sp = work / f"{tag}.spice"
    sp.write_text(text)
    p = ngspice(sp)
    vals = dict(re.findall(r"^(v_\w+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M))
    bad, rep = [], []
    for k, e in enumerate(exp):
        for o, want in e.items():
            key_ = f"v_{o.lower()}_{k}"
            if key_ not in vals:
                bad.append(f"step {k}: {o} not measured")
                continue
            v = float(vals[key_])
            got = level(v, vdd, LOGIC if RECIPES[key].get("inputs") else TIE)
            rep.append(f"step {k} in={walk[k]} {o}={v:.3f} V expect {want}")
            if got != want:
                bad.append(f"step {k} in={walk[k]}: {o}={v:.3f} V, model says {want}")
    return bad, rep
