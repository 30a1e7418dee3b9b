"""The in-cell channel router.

Every contact column gets li1 strips over its licons: a through strip (n to p) where both rows carry
the same signal, rail strips down/up to the met1 rails. The gate-contact channel between the rows
carries one poly track (bridges between neighbouring gates of one net, gate pads) and one li1 track
(pads, bars). What the channel cannot join goes to the maze router (maze.py) on the met1 tracks
and met2, dropped through mcon.
"""

import numpy as np

from ..devices.mos import Rect, draw_row
from ..tech import rules as R
from ..tech import template as T
from .access import unreachable
from .maze import LEVELS, access, reserve, route_net

RAILS = {"VGND": "n", "KAGND": "n", "VPWR": "p"}
HOLE = {"met1": R.M1_HOLE, "met2": R.M2_HOLE}


def holes(polys, least, layer, net):
    """Fills (the bounding box) for the holes of the union of polys with less area than `least`: the
    parts of the union's bounding box outside it that do not reach the box's edge."""
    import gdstk
    union = gdstk.boolean(polys, [], "or")
    if not union:
        return []
    boxes = [p.bounding_box() for p in union]
    bx0, by0 = min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)
    bx1, by1 = max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)
    out = []
    for g in gdstk.boolean(gdstk.rectangle((bx0, by0), (bx1, by1)), union, "not"):
        (x0, y0), (x1, y1) = g.bounding_box()
        inside = x0 > bx0 + 1e-6 and y0 > by0 + 1e-6 and x1 < bx1 - 1e-6 and y1 < by1 - 1e-6
        if inside and abs(g.area()) < least - 1e-9:
            out.append(rect(layer, x0, y0, x1, y1, net))
    return out


SPACE = {"poly": R.POLY_SPACE, "li1": R.LI_SPACE, "met1": R.M1_SPACE, "met2": R.M2_SPACE,
         "met3": R.M3_SPACE, "via2": R.VIA2_SPACE,
         "via": 0.17, "mcon": R.MCON_SPACE}     # via.2
MID = T.MID
NEGOTIATE_ROUNDS = 20


class RouteError(RuntimeError):
    pass


def rect(layer, x0, y0, x1, y1, net=None):
    return Rect(layer, R.snap(x0), R.snap(y0), R.snap(x1), R.snap(y1), net)


class Router:
    HISTORY_STEP = 1.0  # um of extra cost on a grid node another net needed
    REROUTES = 30       # rip-up rounds per pad assignment
    LEAVES = 8          # pad assignments whose joins are tried before the ordering is given up
    NEGOTIATE = True    # after the rip-up rounds fail: negotiated congestion
    def __init__(self, cols, width, kagnd=False, pins=()):
        self.cols, self.width, self.kagnd, self.pins = cols, width, kagnd, set(pins)
        self.split = set()         # columns whose n and p strips stay apart (joined on metal)
        self.history = {}          # congestion history of maze grid nodes (PathFinder-like)
        self.maze_ids = set()      # shapes the joins added (a probe looks through them)
        self.reserved = {}         # maze nodes kept for one net's pin access
        self._idx_key, self._idx = None, {}
        self.shapes: list[Rect] = []
        self.strips = {}           # (col index, "n"/"p"/"t") -> li1 Rect
        self.failed = {}           # net -> joins that failed (named in the error)

    # ---- geometry bookkeeping -------------------------------------------------
    def _index(self, skip):
        """Per-layer arrays of the shapes, rebuilt when the shape list changes."""
        sh = self.shapes
        key = (id(sh), len(sh), id(sh[-1]) if sh else 0, id(skip) if skip else 0, len(skip) if skip else -1)
        if key not in self._idx:
            idx = {}
            for o in sh:
                if o.layer in SPACE and not (skip and id(o) in skip):
                    idx.setdefault(o.layer, []).append(o)
            if len(self._idx) > 6:       # a few skip sets alternate (negotiation): keep them all
                self._idx = {}
            self._idx[key] = {l: (np.array([[o.x0, o.y0, o.x1, o.y1] for o in os]), np.array([o.net or "" for o in os]))
                              for l, os in idx.items()}
        return self._idx[key]

    def clash(self, new: list[Rect], skip=None) -> bool:
        idx = self._index(skip)
        for s in new:
            if s.layer not in SPACE:
                continue
            # stay half a spacing inside the cell so that any neighbour abuts cleanly
            m = SPACE[s.layer] / 2 - 1e-9
            if s.x0 < m or s.x1 > self.width - m:
                return True
            if s.layer not in idx:
                continue
            box, nets = idx[s.layer]
            dx = np.maximum(np.maximum(box[:, 0] - s.x1, s.x0 - box[:, 2]), 0.0)
            dy = np.maximum(np.maximum(box[:, 1] - s.y1, s.y0 - box[:, 3]), 0.0)
            d2 = dx * dx + dy * dy
            near = d2 < (SPACE[s.layer] - 1e-9) ** 2
            if np.any(near & (nets != (s.net or ""))):
                return True

        return False

    def add(self, shapes):
        self.shapes += shapes

    # ---- devices, strips, rails -----------------------------------------------
    def base(self):
        cols = self.cols
        # a diffusion node with one terminal and nothing else to meet (inside a series stack)
        # gets no contact: no licon, no li1 strip, more room for routing
        uses = {}
        for c in cols:
            if c.kind == "g":
                uses[c.n] = uses.get(c.n, 0) + 2
            else:
                for n in (c.n, c.p):
                    uses[n] = uses.get(n, 0) + 1
        lone = {n for n, k in uses.items() if k == 1 and n not in RAILS and n not in self.pins}
        runs = sorted({c.run for c in cols})
        for r in runs:
            idx = [i for i, c in enumerate(cols) if c.run == r]
            cx = [cols[i].x for i in idx if cols[i].kind == "c"]
            cidx = [i for i in idx if cols[i].kind == "c"]
            for row in ("n", "p"):
                gates = [(cols[i].x, cols[i].wn if row == "n" else cols[i].wp) for i in idx if cols[i].kind == "g"]
                for s in draw_row(row, cx, gates):
                    if s.layer == ("diff",):
                        self.shapes.append(Rect("diff_" + row, s.x0, s.y0, s.x1, s.y1))
                    else:
                        ci = cidx[int(s.net)]
                        net = cols[ci].n if row == "n" else cols[ci].p
                        if net is None or net in lone:      # bridged column, or a lone stack node
                            continue
                        self.shapes.append(Rect("licon", s.x0, s.y0, s.x1, s.y1, net=None))
                        self._grow_strip(ci, row, s)
        for i, c in enumerate(cols):
            if c.bridge:     # diffusion across the break, as tall as the narrower of the two sides
                a = next(s for s in self.shapes if s.layer == "diff_" + c.bridge and abs(s.x1 - cols[i - 1].x
                         - R.LICON / 2 - R.DIFF_ENC_LICON) < 1e-6)
                b = next(s for s in self.shapes if s.layer == "diff_" + c.bridge and abs(s.x0 - c.x
                         + R.LICON / 2 + R.DIFF_ENC_LICON) < 1e-6)
                self.shapes.append(Rect("diff_" + c.bridge, a.x0, max(a.y0, b.y0), b.x1, min(a.y1, b.y1)))
        for (ci, row), s in list(self.strips.items()):
            net = self.cols[ci].n if row == "n" else self.cols[ci].p
            s.net = net
            # every strip covers a met1 access level fully (narrow devices' strips can miss it)
            lv = T.M1_LOWER if row == "n" else T.M1_UPPER
            s.y0, s.y1 = min(s.y0, R.snap(lv - R.MCON / 2)), max(s.y1, R.snap(lv + R.MCON / 2))
            if net in RAILS and RAILS[net] != row:
                raise RouteError(f"rail {net} on the {row} row at column {ci}: not supported by the template")
        for i, c in enumerate(cols):
            if c.kind != "c":
                continue
            sn, sp = self.strips.get((i, "n")), self.strips.get((i, "p"))
            if sn and sp and c.n == c.p and c.n not in RAILS and i not in self.split:
                self.strips[(i, "t")] = rect("li1", sn.x0, sn.y0, sp.x1, sp.y1, c.n)
            if c.n == "VGND":
                sn.y0 = -R.LICON / 2
                self.shapes.append(rect("mcon", c.x - 0.085, -0.085, c.x + 0.085, 0.085, "VGND"))
            if c.n == "KAGND":
                self.shapes += self.kagnd_stack(c.x)
            if c.p == "VPWR":
                sp.y1 = T.ROW_H + R.LICON / 2
                self.shapes.append(rect("mcon", c.x - 0.085, T.ROW_H - 0.085, c.x + 0.085, T.ROW_H + 0.085, "VPWR"))
        for key, s in self.strips.items():
            if key[1] == "t" or (key[0], "t") not in self.strips:
                self.shapes.append(s)
        for i, c in enumerate(cols):
            if c.kind == "g":
                self.shapes.append(rect("poly", c.x - R.POLY_WIDTH / 2, T.NDIFF_TOP - c.wn - R.POLY_ENDCAP,
                                        c.x + R.POLY_WIDTH / 2, T.PDIFF_BOT + c.wp + R.POLY_ENDCAP, c.n))
        hw = T.RAIL_W / 2
        if self.kagnd:     # the always-on ground's met3 line runs through the cell
            self.shapes.append(rect("met3", 0, T.KAGND_Y - T.KAGND_W / 2, self.width,
                                    T.KAGND_Y + T.KAGND_W / 2, "KAGND"))
        self.shapes.append(rect("met1", 0, -hw, self.width, hw, "VGND"))
        self.shapes.append(rect("met1", 0, T.ROW_H - hw, self.width, T.ROW_H + hw, "VPWR"))

    def _grow_strip(self, ci, row, lic):
        x = self.cols[ci].x
        y0, y1 = lic.y0 - R.LI_ENC_LICON_END, lic.y1 + R.LI_ENC_LICON_END
        s = self.strips.get((ci, row))
        if s is None:
            self.strips[(ci, row)] = rect("li1", x - R.LICON / 2, y0, x + R.LICON / 2, y1)
        else:
            s.y0, s.y1 = min(s.y0, R.snap(y0)), max(s.y1, R.snap(y1))

    @staticmethod
    def kagnd_stack(x):
        """An n strip (or a substrate tie) up to the KAGND met3 line: mcon, via and via2 stacked,
        with met1 and met2 landing pads."""
        y, h = T.KAGND_Y, R.VIA2 / 2
        ex, ey = h + R.M2_ENC_VIA2_END, h + R.M2_ENC_VIA2
        return Router.via_pad(x, y, "KAGND") + [
            rect("met2", x - ex, y - ey, x + ex, y + ey, "KAGND"),
            rect("via2", x - h, y - h, x + h, y + h, "KAGND")]

    @staticmethod
    def via_pad(x, y, net):
        """mcon + via1 stacked, with a met1 pad big enough for m1.6 and both enclosures."""
        return [rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085, net),
                rect("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13, net),
                rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075, net)]

    # ---- gates ---------------------------------------------------------------------
    def gate_runs(self):
        """Gates of one net that share a contact column are bridged on poly in the channel."""
        runs, cols = [], self.cols
        for i, c in enumerate(cols):
            if c.kind != "g":
                continue
            if runs and runs[-1][-1] == i - 2 and cols[i - 2].n == c.n and cols[i - 1].run == c.run:
                runs[-1].append(i)
                self.shapes.append(rect("poly", cols[i - 2].x, MID - 0.075, c.x, MID + 0.075, c.n))
            else:
                runs.append([i])
        return runs

    def pad_options(self, run):
        cols, net = self.cols, self.cols[run[0]].n
        spots = set()
        for i in run:
            spots |= {i, i - 1, i + 1}
        out = []
        for j in sorted(spots):
            if not 0 <= j < len(cols):
                continue
            x = cols[j].x
            px0, px1 = x - 0.135, x + 0.135
            if cols[j].kind == "c":    # reach the same-net gates beside it: no 5 nm poly notches
                px0 = min(px0, cols[j - 1].x) if j - 1 in run else px0
                px1 = max(px1, cols[j + 1].x) if j + 1 in run else px1
            sh = [rect("poly", px0, MID - 0.165, px1, MID + 0.165, net),
                  rect("licon", x - 0.085, MID - 0.085, x + 0.085, MID + 0.085, net),
                  rect("li1", x - 0.17, MID - 0.085, x + 0.17, MID + 0.085, net)]
            through = (j, "t") in self.strips and self.strips[(j, "t")].net == net
            # then the gate's own column: a pad over a contact column takes the met1 way out of
            # that column's strips
            out.append((0 if through else 1 if cols[j].kind == "g" else 2, sh))
        out.sort(key=lambda t: t[0])
        return [sh for _, sh in out]

    # ---- joining li1 islands -------------------------------------------------
    def islands(self, net):
        """The net's li1 shapes grouped by connectivity through li1, mcon, met1, via and met2."""
        ups = {"mcon": ("li1", "met1"), "via": ("met1", "met2")}
        pieces = [s for s in self.shapes if s.net == net and s.layer in ("li1", "met1", "met2", "mcon", "via")]
        parent = list(range(len(pieces)))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i
        for i, a in enumerate(pieces):
            for j in range(i + 1, len(pieces)):
                b = pieces[j]
                if not a.touches(b):
                    continue
                if a.layer == b.layer or b.layer in ups.get(a.layer, ()) or a.layer in ups.get(b.layer, ()):
                    parent[find(i)] = find(j)
        comps = {}
        for i, a in enumerate(pieces):
            comps.setdefault(find(i), []).append(a)
        # every island holds li1 (metal alone is a dangling wire, not a terminal)
        return [c for c in comps.values() if any(a.layer == "li1" for a in c)]

    def join(self, net) -> bool:
        mark = len(self.shapes)
        ok = self._join(net)
        self.maze_ids |= {id(x) for x in self.shapes[mark:]}    # what routing added, for probes
        return ok

    def _join(self, net, bar_only=False) -> bool:
        comps = self.islands(net)
        if len(comps) <= 1:
            return True
        # li1 in the channel: extend strips into it and run one bar
        xs, ext = [], []
        for comp in comps:
            best = None
            for s in comp:
                if s.layer == "li1" and s.y0 <= MID - 0.085 + 1e-9 and s.y1 >= MID + 0.085 - 1e-9:
                    best = (s.x0, s.x1, [])
                    break
            if best is None:
                for s in (s for s in comp if s.layer == "li1"):
                    if s.y1 < MID and s.x1 - s.x0 < 0.2:      # n-only strip: grow up
                        best = (s.x0, s.x1, [rect("li1", s.x0, s.y1 - 0.01, s.x1, MID + 0.085, net)])
                        break
                    if s.y0 > MID and s.x1 - s.x0 < 0.2:      # p-only strip: grow down
                        best = (s.x0, s.x1, [rect("li1", s.x0, MID - 0.085, s.x1, s.y0 + 0.01, net)])
                        break
            if best is None:
                break
            xs += [best[0], best[1]]
            ext += best[2]
        else:
            bar = ext + [rect("li1", min(xs), MID - 0.085, max(xs), MID + 0.085, net)]
            if not self.clash(bar):
                self.add(bar)
                return True
        if bar_only:
            return False
        # anything else: the maze router on met1/met2 (congestion-aware)
        snap_ = list(self.shapes)
        if route_net(self, net, comps, rect):
            return True
        self.shapes = snap_
        return False

    def notch_fills(self):
        """Same-net metal closer than the spacing without touching leaves a notch (li.3, m1.2 and
        m2.2 hold within a net too): a morphological closing of each net finds the gaps to fill.
        A net's met1 or met2 that closes a ring round a hole smaller than m1.7/m2.7 allow (a grid
        route meeting itself round one grid cell) gets the hole filled: nothing else fits in it."""
        import gdstk
        out = []
        for layer in ("li1", "met1", "met2"):
            d = SPACE[layer] / 2 - 0.001
            by = {}
            for s in self.shapes:
                if s.layer == layer and s.net:
                    by.setdefault(s.net, []).append(gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)))
            for net, polys in by.items():
                grown = gdstk.offset(polys, d, join="miter", use_union=True)
                closed = gdstk.offset(grown, -d, join="miter")
                fill = []
                for g in gdstk.boolean(closed, polys, "not"):
                    if abs(g.area()) < 1e-4:
                        continue
                    (x0, y0), (x1, y1) = g.bounding_box()
                    fill.append(rect(layer, x0, y0, x1, y1, net))
                if layer in HOLE:
                    fill += holes(polys + [gdstk.rectangle((f.x0, f.y0), (f.x1, f.y1)) for f in fill], HOLE[layer], layer, net)
                out += fill
        return out

    def negotiate(self, nets, rounds=NEGOTIATE_ROUNDS) -> bool:
        """PathFinder-like: every net routes ignoring the others' maze metal but paying for each
        step that clashes with it (the price rises every round); nets left in conflict are ripped
        up and routed again, with history on the grid nodes they fought over."""
        for n in nets:           # li1 bars first: they only use the channel's li1 track
            self._join(n, bar_only=True)
        todo = [n for n in nets if len(self.islands(n)) > 1]
        fixed = {id(s) for s in self.shapes}
        routes = {}
        for rnd in range(rounds):
            price = 0.5 * (rnd + 1)
            for n in sorted(todo, key=self.span):
                if n in routes:
                    continue
                mark = len(self.shapes)
                others = {id(s) for s in self.shapes if s.net == n} | fixed

                def soft(sh, others=others):
                    return price if self.clash(sh, skip=others) else 0.0
                tree = route_net(self, n, self.islands(n), rect, soft=soft, fixed=fixed)
                if not tree:
                    del self.shapes[mark:]
                    self.failed[n] = self.failed.get(n, 0) + 1
                    return False
                routes[n] = (self.shapes[mark:], tree)
            bad = []
            for n, (sh, tree) in routes.items():
                mine = {id(s) for s in self.shapes if s.net == n} | fixed
                if self.clash(sh, skip=mine):
                    bad.append(n)
            if not bad:
                self.maze_ids |= {id(s) for s in self.shapes if id(s) not in fixed}
                return True
            for n in bad:
                self.failed[n] = self.failed.get(n, 0) + 1
                sh, tree = routes.pop(n)
                for node in tree:
                    self.history[node] = self.history.get(node, 0.0) + self.HISTORY_STEP
                gone = {id(x) for x in sh}
                self.shapes = [x for x in self.shapes if id(x) not in gone]
        return False

    def join_all(self, nets) -> bool:
        """Join every net; the failed net goes to the front and all start over (a cheap rip-up and
        reroute), with congestion history on the grid nodes it wanted."""
        mark = len(self.shapes)
        net_order = sorted(nets, key=self.span)
        for _ in range(self.REROUTES):
            failed = next((n for n in net_order if not self.join(n)), None)
            if failed is None:
                return True
            self.failed[failed] = self.failed.get(failed, 0) + 1
            wanted = route_net(self, failed, self.islands(failed), rect, probe=True) or set()
            for node in wanted:
                self.history[node] = self.history.get(node, 0.0) + self.HISTORY_STEP
            del self.shapes[mark:]
            self.maze_ids &= {id(x) for x in self.shapes}
            net_order.remove(failed)
            net_order.insert(0, failed)
        if not self.NEGOTIATE:
            return False
        if self.negotiate(nets):
            return True
        del self.shapes[mark:]
        self.maze_ids &= {id(x) for x in self.shapes}
        return False

    # ---- search -----------------------------------------------------------------
    def span(self, n):
        xs = [s.x0 for s in self.shapes if s.net == n and s.layer in ("li1", "poly")]
        return (max(xs) - min(xs)) if xs else 0.0

    def route(self):
        # a gate boxed in by through strips has no pad slot: split the strips beside it
        while True:
            self.shapes, self.strips = [], {}
            self.base()
            runs = self.gate_runs()
            stuck = [r for r in runs if not any(not self.clash(o) for o in self.pad_options(r))]
            more = {j for r in stuck for j in (r[0] - 1, r[-1] + 1) if (j, "t") in self.strips}
            if not stuck or not more:
                break
            self.split |= more
        nets = []
        for c in self.cols:
            for n in (c.n, c.p):
                if n and n not in RAILS and n not in nets:
                    nets.append(n)
        opts = [self.pad_options(r) for r in runs]
        self.reserved = reserve(self, rect)
        order = sorted(range(len(runs)), key=lambda i: len(opts[i]))
        budget = [self.LEAVES]

        def place(k):
            """Depth-first pad choice, pruned at the first clash; joins at each leaf."""
            if budget[0] <= 0:
                return False
            if k == len(order):
                budget[0] -= 1
                return self.join_reachable(nets)
            for o in opts[order[k]]:
                if self.clash(o):
                    continue
                mark = len(self.shapes)
                self.add(o)
                if place(k + 1):
                    return True
                del self.shapes[mark:]
            return False

        if place(0):
            return self.filled()
        raise RouteError(self.why())

    def unreachable_pins(self):
        """Signal pins with no place for an outside router's contact (zipret.routing.access)."""
        pins = [p for p in sorted(self.pins) if p not in RAILS and p not in ("VPWR", "VNB", "VPB")]
        return unreachable(self.shapes, pins, self.width)

    def join_reachable(self, nets) -> bool:
        """join_all, and every pin left reachable from outside. A pin the joins box in (other nets'
        met1 over its only li1) gets its own landing first, an mcon and its met1 pad on the pin's
        li1 at a maze grid point, and the joins route around it."""
        mark = len(self.shapes)
        ids = set(self.maze_ids)
        if not self.join_all(nets):
            return False
        lack = self.unreachable_pins()
        if not lack:
            return True
        del self.shapes[mark:]
        self.maze_ids = ids
        return self._land(lack, nets)

    @staticmethod
    def landing(x, y, net):
        """A pin's own landing: mcon with a square met1 pad (0.29: m1.4/m1.5 both ways, m1.6 area)."""
        h = R.snap(max(0.145, (R.M1_AREA ** 0.5) / 2 + 0.0025))
        return [rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085, net),
                rect("met1", x - h, y - h, x + h, y + h, net)]

    def _land(self, lack, nets, depth=0) -> bool:
        p = lack[0]
        for comp in self.islands(p):
            pts, grow = access(comp, rect)
            for x, li in pts:
                c = grow.get((x, li), []) + self.landing(x, LEVELS[li], p)
                if self.clash(c):
                    continue
                mark = len(self.shapes)
                ids = set(self.maze_ids)
                self.add(c)
                m2 = len(self.shapes)
                if self.join_all(nets):
                    left = self.unreachable_pins()
                    if not left:
                        return True
                    del self.shapes[m2:]
                    self.maze_ids = set(ids)
                    if p not in left and depth < 3 and self._land(left, nets, depth + 1):
                        return True
                del self.shapes[mark:]
                self.maze_ids = ids
        self.failed[f"{p} (pin access)"] = self.failed.get(f"{p} (pin access)", 0) + 1
        return False

    def why(self):
        worst = sorted(self.failed, key=self.failed.get, reverse=True)[:6]
        return "no legal channel route; nets that failed most: " + ", ".join(worst)

    def filled(self):
        """The routed shapes with same-net notches filled."""
        fills = self.notch_fills()
        if self.clash(fills):
            raise RouteError("a same-net notch cannot be filled without touching another net")
        lack = self.unreachable_pins()
        if lack:
            raise RouteError(f"pins boxed in (no contact for an outside router): {', '.join(lack)}")
        return self.shapes + fills
