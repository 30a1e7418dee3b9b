"""Grid router for schematic-driven cells (flops): PathFinder negotiated congestion on met1/met2.

The columns sit on lanes one met1 pitch (0.34 um) apart (placement.rows.lane_columns), so every
contact and gate column owns a vertical met1 lane; rows are the template's met1 tracks. Every net
is joined through metal only (no li1 bars in the channel): a terminal is an mcon on the net's li1
(a contact strip, grown one track if needed, or a gate pad grown from the channel to the track
above or below). Legality is built into the grid:

- wires are 0.14 wide on lines 0.34 apart (0.20 clear);
- a landing pad (via or mcon, 0.32 x 0.26, long axis along the row next to the rails) blocks the
  two nodes along its long axis for other nets (0.11 clear otherwise) and any other net's pad in
  its eight neighbours (pads 0.34 apart are 0.02-0.08 clear).

Each round every net is ripped up and rerouted (Prim-like tree growth, Dijkstra from the tree to
the nearest island), paying for nodes other nets hold (price rising every round) and for the
history of nodes fought over; the first round with no shared node is the route. A final geometric
check with the channel router's spacing test guards the grid model.
"""
import heapq
import random

from ..tech import rules as R
from ..tech import template as T
from .channel import MID, RAILS, Router, RouteError, rect

PITCH = T.M1_PITCH
ROWS = [round(PITCH / 2 + PITCH * r, 3) for r in range(T.TRACKS)]    # 0.17 ... 2.21
M1_ROWS = (1, 2, 3, 4, 5)           # rows 0 and 6 are the rails
HALF_W = R.M1_WIDTH / 2             # met1 and met2 wires are both 0.14
PAD_L, PAD_S = 0.16, 0.13           # pad half sizes: via 0.15 + 0.085 / 0.055 (via.5a / via.4a)
VIA_COST = 0.5
# met3 (0.3 wide, 0.3 apart) takes rows clear of the KAGND line and of the flipped row's met3;
# a met3 wire or pad blocks the lanes beside it, a via2's met2 pad (0.37 x 0.28) its four
# neighbours. Pad kinds: True/False via pads along/across the row, "X" via2 on met2, "3" on met3.
M3_ROWS_KAGND, M3_ROWS = (3, 5), (1, 3, 5)
HALF = {1: HALF_W, 2: HALF_W, 3: R.M3_WIDTH / 2}
PAD = {True: (PAD_L, PAD_S), False: (PAD_S, PAD_L),
       "X": (R.VIA2 / 2 + R.M2_ENC_VIA2_END, R.VIA2 / 2 + R.M2_ENC_VIA2),
       "3": (R.VIA2 / 2 + R.M3_ENC_VIA2, R.VIA2 / 2 + R.M3_ENC_VIA2)}
VIA2_COST = 1.5
# a chimney keeps the met3 lanes beside its node for the outside router too: its via2 and via3
# land on met3 that must reach met3.6's area (0.24 um2), 0.33 um wide at least 0.73 um long; with
# other nets' met3 no nearer than three lanes the outside router has 1.1 um of met3 there
CHIMNEY_M3 = (-1, 1)
# the pin's own in-cell met3 stays off those lanes and the next (met3.2 from the outside router's
# landing: a chimney under its own net's met3 is no chimney, routing.access.chimney_pads)
CHIMNEY_OWN = (-2, -1, 0, 1, 2)


def own_lanes(x, r):
    """The met3 nodes a chimney at lane x, row r keeps from its own net (CHIMNEY_OWN)."""
    return {(3, x + d, r) for d in CHIMNEY_OWN}
M3_AREA = R.M3_AREA
LNAME = {1: "met1", 2: "met2", 3: "met3"}
ROUNDS = 300
INF = float("inf")


class GridRouter(Router):
    def __init__(self, cols, width, kagnd=False, pins=(), extra=(), chimneys=True):
        super().__init__(cols, width, kagnd, pins)
        # the pins that get a via stack up to a reserved met3 node (route_net): every pin (True),
        # none (False) or those named
        self.chimneys = set(pins) if chimneys is True else set(chimneys or ())
        self.extra = list(extra)      # fixed shapes drawn before routing (in-cell taps)
        self.m3_rows = M3_ROWS_KAGND if kagnd else M3_ROWS
        self._free = {}
        self.x0 = cols[0].x
        self.nx = int(round((cols[-1].x - self.x0) / PITCH)) + 1
        for c in cols:
            if abs((c.x - self.x0) / PITCH - round((c.x - self.x0) / PITCH)) > 1e-6:
                raise RouteError(f"column at x={c.x} is off the {PITCH} um lanes (use lane_columns)")

    # ---- grid model ------------------------------------------------------------------------
    def xi(self, x):
        return int(round((x - self.x0) / PITCH))

    def X(self, i):
        return round(self.x0 + i * PITCH, 3)

    def valid(self, n):
        lay, x, r = n
        if not 0 <= x < self.nx:
            return False
        if lay == 1:
            return r in M1_ROWS
        if lay == 3:
            return r in self.m3_rows
        return 0 <= r < T.TRACKS

    def pad_ok(self, lay, r, h=True):
        if lay == 1:
            return r in M1_ROWS and (h or r not in (1, 5))     # along the row next to the rails
        return r in M1_ROWS      # a via needs met1 below: not on the rails

    def free(self, n, o=None):
        """No fixed metal (rails, KAGND, taps) within spacing of a wire node (o None) or a pad."""
        key = (n, o)
        if key not in self._free:
            lay, x, r = n
            X, Y = self.X(x), ROWS[r]
            hx, hy = (HALF[lay], HALF[lay]) if o is None else PAD[o]
            self._free[key] = not self.clash([rect(LNAME[lay], X - hx, Y - hy, X + hx, Y + hy, "~")])
        return self._free[key]

    def free_edge(self, a, b):
        """No fixed metal within spacing of the wire between two neighbouring nodes."""
        key = (min(a, b), max(a, b))
        if key not in self._free:
            (lay, xa, ra), (_, xb, rb) = key
            X0, X1, Y0, Y1 = self.X(xa), self.X(xb), ROWS[ra], ROWS[rb]
            h = HALF[lay]
            self._free[key] = not self.clash([rect(LNAME[lay], min(X0, X1) - h, min(Y0, Y1) - h,
                                                   max(X0, X1) + h, max(Y0, Y1) + h, "~")])
        return self._free[key]

    def pad_halo(self, p):
        """A pad (layer, x, row, long axis along the row): (its node and the nodes along its long
        axis, blocked for any other net; nodes where another net's pad is refused)."""
        lay, x, r, h = p
        n = (lay, x, r)
        if h == "X":
            hard = [(lay, x - 1, r), (lay, x + 1, r), (lay, x, r - 1), (lay, x, r + 1)]
        elif h is True or h == "3":
            hard = [(lay, x - 1, r), (lay, x + 1, r)]
        else:
            hard = [(lay, x, r - 1), (lay, x, r + 1)]
        zone = [(lay, x + dx, r + dy) for dx in (-1, 0, 1) for dy in (-1, 0, 1)]
        return [n] + hard, zone

    # ---- terminals -------------------------------------------------------------------------
    def gate_pads(self, runs):
        """Every gate gets a poly pad, licon and li1 in the channel (0.17 wide: li.3 to the strips
        one lane away); a route lands on whichever it reaches."""
        for run in runs:
            for i in run:
                x, net = self.cols[i].x, self.cols[i].n
                self.shapes += [rect("poly", x - 0.135, MID - 0.165, x + 0.135, MID + 0.165, net),
                                rect("licon", x - 0.085, MID - 0.085, x + 0.085, MID + 0.085, None),
                                rect("li1", x - 0.085, MID - 0.165, x + 0.085, MID + 0.165, net)]

    def terminal_options(self, y0, y1, x, rows, net):
        """(met1 node, li1 growth) for each row an mcon can take on an li1 column [y0, y1] at x."""
        out = []
        for r in rows:
            y = ROWS[r]
            g = []
            if y - 0.085 < y0 - 1e-9 or y + 0.085 > y1 + 1e-9:
                g = [rect("li1", x - 0.085, min(y0, y - 0.085), x + 0.085, max(y1, y + 0.085), net)]
                if self.clash(g):      # another net's li1 in the same column
                    continue
            out.append(((1, self.xi(x), r), g))
        return out

    def islands(self, runs):
        """Per net, the terminal options of each li1 island. A gate beside a strip of its own net
        joins it by an li1 bar in the channel (no metal), which merges the two islands."""
        groups = {}          # key -> (net, options)
        where = {}           # (column index, row) of a strip -> its key
        for (ci, row), s in self.strips.items():
            if row != "t" and (ci, "t") in self.strips:
                continue
            if s.net in RAILS or s.net is None:
                continue
            key = ("s", ci, row)
            groups[key] = (s.net, (s, self.cols[ci].x))
            where[(ci, row)] = key
        parent = {}

        def find(k):
            while parent.get(k, k) != k:
                k = parent[k]
            return k
        for r, run in enumerate(runs):
            net = self.cols[run[0]].n
            if net in RAILS:
                continue
            groups[("g", r)] = (net, run)
            for i in run:
                for j in (i - 1, i + 1):
                    for row in ("t", "n", "p"):
                        k = where.get((j, row))
                        if k is None or groups[k][0] != net or find(k) == find(("g", r)):
                            continue
                        s = self.strips[(j, row)]
                        xg, xc = self.cols[i].x, self.cols[j].x
                        bar = [rect("li1", min(xg, xc) - 0.085, MID - 0.085, max(xg, xc) + 0.085, MID + 0.085, net)]
                        if row == "n":
                            bar.append(rect("li1", s.x0, s.y0, s.x1, MID + 0.085, net))
                        elif row == "p":
                            bar.append(rect("li1", s.x0, MID - 0.085, s.x1, s.y1, net))
                        if self.clash(bar):
                            continue
                        self.shapes += bar
                        parent[find(k)] = find(("g", r))
        isl = {}
        for k, (net, what) in groups.items():
            if k[0] == "s":
                s, x = what
                s = next(b for b in self.shapes if b.layer == "li1" and b.net == net and abs((b.x0 + b.x1) / 2 - x) < 1e-6
                         and b.y0 <= s.y0 + 1e-9 and b.y1 >= s.y1 - 1e-9 and b.x1 - b.x0 < 0.2)
                opts = self.terminal_options(s.y0, s.y1, x, M1_ROWS, net)
            else:
                opts = []
                for i in what:
                    opts += self.terminal_options(MID - 0.165, MID + 0.165, self.cols[i].x, M1_ROWS, net)
            isl.setdefault(net, {}).setdefault(find(k), []).extend(opts)
        # a pin with one island still gets its landing (an mcon and a pad on the grid) so that
        # no other net's metal boxes it in: the outside router connects there
        return {n: list(v.values()) for n, v in isl.items() if len(v) > 1 or n in self.pins}

    # ---- PathFinder ----------------------------------------------------------------------
    def route(self):
        self.shapes, self.strips = [], {}
        self.base()
        self.shapes += self.extra
        runs = self.gate_runs()
        self.gate_pads(runs)
        nets = self.islands(runs)
        order = sorted(nets, key=lambda n: -len(nets[n]))
        hist = {}
        routes = {}
        occ = {}         # node -> {net: count}: wires and pads
        halo = {}        # pads' long-axis neighbours (no other net's metal)
        zone = {}        # node -> {net: count}, pads' eight neighbours

        def put(net, fp, k):
            for table, nodes in zip((occ, halo, zone), fp):
                for n in nodes:
                    d = table.setdefault(n, {})
                    d[net] = d.get(net, 0) + k

        pres = 0.5
        rng = random.Random(len(order))
        for rnd in range(ROUNDS):
            for net in order:
                if net in routes:
                    put(net, self.footprint(routes[net]), -1)
                r = self.route_net(net, nets[net], occ, halo, zone, hist, pres, chimney=net in self.chimneys)
                if r is None:
                    raise RouteError(f"net {net} has no path on the grid (blocked terminals)")
                routes[net] = r
                put(net, self.footprint(r), 1)
            bad = self.conflicts(routes, occ, halo, zone)
            self.failed = {n: 1 for n in {x for b in bad.values() for x in b}}
            if not bad:
                self.rounds = rnd + 1
                return self.emit(routes)
            for n in bad:
                hist[n] = hist.get(n, 0.0) + 1.0
            pres *= 1.3
            rng.shuffle(order)
        self.bad, self.routes = bad, routes
        raise RouteError(f"no legal grid route after {ROUNDS} rounds; {len(bad)} nodes shared, nets: "
                         + ", ".join(sorted(self.failed)))

    def footprint(self, r):
        halo, zone = set(), set()
        for p in r["pads"] | r.get("rpads", set()):
            h, z = self.pad_halo(p)
            halo |= set(h[1:])
            zone |= set(z)
        wire = set(r["wire"]) | r.get("rwire", set())
        for (lay, x, row) in wire:        # met3 wires keep the lanes beside them
            if lay == 3:
                halo |= {(3, x - 1, row), (3, x + 1, row)}
        return wire, halo - wire, zone

    def conflicts(self, routes, occ, halo, zone):
        bad = {}
        for n, d in occ.items():
            users = {k for k, v in d.items() if v > 0}
            if not users:
                continue
            near = users | {k for k, v in halo.get(n, {}).items() if v > 0}
            if len(near) > 1:
                bad[n] = near
        for net, r in routes.items():
            for p in r["pads"] | r.get("rpads", set()):
                others = {k for k, v in zone.get(p[:3], {}).items() if v > 0 and k != net}
                if others:
                    bad[p[:3]] = others | {net}
        return bad

    def route_net(self, net, isl, occ, halo, zone, hist, pres, chimney=False):
        """chimney (a pin): the tree also reaches one met1 node on a met3 row (the cheapest, as if
        it were one more island) and climbs there by a via to a met2 pad (drawn); the met3 node
        above and its neighbours on the row (CHIMNEY_M3) are kept free for the outside router's
        via2, via3 and the met3 between them (reserved, not drawn), so a router
        outside the cell reaches the pin from met3/met4 over the cell's own metal."""
        def others(d, n):
            return sum(1 for k, v in d.get(n, {}).items() if v > 0 and k != net)

        def node_cost(n):
            if not self.free(n) or n in keep:
                return None
            c = others(occ, n) + others(halo, n)
            if n[0] == 3:
                c += others(occ, (3, n[1] - 1, n[2])) + others(occ, (3, n[1] + 1, n[2]))
            return (PITCH + hist.get(n, 0.0)) * (1 + pres * c * 4)

        def pad_cost(n, up=1):
            """(price, pad kind) of the cheaper legal pad at n for a via (up=1) or via2 (up=2)."""
            lay, x, r = n
            best = None
            kinds = (True, False) if up == 1 else ("X",) if lay == 2 else ("3",)
            for o in kinds:
                if (up == 1 and not self.pad_ok(lay, r, o)) or not self.free(n, o):
                    continue
                hard, _ = self.pad_halo(n + (o,))
                c = others(halo, n) + others(zone, n) + sum(others(occ, h) for h in hard)
                c = (0.2 + hist.get(n, 0.0)) * (1 + pres * c * 4)
                if best is None or c < best[0]:
                    best = (c, o)
            return best

        def chim_cost(n):
            lay, x, r = n
            n2, n3 = (2, x, r), (3, x, r)
            side = [(3, x + d, r) for d in CHIMNEY_M3]
            if not (self.valid(n3) and self.free(n2) and self.free(n3) and self.free(n2, "X") and self.free(n3, "3")
                    and all(self.valid(m) and self.free(m) for m in side)):
                return None
            if own_lanes(x, r) & wire:
                return None
            parts = [node_cost(n2), node_cost(n3), pad_cost(n2, 2), pad_cost(n3, 2)] + [node_cost(m) for m in side]
            if any(p is None for p in parts):
                return None
            return (parts[0] + parts[1] + parts[2][0] + parts[3][0] + sum(parts[4:]) + VIA_COST + VIA2_COST)

        def crosses_chimney(n, prev):
            """The path to a chimney's met1 node n runs over its own chimney (the met2 above n, or
            met3 on the lanes it keeps): that chimney would be covered."""
            _, x, r = n
            near = {(2, x, r)} | own_lanes(x, r)
            while n is not None:
                if n in near:
                    return True
                n = prev[n]
            return False

        wire, edges, pads, vias, terms = set(), set(), set(), set(), []
        rwire, rpads = set(), set()
        keep = set()           # the chimney's met3 and met3.2 beside it: not even for the net's own met3
        # start: the cheapest terminal of the first island
        best = None
        for node, g in isl[0]:
            c = pad_cost(node)
            if c is not None and (best is None or c[0] < best[0]):
                best = (c[0], node, g, c[1])
        if best is None:
            return None
        wire.add(best[1])
        pads.add(best[1] + (best[3],))
        terms.append((best[1], best[2]))
        left = list(range(1, len(isl)))
        CH = len(isl)          # a pin's chimney: one more "island", any met1 node on a met3 row
        if chimney:
            left.append(CH)
        while left:
            goal = {}
            for k in left:
                if k == CH:
                    opts = [((1, x, r), None) for r in self.m3_rows for x in range(self.nx)]
                else:
                    opts = isl[k]
                for node, g in opts:
                    c = pad_cost(node)
                    if c is not None and k == CH:
                        ch = chim_cost(node)
                        c = None if ch is None else (c[0] + ch, c[1])
                    if c is not None and (node not in goal or c[0] < goal[node][0]):
                        goal[node] = (c[0], k, g, c[1])
            if not goal and left == [CH]:
                break          # no chimney anywhere: the pin keeps its met1 landings only
            if not goal:
                return None
            dist = {n: 0.0 for n in wire}
            prev = {n: None for n in wire}
            orient = {}
            pq = [(0.0, n) for n in wire]
            heapq.heapify(pq)
            found = None
            done = set()
            while pq:
                c, n = heapq.heappop(pq)
                if n in done:
                    continue
                done.add(n)
                if n[0] == 11:
                    found = n
                    break
                if n in goal and not (goal[n][1] == CH and crosses_chimney(n, prev)):
                    gc = c + goal[n][0]
                    gn = (11,) + n[1:]
                    if gc < dist.get(gn, INF):
                        dist[gn], prev[gn] = gc, n
                        heapq.heappush(pq, (gc, gn))
                lay, x, r = n
                nb = [((lay, x + 1, r), None), ((lay, x - 1, r), None)]
                if lay != 3:
                    nb += [((lay, x, r + 1), None), ((lay, x, r - 1), None)]
                for up in (lay - 1, lay + 1):
                    if 1 <= up <= 3 and self.valid((up, x, r)):
                        nb.append(((up, x, r), "via"))
                for m, kind in nb:
                    if not self.valid(m) or m in done or (kind is None and not self.free_edge(n, m)):
                        continue
                    step = node_cost(m)
                    if step is None:
                        continue
                    if kind == "via":
                        up = max(lay, m[0]) - 1
                        a, b = pad_cost(n, up), pad_cost(m, up)
                        if a is None or b is None:
                            continue
                        step = (VIA_COST if up == 1 else VIA2_COST) + a[0] + b[0] + step
                    nc = c + step
                    if nc < dist.get(m, INF) - 1e-12:
                        dist[m], prev[m] = nc, n
                        if kind == "via":
                            orient[m] = (a[1], b[1])
                        heapq.heappush(pq, (nc, m))
            if found is None:
                return None
            end = (1,) + found[1:]
            _, k, g, o_end = goal[end]
            path = [end]
            while prev[path[-1]] is not None:
                path.append(prev[path[-1]])
            for a, b in zip(path, path[1:]):
                if a[0] != b[0]:       # path runs backwards: a was reached from b
                    vias.add(a[1:] + (max(a[0], b[0]) - 1,))
                    ob, oa = orient[a]
                    pads.add(a + (oa,))
                    pads.add(b + (ob,))
                else:
                    edges.add((min(a, b), max(a, b)))
            wire |= set(path)
            pads.add(end + (o_end,))
            if k == CH:
                _, x, r = end
                wire.add((2, x, r))
                pads.add((2, x, r, "X"))
                vias.add((x, r, 1))
                rwire |= {(3, x + d, r) for d in (0,) + CHIMNEY_M3}
                keep |= own_lanes(x, r)
                rpads.add((3, x, r, "3"))
            else:
                terms.append((end, g))
            left.remove(k)
        return dict(wire=wire, edges=edges, pads=pads, vias=vias, terms=terms, rwire=rwire, rpads=rpads)

    @staticmethod
    def check_m3_area(out):
        import gdstk
        by = {}
        for s in out:
            if s.layer == "met3":
                by.setdefault(s.net, []).append(gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)))
        for net, polys in by.items():
            for p in gdstk.boolean(polys, [], "or"):
                if p.area() < M3_AREA - 1e-9:
                    raise RouteError(f"met3 of {net} at {p.bounding_box()} is below met3.6 ({p.area():.3f} um2)")

    # ---- geometry ---------------------------------------------------------------------------
    def emit(self, routes):
        lname = LNAME
        out = []
        for net, r in routes.items():
            for (lay, x, row) in r["wire"]:
                X, Y, h = self.X(x), ROWS[row], HALF[lay]
                out.append(rect(lname[lay], X - h, Y - h, X + h, Y + h, net))
            for a, b in r["edges"]:
                xa, ya, xb, yb, h = self.X(a[1]), ROWS[a[2]], self.X(b[1]), ROWS[b[2]], HALF[a[0]]
                out.append(rect(lname[a[0]], min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h, net))
            for (lay, x, row, h) in r["pads"]:
                X, Y = self.X(x), ROWS[row]
                hx, hy = PAD[h]
                out.append(rect(lname[lay], X - hx, Y - hy, X + hx, Y + hy, net))
            for (x, row, up) in r["vias"]:
                X, Y, h = self.X(x), ROWS[row], (0.075 if up == 1 else R.VIA2 / 2)
                out.append(rect("via" if up == 1 else "via2", X - h, Y - h, X + h, Y + h, net))
            for (lay, x, row), g in r["terms"]:
                X, Y = self.X(x), ROWS[row]
                out += g + [rect("mcon", X - 0.085, Y - 0.085, X + 0.085, Y + 0.085, net)]
        self.shapes += out
        self.check_m3_area(out)
        bad = [s for s in out if self.clash([s])]
        if bad:
            s = bad[0]
            raise RouteError(f"grid model broke a spacing rule: {s.layer} of {s.net} at "
                             f"({s.x0}, {s.y0}, {s.x1}, {s.y1}) ({len(bad)} shapes)")
        return self.filled()
