"""Timed benches for sequential cells: one stimulus (steps of held input values) drives the Verilog
model under iverilog and the netlist under ngspice; every output is compared at the end of every
step, except where the model says X (state lost with the footer off)."""
import re
from pathlib import Path

from ..checks.tools import require, run
from .corners import corner
from .levels import level
from .spice import control, lib, ngspice

RAMP = 60e-12
FOOTER_W = 4.0        # um, the footer nfet between the cell's VGND and true ground
RISE_R = 20e3         # ohm: with the footer off, VGND is pulled towards VPWR (the virtual
                      # ground has risen: the worst case for what is not retained)


def run_model(module: str, verilog: Path, inputs, outputs, steps, work: Path):
    require("iverilog")
    work.mkdir(parents=True, exist_ok=True)
    tb = ["`timescale 1ns / 1ps", "module tb;", f"reg {', '.join(inputs)}, VGND;",
          f"wire {', '.join(outputs)};", "supply1 VPWR, VPB; supply0 VNB, KAGND;",
          f"{module} dut (.KAGND(KAGND), .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR), "
          + ", ".join(f".{p}({p})" for p in inputs + outputs) + ");", "initial begin"]
    for dur, vals in steps:
        for k, v in vals.items():
            tb.append(f"  {'VGND' if k == 'FOOT' else k} = {1 - v if k == 'FOOT' else v};")
        tb.append(f"  #{dur};")
        tb.append('  $display("OUT ' + " ".join("%b" for _ in outputs) + '"' +
                  "".join(f", {o}" for o in outputs) + ");")
    tb += ["  $finish;", "end", "endmodule"]
    (work / "tb.v").write_text("\n".join(tb) + "\n")
    run(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", str(work / "tb.vvp"), str(work / "tb.v"),
         str(verilog)], log=work / "iverilog.log")
    p = run(["vvp", "-n", str(work / "tb.vvp")], log=work / "vvp.log")
    return [l.split()[1:] for l in p.stdout.splitlines() if l.startswith("OUT")]


def ramp_values(points, slew, vdd) -> list[float]:
    """[(t, 0/1)] held values -> PWL (time, value) pairs, flat, whose edges have 20-80 % slews of
    `slew` (full swing slew / 0.6), each starting at its t. One writer for the comparison, sizing and
    Liberty benches (ramp_pwl for a deck's source, the values for an `alter`)."""
    full = slew / 0.6
    out, prev = [], None
    for t, v in points:
        if prev is None:
            out += [0.0, v * vdd]
        elif v != prev:
            out += [t, prev * vdd, t + full, v * vdd]
        prev = v
    return out


def ramp_pwl(points, slew, vdd):
    """ramp_values as a source's PWL(...), in the format the decks have always had."""
    v = ramp_values(points, slew, vdd)
    return "PWL(" + " ".join([f"0 {v[1]}"] + [f"{v[i]:.6e} {v[i + 1]} {v[i + 2]:.6e} {v[i + 3]}"
                                             for i in range(2, len(v), 4)]) + ")"


def pwl_sources(pins, steps, vdd):
    """PWL voltage sources for stepped inputs [(ns, {pin: 0/1})] and the end time (ns) of every
    step; each change ramps over RAMP from the step's start."""
    t, times, state = 0.0, [], {}
    waves = {k: [] for k in pins}
    for dur, vals in steps:
        for k, v in vals.items():
            prev = state.get(k)
            if prev is None:
                waves[k].append(f"0 {v * vdd}")
            elif prev != v:
                waves[k].append(f"{t * 1e-9:.4e} {prev * vdd} {t * 1e-9 + RAMP:.4e} {v * vdd}")
            state[k] = v
        t += dur
        times.append(t)
    return [f"V{k} {k} 0 PWL({' '.join(w)})" for k, w in waves.items()], times


def spice_deck(subckt: str, ports: list[str], netlist: Path, inputs, outputs, steps, corner_name,
               load=4e-15):
    proc, vdd, temp = corner(corner_name)
    lines = [f"* {subckt} at {corner_name}", lib(proc),
             f".include {netlist}", f".temp {temp}", ".option gmin=1e-15",
             f"VPWR VPWR 0 {vdd}", f"VPB VPB 0 {vdd}", "VNB VNB 0 0", "VKAGND KAGND 0 0",
             f"Xfoot VGND FOOT 0 0 sky130_fd_pr__nfet_01v8 w={FOOTER_W} l=0.15",
             f"Rrise VGND VPWR {RISE_R}"]
    sources, times = pwl_sources(inputs + ["FOOT"], [(d, v) for d, v in steps], vdd)
    lines += sources
    t = times[-1]
    for o in outputs:
        lines.append(f"C{o} {o} 0 {load}")
    lines.append(f"Xdut {' '.join(ports)} {subckt}")
    meas = [f"meas tran v_{o}_{i} find v({o}) at={(ti - 0.05) * 1e-9:.4e}"
            for i, ti in enumerate(times) for o in outputs]
    lines += control([f"tran 10p {t * 1e-9:.4e}"] + meas)
    return "\n".join(lines) + "\n", vdd


def compare(subckt, ports, netlist: Path, verilog: Path, inputs, outputs, steps, corner_name, work: Path):
    """Returns (mismatches, compared, report)."""
    require("ngspice")
    work = Path(work).resolve()
    exp = run_model(subckt, verilog, inputs, outputs, steps, work)
    text, vdd = spice_deck(subckt, ports, Path(netlist).resolve(), inputs, outputs, steps, corner_name)
    sp = work / f"{corner_name}.spice"
    sp.write_text(text)
    p = ngspice(sp)
    vals = dict(re.findall(r"^(v_\w+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M))
    bad, n, rep = [], 0, []
    for i, row in enumerate(exp):
        for o, want in zip(outputs, row):
            v = vals.get(f"v_{o.lower()}_{i}")
            if v is None:
                bad.append(f"step {i}: {o} not measured")
                continue
            v = float(v)
            got = level(v, vdd)
            rep.append(f"step {i:3d} {o}={v:.3f} V model {want}")
            if want in "01":
                n += 1
                if got != want:
                    bad.append(f"step {i}: {o} = {v:.3f} V, model {want}")
    return bad, n, rep


def load_steps(path: Path):
    """Stimulus file: '<ns> PIN=v ...' a line; '#' comments."""
    steps = []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        dur, *rest = line.split()
        vals = {}
        for tok in rest:
            k, _, v = tok.partition("=")
            if v not in ("0", "1"):
                raise ValueError(f"{path}:{n}: bad value in {tok!r}")
            vals[k] = int(v)
        steps.append((float(dur), vals))
    return steps
