"""LEF views: the cell library and the tech-LEF fragment (SITE) plus an OpenROAD tracks file.

A signal pin's PORT is its li1 (the labelled pin shape) and every met1-met3 shape of the pin's own
net: that metal is the pin, and a router that saw it as obstruction would find the pin boxed in by
"foreign" metal it may not touch. Everything else on li1-met3, and every cut (mcon, via, via2, all
nets), is OBS, so the router keeps its own cuts clear of the cells' (mcon.2, via.2, via2 spacing).

A pin with a chimney (zipret.routing.grid: a via up to a met2 pad for via2, the met3 above kept
free) shows the pad (with the met2 that touches it) as its PORT, the rest of its metal as OBS: TritonRoute's pin access
looks for access points from the pin's lowest layer up and stops at the first that has enough, so
with the li1 in the PORT it drops an mcon among the flop's own met1 and never climbs the chimney."""
from ..cells.generate import CellView
from ..cells.recipes import RECIPES
from ..routing.access import box, chimney_pads, touches
from ..tech import template as T

USE = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND", "KAGND": "GROUND"}
CLASS = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}
ROUTING = ("li1", "met1", "met2", "met3")
OWN_METAL = ("met1", "met2", "met3")          # a signal pin's own-net metal joins its PORT
CUTS = ("mcon", "via", "via2")                # tech-LEF names of the cut layers (sky130hd)
OBS_LAYERS = ("li1", "mcon", "met1", "via", "met2", "via2", "met3")


def _f(v):
    return f"{v:.3f}"


def _rects(rs):
    seen, out = set(), []
    for s in rs:
        k = (_f(s.x0), _f(s.y0), _f(s.x1), _f(s.y1))
        if k not in seen:
            seen.add(k)
            out.append(k)
    return sorted(out)


def chimney_metal(v: CellView, pin: str, pads: list) -> list:
    """The chimney pads and the pin's met2 joined to them on met2: the PORT. The pin's other met2
    (reached through met1 or met3) stays OBS."""
    own = [s for s in v.shapes if s.layer == "met2" and s.net == pin]
    port = [s for s in own if any(touches(box(s), box(c)) for c in pads)]
    grew = True
    while grew:
        more = [s for s in own if s not in port and any(touches(box(s), box(c)) for c in port)]
        port += more
        grew = bool(more)
    return port


def macro(key: str, v: CellView) -> str:
    r = RECIPES[key]
    cls = CLASS.get(r["kind"], "CORE")
    if key.startswith("tiehi"):
        cls = "CORE TIEHIGH"
    elif key.startswith("tielo"):
        cls = "CORE TIELOW"
    L = [f"MACRO {v.name}", f"  CLASS {cls} ;", "  ORIGIN 0.000 0.000 ;", f"  FOREIGN {v.name} 0.000 0.000 ;",
         f"  SIZE {_f(v.width)} BY {_f(T.ROW_H)} ;", "  SYMMETRY X Y ;", f"  SITE {T.SITE} ;"]
    pin_shapes = set()
    for p, (layer, rs) in v.pins.items():
        if p in USE:
            d, use = "INOUT", USE[p]
        else:
            d = "INPUT" if p in r.get("inputs", []) else "OUTPUT"
            use = "SIGNAL"
        L += [f"  PIN {p}", f"    DIRECTION {d} ;", f"    USE {use} ;"]
        if p in ("VPWR", "VGND", "KAGND"):
            L.append("    SHAPE ABUTMENT ;")
        chim = chimney_pads(v.shapes, p) if use == "SIGNAL" else []
        if chim:
            layer, rs = "met2", chimney_metal(v, p, chim)
        L += ["    PORT", f"      LAYER {layer} ;"]
        for k in _rects(rs):
            L.append(f"        RECT {' '.join(k)} ;")
            pin_shapes.add((layer, k))
        if use == "SIGNAL":
            for ml in () if chim else OWN_METAL:
                own = _rects([s for s in v.shapes if s.layer == ml and s.net == p])
                if own:
                    L.append(f"      LAYER {ml} ;")
                    for k in own:
                        L.append(f"        RECT {' '.join(k)} ;")
                        pin_shapes.add((ml, k))
        L += ["    END", f"  END {p}"]
    obs = {}
    for s in v.shapes:
        if s.layer in ROUTING or s.layer in CUTS:
            k = _rects([s])[0]
            if (s.layer, k) not in pin_shapes:
                obs.setdefault(s.layer, []).append(k)
    if obs:
        L.append("  OBS")
        for layer in OBS_LAYERS:
            if layer in obs:
                L.append(f"    LAYER {layer} ;")
                L += [f"      RECT {' '.join(k)} ;" for k in sorted(set(obs[layer]))]
        L.append("  END")
    L.append(f"END {v.name}")
    return "\n".join(L) + "\n"


def library_lef(views: dict) -> str:
    head = ['VERSION 5.7 ;', 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;',
            'PROPERTYDEFINITIONS', '  MACRO maskLayoutSubType STRING ;', 'END PROPERTYDEFINITIONS', '']
    return "\n".join(head) + "\n".join(macro(k, v) for k, v in views.items()) + "END LIBRARY\n"


def tech_fragment() -> str:
    """SITE for the 2.38 um row; the kit's sky130hd tech LEF supplies the layers."""
    return "\n".join([
        "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
        f"SITE {T.SITE}", "  CLASS CORE ;", "  SYMMETRY Y ;", f"  SIZE {_f(T.SITE_W)} BY {_f(T.ROW_H)} ;",
        f"END {T.SITE}", "", "END LIBRARY", ""])


def tracks() -> str:
    return "".join(f"make_tracks {l} -x_offset {xo} -x_pitch {xp} -y_offset {yo} -y_pitch {yp}\n"
                   for l, (xo, xp, yo, yp) in T.TRACK_DEFS.items())
