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
    # always-on buffer: pull-down to KAGND (met2), so it drives with the footer (VGND) off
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


# Recipes whose layout the router cannot complete yet: built on request, not part of the library.
WIP = {
    # C1 = SAVE + SE, C2 = SE*bclk + NSE*SAVE (bclk: the clock as the secondary latches see it,
    # in phase with CLK; see cells/flops.md). Always-on: every pull-down goes to KAGND, so C1/C2
    # stay low (shadow latch isolated) with the footer off. Complements come out for the TGs.
    "c12gen_1": dict(kind="logic", inputs=["CLK", "SE", "SAVE"], outputs=["C1", "C1N", "C2", "C2N"],
                     function="C1 = SAVE | SE; C2 = SE & CLK | !SE & SAVE", always_on=True, units=[
                         inv("SE", "NSE", 1, "KAGND"), inv("CLK", "nclk", 1, "KAGND"),
                         inv("nclk", "bclk", 1, "KAGND"),
                         # NOR2(SAVE, SE) -> C1N
                         dict(gate="SAVE", n=("KAGND", "C1N"), p=("VPWR", "c1p"), wn=0.42, wp=0.79),
                         dict(gate="SE", n=("C1N", "KAGND"), p=("c1p", "C1N"), wn=0.42, wp=0.79),
                         inv("C1N", "C1", 1, "KAGND"),
                         # AOI22(SE, bclk; NSE, SAVE) -> C2N
                         dict(gate="SE", n=("KAGND", "a1"), p=("c2p", "VPWR"), wn=0.52, wp=0.79),
                         dict(gate="bclk", n=("a1", "C2N"), p=("VPWR", "c2p"), wn=0.52, wp=0.79),
                         dict(gate="NSE", n=("C2N", "a2"), p=("c2p", "C2N"), wn=0.52, wp=0.79),
                         dict(gate="SAVE", n=("a2", "KAGND"), p=("C2N", "c2p"), wn=0.52, wp=0.79),
                         inv("C2N", "C2", 1, "KAGND")]),
}


def cell_name(key: str) -> str:
    return f"{LIB}__{key}"


def ports(key: str) -> list[str]:
    r = RECIPES[key]
    sig = r.get("inputs", []) + r.get("outputs", [])
    pw = ["VGND", "VNB", "VPB", "VPWR"]
    if r.get("always_on") or r["kind"] == "tap":
        pw = ["KAGND"] + pw
    if r["kind"] == "tap":
        return ["KAGND", "VNB", "VPB", "VPWR", "VGND"]
    return sig + pw
