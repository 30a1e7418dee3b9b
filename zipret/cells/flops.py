"""Hand-written transistor schematics of the first-release flops (pre-layout).

Topology is typed here device by device; the macros below only expand one line into the two to
four transistors of a textbook stage (inverter, transmission gate, tri-state inverter), named so
that every device keeps its role in its instance name. See cells/flops.md for the design notes.
"""
from ..tech.template import HVT_P_MAX

N, P, PH = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
WN, WP = 0.42, 0.42          # default widths (um): the smallest continuous-model width
L = 0.15
HVT_WP = HVT_P_MAX           # widest hvt p finger the template's hvtp box encloses
ONE = (0.52, HVT_WP)         # (n, p): one full finger of each, for a stage on the D-to-Q path
TWO = (1.04, 2 * HVT_WP)     # two full fingers (the layout folds them)
# Device choice: every pfet is pfet_01v8_hvt (the macros' default). Measured at tt 125 C, off with
# 1.8 V across it (ngspice, the kit's models): pfet_01v8 2.80 nA at 0.42 um (5.0 nW), 19.7 nA at
# 0.79 um; pfet_01v8_hvt 12 pA at 0.42 um, 33 pA at 0.65 um. One regular-VT pfet that is off is
# alone over a flop's 2 nW leakage limit (targets.toml: bpsdrff-leak, sdrff-leak), and in a static
# stage some state always has it off; so speed comes from width: the stages on the D-to-Q path are
# a full finger (ONE) and the drivers of bclk, the master input and output (and sdrff_1's Q) two,
# where that pays (flops.md).


def inv(name, a, y, gnd, wn=WN, wp=WP, p=PH):
    return [f"X{name}_n {y} {a} {gnd} VNB {N} w={wn} l={L}",
            f"X{name}_p {y} {a} VPWR VPB {p} w={wp} l={L}"]


def tg(name, a, b, gn, gp, wn=WN, wp=WP, p=PH):
    """Transmission gate a<->b: on when gn=1 / gp=0."""
    return [f"X{name}_n {a} {gn} {b} VNB {N} w={wn} l={L}",
            f"X{name}_p {a} {gp} {b} VPB {p} w={wp} l={L}"]


def tinv(name, a, y, en, enb, gnd, wn=WN, wp=WP, p=PH):
    """Tri-state inverter a->y, driving when en=1 (enb=0)."""
    return [f"X{name}_pa {name}_pm {a} VPWR VPB {p} w={wp} l={L}",
            f"X{name}_pe {y} {enb} {name}_pm VPB {p} w={wp} l={L}",
            f"X{name}_ne {y} {en} {name}_nm VNB {N} w={wn} l={L}",
            f"X{name}_na {name}_nm {a} {gnd} VNB {N} w={wn} l={L}"]


def keeper2(name, a, y, en1, en2, en1b, en2b, gnd, wn=WN, wp=WP, p=PH):
    """Tri-state inverter a->y enabled when en1 OR en2 (parallel enable pairs)."""
    return [f"X{name}_pa {name}_pm {a} VPWR VPB {p} w={wp} l={L}",
            f"X{name}_pe1 {y} {en1b} {name}_pm VPB {p} w={wp} l={L}",
            f"X{name}_pe2 {y} {en2b} {name}_pm VPB {p} w={wp} l={L}",
            f"X{name}_ne1 {y} {en1} {name}_nm VNB {N} w={wn} l={L}",
            f"X{name}_ne2 {y} {en2} {name}_nm VNB {N} w={wn} l={L}",
            f"X{name}_na {name}_nm {a} {gnd} VNB {N} w={wn} l={L}"]


def nand2(name, a, b, y, gnd, wn=0.52, wp=WP, p=PH):
    return [f"X{name}_na {y} {a} {name}_m VNB {N} w={wn} l={L}",
            f"X{name}_nb {name}_m {b} {gnd} VNB {N} w={wn} l={L}",
            f"X{name}_pa {y} {a} VPWR VPB {p} w={wp} l={L}",
            f"X{name}_pb {y} {b} VPWR VPB {p} w={wp} l={L}"]


def nor2(name, a, b, y, gnd, wn=WN, wp=HVT_WP, p=PH):
    return [f"X{name}_na {y} {a} {gnd} VNB {N} w={wn} l={L}",
            f"X{name}_nb {y} {b} {gnd} VNB {N} w={wn} l={L}",
            f"X{name}_pa {name}_m {a} VPWR VPB {p} w={wp} l={L}",
            f"X{name}_pb {y} {b} {name}_m VPB {p} w={wp} l={L}"]


def aoi22(name, a1, a2, b1, b2, y, gnd, wn=0.52, wp=HVT_WP, p=PH):
    """y = !(a1 a2 + b1 b2)."""
    return [f"X{name}_na1 {y} {a1} {name}_ma VNB {N} w={wn} l={L}",
            f"X{name}_na2 {name}_ma {a2} {gnd} VNB {N} w={wn} l={L}",
            f"X{name}_nb1 {y} {b1} {name}_mb VNB {N} w={wn} l={L}",
            f"X{name}_nb2 {name}_mb {b2} {gnd} VNB {N} w={wn} l={L}",
            f"X{name}_pa1 {name}_pm {a1} VPWR VPB {p} w={wp} l={L}",
            f"X{name}_pa2 {name}_pm {a2} VPWR VPB {p} w={wp} l={L}",
            f"X{name}_pb1 {y} {b1} {name}_pm VPB {p} w={wp} l={L}",
            f"X{name}_pb2 {y} {b2} {name}_pm VPB {p} w={wp} l={L}"]


def aoi(name, terms, y, gnd, wn=WN, wp=WP, p=PH):
    """y = !(t1 + t2 + ...), each term an AND of its inputs: n stacks in parallel to gnd, p groups
    (each the term's inputs in parallel) in series from VPWR. Every input has its n and p on one
    gate net, so the stage pairs into columns without a wire between its halves."""
    lines = []
    for k, t in enumerate(terms):
        nodes = [y] + [f"{name}_n{k}{j}" for j in range(1, len(t))] + [gnd]
        lines += [f"X{name}_n{k}{j} {nodes[j]} {a} {nodes[j + 1]} VNB {N} w={wn} l={L}" for j, a in enumerate(t)]
    rails = ["VPWR"] + [f"{name}_p{k}" for k in range(1, len(terms))] + [y]
    for k, t in enumerate(terms):
        lines += [f"X{name}_p{k}{j} {rails[k + 1]} {a} {rails[k]} VPB {p} w={wp} l={L}" for j, a in enumerate(t)]
    return lines


def c12gen_body(gnd="KAGND", bclk=ONE):
    """C1 = SAVE + SE; C2 = SE*bclk + NSE*SAVE, bclk in phase with CLK (the secondary latches'
    clock). Always-on: every pull-down to KAGND. The clock inverters are a full finger; inside the
    flop bclk's is two (bclk: its (n, p) widths): bclk releases the function latch's keeper and
    opens T2's nfet, so it sets the clock-to-Q of a falling Q."""
    return (inv("ise", "SE", "NSE", gnd) + inv("ick1", "CLK", "nclk", gnd, *ONE)
            + inv("ick2", "nclk", "bclk", gnd, *bclk)
            + nor2("c1", "SAVE", "SE", "C1N", gnd) + inv("c1i", "C1N", "C1", gnd)
            + aoi22("c2", "SE", "bclk", "NSE", "SAVE", "C2N", gnd) + inv("c2i", "C2N", "C2", gnd))


def bpsdrff_body():
    sw, ao = "VGND", "KAGND"     # switched ground; always-on ground
    lines = ["* C1/C2 generator, clock and RESTORE buffers (always-on)"]
    lines += c12gen_body(ao, (2 * WN, 2 * HVT_WP)) + inv("irs", "RESTORE", "RN", ao)
    lines += ["* main latch: scan mux, T1 in, Tfb (clock) and T4 (RESTORE) in the feedback, T5 restore"]
    lines += tg("mxd", "D", "mi", "NSE", "SE", WN, HVT_WP) + tg("mxs", "SI", "mi", "SE", "NSE", WN, HVT_WP)
    lines += inv("iin", "mi", "dib", sw, *TWO)               # two fingers: the earlier bclk closes T1
    lines += tg("T1", "dib", "m", "nclk", "bclk", *ONE)    # transparent while CLK = 0
    lines += inv("im", "m", "mo", sw, *TWO)
    lines += inv("ifb", "mo", "fbk", sw)
    lines += tg("Tfb", "fbk", "fb2", "bclk", "nclk")       # feedback closes while CLK = 1
    lines += tg("T4", "fb2", "m", "RN", "RESTORE")         # RESTORE cuts the feedback ...
    lines += tg("T5", "sb", "m", "RESTORE", "RN")          # ... and the shadow latch writes m
    lines += ["* secondary side: T2 (clock) feeds node t; T3 (C1 = 0) selects the function latch,"]
    lines += ["* T6 (C2 = 1) the shadow latch: both close behind T2, so neither races the main latch"]
    lines += tg("T2", "mo", "t", "bclk", "nclk", *ONE)
    lines += tg("T3", "t", "f", "C1N", "C1", *ONE)
    lines += inv("if", "f", "fb", sw, *ONE)
    lines += keeper2("kf", "fb", "f", "nclk", "C1", "bclk", "C1N", sw)   # holds while CLK = 0 or C1 = 1
    lines += inv("iq", "fb", "Q", sw, *ONE)
    lines += ["* shadow secondary latch (always-on, HVT pull-ups), keeper off while C2 = 1"]
    lines += tg("T6", "t", "s", "C2", "C2N")
    lines += inv("is", "s", "sb", ao) + tinv("ks", "sb", "s", "C2N", "C2", ao)
    lines += inv("isq", "sb", "SQ", ao)
    return lines


def sdrff_body():
    """Reference: the conventional mux-scan flop with retention, as a library ships it: a
    transmission-gate scan mux, a transmission-gate master (T1 in, T2 + T4 closing its feedback
    while CLK = 1) and slave (Ts in, a clocked inverter keeping it while CLK = 0), and a balloon
    latch on the always-on ground that takes the slave's state on SAVE (Tb) and writes it back into
    the master on RESTORE (T5, with T4 cutting the master's own feedback). See flops.md."""
    sw, ao = "VGND", "KAGND"
    lines = inv("ise", "SE", "NSE", sw) + inv("ick1", "CLK", "nclk", sw, *ONE) \
        + inv("ick2", "nclk", "bclk", sw, *ONE)
    lines += inv("isv", "SAVE", "SN", ao) + inv("irs", "RESTORE", "RN", ao)
    lines += ["* scan mux and master: transparent while CLK = 0"]
    lines += tg("mxd", "D", "mi", "NSE", "SE", WN, HVT_WP) + tg("mxs", "SI", "mi", "SE", "NSE", WN, HVT_WP)
    lines += inv("iin", "mi", "dib", sw, *ONE)
    lines += tg("T1", "dib", "m", "nclk", "bclk", *ONE)
    lines += inv("im", "m", "mo", sw, *TWO) + inv("ifb", "mo", "fbk", sw)
    lines += tg("T2", "fbk", "fb2", "bclk", "nclk") + tg("T4", "fb2", "m", "RN", "RESTORE")
    lines += tg("T5", "bb", "m", "RESTORE", "RN")
    lines += ["* slave: transparent while CLK = 1"]
    lines += tg("Ts", "mo", "f", "bclk", "nclk", 0.52, 0.52)
    lines += inv("if", "f", "fb", sw) + tinv("kf", "fb", "f", "nclk", "bclk", sw)
    lines += inv("iq", "fb", "Q", sw, *TWO)
    lines += ["* balloon latch (always-on, HVT pull-ups): takes f (= state) while SAVE = 1"]
    lines += tg("Tb", "f", "b", "SAVE", "SN")
    lines += inv("ib", "b", "bb", ao) + tinv("kb", "bb", "b", "SN", "SAVE", ao)
    return lines


# in the layout's order (recipes.ports: inputs, outputs, then supplies), which LVS compares by
# position as well as by name: the SPICE view is instantiated by position
PORTS = {
    "bpsdrff_1": "CLK D RESTORE SAVE SE SI Q SQ KAGND VGND VNB VPB VPWR",
    "sdrff_1": "CLK D RESTORE SAVE SE SI Q KAGND VGND VNB VPB VPWR",
    "c12gen_1": "CLK SE SAVE C1 C1N C2 C2N KAGND VGND VNB VPB VPWR",
}
BODY = {"bpsdrff_1": bpsdrff_body, "sdrff_1": sdrff_body, "c12gen_1": c12gen_body}


# Sizing groups: the stages whose n and p widths move together, by role. A sizing is
# {"<group>.n"|"<group>.p": width}; a group's stages share one default width per polarity.
GROUPS = {
    "bpsdrff_1": {"clk": ["ick1"], "bclk": ["ick2"], "mux": ["mxd", "mxs"], "min": ["iin"], "mdrv": ["im"],
                  "t1": ["T1"], "t2": ["T2", "T3"], "func": ["if"], "q": ["iq"],
                  "shadow": ["T6", "is", "ks", "isq"]},
    "sdrff_1": {"clk": ["ick1", "ick2"], "mux": ["mxd", "mxs"], "min": ["iin"], "mdrv": ["im"],
                "t1": ["T1"], "ts": ["Ts"], "slave": ["if", "kf"], "q": ["iq"], "balloon": ["Tb", "ib", "kb"]},
}


def _stage(line: str) -> str:
    return line.split()[0][1:].rsplit("_", 1)[0]


def group_defaults(key: str) -> dict[str, tuple[float, str]]:
    """{"<group>.n"|"<group>.p": (default width, model)} read from the schematic; a group whose
    stages disagree on a default is a table error."""
    out = {}
    for g, stages in GROUPS[key].items():
        for l in BODY[key]():
            if l.startswith("X") and _stage(l) in stages:
                model, w = l.split()[5], float(l.split()[6][2:])
                k = f"{g}.{'n' if model == N else 'p'}"
                if k in out and out[k][0] != w:
                    raise ValueError(f"{key}: sizing group {k} mixes widths {out[k][0]} and {w}")
                out[k] = (w, model) if k not in out or out[k][1] == model else (w, "mixed")
    return out


def _sized(key: str, lines: list[str], sizing: dict | None) -> list[str]:
    if not sizing:
        return lines
    known = group_defaults(key)
    bad = sorted(set(sizing) - set(known))
    if bad:
        raise ValueError(f"{key}: unknown sizing group(s) {bad}; known: {sorted(known)}")
    stage_of = {st: g for g, stages in GROUPS[key].items() for st in stages}
    out = []
    for l in lines:
        f = l.split()
        if l.startswith("X") and stage_of.get(_stage(l)):
            k = f"{stage_of[_stage(l)]}.{'n' if f[5] == N else 'p'}"
            if k in sizing:
                f[6] = f"w={sizing[k]:g}"
                l = " ".join(f)
        out.append(l)
    return out


def body(key: str, sizing: dict | None = None) -> list[str]:
    """The schematic's lines (widths from `sizing` where given)."""
    return _sized(key, BODY[key](), sizing)


def schematic(key: str, sizing: dict | None = None) -> str:
    lines = body(key, sizing)
    devs = [l for l in lines if l.startswith("X")]
    return f".subckt zipret7t__{key} {PORTS[key]}\n* {len(devs)} transistors\n" + \
        "\n".join(lines) + "\n.ends\n"


def device_count(key: str) -> int:
    return sum(1 for l in BODY[key]() if l.startswith("X"))
