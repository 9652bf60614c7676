"""Exact in-cell routing: the router's grid of elements (kataloop.route), solved whole by CP-SAT.

The elements and their conflicts are kataloop.route's (every grid node, via, pin site and gate-contact
option with its real rectangles; two elements in conflict never both used, or never by two nets on
Metal1/Metal2).  Here they become a constraint model instead of a negotiation:

  * u[e, n]: element e is used by net n; at most one net per element; a conflict pair (i, j) on
    Metal1/Metal2 forbids u[i, n] with u[j, m] for m != n, a pair on the cut and poly layers forbids
    any use of both;
  * each net is one tree: a flow of K units (K = its terminals less one) leaves the first terminal
    and one unit ends in each other terminal; flow runs only along steps the net uses (Metal1 both
    ways, Metal2 along its rows and, where allowed, between them; Via1 between the two), and a step
    uses both its end nodes;
  * a gate terminal chooses exactly one of its contact options, a pin exactly one pin site; a
    diffusion strap's grid nodes are joined by the strap itself.

The cost is the wiring (Metal1 per nm, Metal2 dearer, a via dearest), so Metal1 closes every net it
can.  CP-SAT runs with one worker, a fixed seed and a deterministic-time budget (a count of work, not
seconds), so a cell always routes the same way; the answer is routed, proven unroutable, or undecided
within the budget (both of the latter raise route.Unroutable, with which).
"""
from collections import defaultdict

from . import route
from .route import COST, Box, W1, W2

STEP_COST = {"M1": COST["M1"], "M2": COST["M2"], "M2v": COST["M2v"]}


def _cp():
    try:
        from ortools.sat.python import cp_model
    except ImportError as e:      # the project's requirements install it
        raise route.Unroutable(f"the exact router needs ortools (pip install ortools): {e}")
    return cp_model


def solve(pb, budget=60.0, seed=1, pins=True, optimise=True, metal2=True):
    """Route Problem pb exactly; returns Shapes (fixed shapes not included) or raises route.Unroutable.
    budget: CP-SAT's max_deterministic_time (its own count of work)."""
    cp_model = _cp()
    r = route.Router(pb)
    m = cp_model.CpModel()
    nets = r.nets
    keys = [None] * len(r.shapes)
    for k, i in r.elem.items():
        keys[i] = k

    u = {}                                   # (element, net) -> BoolVar

    def use(i, n):
        v = u.get((i, n))
        if v is None:
            v = u[(i, n)] = m.NewBoolVar(f"u{i}_{n}")
        return v

    arcs = defaultdict(list)                 # net -> [(a, b, BoolVar step, cost)]
    flows = {}
    cost = []
    nodes_of = {}
    for n in nets:
        lo, hi = r.window(n)
        nodes = set()
        for layer, rows in r.rows.items():
            if layer == "M2" and not metal2:
                continue
            for x in r.cols:
                if not lo <= x <= hi:
                    continue
                for y in rows:
                    e = r.elem[(layer, x, y)]
                    if r.legal(e, n):
                        nodes.add((layer, x, y))
        nodes_of[n] = nodes
        seen = set()
        for a in sorted(nodes):
            for b in r.neighbours(a):
                if b not in nodes or (b, a) in seen:
                    continue
                seen.add((a, b))
                if a[0] != b[0]:
                    v = r.elem[("via", a[1], a[2])]
                    if not r.legal(v, n):
                        continue
                    s = m.NewBoolVar("")
                    m.AddImplication(s, use(v, n))
                    c = COST["V1"]
                else:
                    if not r.legal_step(n, a[0], a[1:], b[1:]):
                        continue
                    s = m.NewBoolVar("")
                    d = abs(a[1] - b[1]) + abs(a[2] - b[2])
                    c = d * (STEP_COST[a[0]] if a[2] == b[2] or a[0] == "M1" else STEP_COST["M2v"])
                m.AddImplication(s, use(r.elem[a], n))
                m.AddImplication(s, use(r.elem[b], n))
                arcs[n].append((a, b, s, c))
                cost.append(c * s)
    # terminals: a hub per terminal, joined to its strap nodes, its chosen option's node, its pin site
    for n in nets:
        terms = list(enumerate(pb.terminals[n]))
        hubs = []
        for ti, t in terms:
            hub = ("hub", n, ti)
            links = []
            for x, y in t.nodes:
                if ("M1", x, y) in nodes_of[n]:
                    links.append((("M1", x, y), None, 0))
            chosen = []
            for oi, o in enumerate(t.options):
                e = r.elem[("opt", n, ti, oi)]
                node = ("M1", *o.node)
                if not r.legal(e, n) or node not in nodes_of[n]:
                    continue
                c = use(e, n)
                m.AddImplication(c, use(r.elem[node], n))
                chosen.append(c)
                links.append((node, c, o.cost))
            if t.options:
                if not chosen:
                    raise route.Unroutable(f"net {n}: terminal {ti} has no legal contact")
                m.AddExactlyOne(chosen)
            if not links:
                raise route.Unroutable(f"net {n}: terminal {ti} meets no grid node")
            hubs.append((hub, links))
        if n in pb.pins and pins:
            lo, hi = r.window(n)
            links, chosen = [], []
            for x in r.cols:
                if not lo <= x <= hi or (pb.pin_cols is not None and x not in pb.pin_cols):
                    continue
                for y in pb.pin_rows:
                    for way in r.pin_ways:
                        e = r.elem[("pin", x, y, way)]
                        node = ("M1", x, y)
                        if not r.legal(e, n) or node not in nodes_of[n]:
                            continue
                        c = use(e, n)
                        m.AddImplication(c, use(r.elem[node], n))
                        chosen.append(c)
                        links.append((node, c, 0))
            if not chosen:
                raise route.Unroutable(f"net {n}: no legal pin site")
            m.AddExactlyOne(chosen)
            hubs.append((("hub", n, "pin"), links))
        k = len(hubs) - 1
        balance = defaultdict(list)          # node -> [(+1|-1, flow var)]
        for a, b, s, _ in arcs[n]:
            fab = m.NewIntVar(0, k, "")
            fba = m.NewIntVar(0, k, "")
            m.Add(fab + fba <= k * s)
            balance[a] += [(-1, fab), (1, fba)]
            balance[b] += [(1, fab), (-1, fba)]
        for hi_, (hub, links) in enumerate(hubs):
            for node, c, oc in links:
                f_in = m.NewIntVar(0, k, "")       # node -> hub
                f_out = m.NewIntVar(0, k, "")      # hub -> node
                if c is not None:
                    m.Add(f_in + f_out <= k * c)
                else:
                    lk = m.NewBoolVar("")
                    m.Add(f_in + f_out <= k * lk)
                    m.AddImplication(lk, use(r.elem[node], n))
                if oc:
                    cost.append(oc * c)
                balance[node] += [(-1, f_in), (1, f_out)]
                balance[hub] += [(1, f_in), (-1, f_out)]
            net_in = sum(sgn * f for sgn, f in balance[hub])
            m.Add(net_in == (-k if hi_ == 0 else 1))
        for node, terms_ in balance.items():
            if node[0] == "hub":
                continue
            m.Add(sum(sgn * f for sgn, f in terms_) == 0)
    # one net per element; conflicts
    by_elem = defaultdict(dict)
    for (i, n), v in u.items():
        by_elem[i][n] = v
    for i, vs in by_elem.items():
        if len(vs) > 1:
            m.AddAtMostOne(list(vs.values()))
        for v in vs.values():
            cost.append(1 * v)                # a small price on every element used: no stray metal
    done = set()
    for i, vs in by_elem.items():
        for j in r.conf_net[i]:
            if j not in by_elem or (j, i) in done:
                continue
            done.add((i, j))
            wj = by_elem[j]
            for n, vi in vs.items():
                others = [v for mm, v in wj.items() if mm != n]
                if others:
                    m.Add(vi + sum(others) <= 1)
            for n, vj in wj.items():
                others = [v for mm, v in vs.items() if mm != n]
                if others:
                    m.Add(vj + sum(others) <= 1)
        for j in r.conf_any[i]:
            if j not in by_elem or (j, i) in done:
                continue
            done.add((i, j))
            m.Add(sum(vs.values()) + sum(by_elem[j].values()) <= 1)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = budget
    st = solver.Solve(m)                     # any routing first
    if st == cp_model.INFEASIBLE:
        raise route.ProvenUnroutable("no routing exists on this grid (proven by CP-SAT)")
    if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise route.Unroutable(f"undecided within the work budget ({budget:g} deterministic units)")
    if optimise:                             # then the shortest from there
        for v in u.values():
            m.AddHint(v, solver.Value(v))
        m.Minimize(sum(cost))
        first = solver
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = seed
        solver.parameters.max_deterministic_time = budget
        st = solver.Solve(m)
        if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            solver, st = first, cp_model.FEASIBLE
            optimise = False
    out = route.Shapes()
    out.pins = {}                            # net -> (x, y, way) of its pin site
    for (i, n), v in u.items():
        if not solver.Value(v):
            continue
        k = keys[i]
        sh = r.shapes[i]
        if k[0] == "pin":
            out.pins[n] = k[1:]
            sh = {"M1": sh["M1"]}
        for l, bs in sh.items():
            for b in bs:
                out.add(l, b, n)
    for n in nets:
        for a, b, s, _ in arcs[n]:
            if a[0] == b[0] and solver.Value(s):
                w = W1 if a[0] == "M1" else W2
                out.add(a[0], Box(min(a[1], b[1]) - w // 2, min(a[2], b[2]) - w // 2,
                                  max(a[1], b[1]) + w // 2, max(a[2], b[2]) + w // 2), n)
    out.status = solver.StatusName(st)
    out.stats = (len(u), solver.WallTime(), solver.ObjectiveValue() if optimise else None)
    return out
