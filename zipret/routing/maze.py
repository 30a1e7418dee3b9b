"""Maze router for what the channel cannot join: met1 and met2 on a grid of the cell's columns
(x) and the met1 tracks (y). Every step's geometry
is checked against the other nets' shapes with the same spacing rules the channel router uses."""
import heapq

from ..tech import rules as R
from ..tech import template as T

# y of the grid rows: the template's met1 tracks (0.17 + 0.34 k) inside the rails, plus the
# channel row where gate pads land; met2 also runs on two rows by the rails. Wires are 0.14 wide,
# so neighbouring tracks both carry wire; landing pads (mcon, via) block their neighbours locally.
LEVELS = (0.2, 0.51, 0.85, T.M1_MID, 1.19, 1.53, 1.87, 2.18)
M1_ROWS = (1, 2, 3, 4, 5, 6)
VIA_COST, M2_COST = 0.3, 1.1
MID_ROW, MID_COST = 3, 4.0    # met1 along the channel row is where every gate pad lands: keep off it


def _pad(layer, x, y, net, rect):
    """A wire corner; mcon and via bring their own landing pads."""
    return [rect(layer, x - 0.07, y - 0.07, x + 0.07, y + 0.07, net)]


def _via(x, y, net, rect):
    return [rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075, net),
            rect("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13, net),
            rect("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)]


def _mcon(x, y, net, rect):
    return [rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085, net),
            rect("met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115, net)]


def _seg(layer, x0, y0, x1, y1, net, rect):
    if y0 == y1:      # horizontal
        return [rect(layer, min(x0, x1), y0 - 0.07, max(x0, x1), y0 + 0.07, net)]
    return [rect(layer, x0 - 0.07, min(y0, y1), x0 + 0.07, max(y0, y1), net)]


def on_metal(comp, xs):
    """Grid nodes (layer, x index, level index) already covered by the island's own met1/met2 wire:
    a branch may start or end there without a new contact."""
    out = []
    for s in comp:
        if s.layer not in ("met1", "met2"):
            continue
        for xi, x in enumerate(xs):
            if not s.x0 + 0.07 - 1e-9 <= x <= s.x1 - 0.07 + 1e-9:
                continue
            for li, y in enumerate(LEVELS):
                if s.layer == "met1" and li not in M1_ROWS:
                    continue
                if s.y0 + 0.07 - 1e-9 <= y <= s.y1 - 0.07 + 1e-9:
                    out.append((s.layer, xi, li))
    return out


TRACK_GAP = 0.56     # columns this far apart take a met track between them (2 x (0.14 + 0.14))


def grid_x(cols):
    """x of the maze grid: every column, and the middle of any gap wide enough for one more wire."""
    xs = sorted({c.x for c in cols})
    mids = [round((a + b) / 2, 3) for a, b in zip(xs, xs[1:]) if b - a >= TRACK_GAP - 1e-9]
    return sorted(xs + mids)


def access(comp, rect=None):
    """Grid points (x, level index) where an mcon lands inside one of the island's li1 shapes.
    With rect: also {(x, li): li1 extension} for a narrow strip grown one level towards the
    channel (a second way in when the level over the strip is taken)."""
    pts, grow = [], {}
    for s in comp:
        if s.layer != "li1":
            continue
        xc = round((s.x0 + s.x1) / 2, 3)
        narrow = s.x1 - s.x0 < 0.2
        for li, y in enumerate(LEVELS):
            if li not in M1_ROWS:
                continue
            if s.y0 <= y - 0.085 + 1e-9 and s.y1 >= y + 0.085 - 1e-9:
                if s.x1 - s.x0 >= R.MCON - 1e-9:
                    pts.append((xc, li))
            elif rect and narrow and li not in (MID_ROW,) and s.y1 < y + 0.085 < s.y1 + 0.35 and s.y1 < T.MID:
                grow[(xc, li)] = [rect("li1", s.x0, s.y0, s.x1, y + 0.085, s.net)]
            elif rect and narrow and li not in (MID_ROW,) and s.y0 - 0.35 < y - 0.085 < s.y0 and s.y0 > T.MID:
                grow[(xc, li)] = [rect("li1", s.x0, y - 0.085, s.x1, s.y1, s.net)]
        # a gate pad in the channel: its met1 landing at MID blocks the tracks on both sides;
        # grown up or down to the next track (rows 2 and 4) it blocks one of them only
        if rect and s.y0 >= T.MID - 0.09 and s.y1 <= T.MID + 0.09 and s.x1 - s.x0 <= 0.35:
            for li, (y0, y1) in ((2, (LEVELS[2] - 0.085, s.y1)), (4, (s.y0, LEVELS[4] + 0.085))):
                grow[(xc, li)] = [rect("li1", xc - 0.085, y0, xc + 0.085, y1, s.net)]
    if rect is None:
        return pts
    return pts + [p for p in grow if p not in pts], grow


def route_net(router, net, comps, rect, probe=False, soft=None, fixed=None):
    """Route one net as a tree over its li1 islands. probe: ignore other nets' routed metal and
    return the grid nodes the net would like (for the congestion history), adding nothing.
    soft: negotiated mode; only the shapes in `fixed` block, soft(shapes) prices a clash with
    anything else; returns the tree's grid nodes."""
    xs = grid_x(router.cols)
    xi = {x: i for i, x in enumerate(xs)}
    ok_cache = {}
    if soft is not None:
        hard_skip = {id(s) for s in router.shapes if id(s) not in fixed}

    def fits(shapes):
        """None where the step is illegal, else its extra cost."""
        key = tuple((s.layer, s.x0, s.y0, s.x1, s.y1) for s in shapes)
        if key not in ok_cache:
            if soft is not None:
                ok_cache[key] = None if router.clash(shapes, skip=hard_skip) else soft(shapes)
            else:
                ok_cache[key] = None if router.clash(shapes, skip=router.maze_ids if probe else None) else 0.0
        return ok_cache[key]

    grow = {}

    def contact(p):        # mcon at grid point p, with the li1 growth it may need
        return grow.get((xs[p[0]], p[1]), []) + _mcon(xs[p[0]], LEVELS[p[1]], net, rect)
    terms = []
    for c in comps:
        pts, g = access(c, rect)
        grow.update(g)
        terms.append([(xi[x], li) for (x, li) in pts if x in xi])
    terms = [[p for p in t if fits(contact(p)) is not None] for t in terms]
    wired = [set(on_metal(c, xs)) for c in comps]
    if any(not t and not w for t, w in zip(terms, wired)):
        return False
    # start from the island with metal already on it, or else drop an mcon on the first
    def land(p):       # the price of the contact a branch ends on
        return fits(contact(p)) or 0.0
    if wired[0]:
        shapes, tree = [], set(wired[0])
    else:
        p0 = min(terms[0], key=land)
        shapes = contact(p0)
        tree = {("met1",) + p0}
    for t, w in zip(terms[1:], wired[1:]):
        goal = {("met1",) + p: land(p) for p in t}
        goal.update({n: 0.0 for n in w})
        path = _astar(tree, goal, xs, net, fits, rect, router.history, router.reserved)
        if path is None:
            return False if not probe else set()
        for a, b in zip(path, path[1:]):
            shapes += _step_shapes(a, b, xs, net, rect)
        end = path[-1]
        if end not in w:
            shapes += contact(end[1:])
        else:
            tree |= w
        tree |= set(path)
        if probe:
            continue
        if soft is None:
            router.maze_ids |= {id(x) for x in shapes}
        router.add(shapes)      # later branches must respect this one's geometry of other nets only
        shapes = []
    return tree if (probe or soft is not None) else True


def _step_shapes(a, b, xs, net, rect):
    (la, xa, ya), (lb, xb, yb) = a, b
    if la != lb:
        return _via(xs[xa], LEVELS[ya], net, rect)
    return _seg(la, xs[xa], LEVELS[ya], xs[xb], LEVELS[yb], net, rect) + \
        _pad(la, xs[xa], LEVELS[ya], net, rect) + _pad(la, xs[xb], LEVELS[yb], net, rect)


RESERVED_COST = 6.0   # entering another net's only way out of its n strip


def reserve(router, rect):
    """An n strip under the KAGND line or the lower rows can only leave upwards on met1: keep the
    two nodes above it for its own net."""
    xs = grid_x(router.cols)
    xi = {x: i for i, x in enumerate(xs)}
    out = {}
    for s in router.shapes:
        if s.layer == "li1" and s.net and s.y1 < T.MID and s.x1 - s.x0 < 0.2:
            x = round((s.x0 + s.x1) / 2, 3)
            if x in xi:
                for row in (2, 3):
                    out[("met1", xi[x], row)] = s.net
    return out


def _astar(starts, goals, xs, net, fits, rect, history, reserved=None):
    def h(n):
        return min(abs(xs[n[1]] - xs[g[1]]) + abs(LEVELS[n[2]] - LEVELS[g[2]]) for g in goals)

    pq = [(h(s), 0.0, s) for s in starts]
    heapq.heapify(pq)
    prev = {s: None for s in starts}
    cost = {s: 0.0 for s in starts}
    while pq:
        _, c, n = heapq.heappop(pq)
        if c > cost.get(n, 1e9) + 1e-12:
            continue
        if n in goals:
            path = [n]
            while prev[path[-1]] is not None:
                path.append(prev[path[-1]])
            return path[::-1]
        layer, x, y = n
        nbrs = []
        for dx in (-1, 1):
            if 0 <= x + dx < len(xs):
                k = MID_COST if (layer == "met1" and y == MID_ROW) else 1.0
                nbrs.append(((layer, x + dx, y), k * abs(xs[x + dx] - xs[x])))
        for dy in (-1, 1):
            if 0 <= y + dy < len(LEVELS) and (layer == "met2" or y + dy in M1_ROWS):
                nbrs.append(((layer, x, y + dy), abs(LEVELS[y + dy] - LEVELS[y])))
        if y in M1_ROWS:
            nbrs.append((("met2" if layer == "met1" else "met1", x, y), VIA_COST))
        for m, step in nbrs:
            if m[0] == "met2" and m[0] == layer:
                step *= M2_COST
            pen = fits(_step_shapes(n, m, xs, net, rect))
            if pen is None:
                continue
            nc = c + step + pen + history.get(m, 0.0)
            if reserved and reserved.get(m, net) != net:
                nc += RESERVED_COST
            if m in goals:
                nc += goals[m]
            if nc < cost.get(m, 1e9) - 1e-12:
                cost[m] = nc
                prev[m] = n
                heapq.heappush(pq, (nc + h(m), nc, m))
    return None
