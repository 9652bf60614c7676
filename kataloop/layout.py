"""Layout generator: Magic's transistors placed and wired on the row template with klayout.db.

    python -m kataloop.layout [--cells-dir DIR] [cells...]   ->  build/cells/<cell>/<cell>.gds

A logic or tie cell: fingers from kataloop.place, devices from kataloop.devices (Magic), diffusion
straps, gate lines and the gate-contact options from here, wires from kataloop.route (negotiated
congestion); then rails, NWell/pSD bands, pins and labels.  A decap: Magic's multi-finger devices
and fixed straps (build_decap).  The tap, fills and the row end are built from the template alone.
"""
import argparse
import os
import resource
import sys
from collections import defaultdict
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db

from . import devices, paths, place, route, satroute, spec, tools
from .route import Box, Option, Problem, Shapes, Terminal, centred
from .template import dbu, load

T = load()
H = dbu(T.site.height)
SITE = dbu(T.site.width)
SLOT = dbu(T.devices.slot)
X0 = dbu(T.devices.first_slot_x)
N_BOT = dbu(T.devices.nmos.activ_bottom)
P_TOP = dbu(T.devices.pmos.activ_top)
CLEAR = dbu(T.devices.contact_clearance)
ROWS1 = list(range(dbu(T.router.rows.first), dbu(T.router.rows.last) + 1, dbu(T.router.rows.pitch)))
RAIL_HALF = dbu(T.rails.width) // 2
WELL = dbu(T.wells.nwell_bottom)
PSD = dbu(T.wells.psd_bottom)
ROWS2 = [dbu(y) for y in T.router.metal2_rows]
PIN_ROWS = [dbu(y) for y in T.router.pin_rows]
M2_X0, M2_PITCH = dbu(T.tracks.metal2_x_offset), dbu(T.tracks.metal2_x_pitch)
OFFSETS = [dbu(o) for o in T.router.pad_offsets]
LAYERS = {k: tuple(v) for k, v in T.layers.items()}
ENDCAP = 180          # Gat.c
CUT_KEEP = 70         # Gat.d: GatPoly to Activ
GATE_HALF = 65        # half the 0.13 gate
POLY_PAD = 300        # poly around a gate contact: Cnt.d 0.07 each side
CNT = 160             # Cnt.a
CNT_ACTIV = 140       # Cnt.e: contact on GatPoly to Activ
M1_AREA = 90000       # M1.d, nm^2
ACT_EDGE = 105        # Activ to the cell edge: half of Act.b
RAILS = ("VDD", "VSS")


class LayoutError(Exception):
    pass


def slot_x(i):
    return X0 + SLOT * i


class CellLayout:
    """Everything drawn for one cell, by layer: {layer_name: [(Box, net)]}."""

    tries = None                        # placements tried before one routed (set by a builder that counts them)
    cpu = None                          # CPU-s its layout took (set by layout.main)

    def __init__(self, name, width):
        self.name = name
        self.width = width
        self.shapes = Shapes()          # routed layers, for the rule checks
        self.other = defaultdict(list)  # Activ, Cont, ...: (box, net)
        self.labels = []                # (text, x, y)
        self.pins = {}                  # pin net -> direction

    def add(self, layer, box, net=None):
        key = {"Metal1": "M1", "Metal2": "M2", "Via1": "V1", "GatPoly": "PO", "Cont": "CO"}.get(layer)
        if key:
            self.shapes.add(key, box, net)
        else:
            self.other[layer].append((Box(*box), net))

    def boxes(self, layer):
        key = {"Metal1": "M1", "Metal2": "M2", "Via1": "V1", "GatPoly": "PO", "Cont": "CO"}.get(layer)
        if key:
            return self.shapes.items[key]
        return self.other[layer]


# ---------------------------------------------------------------- frame (rails, wells, outline)

def frame(cl, psd_band=True, nwell=True):
    w = cl.width
    cl.add("Metal1", (0, -RAIL_HALF, w, RAIL_HALF), "VSS")
    cl.add("Metal1", (0, H - RAIL_HALF, w, H + RAIL_HALF), "VDD")
    if nwell:
        cl.add("NWell", (0, WELL, w, H))
    if psd_band:
        cl.add("pSD", (0, PSD, w, H))
    cl.add("prBoundary", (0, 0, w, H))
    cl.labels.append(("VSS", w // 2, 0))
    cl.labels.append(("VDD", w // 2, H))


# ---------------------------------------------------------------- logic cells

def rail_contacts(boxes, row, w):
    """The contacts a rail diffusion keeps: those in the outer half of its narrowest finger (the half
    next to its rail), at least the outermost one.  The strap that joins them to the rail then leaves
    the inner half of the band free for the wiring of the cell."""
    if row == "n":
        keep = [b for b in boxes if (b.y1 + b.y2) // 2 <= N_BOT + w // 2]
        return keep or boxes[:1]
    keep = [b for b in boxes if (b.y1 + b.y2) // 2 >= P_TOP - w // 2]
    return keep or boxes[-1:]


def gate_rows(n_top, p_bot):
    """The routing rows a gate contact may sit on in a cell whose widest fingers end at n_top /
    p_bot: contact_clearance clear of both bands."""
    rows = [y for y in ROWS1 if n_top + CLEAR <= y <= p_bot - CLEAR]
    if not rows:
        raise LayoutError("fingers too wide: no gate-contact row between the bands")
    return rows


class Builder:
    """One placement of a logic cell: its fixed shapes (rails, straps, gate lines, diffusion
    contacts), its routing problem, and after routing the whole cell."""

    def __init__(self, cell, placement, devs, tracks=False):
        self.cell = cell
        self.tracks = tracks            # pin sites on the block's Metal2 tracks (the exact router)
        self.pl = placement
        self.devs = devs
        width = slot_x(placement.n_slots) + X0
        self.cl = CellLayout(cell.name, -(-width // SITE) * SITE)
        self.pin_nets = {p for p, d in cell.pins.items() if d in ("input", "output")}
        self.terminals = defaultdict(list)

    def device_boxes(self, f, gx, row):
        shp = devices.read_shapes(self.devs[devices.key(f.dev)])
        w = dbu(f.dev.w)
        yc = N_BOT + w // 2 if row == "n" else P_TOP - w // 2
        out = defaultdict(list)
        for key, boxes in shp.items():
            for b in boxes:
                x1, x2 = (-b.right, -b.left) if f.flip else (b.left, b.right)
                out[key].append(Box(gx + x1, yc + b.bottom, gx + x2, yc + b.top))
        return out

    def build(self):
        cl = self.cl
        frame(cl)
        diff = {"n": self.pl.diffusion("n"), "p": self.pl.diffusion("p")}
        uses = defaultdict(int)
        for row in "np":
            for net in diff[row].values():
                uses[net] += 1
        gate_nets = {f.gate for _, n, p in self.pl.slots for f in (n, p) if f}
        contacted = {net for net in uses
                     if net in RAILS or net in self.pin_nets or net in gate_nets or uses[net] > 1}
        activ = {"n": db.Region(), "p": db.Region()}
        cont = defaultdict(dict)            # (row, slot) -> {width: [contact boxes]}
        span = {}                           # (row, gate slot) -> (Activ bottom, Activ top)
        for g, n, p in self.pl.slots:
            for row, f in (("n", n), ("p", p)):
                if f is None:
                    continue
                boxes = self.device_boxes(f, slot_x(g), row)
                w = dbu(f.dev.w)
                span[(row, g)] = (N_BOT, N_BOT + w) if row == "n" else (P_TOP - w, P_TOP)
                for b in boxes.get(LAYERS["Activ"], []):
                    activ[row].insert(db.Box(*b))
                for b in boxes.get(LAYERS["Cont"], []):
                    s = g - 1 if (b.x1 + b.x2) // 2 < slot_x(g) else g + 1
                    cont[(row, s)].setdefault(w, []).append(b)
        n_top = max((t for (r, _), (_, t) in span.items() if r == "n"), default=N_BOT)
        p_bot = min((b for (r, _), (b, _) in span.items() if r == "p"), default=P_TOP)
        self.rows_g = gate_rows(n_top, p_bot)
        # Activ steps: wider Activ stays CUT_KEEP clear of a narrower finger's gate end cap
        for (row, g), (yb, yt) in span.items():
            gx = slot_x(g)
            y1, y2 = (yt, yt + 2000) if row == "n" else (yb - 2000, yb)
            activ[row] -= db.Region(db.Box(gx - GATE_HALF - CUT_KEEP, y1, gx + GATE_HALF + CUT_KEEP, y2))
        self.activ = []
        for row in "np":
            for poly in activ[row].merged().each():
                for b in _rects(poly):
                    cl.add("Activ", b)
                    self.activ.append(b)
        rows1 = ROWS1
        # diffusion contacts and straps
        straps = []
        for (row, s), by_w in sorted(cont.items()):
            net = diff[row][s]
            if net not in contacted:
                continue
            if net in RAILS and (net == "VSS") != (row == "n"):
                raise LayoutError(f"{net} on a {row}MOS diffusion is not supported")
            boxes = sorted(set(by_w[min(by_w)]), key=lambda b: b.y1)
            if net in RAILS:
                boxes = rail_contacts(boxes, row, min(by_w))
            for b in boxes:
                cl.add("Cont", b, net)
            x = slot_x(s)
            y1, y2 = boxes[0].y1 - 50, boxes[-1].y2 + 50            # M1.c1 end caps
            # every strap reaches the outermost routing row of its band (or its rail)
            if row == "n":
                y1 = 0 if net == "VSS" else min(y1, ROWS1[0] - 80)
            else:
                y2 = H if net == "VDD" else max(y2, ROWS1[-1] + 80)
            cl.add("Metal1", (x - 80, y1, x + 80, y2), net)
            if net not in RAILS:
                straps.append((net, x, y1, y2))
        for net, x, y1, y2 in straps:
            nodes = [(x, y) for y in rows1 if y1 <= y <= y2]
            if not nodes:
                raise LayoutError(f"strap of {net} at x={x} meets no routing row")
            self.terminals[net].append(Terminal(net, nodes=nodes))
        # gate lines and gate-contact options; gate lines of one net through both bands in neighbouring
        # gate slots (the fingers of one device) are joined by a poly bar across the gap between the
        # bands, on the gate row nearest its middle, and take one gate contact between them
        mid = (n_top + p_bot) / 2
        bar_y = min(self.rows_g, key=lambda y: (abs(y - mid), y))
        runs = []                       # [[(gx, line)], net]
        for g, n, p in self.pl.slots:
            gx = slot_x(g)
            if n is not None and p is not None and n.gate == p.gate:
                line = Box(gx - GATE_HALF, span[("n", g)][0] - ENDCAP, gx + GATE_HALF, span[("p", g)][1] + ENDCAP)
                cl.add("GatPoly", line, n.gate)
                if runs and runs[-1][1] == n.gate and runs[-1][2] == g - 2:
                    runs[-1][0].append((gx, line))
                    runs[-1][2] = g
                else:
                    runs.append([[(gx, line)], n.gate, g])
                continue
            for row, f in (("n", n), ("p", p)):
                if f is None:
                    continue
                yb, yt = span[(row, g)]
                line = Box(gx - GATE_HALF, yb - ENDCAP, gx + GATE_HALF, yt + ENDCAP)
                cl.add("GatPoly", line, f.gate)
                edge = yt if row == "n" else yb
                self.terminals[f.gate].append(Terminal(f.gate, options=self.options(gx, edge, line)))
        for lines, net, _ in runs:
            bar = ()
            if len(lines) > 1:
                bar = (Box(lines[0][0] - GATE_HALF, bar_y - GATE_HALF, lines[-1][0] + GATE_HALF, bar_y + GATE_HALF),)
                cl.add("GatPoly", bar[0], net)
            self.terminals[net].append(Terminal(net, options=[o for gx, line in lines
                                                              for o in self.options(gx, None, line, bar)]))
        cols = {slot_x(i) for i in range(self.pl.n_slots + 1)}
        cols |= {slot_x(g) + o for g, _, _ in self.pl.slots for o in OFFSETS}
        w = cl.width
        # pin sites on the block's Metal2 tracks, each keeping its straight Metal2 access to the top or
        # the bottom edge free of the cell's own Metal2
        tracks = [x for x in range(M2_X0, w, M2_PITCH) if 110 <= x <= w - 110]
        if self.tracks:
            cols |= set(tracks)
        self.problem = Problem(
            cols=sorted(cols), rows1=rows1, rows2=ROWS2, pin_rows=self.pin_rows(), fixed=cl.shapes,
            terminals={net: ts for net, ts in self.terminals.items() if net not in RAILS},
            pins=self.pin_nets,
            bounds={"M1": (90, w - 90), "M2": (105, w - 105), "V1": (110, w - 110),
                    "PO": (90, w - 90), "CO": (90, w - 90)},
            rails=(RAIL_HALF, H - RAIL_HALF), window=2 * SLOT,
            metal2_vertical=bool(T.router.metal2_vertical), height=H,
            escape=self.tracks or bool(T.router.get("pin_escape", False) or self.cell.pin_escape),
            pin_cols=tracks if self.tracks else None)
        return self

    def pin_rows(self):
        """The template's pin rows, and the gate rows as well when none of them lies between the bands
        (the widest fingers leave one gate row there, which the input pins must then use)."""
        if any(y in self.rows_g for y in PIN_ROWS):
            return PIN_ROWS
        return sorted(set(PIN_ROWS) | set(self.rows_g))

    def options(self, gx, edge, line, bar=()):
        """Ways to contact a gate at x=gx: a poly pad on any gate row, centred or offset, with a
        vertical or horizontal Metal1 pad.  edge: the Activ edge the poly leaves from (None for a
        gate line shared by both bands, which passes every row); bar: the poly bar the line is
        joined to its neighbours by, which the pad may touch."""
        out = []
        for y in self.rows_g:
            for o in OFFSETS:
                px = gx + o
                pad = centred(px, y, POLY_PAD, POLY_PAD)
                co = centred(px, y, CNT, CNT)
                if any(route.too_close(pad, a, CUT_KEEP) or route.too_close(co, a, CNT_ACTIV) for a in self.activ):
                    continue
                poly = [("PO", pad)]
                if edge is not None:
                    poly.append(("PO", Box(gx - GATE_HALF, min(edge, y), gx + GATE_HALF, max(edge, y))))
                for form, (mw, mh), cost in (("v", (160, 260), 0), ("h", (260, 160), 10)):
                    out.append(Option(node=(px, y), cost=cost + (20 if o else 0), ignore=(line,) + tuple(bar),
                                      shapes=poly + [("CO", co), ("M1", centred(px, y, mw, mh))]))
        return out

    def route(self, negotiation):
        return self._finish(route.route(self.problem, T.router.rounds, negotiation))

    def route_exact(self):
        """The exact router (kataloop.satroute): Metal1 alone first; Metal2 only where Metal1 is proven
        unable to close the nets."""
        ex = T.router.exact
        try:
            shapes = satroute.solve(self.problem, budget=ex.budget, seed=ex.seed, metal2=False)
        except route.ProvenUnroutable:
            shapes = satroute.solve(self.problem, budget=ex.budget, seed=ex.seed, metal2=True)
        return self._finish(shapes)

    def _finish(self, shapes):
        for layer, items in shapes.items.items():
            for box, net in items:
                self.cl.shapes.add(layer, box, net)
        route.finish(self.cl.shapes, self.problem.bounds)
        return self.cl


def _rects(poly):
    """A merged polygon as rectangles (KLayout decomposition, deterministic)."""
    out = []
    for p in db.Region(poly).decompose_trapezoids_to_region(db.Polygon.TD_simple).each():
        bb = p.bbox()
        out.append(Box(bb.left, bb.bottom, bb.right, bb.top))
    return out


def build_logic(cell, run_dir):
    """The first placement that routes, narrowest first: each width step of router.widen (empty
    columns added), each of the annealer's best placements.  A cell of at most router.exact.max_fingers
    fingers goes to the exact router (Metal1 first, pins on the block's Metal2 tracks); a larger one to
    the negotiated router, each of its router.negotiation settings in turn.  Every loop is counted;
    nothing is timed."""
    devs = devices.make({devices.key(d) for d in cell.devices}, run_dir / "devices")
    placements = place.anneal(cell.devices, seed=T.router.seed, moves=T.router.anneal_moves,
                              keep=T.router.placements)
    exact = len(place.expand(cell.devices)) <= T.router.exact.max_fingers
    why = []
    tries = 0
    widths = []
    for extra in T.router.widen:
        for i, pl in enumerate(placements):
            for k, neg in enumerate([None] if exact else T.router.negotiation):
                tries += 1
                try:
                    b = Builder(cell, pl.widened(extra), devs, tracks=exact)
                    widths.append(b.cl.width)
                    b.build()
                    cl = b.route_exact() if exact else b.route(neg)
                    cl.tries = tries
                    return cl
                except (route.Unroutable, LayoutError) as e:
                    how = "exact" if exact else f"negotiation {k}"
                    why.append(f"placement {i} + {extra} columns, {how}: {e}")
    err = LayoutError(f"{cell.name}: no placement could be routed in {tries} tries ({'; '.join(why[-3:])})")
    err.width = (min(widths), max(widths)) if widths else None
    raise err


# ---------------------------------------------------------------- tap and fill

TIE_H = 640             # tie Activ height (two contacts)
PSD_EDGE = 160          # pSD of a substrate tie stays this far from the row edge: 0.32 to the
                        # mirrored row's tie (pSD.b 0.31)
PSD_CAP = 330           # pSD kept over an NWell tie up to the row edge (pSD.a 0.31 wide), so that
                        # no window reaches the edge where a tap of the next row may sit offset


def build_tap(cell):
    """kl_tap: substrate tie (P+ in an island of pSD, to VSS) and NWell tie (N+, to VDD, in a
    window of the pSD band that stays 0.03 clear of it by pSD.d1 and PSD_CAP below the row edge).
    Three sites: the band either side of the window stays 0.31 wide or more (pSD.a)."""
    w = 3 * SITE
    cl = CellLayout(cell.name, w)
    frame(cl, psd_band=False)
    x = w // 2
    n_top = H - PSD_CAP - 30                      # NWell tie Activ top, pSD.d1 0.03 below the cap
    cl.add("pSD", (0, PSD, x - 180, H))
    cl.add("pSD", (x + 180, PSD, w, H))
    cl.add("pSD", (x - 180, H - PSD_CAP, x + 180, H))
    # substrate tie
    cl.add("Activ", (x - 150, N_BOT, x + 150, N_BOT + TIE_H))
    cl.add("pSD", (x - 300, PSD_EDGE, x + 300, PSD - 310))
    # NWell tie
    cl.add("Activ", (x - 150, n_top - TIE_H, x + 150, n_top))
    for y0, y1, net in ((N_BOT, N_BOT + TIE_H, "VSS"), (n_top - TIE_H, n_top, "VDD")):
        cy = (y0 + y1) // 2
        for c in (cy - 170, cy + 170):
            cl.add("Cont", (x - 80, c - 80, x + 80, c + 80), net)
        if net == "VSS":
            cl.add("Metal1", (x - 80, 0, x + 80, cy + 170 + 80 + 50), net)
        else:
            cl.add("Metal1", (x - 80, cy - 170 - 80 - 50, x + 80, H), net)
    return cl


def build_decap(cell, run_dir):
    """MOS capacitors: one nMOS (channel and bulk on VSS, gate on VDD) and one pMOS (channel and bulk
    on VDD, gate on VSS), each Magic's multi-finger device, centred in a cell of `sites` sites.
    Every diffusion column is strapped to its rail; each gate leaves its band towards the middle,
    takes one contact per finger on a routing row (the nMOS gates on the lower, the pMOS gates on
    the upper of the template's devices.decap_gate_rows) and a Metal1 bar joins the contacts to the outermost diffusion strap
    of the other band (the left pMOS strap for the nMOS gates, the right nMOS strap for the pMOS
    gates), which runs on to its rail."""
    n = [d for d in cell.devices if not d.is_p]
    p = [d for d in cell.devices if d.is_p]
    if len(n) != 1 or len(p) != 1 or (n[0].d, n[0].s, n[0].g) != ("VSS", "VSS", "VDD") \
            or (p[0].d, p[0].s, p[0].g) != ("VDD", "VDD", "VSS"):
        raise LayoutError(f"{cell.name}: a decap is one nMOS (VSS/VDD/VSS) and one pMOS (VDD/VSS/VDD)")
    devs = devices.make({devices.key(d, d.nf) for d in cell.devices}, run_dir / "devices")
    w = cell.sites * SITE
    cl = CellLayout(cell.name, w)
    frame(cl)
    y_ng, y_pg = (dbu(y) for y in T.devices.decap_gate_rows)
    cols, gates = {}, {}
    for dev, yc, net in ((n[0], N_BOT + dbu(n[0].w) // 2, "VSS"), (p[0], P_TOP - dbu(p[0].w) // 2, "VDD")):
        shp = devices.read_shapes(devs[devices.key(dev, dev.nf)])
        move = lambda b: Box(w // 2 + b.left, yc + b.bottom, w // 2 + b.right, yc + b.top)  # noqa: E731
        activ = [move(b) for b in shp[LAYERS["Activ"]]]
        if min(b.x1 for b in activ) < ACT_EDGE or max(b.x2 for b in activ) > w - ACT_EDGE:
            raise LayoutError(f"{cell.name}: {dev.name} does not fit in {cell.sites} sites")
        for b in activ:
            cl.add("Activ", b)
        conts = [move(b) for b in shp[LAYERS["Cont"]]]
        for b in conts:
            cl.add("Cont", b, net)
        cols[net] = sorted({(b.x1 + b.x2) // 2 for b in conts})
        gates[net] = sorted((move(b) for b in shp[LAYERS["GatPoly"]]), key=lambda b: b.x1)
        for x in cols[net]:
            ys = [c.y1 for c in conts if (c.x1 + c.x2) // 2 == x] + [c.y2 for c in conts if (c.x1 + c.x2) // 2 == x]
            y1, y2 = (0, max(ys) + 50) if net == "VSS" else (min(ys) - 50, H)
            cl.add("Metal1", (x - 80, y1, x + 80, y2), net)
        span = (min(b.y1 for b in activ), max(b.y2 for b in activ))
        for g in gates[net]:
            cl.add("GatPoly", g, "VDD" if net == "VSS" else "VSS")
            y = y_ng if net == "VSS" else y_pg
            ext = (g.x1, span[1], g.x2, y + POLY_PAD // 2) if net == "VSS" else (g.x1, y - POLY_PAD // 2, g.x2, span[0])
            cl.add("GatPoly", ext)
            gx = (g.x1 + g.x2) // 2
            cl.add("Cont", centred(gx, y, CNT, CNT), "VDD" if net == "VSS" else "VSS")
    # nMOS gates (VDD): a bar on y_ng from the leftmost pMOS strap, which runs down to it
    xl, xr = cols["VDD"][0], cols["VSS"][-1]
    gx_n = [(g.x1 + g.x2) // 2 for g in gates["VSS"]]
    gx_p = [(g.x1 + g.x2) // 2 for g in gates["VDD"]]
    cl.add("Metal1", (xl - 80, y_ng - 130, max(gx_n) + 130, y_ng + 130), "VDD")
    cl.add("Metal1", (xl - 80, y_ng - 130, xl + 80, H), "VDD")
    # pMOS gates (VSS): a bar on y_pg to the rightmost nMOS strap, which runs up to it
    cl.add("Metal1", (min(gx_p) - 130, y_pg - 130, xr + 80, y_pg + 130), "VSS")
    cl.add("Metal1", (xr - 80, 0, xr + 80, y_pg + 130), "VSS")
    return cl


def build_fill(cell):
    """Fill and row-end cells: rails, NWell and pSD over `sites` sites."""
    cl = CellLayout(cell.name, cell.sites * SITE)
    frame(cl)
    return cl


# ---------------------------------------------------------------- output

def write_gds(cl, path, pins):
    lay = db.Layout()
    lay.dbu = 0.001
    top = lay.create_cell(cl.name)
    li = {k: lay.layer(*v) for k, v in LAYERS.items()}
    for layer, key in (("Metal1", "M1"), ("Metal2", "M2"), ("Via1", "V1"), ("GatPoly", "PO"), ("Cont", "CO")):
        reg = db.Region()
        for b, _ in cl.shapes.items[key]:
            reg.insert(db.Box(*b))
        top.shapes(li[layer]).insert(reg.merged())
    for layer, items in cl.other.items():
        reg = db.Region()
        for b, _ in items:
            reg.insert(db.Box(*b))
        if layer == "prBoundary":
            for b, _ in items:
                top.shapes(li[layer]).insert(db.Box(*b))
        else:
            top.shapes(li[layer]).insert(reg.merged())
    # pins: the Metal1 of each pin net, on Metal1.pin, with its label on Metal1.text
    m1 = defaultdict(db.Region)
    for b, net in cl.shapes.items["M1"]:
        if net is not None:
            m1[net].insert(db.Box(*b))
    for net in pins:
        reg = m1.get(net)
        if reg is None or reg.is_empty():
            raise LayoutError(f"{cl.name}: pin {net} has no Metal1")
        if net in RAILS:
            y = 0 if net == "VSS" else H
            pin = db.Region(db.Box(0, y - RAIL_HALF, cl.width, y + RAIL_HALF))
            labels = [(cl.width // 2, y)]
        else:
            # a label on each piece of the pin (pieces joined through Metal2 are one pin), on
            # plain Metal1 (no contact or via under it, which Magic would take for another
            # layer), at the centre of the piece's largest such rectangle, on the 5 nm grid
            pin = reg.merged()
            cuts = db.Region()
            for key in ("CO", "V1"):
                for b, _ in cl.shapes.items[key]:
                    cuts.insert(db.Box(*b))
            labels = []
            for piece in pin.each():
                plain = (db.Region(piece) - cuts.sized(10)).merged()
                best = max((b for p in plain.each() for b in _rects(p)),
                           key=lambda b: ((b.y2 - b.y1) * (b.x2 - b.x1), -b.x1, -b.y1))
                labels.append(((best.x1 + best.x2) // 10 * 5, (best.y1 + best.y2) // 10 * 5))
        for p in pin.each():                  # as rectangles: Magic finds a port by its label's
            for b in _rects(p):               # rectangle, not by a polygon
                top.shapes(li["Metal1.pin"]).insert(db.Box(*b))
        for lx, ly in labels:
            top.shapes(li["Metal1.text"]).insert(db.Text(net, db.Trans(lx, ly)))
    tmp = path.with_name(path.name + ".tmp.gds")
    opts = db.SaveLayoutOptions()
    opts.gds2_write_timestamps = False      # the same cell gives the same bytes
    lay.write(str(tmp), opts)
    tmp.replace(path)


BUILDERS = {"logic": build_logic, "tie": build_logic, "tap": lambda c, _: build_tap(c),
            "fill": lambda c, _: build_fill(c), "endcap": lambda c, _: build_fill(c), "decap": build_decap}


def check_area(cl):
    reg = db.Region()
    for b, _ in cl.shapes.items["M1"]:
        reg.insert(db.Box(*b))
    small = [p for p in reg.merged().each() if p.area() < M1_AREA]
    if small:
        raise LayoutError(f"{cl.name}: {len(small)} Metal1 island(s) below M1.d area, e.g. {small[0].bbox()}")


def make(cell, run_dir):
    """The layout of `cell`, a spec.Cell with the sizes to lay out (spec.load_cell(name, sizes=...)),
    as a CellLayout; Magic's devices are made under run_dir.  Writes no GDS.  Raises LayoutError
    (or route.Unroutable) when the cell cannot be laid out."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cl = BUILDERS[cell.kind](cell, run_dir)
    try:
        check_area(cl)
    except LayoutError as e:
        e.width = cl.width
        raise
    return cl


def stale(name):
    """The files a later stage would read as this cell's layout: its GDS and its extraction (the CDL and
    SPICE netlists come from the schematic and stay)."""
    return [paths.gds(name), paths.pex(name)]


def _failure(cell, e):
    """One line: the cell, its width (or the widths tried) and what conflicted (the error's text)."""
    why = str(e)
    if why.startswith(f"{cell.name}: "):
        why = why[len(cell.name) + 2:]
    width = getattr(e, "width", None)
    if width is None and cell.sites:
        width = cell.sites * SITE
    if isinstance(width, tuple):
        at = f"widths {width[0] / 1000:.2f} to {width[1] / 1000:.2f} um tried"
    else:
        at = f"width {width / 1000:.2f} um" if width else "width unknown"
    return f"{cell.name}: no layout ({at}): {why}; no GDS or extraction of it is left"


def generate(cell, run_dir=None):
    """Lay out a cell and write its GDS (paths.gds).  cell: a spec.Cell (a sizing candidate: the sizes
    it was loaded with) or a cell name (cells/<name>, cell.yaml's sizes).  run_dir: where Magic's devices
    are made (default build/cells/<name>/layout).  Returns the CellLayout.

    The same cell gives the same bytes (fixed seeds, loops limited by count, no time stamps).  When the
    cell cannot be laid out, or anything else stops it, the cell's previous GDS and extraction are
    removed (stale()), so that no later stage reads a layout of other sizes or code; a LayoutError or
    route.Unroutable comes out as a LayoutError whose text is one line: the cell, its width (or the
    widths tried) and the conflicts."""
    if isinstance(cell, str):
        cell = spec.load_cell(cell)
    run_dir = Path(run_dir) if run_dir else paths.cell_dir(cell.name) / "layout"
    out = paths.gds(cell.name)
    tmp = out.with_name(f".{out.name}.{os.getpid()}.tmp.gds")
    try:
        cl = make(cell, run_dir)
        try:
            write_gds(cl, tmp, list(cell.pins))
        except LayoutError as e:
            e.width = cl.width
            raise
        os.replace(tmp, out)
    except BaseException as e:
        for p in stale(cell.name):
            p.unlink(missing_ok=True)
        if isinstance(e, (LayoutError, route.Unroutable)):
            raise LayoutError(_failure(cell, e)) from e
        raise
    finally:
        tmp.unlink(missing_ok=True)
    return cl


def progress(cl):
    """The line of a cell laid out: its size, the placement's tries where the builder counts them, the GDS."""
    tries = f", placement found after {cl.tries} tries" if cl.tries is not None else ""
    cpu = f", {cl.cpu:.1f} CPU-s" if cl.cpu is not None else ""
    return f"layout {cl.name}: {cl.width / 1000:.2f} x {H / 1000:.2f} um{tries}{cpu} -> {paths.gds(cl.name)}"


def main(argv):
    """python -m kataloop.layout [--cells-dir DIR] [CELL ...]: a line per cell as it is laid out; a cell
    that cannot be laid out stops the run with one line (generate)."""
    ap = argparse.ArgumentParser(prog="python -m kataloop.layout", description="lay out cells (make layout)")
    ap.add_argument("cells", nargs="*", help="cells (default: every cell of the folder)")
    ap.add_argument("--cells-dir", default=str(spec.CELLS_DIR), help="the folder of the cell specs (default cells/)")
    a = ap.parse_args(argv)
    cells_dir = Path(a.cells_dir)
    if not cells_dir.is_dir():
        tools.fail(f"no folder of cell specs {cells_dir}")
    names = a.cells or sorted(p.name for p in cells_dir.iterdir() if (p / "cell.yaml").exists())
    cells = [spec.load_cell(n, cells_dir=cells_dir) for n in names]
    # the cells at once, KL_JOBS processes (each cell's layout is its own: its folder, its GDS); a line
    # per cell in the cells' order as each is there; the first failure in that order stops the run with
    # its one line (the other cells are laid out all the same)
    jobs = max(1, min(len(cells), int(os.environ.get("KL_JOBS") or os.cpu_count() or 1)))
    failed = {}
    with ProcessPoolExecutor(jobs) as pool:
        futs = [(c.name, pool.submit(_generate_line, c)) for c in cells]
        for name, f in futs:                   # in the cells' order, each as soon as it is there
            line, err = f.result()
            if err:
                failed[name] = err
            else:
                print(line, flush=True)
    for n in names:
        if n in failed:
            tools.fail(failed[n])
    return 0


def _cpu():
    """CPU-s of this process and the tool runs it waited for (Magic) so far."""
    me, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + kids.ru_utime + kids.ru_stime


def _generate_line(cell):
    """One cell in a worker process: (its progress line, None) or (None, its failure line)."""
    t0 = _cpu()
    try:
        cl = generate(cell)
    except LayoutError as e:
        return None, str(e)
    cl.cpu = _cpu() - t0
    return progress(cl), None


if __name__ == "__main__":
    tools.entry(main)
