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
ROUNDS = 300
INF = float("inf")


class GridRouter(Router):
    def __init__(self, cols, width, kagnd=False, pins=(), extra=()):
        super().__init__(cols, width, kagnd, pins)
        self.extra = list(extra)      # fixed shapes drawn before routing (in-cell taps)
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
            hx, hy = (HALF_W, HALF_W) if o is None else (PAD_L, PAD_S) if o else (PAD_S, PAD_L)
            self._free[key] = not self.clash([rect({1: "met1", 2: "met2"}[lay], X - hx, Y - hy, X + hx, Y + hy, "~")])
        return self._free[key]

    def free_edge(self, a, b):
        """No fixed metal within spacing of the wire between two neighbouring nodes."""
        key = (min(a, b), max(a, b))
        if key not in self._free:
            (lay, xa, ra), (_, xb, rb) = key
            X0, X1, Y0, Y1 = self.X(xa), self.X(xb), ROWS[ra], ROWS[rb]
            self._free[key] = not self.clash([rect({1: "met1", 2: "met2"}[lay], min(X0, X1) - HALF_W, min(Y0, Y1) - HALF_W,
                                                   max(X0, X1) + HALF_W, max(Y0, Y1) + HALF_W, "~")])
        return self._free[key]

    def pad_halo(self, p):
        """A pad (layer, x, row, long axis along the row): (its node and the nodes along its long
        axis, blocked for any other net; nodes where another net's pad is refused)."""
        lay, x, r, h = p
        n = (lay, x, r)
        hard = [(lay, x - 1, r), (lay, x + 1, r)] if h else [(lay, x, r - 1), (lay, x, r + 1)]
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
        return {n: list(v.values()) for n, v in isl.items() if len(v) > 1}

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
                r = self.route_net(net, nets[net], occ, halo, zone, hist, pres)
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
        for p in r["pads"]:
            h, z = self.pad_halo(p)
            halo |= set(h[1:])
            zone |= set(z)
        return set(r["wire"]), halo - set(r["wire"]), zone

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
            for p in r["pads"]:
                others = {k for k, v in zone.get(p[:3], {}).items() if v > 0 and k != net}
                if others:
                    bad[p[:3]] = others | {net}
        return bad

    def route_net(self, net, isl, occ, halo, zone, hist, pres):
        def others(d, n):
            return sum(1 for k, v in d.get(n, {}).items() if v > 0 and k != net)

        def node_cost(n):
            if not self.free(n):
                return None
            return (PITCH + hist.get(n, 0.0)) * (1 + pres * (others(occ, n) + others(halo, n)) * 4)

        def pad_cost(n):
            """(price, long axis along the row) of the cheaper legal pad at n, or None."""
            lay, x, r = n
            best = None
            for o in (True, False):
                if not self.pad_ok(lay, r, o) or not self.free(n, o):
                    continue
                hard, _ = self.pad_halo(n + (o,))
                c = others(halo, n) + others(zone, n) + sum(others(occ, h) for h in hard)
                c = (0.2 + hist.get(n, 0.0)) * (1 + pres * c * 4)
                if best is None or c < best[0]:
                    best = (c, o)
            return best

        wire, edges, pads, vias, terms = set(), set(), set(), set(), []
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
        while left:
            goal = {}
            for k in left:
                for node, g in isl[k]:
                    c = pad_cost(node)
                    if c is not None and (node not in goal or c[0] < goal[node][0]):
                        goal[node] = (c[0], k, g, c[1])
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
                if n in goal:
                    gc = c + goal[n][0]
                    gn = (11,) + n[1:]
                    if gc < dist.get(gn, INF):
                        dist[gn], prev[gn] = gc, n
                        heapq.heappush(pq, (gc, gn))
                lay, x, r = n
                nb = [((lay, x + 1, r), None), ((lay, x - 1, r), None), ((lay, x, r + 1), None), ((lay, x, r - 1), None)]
                o = (3 - lay, x, r)
                if self.valid(o):
                    nb.append((o, "via"))
                for m, kind in nb:
                    if not self.valid(m) or m in done or (kind is None and not self.free_edge(n, m)):
                        continue
                    step = node_cost(m)
                    if step is None:
                        continue
                    if kind == "via":
                        a, b = pad_cost(n), pad_cost(m)
                        if a is None or b is None:
                            continue
                        step = VIA_COST + a[0] + b[0] + step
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
                    vias.add(a[1:])
                    ob, oa = orient[a]
                    pads.add(a + (oa,))
                    pads.add(b + (ob,))
                else:
                    edges.add((min(a, b), max(a, b)))
            wire |= set(path)
            pads.add(end + (o_end,))
            terms.append((end, g))
            left.remove(k)
        return dict(wire=wire, edges=edges, pads=pads, vias=vias, terms=terms)

    # ---- geometry ---------------------------------------------------------------------------
    def emit(self, routes):
        lname = {1: "met1", 2: "met2"}
        out = []
        for net, r in routes.items():
            for (lay, x, row) in r["wire"]:
                X, Y = self.X(x), ROWS[row]
                out.append(rect(lname[lay], X - HALF_W, Y - HALF_W, X + HALF_W, Y + HALF_W, net))
            for a, b in r["edges"]:
                xa, ya, xb, yb = self.X(a[1]), ROWS[a[2]], self.X(b[1]), ROWS[b[2]]
                out.append(rect(lname[a[0]], min(xa, xb) - HALF_W, min(ya, yb) - HALF_W,
                                max(xa, xb) + HALF_W, max(ya, yb) + HALF_W, net))
            for (lay, x, row, h) in r["pads"]:
                X, Y = self.X(x), ROWS[row]
                hx, hy = (PAD_L, PAD_S) if h else (PAD_S, PAD_L)
                out.append(rect(lname[lay], X - hx, Y - hy, X + hx, Y + hy, net))
            for (x, row) in r["vias"]:
                X, Y = self.X(x), ROWS[row]
                out.append(rect("via", X - 0.075, Y - 0.075, X + 0.075, Y + 0.075, net))
            for (lay, x, row), g in r["terms"]:
                X, Y = self.X(x), ROWS[row]
                out += g + [rect("mcon", X - 0.085, Y - 0.085, X + 0.085, Y + 0.085, net)]
        self.shapes += out
        bad = [s for s in out if self.clash([s])]
        if bad:
            s = bad[0]
            raise RouteError(f"grid model broke a spacing rule: {s.layer} of {s.net} at "
                             f"({s.x0}, {s.y0}, {s.x1}, {s.y1}) ({len(bad)} shapes)")
        return self.filled()
