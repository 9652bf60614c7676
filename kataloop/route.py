"""In-cell router: Metal1 and Metal2 on a grid, negotiated congestion (PathFinder) over elements
that carry their real rectangles.

The grid: Metal1 nodes at every (column, row), Metal1 steps between neighbouring nodes both ways,
Metal2 nodes and steps along the Metal2 rows (horizontal: the block's Metal2 runs vertical),
Via1 at any Metal2 node, pin sites (room for the block router's Via1: its Metal1 pad is drawn,
its cut and Metal2 pad kept free; with Problem.escape, its Metal2 kept free from the pad straight up
to the top edge of the cell or straight down to the bottom edge) and the gate-contact options of
kataloop.layout (poly pad, contact, Metal1 pad).  The kit's width, spacing and enclosure rules hold by construction:

  * two elements whose Metal1 (Metal2) rectangles are closer than M1.b (M2.b) never belong to
    two different nets; two vias, contacts or poly pads closer than V1.b, Cnt.b or Gat.b are
    never both used;
  * an element never comes near a fixed shape (rail, diffusion strap, gate line) of another net.

Because every row holds every column, a step is never nearer to another element than its two end
nodes are, so conflicts between nodes, vias and pads are enough.  Rounds are counted, the order
of nets is fixed and ties break on coordinates, so a cell always routes the same way.  Same-net
gaps narrower than the spacing rule (notches) are filled afterwards, and islands below the
minimum area are grown.
"""
import heapq
import os
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as kdb

SPACE = {"M1": 180, "M2": 210, "V1": 220, "PO": 180, "CO": 180}   # M1.b, M2.b, V1.b, Gat.b, Cnt.b
BY_NET = {"M1", "M2"}           # spacing matters between nets only (same net merges)
MIN_AREA = {"M1": 90000, "M2": 144000}                              # M1.d, M2.d (nm^2)
W1, W2 = 160, 200               # Metal1 and Metal2 wire widths (M1.a, M2.a)
VIA = 190                       # V1.a
VIA_M1_V = (210, 290)           # Metal1 around Via1: V1.c 0.01 across, V1.c1 0.05 end caps along y
VIA_M1_H = (290, 210)           # ... or along x, where the vertical form comes too near a rail
VIA_M2 = (290, 200)             # Metal2 around Via1: M2.c 0.005 across, M2.c1 0.05 along the row
PIN_M2 = (200, 290)             # the block router's vertical Metal2 end on a pin (its width, its end
                                # cap's length), which goes on straight to the top or the bottom edge
COST = {"M1": 1, "M2": 3, "M2v": 8, "V1": 700}     # per nm of wire; per via
BIN = 1000
SAME_SPOT = ({"opt", "M1"}, {"pin", "M1"})      # a gate contact or pin site and its own node
DEBUG = bool(os.environ.get("KL_DEBUG"))


class Box(tuple):
    """(x1, y1, x2, y2) in nm."""
    __slots__ = ()

    def __new__(cls, x1, y1, x2, y2):
        return tuple.__new__(cls, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    x1 = property(lambda s: s[0])
    y1 = property(lambda s: s[1])
    x2 = property(lambda s: s[2])
    y2 = property(lambda s: s[3])


def centred(x, y, w, h):
    return Box(x - w // 2, y - h // 2, x + w - w // 2, y + h - h // 2)


def too_close(a, b, space):
    """Overlapping, touching or nearer than `space` (Euclidean at corners, as KLayout measures)."""
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return dx * dx + dy * dy < space * space


class Shapes:
    """Shapes per layer as (box, net), binned along x."""

    def __init__(self):
        self.items = defaultdict(list)
        self.bins = defaultdict(lambda: defaultdict(list))

    def add(self, layer, box, net=None):
        box = Box(*box)
        self.items[layer].append((box, net))
        for b in range(box[0] // BIN - 1, box[2] // BIN + 2):
            self.bins[layer][b].append((box, net))

    def near(self, layer, box):
        seen = set()
        for b in range(box[0] // BIN - 1, box[2] // BIN + 2):
            for item in self.bins[layer].get(b, ()):
                if id(item) not in seen:
                    seen.add(id(item))
                    yield item

    def legal(self, layer, box, net, bound=None, ignore=()):
        """May `box` of `net` go on `layer`?  On Metal1/Metal2 only other nets count; on the other
        layers every shape counts but those in `ignore` (the element's own gate line)."""
        if bound is not None and (box[0] < bound[0] or box[2] > bound[1]):
            return False
        sp = SPACE[layer]
        for other, onet in self.near(layer, box):
            if layer in BY_NET:
                if onet != net and too_close(other, box, sp):
                    return False
            elif other not in ignore and too_close(other, box, sp):
                return False
        return True


@dataclass
class Option:
    """One way to contact a gate: the shapes it adds and the Metal1 grid node it joins."""
    node: tuple
    shapes: list                                  # [(layer, Box)]
    cost: int = 0
    ignore: tuple = ()                            # fixed poly it may touch (its own gate line)


@dataclass
class Terminal:
    net: str
    nodes: list = field(default_factory=list)    # grid nodes already of this net (a strap)
    options: list = field(default_factory=list)  # gate contacts: exactly one is chosen


@dataclass
class Problem:
    cols: list                  # x of the grid columns
    rows1: list                 # y of the Metal1 rows (every row)
    rows2: list                 # y of the Metal2 rows (a subset of rows1)
    pin_rows: list              # y where a pin site (block Via1) may sit
    fixed: Shapes               # rails, straps, gate lines, diffusion contacts
    terminals: dict             # net -> [Terminal]
    pins: set                   # nets that need a pin site
    bounds: dict                # layer -> (x_lo, x_hi) of shapes
    rails: tuple = (0, 0)       # (VSS rail top, VDD rail bottom): chooses the via pad form
    window: int = 510           # how far beyond its terminals a net may wander
    metal2_vertical: bool = False   # may Metal2 run up and down between its rows too?
    height: int = 0             # the cell's height: a pin's Metal2 escape runs to y = 0 or y = height
    escape: bool = False        # does a pin site keep a straight Metal2 escape free (else its pad only)?
    pin_cols: list = None       # x where a pin site may sit (None: every column)


class Unroutable(Exception):
    pass


class ProvenUnroutable(Unroutable):
    """No routing exists on the grid at all (the exact router's proof), not merely none found."""


def via_m1(pb, y):
    """The Via1 Metal1 pad form that keeps M1.b to the rails at row y."""
    lo, hi = pb.rails
    h = VIA_M1_V[1] // 2
    if y - h - lo >= SPACE["M1"] and hi - (y + h) >= SPACE["M1"]:
        return VIA_M1_V
    return VIA_M1_H


class Router:
    """Negotiated-congestion routing (PathFinder) over the grid's elements.

    Elements are the grid's Metal1 and Metal2 nodes, the Via1 sites, the pin sites and the
    gate-contact options, each with its real rectangles.  Two elements conflict when their
    rectangles break a spacing rule: on Metal1/Metal2 only between two nets, on the cut and poly
    layers always.  Every round routes every net (a tree grown from its first terminal by A*,
    terminal after terminal); using an element that conflicts with another net costs `pres`
    per net, plus the element's history.  After a round with conflicts, the history of every
    element in conflict grows and `pres` rises; a round without conflicts ends the routing.
    """

    def __init__(self, pb):
        self.pb = pb
        self.with_pins = True     # route the pin sites too (run(..., warm=False) sets it)
        self.pin_ways = ("up", "down") if pb.escape else ("pad",)   # the Metal2 a pin site keeps free
        self.nets = sorted((n for n, ts in pb.terminals.items() if len(ts) + (n in pb.pins) >= 2),
                           key=lambda n: (-len(pb.terminals[n]), n))
        self.cols = list(pb.cols)
        self.rows = {"M1": list(pb.rows1), "M2": list(pb.rows2)}
        self.elem = {}            # key -> id
        self.shapes = []          # id -> {layer: [Box]}
        self.ignore = []          # id -> fixed poly it may touch
        self.group = []           # id -> gate terminal (options of one terminal never conflict)
        for x in self.cols:
            for y in pb.rows1:
                self._add(("M1", x, y), {"M1": [centred(x, y, W1, W1)]})
            for y in pb.rows2:
                self._add(("M2", x, y), {"M2": [centred(x, y, W2, W2)]})
                self._add(("via", x, y), {"V1": [centred(x, y, VIA, VIA)], "M1": [centred(x, y, *via_m1(pb, y))],
                                          "M2": [centred(x, y, *VIA_M2)]})
            for y in (pb.pin_rows if pb.pin_cols is None or x in pb.pin_cols else ()):
                pad = centred(x, y, *PIN_M2)
                m2 = {"pad": pad, "up": Box(pad.x1, pad.y1, pad.x2, pb.height), "down": Box(pad.x1, 0, pad.x2, pad.y2)}
                for way in self.pin_ways:
                    self._add(("pin", x, y, way), {"M1": [centred(x, y, *VIA_M1_V)], "V1": [centred(x, y, VIA, VIA)],
                                                   "M2": [m2[way]]})
        for net in self.nets:
            for ti, t in enumerate(pb.terminals[net]):
                for oi, o in enumerate(t.options):
                    sh = defaultdict(list)
                    for l, b in o.shapes:
                        sh[l].append(b)
                    self._add(("opt", net, ti, oi), dict(sh), o.ignore, (net, ti))
        self._conflicts()
        self._legal = {}
        self.ci = {x: i for i, x in enumerate(self.cols)}
        self.ri = {l: {y: j for j, y in enumerate(r)} for l, r in self.rows.items()}
        self.via_rows = set(pb.rows2)

    def _add(self, key, shapes, ignore=(), group=None):
        self.elem[key] = len(self.shapes)
        self.shapes.append(shapes)
        self.ignore.append(ignore)
        self.group.append(group)

    def _conflicts(self):
        n = len(self.shapes)
        self.conf_net = [[] for _ in range(n)]
        self.conf_any = [[] for _ in range(n)]
        keys = [None] * n
        for k, i in self.elem.items():
            keys[i] = k
        node = [k[1:3] if k[0] != "opt" else self.pb.terminals[k[1]][k[2]].options[k[3]].node for k in keys]
        bins = defaultdict(lambda: defaultdict(list))
        for i, sh in enumerate(self.shapes):
            for l, bs in sh.items():
                for b in bs:
                    for k in range(b[0] // BIN, b[2] // BIN + 1):
                        bins[l][k].append((i, b))
        done = set()
        for l, lb in bins.items():
            sp = SPACE[l]
            for k, items in lb.items():
                cand = items + lb.get(k + 1, [])
                for a, (i, bi) in enumerate(items):
                    for j, bj in cand[a + 1:]:
                        if i == j or (i, j, l in BY_NET) in done or not too_close(bi, bj, sp):
                            continue
                        if self.group[i] is not None and self.group[i] == self.group[j]:
                            continue
                        done.add((i, j, l in BY_NET))
                        done.add((j, i, l in BY_NET))
                        ki, kj = keys[i][0], keys[j][0]
                        if node[i] == node[j] and ({ki, kj} <= {"M1", "M2", "via"} or {ki, kj} in SAME_SPOT):
                            continue      # parts of one net's wiring at one spot
                        # the block's Metal2 on a pin site and its escape must clear all of the
                        # cell's Metal2, which the LEF turns into obstructions whatever its net
                        if l in BY_NET and not (l == "M2" and "pin" in (ki, kj)):
                            self.conf_net[i].append(j)
                            self.conf_net[j].append(i)
                        else:
                            self.conf_any[i].append(j)
                            self.conf_any[j].append(i)

    # -- legality against the fixed shapes, per net
    def legal(self, i, net):
        key = (i, net)
        if key not in self._legal:
            pb = self.pb
            self._legal[key] = all(pb.fixed.legal(l, b, net, pb.bounds[l], self.ignore[i])
                                   for l, bs in self.shapes[i].items() for b in bs)
        return self._legal[key]

    def legal_step(self, net, layer, a, b):
        key = (net, layer, a, b)
        if key not in self._legal:
            w = W1 if layer == "M1" else W2
            bar = Box(min(a[0], b[0]) - w // 2, min(a[1], b[1]) - w // 2,
                      max(a[0], b[0]) + w // 2, max(a[1], b[1]) + w // 2)
            self._legal[key] = self.pb.fixed.legal(layer, bar, net, self.pb.bounds[layer])
        return self._legal[key]

    # -- occupancy
    def occupy(self, net, i, sign):
        cov = self.cover
        for j in self.conf_net[i]:
            c = cov[j]
            c[net] = c.get(net, 0) + sign
        c = cov[i]
        c[net] = c.get(net, 0) + sign
        for j in self.conf_any[i]:
            self.anyc[j] += sign

    def others(self, i, net):
        return sum(1 for n, c in self.cover[i].items() if c > 0 and n != net) + self.anyc[i]

    def price(self, i, net):
        return self.hist[i] + self.pres * self.others(i, net)

    # -- one net
    def targets(self, net, t, ti):
        """{node: (cost, element to add)} of a terminal."""
        out = {}
        if t == "pin":
            lo, hi = self.window(net)
            for x in self.cols:
                if lo <= x <= hi and (self.pb.pin_cols is None or x in self.pb.pin_cols):
                    for y in self.pb.pin_rows:
                        for way in self.pin_ways:
                            i = self.elem[("pin", x, y, way)]
                            if self.legal(i, net) and self.legal(self.elem[("M1", x, y)], net):
                                c = self.price(i, net)
                                if c < out.get(("M1", x, y), (float("inf"),))[0]:
                                    out[("M1", x, y)] = (c, i)
            return out
        for x, y in t.nodes:
            out[("M1", x, y)] = (0.0, None)
        for oi, o in enumerate(t.options):
            i = self.elem[("opt", net, ti, oi)]
            node = ("M1", *o.node)
            if not self.legal(i, net) or not self.legal(self.elem[node], net):
                continue
            c = self.price(i, net) + o.cost
            if node not in out or c < out[node][0]:
                out[node] = (c, i)
        return out

    def window(self, net):
        xs = []
        for t in self.pb.terminals[net]:
            xs += [x for x, _ in t.nodes] + [o.node[0] for o in t.options]
        return min(xs) - self.pb.window, max(xs) + self.pb.window

    def neighbours(self, node):
        layer, x, y = node
        ci = self.ci[x]
        out = []
        if ci > 0:
            out.append((layer, self.cols[ci - 1], y))
        if ci + 1 < len(self.cols):
            out.append((layer, self.cols[ci + 1], y))
        rows = self.rows[layer]
        if layer == "M1" or self.pb.metal2_vertical:
            ri = self.ri[layer][y]
            if ri > 0:
                out.append((layer, x, rows[ri - 1]))
            if ri + 1 < len(rows):
                out.append((layer, x, rows[ri + 1]))
        if y in self.via_rows:
            out.append(("M2" if layer == "M1" else "M1", x, y))
        return out

    def astar(self, net, sources, targets, lo, hi):
        bx = [n[1] for n in targets]
        by = [n[2] for n in targets]
        x1, x2, y1, y2 = min(bx), max(bx), min(by), max(by)

        def h(n):
            return max(0, x1 - n[1], n[1] - x2) + max(0, y1 - n[2], n[2] - y2)

        g, prev, openq, done = {}, {}, [], set()
        for n, c in sources.items():
            g[n] = c
            heapq.heappush(openq, (c + h(n), c, n, False))
        while openq:
            _, gc, n, final = heapq.heappop(openq)
            if final:
                path = [n]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            if n in done:
                continue
            done.add(n)
            if n in targets:
                # a target's own price (a gate contact, a pin site) is paid on arrival, also where the
                # search starts on it (a node of the tree that is a pin site); the search goes on
                # through it, as a dearer target may lie beyond
                heapq.heappush(openq, (gc + targets[n][0], gc + targets[n][0], n, True))
            for m in self.neighbours(n):
                if m in done or not lo <= m[1] <= hi:
                    continue
                em = self.elem[m]
                if not self.legal(em, net):
                    continue
                if m[0] != n[0]:
                    v = self.elem[("via", m[1], m[2])]
                    if not self.legal(v, net):
                        continue
                    step = COST["V1"] + self.price(v, net)
                else:
                    if not self.legal_step(net, n[0], n[1:], m[1:]):
                        continue
                    d = abs(m[1] - n[1]) + abs(m[2] - n[2])
                    step = d * (COST[n[0]] if m[2] == n[2] or n[0] == "M1" else COST["M2v"])
                step += self.price(em, net)
                ng = gc + step
                if ng < g.get(m, float("inf")):
                    g[m] = ng
                    prev[m] = n
                    heapq.heappush(openq, (ng + h(m), ng, m, False))
        return None

    def route_net(self, net):
        """Route one net; returns the set of elements and steps it uses."""
        terms = list(enumerate(self.pb.terminals[net]))
        tlist = [self.targets(net, t, ti) for ti, t in terms]
        pin = self.targets(net, "pin", None) if net in self.pb.pins and self.with_pins else None
        if pin is None and len(terms) < 2:
            return set(), set()                 # a net of one terminal and a pin, before the pins
        if pin is not None:
            tlist.append(pin)
        for k, tg in enumerate(tlist):
            if not tg:
                raise Unroutable(f"net {net}: terminal {k} has no legal contact")
        lo, hi = self.window(net)
        used, steps = set(), set()
        first = tlist[0]
        if all(v[1] is None for v in first.values()):
            tree, pending = set(first), None
        else:
            tree, pending = set(), first
        rest = tlist[1:]
        while rest:
            base = tree or set(pending)
            # the nearest terminal next; the pin site last, priced with the net's own vias
            k = min(range(len(rest)), key=lambda k: (rest[k] is pin, min(abs(a[1] - b[1]) + abs(a[2] - b[2])
                                                                         for a in base for b in rest[k])))
            tg = rest.pop(k)
            if tg is pin:
                tg = self.targets(net, "pin", None)
            src = {n: 0.0 for n in tree} if pending is None else {n: c for n, (c, _) in pending.items()}
            path = self.astar(net, src, tg, lo, hi)
            if path is None:
                raise Unroutable(f"net {net}: no path")
            new = set()
            if pending is not None:
                if pending[path[0]][1] is not None:
                    new.add(pending[path[0]][1])
                pending = None
            if tg[path[-1]][1] is not None:
                new.add(tg[path[-1]][1])
            for a, b in zip(path, path[1:]):
                if a[0] != b[0]:
                    new.add(self.elem[("via", a[1], a[2])])
                else:
                    steps.add((a, b) if a < b else (b, a))
            new |= {self.elem[n] for n in path}
            tree |= set(path)
            for i in new - used:            # the net's own contacts and vias count for its next paths
                self.occupy(net, i, 1)
            used |= new
        return used, steps

    # -- all nets
    def run(self, rounds, pres0=100.0, grow=1.3, pres_max=5000.0, hist_step=200.0, pins=True, warm=False):
        """Negotiate for at most `rounds` rounds; True when no conflict is left.  pins: route the pin
        sites too; warm: go on from the routes, occupancy and history of the last run."""
        self.with_pins = pins
        n = len(self.shapes)
        if not warm:
            self.cover = [dict() for _ in range(n)]
            self.anyc = [0] * n
            self.hist = [0.0] * n
            self.routes = {}
            self.hot = set()
        self.pres = pres0
        for r in range(rounds):
            # nets in conflict last round go first, then the rest, each group in a fixed order
            order = sorted(self.nets, key=lambda n: (n not in self.hot, self.nets.index(n)))
            for net in order:
                if net in self.routes:
                    for i in self.routes[net][0]:
                        self.occupy(net, i, -1)
                self.routes[net] = self.route_net(net)
            bad = {i for net, (used, _) in self.routes.items() for i in used if self.others(i, net)}
            self.hot = {net for net, (used, _) in self.routes.items() if any(i in bad for i in used)}
            if DEBUG:
                print(f"round {r}: {len(bad)} elements in conflict, pres {self.pres:.0f}")
            if not bad:
                self.rounds = r + 1
                return True
            for i in bad:
                self.hist[i] += hist_step
            self.pres = min(pres_max, self.pres * grow)
        self.bad = bad
        return False

    def result(self):
        out = Shapes()
        keys = [None] * len(self.shapes)
        for k, i in self.elem.items():
            keys[i] = k
        for net, (used, steps) in self.routes.items():
            for i in used:
                k = keys[i]
                sh = self.shapes[i]
                if k[0] == "pin":
                    sh = {"M1": sh["M1"]}          # the block's via and Metal2 are not drawn
                for l, bs in sh.items():
                    for b in bs:
                        out.add(l, b, net)
            for a, b in steps:
                w = W1 if a[0] == "M1" else W2
                out.add(a[0], Box(min(a[1], b[1]) - w // 2, min(a[2], b[2]) - w // 2,
                                  max(a[1], b[1]) + w // 2, max(a[2], b[2]) + w // 2), net)
        return out


def route(pb, rounds, negotiation):
    """Route a Problem; return the routed Shapes (fixed shapes not included).  Raises Unroutable.
    negotiation: {pres0, grow, pres_max, hist_step} (one of the template's router.negotiation).

    Two runs of at most `rounds` rounds each: the nets without their pin sites first, then, from
    those routes and their history, with the pin sites.  A pin site keeps every Metal2 of the cell
    away (the block's Via1 and Metal2 go there), so the pins are placed into settled wiring rather
    than fought over from the start."""
    r = Router(pb)
    if pb.pins:
        if not r.run(rounds, **negotiation, pins=False):
            raise Unroutable(f"{len(r.bad)} elements still in conflict after {rounds} rounds (before the pins)")
        if not r.run(rounds, **negotiation, pins=True, warm=True):
            raise Unroutable(f"{len(r.bad)} elements still in conflict after {rounds} rounds")
    elif not r.run(rounds, **negotiation):
        raise Unroutable(f"{len(r.bad)} elements still in conflict after {rounds} rounds")
    return r.result()


def _snap(v, grid=5):
    return int(round(v / grid)) * grid


def _region(shapes, layer, net):
    r = kdb.Region()
    for b, n in shapes.items[layer]:
        if n == net:
            r.insert(kdb.Box(*b))
    return r.merged()


def _nets(shapes, layer):
    return sorted({n for _, n in shapes.items[layer] if n is not None})


def finish(shapes, bounds, rounds=8):
    """Fill same-net gaps narrower than the spacing rule and grow islands below the minimum area,
    on Metal1 and Metal2.  Raises Unroutable when a fill would break a rule against another net."""
    for layer in ("M1", "M2"):
        w = W1 if layer == "M1" else W2
        for _ in range(rounds):
            changed = _fill_gaps(shapes, layer, w, bounds[layer]) + _grow_small(shapes, layer, bounds[layer])
            if not changed:
                break
        else:
            raise Unroutable(f"{layer}: gaps and islands not settled in {rounds} rounds")


def _facing(ep):
    """The stretch where the two edges of a spacing edge pair face each other (None: they do not)."""
    e1, e2 = ep.first, ep.second
    if e1.dx() == 0 and e2.dx() == 0:
        lo = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y))
        hi = min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
        return Box(min(e1.p1.x, e2.p1.x), lo, max(e1.p1.x, e2.p1.x), hi) if hi > lo and e1.p1.x != e2.p1.x else None
    if e1.dy() == 0 and e2.dy() == 0:
        lo = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x))
        hi = min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
        return Box(lo, min(e1.p1.y, e2.p1.y), hi, max(e1.p1.y, e2.p1.y)) if hi > lo and e1.p1.y != e2.p1.y else None
    return None


def _fill_gaps(shapes, layer, w, bound):
    """Fill each same-net gap narrower than the spacing rule: with the gap's box made a wire wide at
    least (about its middle, else flush with either side), else with the stretch where the two edges
    face each other (which joins them without a neck); the first that is legal."""
    gaps = []
    for net in _nets(shapes, layer):
        for ep in _region(shapes, layer, net).space_check(SPACE[layer]).each():
            bb = ep.bbox()                     # Euclidean checks cut edges off the grid
            x1, y1, x2, y2 = bb.left // 5 * 5, bb.bottom // 5 * 5, -(-bb.right // 5) * 5, -(-bb.top // 5) * 5
            gaps.append(((x1, y1, x2, y2), _facing(ep), net))
    for (x1, y1, x2, y2), face, net in gaps:
        def spans(a, b):
            if b - a >= w:
                return [(a, b)]
            c = _snap((a + b) / 2)
            return [(min(a, c - w // 2), max(b, c + w // 2)), (a, a + w), (b - w, b)]
        cands = [Box(xs[0], ys[0], xs[1], ys[1]) for xs in spans(x1, x2) for ys in spans(y1, y2)]
        if face is not None:
            cands.append(face)
        box = next((b for b in cands if shapes.legal(layer, b, net, bound)
                    and (min(b[2] - b[0], b[3] - b[1]) >= w or _no_neck(shapes, layer, net, b, w))), None)
        if box is None:
            raise Unroutable(f"{layer} gap of {net} at {Box(x1, y1, x2, y2)} cannot be filled")
        shapes.add(layer, box, net)
    return len(gaps)


def _no_neck(shapes, layer, net, box, w):
    """Does the net's shape with `box` added stay a wire wide or more near the box?"""
    near = kdb.Box(box[0] - w, box[1] - w, box[2] + w, box[3] + w)
    reg = (_region(shapes, layer, net) + kdb.Region(kdb.Box(*box))).merged()
    return not any(ep.bbox().overlaps(near) or ep.bbox().touches(near) for ep in reg.width_check(w).each())


def _grow_small(shapes, layer, bound):
    """Grow each island below MIN_AREA: along one side, the first of right, left, up, down that stays
    legal; else each side as far as it stays legal (and the corners between them), side after side,
    until the area is reached."""
    n = 0
    for net in _nets(shapes, layer):
        if net in ("VDD", "VSS"):
            continue
        for poly in _region(shapes, layer, net).each():
            short = MIN_AREA[layer] - poly.area()
            if short <= 0:
                continue
            bb = poly.bbox()
            reg = kdb.Region(poly)

            def grow(side, need):
                edge = {"right": kdb.Box(bb.right - 1, bb.bottom, bb.right, bb.top),
                        "left": kdb.Box(bb.left, bb.bottom, bb.left + 1, bb.top),
                        "up": kdb.Box(bb.left, bb.top - 1, bb.right, bb.top),
                        "down": kdb.Box(bb.left, bb.bottom, bb.right, bb.bottom + 1)}[side]
                part = (reg & kdb.Region(edge)).bbox()
                if side in ("right", "left"):
                    d = -(-need // part.height() // 5) * 5
                    x = bb.right if side == "right" else bb.left - d
                    return Box(x, part.bottom, x + d, part.top)
                d = -(-need // part.width() // 5) * 5
                y = bb.top if side == "up" else bb.bottom - d
                return Box(part.left, y, part.right, y + d)

            sides = ("right", "left", "up", "down")
            add = next(([b] for b in (grow(s, short) for s in sides) if shapes.legal(layer, b, net, bound)), None)
            if add is None:
                add, left = [], short
                for s in sides:
                    lo, hi = 0, left            # the largest legal growth of this side, by bisection
                    for _ in range(24):
                        if hi - lo <= 25:
                            break
                        mid = (lo + hi) // 2
                        lo, hi = (mid, hi) if shapes.legal(layer, grow(s, mid), net, bound) else (lo, mid)
                    b = grow(s, lo) if lo > 0 else None
                    add.append(b)
                    if b is not None:
                        left -= (b[2] - b[0]) * (b[3] - b[1])
                r_, l_, u_, d_ = add
                for sx in (r_, l_):
                    for sy in (u_, d_):
                        if left > 0 and sx is not None and sy is not None:
                            b = Box(sx[0], sy[1], sx[2], sy[3])
                            # only a corner that closes onto both strips along whole edges
                            if (sx[1] == b[3] or sx[3] == b[1]) and (sy[0] == b[2] or sy[2] == b[0]) \
                                    and shapes.legal(layer, b, net, bound):
                                add.append(b)
                                left -= (b[2] - b[0]) * (b[3] - b[1])
                if left > 0:
                    raise Unroutable(f"{layer} island of {net} at {bb} cannot reach the minimum area")
                add = [b for b in add if b is not None]
            for b in add:
                shapes.add(layer, b, net)
            n += 1
    return n
