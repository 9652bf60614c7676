"""Transistor placement: pair nMOS and pMOS fingers into columns on the template's slot grid.

Gates sit on odd slots, diffusions on even slots; neighbouring fingers in a row share their
diffusion when the nets agree, otherwise an empty column breaks the row.  A fixed-seed annealer
with a fixed number of moves orders and flips the fingers against width, wire span and channel
density.  Deterministic: the same cell always gives the same placement.
"""
import math
import random
from dataclasses import dataclass

RAILS = ("VDD", "VSS")


@dataclass(frozen=True)
class Finger:
    dev: object      # spec.Device
    flip: bool       # False: drain left, source right (as Magic draws it)

    @property
    def left(self):
        return self.dev.s if self.flip else self.dev.d

    @property
    def right(self):
        return self.dev.d if self.flip else self.dev.s

    @property
    def gate(self):
        return self.dev.g


def expand(devices):
    """One entry per finger."""
    out = []
    for d in devices:
        out.extend([d] * d.nf)
    return out


class Placement:
    """cols: list of (nFinger|None, pFinger|None); gaps inserted where a row cannot share."""

    def __init__(self, cols, extra=None):
        self.cols = cols
        self.extra = dict(extra or {})   # column index -> empty columns added before it
        self.slots = self._slots()

    def widened(self, k):
        """The same placement with k more empty columns: first where both rows already break,
        then where one row breaks, then anywhere; nearest the middle first."""
        if k <= 0:
            return self
        mid = (len(self.cols) - 1) / 2
        def kind(i):
            (pn, pp), (n, p) = self.cols[i - 1], self.cols[i]
            return -(_clash(pn, n) + _clash(pp, p))
        order = sorted(range(1, len(self.cols)), key=lambda i: (kind(i), abs(i - mid), i)) or [0]
        extra = dict(self.extra)
        for j in range(k):
            i = order[j % len(order)]
            extra[i] = extra.get(i, 0) + 1
        return Placement(self.cols, extra)

    def _slots(self):
        """Lay columns on slots.  Returns list of (gate_slot, nFinger|None, pFinger|None)."""
        out = []
        slot = 1
        prev = None
        for i, (n, p) in enumerate(self.cols):
            if prev is not None and (_clash(prev[0], n) or _clash(prev[1], p)):
                slot += 2          # an empty column: both rows break
            slot += 2 * self.extra.get(i, 0)
            out.append((slot, n, p))
            prev = (n, p)
            slot += 2
        return out

    @property
    def n_slots(self):
        """Number of slots up to and including the last diffusion."""
        return self.slots[-1][0] + 2 if self.slots else 0

    def diffusion(self, row):
        """{slot: net} for the diffusions of a row ('n' or 'p')."""
        k = 1 if row == "n" else 2
        out = {}
        for entry in self.slots:
            f = entry[k]
            if f is None:
                continue
            g = entry[0]
            out[g - 1] = f.left
            out[g + 1] = f.right
        return out


def _clash(a, b):
    return a is not None and b is not None and a.right != b.left


def _cost(cols, weights):
    pl = Placement(cols)
    width = pl.n_slots
    spans = {}

    def touch(net, x):
        if net in RAILS:
            return
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))

    split = 0
    for slot, n, p in pl.slots:
        for f in (n, p):
            if f is None:
                continue
            touch(f.gate, slot)
            touch(f.left, slot - 1)
            touch(f.right, slot + 1)
        if n is not None and p is not None and n.gate != p.gate:
            split += 1
    wire = sum(hi - lo for lo, hi in spans.values())
    # channel density: nets whose span crosses each slot boundary
    dens = 0
    for x in range(0, width + 1):
        c = sum(1 for lo, hi in spans.values() if lo < x + 0.5 < hi)
        dens = max(dens, c)
    return weights[0] * width + weights[1] * wire + weights[2] * dens + weights[3] * split


def _initial(nf, pf):
    """Pair fingers with the same gate net first, then the rest in order."""
    pool = list(pf)
    cols = []
    for n in nf:
        match = next((p for p in pool if p.g == n.g), None)
        if match is not None:
            pool.remove(match)
        cols.append([n, match])
    for p in pool:
        cols.append([None, p])
    return cols


def anneal(devices, seed=1, moves=20000, weights=(5.0, 2.0, 10.0, 30.0), keep=8):
    """Return up to `keep` distinct placements, best first."""
    fingers = expand(devices)
    nf = [d for d in fingers if not d.is_p]
    pf = [d for d in fingers if d.is_p]
    rnd = random.Random(seed)
    cols = [[Finger(n, False) if n else None, Finger(p, False) if p else None] for n, p in _initial(nf, pf)]
    if not cols:
        return []

    def frozen(c):
        return tuple((a, b) for a, b in c)

    cur = frozen(cols)
    cur_cost = _cost(cur, weights)
    best = {cur: cur_cost}
    t0, t1 = 20.0, 0.05
    m = len(cols)
    for i in range(moves):
        t = t0 * (t1 / t0) ** (i / max(1, moves - 1))
        c = [list(x) for x in cur]
        kind = rnd.randrange(6)
        a, b = rnd.randrange(m), rnd.randrange(m)
        if kind == 0:
            c[a], c[b] = c[b], c[a]
        elif kind in (1, 2):
            k = kind - 1
            if c[a][k] is None:
                continue
            c[a][k] = Finger(c[a][k].dev, not c[a][k].flip)
        elif kind in (3, 4):
            k = kind - 3
            c[a][k], c[b][k] = c[b][k], c[a][k]
        else:
            col = c.pop(a)
            c.insert(b, col)
        c = [x for x in c if x[0] is not None or x[1] is not None]
        while len(c) < m:      # keep the column count: an empty column may be swapped back in
            c.append([None, None])
        c = [x for x in c if x[0] is not None or x[1] is not None] + [x for x in c if x[0] is None and x[1] is None]
        new = frozen(c)
        new_cost = _cost([x for x in new if x[0] or x[1]], weights)
        if new_cost <= cur_cost or rnd.random() < math.exp((cur_cost - new_cost) / t):
            cur, cur_cost = new, new_cost
            key = tuple(x for x in cur if x[0] or x[1])
            if key not in best or best[key] > cur_cost:
                best[key] = cur_cost
    ranked = sorted(best.items(), key=lambda kv: (kv[1], str(kv[0])))
    return [Placement([tuple(x) for x in k]) for k, _ in ranked[:keep]]
