"""Cell recipes: topology and sizes only. Generators in cells/generate.py turn them into layout.

A logic unit is one complementary pair: gate net, nfet (source, drain), pfet (source, drain) and
total widths (um); widths above the row's finger limit are folded into fingers.
"""
from ..tech.template import LIB

WN, WP = 0.52, 0.79          # one full finger of each type


def inv(stage_in, stage_out, fingers, ground="VGND"):
    return dict(gate=stage_in, n=(ground, stage_out), p=("VPWR", stage_out),
                wn=round(WN * fingers, 3), wp=round(WP * fingers, 3))


RECIPES = {
    "inv_1": dict(kind="logic", inputs=["A"], outputs=["Y"], function="Y = !A", units=[inv("A", "Y", 1)]),
    "inv_2": dict(kind="logic", inputs=["A"], outputs=["Y"], function="Y = !A", units=[inv("A", "Y", 2)]),
    "inv_4": dict(kind="logic", inputs=["A"], outputs=["Y"], function="Y = !A", units=[inv("A", "Y", 4)]),
    "buf_2": dict(kind="logic", inputs=["A"], outputs=["X"], function="X = A",
                  units=[inv("A", "n1", 1), inv("n1", "X", 2)]),
    "buf_4": dict(kind="logic", inputs=["A"], outputs=["X"], function="X = A",
                  units=[inv("A", "n1", 1), inv("n1", "X", 4)]),
    # always-on buffer: pull-down to KAGND (met3), so it drives with the footer (VGND) off
    "aobuf_2": dict(kind="logic", inputs=["A"], outputs=["X"], function="X = A", always_on=True,
                    units=[inv("A", "n1", 1, "KAGND"), inv("n1", "X", 2, "KAGND")]),
    # tie cells: a diode-connected device biases the gate of the output device
    "tiehi_1": dict(kind="logic", inputs=[], outputs=["HI"], function="HI = 1",
                    units=[dict(gate="t", n=("VGND", "t"), p=("VPWR", "HI"), wn=0.42, wp=0.42)]),
    "tielo_1": dict(kind="logic", inputs=[], outputs=["LO"], function="LO = 0",
                    units=[dict(gate="t", n=("VGND", "LO"), p=("VPWR", "t"), wn=0.42, wp=0.42)]),
    "tap_1": dict(kind="tap", sites=2),
    "fill_1": dict(kind="fill", sites=1),
    "fill_2": dict(kind="fill", sites=2),
    "fill_4": dict(kind="fill", sites=4),
}


# Cells from a hand-written transistor schematic (cells/flops.py): pairing.py pairs its devices by
# gate net, placement anneals the sequence (seeded), the router completes it. placement: the
# (seed, spread) tries in order; the first that routes is the cell (see `python -m zipret.cells.search`).
RECIPES["c12gen_1"] = dict(
    # C1 = SAVE + SE, C2 = SE*bclk + NSE*SAVE (bclk: the clock as the secondary latches see it,
    # in phase with CLK; see cells/flops.md). Always-on: every pull-down to KAGND, so C1/C2 are
    # driven with the footer off. Complements come out for the transmission gates.
    kind="logic", netlist="c12gen_1", inputs=["CLK", "SE", "SAVE"], outputs=["C1", "C1N", "C2", "C2N"],
    function="C1 = SAVE | SE; C2 = SE & CLK | !SE & SAVE", always_on=True, model="flops.v",
    placement=[(3, 0.3), (2, 0.3)])


# The first-release flops (cells/flops.py, flops.md). A flop joins the library once a placement of
# it routes (its `placement` list is not empty); `python -m zipret.cells.search` looks for one.
FLOPS = {
    "bpsdrff_1": dict(kind="logic", netlist="bpsdrff_1", inputs=["CLK", "D", "RESTORE", "SAVE", "SE", "SI"],
                      outputs=["Q", "SQ"], kagnd=True, model="flops.v", stimulus="bpsdrff_modes.stim",
                      router="grid", placement=[(8, 1.0), (3, 1.0)]),
    "sdrff_1": dict(kind="logic", netlist="sdrff_1", inputs=["CLK", "D", "RESTORE", "SAVE", "SE", "SI"],
                    outputs=["Q"], kagnd=True, model="flops.v", stimulus="sdrff_modes.stim", router="grid",
                    placement=[(2, 0.0), (3, 0.0)]),
}
RECIPES.update({k: v for k, v in FLOPS.items() if v["placement"]})


def cell_name(key: str) -> str:
    return f"{LIB}__{key}"


def ports(key: str) -> list[str]:
    r = RECIPES[key]
    sig = r.get("inputs", []) + r.get("outputs", [])
    pw = ["VGND", "VNB", "VPB", "VPWR"]
    if r.get("always_on") or r.get("kagnd") or r["kind"] == "tap":
        pw = ["KAGND"] + pw
    if r["kind"] == "tap":
        return ["KAGND", "VNB", "VPB", "VPWR", "VGND"]
    return sig + pw
