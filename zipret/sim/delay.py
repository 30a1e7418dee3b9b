"""Propagation delay of a one-input row cell, ours and the kit's, extracted the same way, on one
bench: ideal ramp (RAMP 20-80 %) on the input, a capacitive load on the output, 50 % to 50 %."""
import os
import re
import shutil
import tempfile
from pathlib import Path

from ..checks.extract import tidy
from ..checks.tools import PDK, require, run
from .bench import subckt_ports
from .corners import corner
from .spice import control, lib, ngspice

RAMP = 60e-12


def extract_kit_cell(name: str, out: Path) -> Path:
    """A kit cell's Magic 'rc' netlist (comparison only), tidied like our own (checks.extract.tidy:
    the capacitors in canonical order; ext2spice writes them in another order from run to run, and the
    kit's four-flop chain energy moved in its fourth digit with it). Extracted in a folder of its
    own and moved into place whole: parallel workers may ask for the same file."""
    require("magic")
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{name}.", dir=out.parent))
    try:
        net = tmp / out.name
        env = dict(os.environ, GDS=str(PDK / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"), TOP=name,
                   OUT=str(net))
        run(["magic", "-dnull", "-noconsole", "-rcfile", str(PDK / "libs.tech/magic/sky130A.magicrc"),
             str(Path(__file__).parents[1] / "checks" / "tcl" / "extract_kit.tcl")], env=env, cwd=tmp,
            log=out.with_suffix(".log"))
        if not net.exists():
            raise RuntimeError(f"Magic wrote no netlist for kit cell {name}: see {out.with_suffix('.log')}")
        tidy(net)
        os.replace(net, out)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return out


def delays(cells, corner_name: str, load: float, work: Path):
    """cells: [(label, netlist, subckt, in_pin, out_pin, inverting)] -> {label: (rise, fall) s}."""
    require("ngspice")
    proc, vdd, temp = corner(corner_name)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    full = RAMP / 0.6
    t1, t2 = 1e-9, 3e-9
    L = [f"* delays at {corner_name}, load {load * 1e15:.1f} fF",
         lib(proc), f".temp {temp}",
         f"VPWR VPWR 0 {vdd}", "VGND VGND 0 0", "VKAGND KAGND 0 0",
         f"VIN in 0 PWL(0 0 {t1:.4e} 0 {t1 + full:.4e} {vdd} {t2:.4e} {vdd} {t2 + full:.4e} 0)"]
    meas = []
    for k, (label, net, sub, a, y, inverting) in enumerate(cells):
        L.append(f".include {net}")
        conn = {"VPB": "VPWR", "VNB": "VGND", "KAPWR": "VPWR", a: "in", y: f"out{k}"}
        ports = subckt_ports(Path(net), sub)
        L.append(f"X{k} {' '.join(conn.get(p, p) for p in ports)} {sub}")
        L.append(f"C{k} out{k} 0 {load}")
        e1, e2 = ("fall", "rise") if inverting else ("rise", "fall")
        meas.append(f"meas tran d{k}_in_rise trig v(in) val={vdd / 2} rise=1 targ v(out{k}) val={vdd / 2} {e1}=1")
        meas.append(f"meas tran d{k}_in_fall trig v(in) val={vdd / 2} fall=1 targ v(out{k}) val={vdd / 2} {e2}=1")
    L += control(["tran 1p 5n"] + meas)
    sp = work / f"delay_{corner_name}.spice"
    sp.write_text("\n".join(L) + "\n")
    p = ngspice(sp)
    v = {k: float(x) for k, x in re.findall(r"^(d\d+_in_\w+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)}
    out = {}
    for k, c in enumerate(cells):
        # output rise / fall
        r, f = (v[f"d{k}_in_fall"], v[f"d{k}_in_rise"]) if c[5] else (v[f"d{k}_in_rise"], v[f"d{k}_in_fall"])
        out[c[0]] = (r, f)
    return out
