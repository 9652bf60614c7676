"""Test arrangements of the library's cells, written as GDS for the sign-off checks.

  tapped(name)   kl_tap | cell | kl_tap in one row (DRC of each cell in its row context).
  abutment()     the abutment array: three rows, the middle one flipped (MX) so VDD and VSS rails
                 are shared; taps of neighbouring rows offset by every whole site up to past a
                 tap's width; every cell beside every other cell, in both orders and all four
                 mirror combinations (MY); one segment per row with kl_tap exactly at the template's
                 tap.max_spacing, logic cells in its middle (farthest from a tie), fill cells
                 between; elsewhere taps never farther apart than tap.max_spacing.  Every row
                 begins and ends with the row-end cell (template rowend).  Above them, the row-end
                 rows: for every other cell, each mirroring (R0, MY) and each row orientation
                 (flipped or not), a short row  endcap | cell | fill .. tap .. fill | cell | endcap.
  rowend_control()  one of those row-end rows without its two endcaps (must fail NW.c or pSD.c).
  tap_problems() the tap policy (template tap) on placed rows: tap pitch and row ends.
  lvs_wrapper()  a flat arrangement plus the CDL that describes it (see kataloop.lvs).
  pex_frame()    a flat kl_tap | cell named like the cell (see kataloop.pex).

Cells are read from build/cells/<cell>/<cell>.gds (kataloop.paths.gds) and flattened on load, so
subcell names of different files never collide.  Placement uses the prBoundary (189/4) outline.
"""
import itertools
from pathlib import Path

import klayout.db as db

from . import paths, spec, tools
from .template import dbu, load

BOUNDARY = (189, 4)
TEXT_LAYERS = {(8, 25), (10, 25)}


def cell_gds(name):
    p = paths.gds(name)
    if not p.exists():
        tools.fail(f"no layout for {name}: {p} is missing (build the cells first)")
    return p


class Library:
    """The cells, each flattened into one klayout.db Layout (dbu 1 nm)."""

    def __init__(self, names=None, gds=None):
        """gds: optional {name: path} overriding build/cells/<name>/<name>.gds."""
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cells = {}
        for name in names or spec.names():
            self.add(name, (gds or {}).get(name) or cell_gds(name))

    def add(self, name, path):
        src, top = tools.read_gds(path, name, 0.001)
        c = self.layout.create_cell(name)
        c.copy_tree(top)
        c.flatten(True)
        bnd = c.bbox_per_layer(self.layout.layer(*BOUNDARY))
        if bnd.empty():
            tools.fail(f"{path}: {name} has no prBoundary {BOUNDARY}")
        t = load()
        if bnd.left != 0 or bnd.bottom != 0 or bnd.height() != dbu(t.site.height) \
                or bnd.width() % dbu(t.site.width):
            tools.fail(f"{path}: {name} prBoundary {bnd} is not at the origin, {t.site.height} um high "
                       f"and a multiple of {t.site.width} um wide")
        self.cells[name] = c

    def width(self, name):
        return self.cells[name].bbox_per_layer(self.layout.layer(*BOUNDARY)).width()

    def new_top(self, name):
        old = self.layout.cell(name)
        if old is not None and old.cell_index() not in {c.cell_index() for c in self.cells.values()}:
            self.layout.delete_cell(old.cell_index())
        return self.layout.create_cell(name)

    def place(self, top, name, x, row=0, mirror=False):
        """Place `name` with its left edge at x (dbu) in row `row` (odd rows flipped, MX).
        mirror: MY (mirrored about the cell's vertical centre line)."""
        h = dbu(load().site.height)
        w = self.width(name)
        flipped = row % 2 == 1
        if not flipped and not mirror:
            t = db.Trans(db.Trans.R0, x, row * h)
        elif not flipped and mirror:
            t = db.Trans(db.Trans.M90, x + w, row * h)
        elif flipped and not mirror:
            t = db.Trans(db.Trans.M0, x, (row + 1) * h)
        else:
            t = db.Trans(db.Trans.R180, x + w, (row + 1) * h)
        top.insert(db.CellInstArray(self.cells[name].cell_index(), t))
        return x + w

    def row(self, top, items, x=0, row=0):
        """items: [(name, mirror)], placed left to right. Returns the x after the last cell."""
        for name, mirror in items:
            x = self.place(top, name, x, row, mirror)
        return x

    def write(self, top, path, flat=False, drop_text=False):
        """Write `top` (and what it uses) to path; flat: one flat cell."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        out = db.Layout()
        out.dbu = self.layout.dbu
        c = out.create_cell(top.name)
        c.copy_tree(top)
        if flat:
            c.flatten(True)
        if drop_text:
            for key in TEXT_LAYERS:
                li = out.find_layer(*key)
                if li is not None:
                    c.clear(li)
        tmp = path.with_name(path.name + ".tmp.gds")
        out.write(str(tmp))
        tmp.replace(path)
        return path


def tap_name():
    return load().tap.cell


def tapped(lib, name, path):
    """kl_tap | name | kl_tap in one row; top cell '<name>_tapped'."""
    tap = tap_name()
    top = lib.new_top(f"{name}_tapped")
    lib.row(top, [(tap, False), (name, False), (tap, False)])
    lib.write(top, path)
    return top.name


def _kinds(names):
    return {n: spec.load_cell(n).kind for n in names}


def pair_items(names):
    """Every cell beside every other (itself included), both orders, all four MY combinations."""
    items = []
    for a, b in itertools.product(names, repeat=2):
        for ma, mb in itertools.product((False, True), repeat=2):
            items.append([(a, ma), (b, mb)])
    return items


def abutment(lib, path, names=None):
    """The abutment array (see module text). Returns (top name, report dict)."""
    t = load()
    names = sorted(names or lib.cells)
    tap, end = tap_name(), rowend_name()
    kinds = _kinds(names)
    fills = sorted(n for n in names if kinds[n] == "fill")
    logic = sorted(n for n in names if kinds[n] == "logic")
    if tap not in names or end not in names or not fills:
        tools.fail("the abutment array needs the tap cell, the row-end cell and a fill cell")
    fill = min(fills, key=lib.width)
    site = dbu(t.site.width)
    spacing = dbu(t.tap.max_spacing) // site * site      # tap pitch, whole sites
    wtap, wfill = lib.width(tap), lib.width(fill)
    if wfill != site:
        tools.fail(f"{fill} is {wfill / 1000} um wide, expected one site")

    def policy_segment(mirror):
        """tap, fill ..., logic cells in the middle, fill ..., next tap exactly `spacing` later."""
        core = [(n, mirror) for n in logic]
        room = spacing - wtap - sum(lib.width(n) for n, _ in core)
        if room < 0:
            tools.fail("the logic cells do not fit between two taps at tap.max_spacing")
        left = (room // site) // 2
        right = room // site - left
        return [(tap, mirror)] + [(fill, mirror)] * left + core + [(fill, mirror)] * right

    pairs = pair_items(names)
    top = lib.new_top("kl_abutment_array")
    rows_x = []
    stagger = wtap // site + 2
    for r in range(3):
        x = lib.place(top, end, 0, r, False)
        taps = []
        # segment 0: taps of neighbouring rows offset by 0, 1, ... sites, past the tap's width, so
        # that wells and implants meet across the shared rails at every offset a block can give
        for k in range(stagger):
            for item in [(fill, r == 1)] * (r * k) + [(tap, r == 1)] + [(fill, r == 1)] * ((2 - r) * k):
                if item[0] == tap:
                    taps.append(x)
                x = lib.place(top, item[0], x, r, item[1])
        # segment 1: taps at exactly max_spacing (both mirrorings in the three rows)
        for item in policy_segment(mirror=(r == 1)):
            if item[0] == tap:
                taps.append(x)
            x = lib.place(top, item[0], x, r, item[1])
        taps.append(x)
        x = lib.place(top, tap, x, r, r == 1)
        if taps[-1] - taps[-2] != spacing:
            tools.fail("abutment array: the tap-policy segment is not exactly tap.max_spacing")
        # the pairs; a tap is inserted whenever the next pair would leave the last tap too far
        order = pairs if r != 1 else pairs[::-1]
        for pair in order:
            wpair = sum(lib.width(n) for n, _ in pair)
            if x + wpair - taps[-1] > spacing:     # keep every tap-to-tap pitch <= spacing
                taps.append(x)
                x = lib.place(top, tap, x, r, False)
            for n, m in pair:
                if n == tap:
                    taps.append(x)
                x = lib.place(top, n, x, r, m)
        taps.append(x)
        x = lib.place(top, tap, x, r, False)
        rows_x.append(x)
        gaps = [b - a for a, b in zip(taps, taps[1:])]
        if max(gaps) > spacing:
            tools.fail(f"abutment array row {r}: taps {max(gaps) / 1000} um apart > {spacing / 1000}")
    # pad the rows to one width with fill cells so the outline is a rectangle; then the row ends
    width = max(rows_x)
    for r, x in enumerate(rows_x):
        while x < width:
            x = lib.place(top, fill, x, r, False)
        lib.place(top, end, x, r, False)
    # the row-end rows, from row 3 up
    ends = rowend_rows(lib, names)
    for k, items in enumerate(ends):
        lib.row(top, items, 0, 3 + k)
    lib.write(top, path)
    report = {"width_um": (width + 2 * lib.width(end)) / 1000, "rows": 3 + len(ends), "tap_pitch_um": spacing / 1000,
              "pairs": len(pairs), "rowend_rows": len(ends), "cells": len(list(top.each_inst()))}
    return top.name, report


def tap_spans(lib, seq):
    """One placed row [(x, name, mirrored)] (row_sequences): (largest distance between neighbouring tap
    centres, largest distance from an inner end of the row -- a row-end cell's inner edge, else the
    row's end -- to the nearest tap centre), dbu; None for a row without a tap.  The same measures
    as the block's (kataloop.block)."""
    tap, end = tap_name(), rowend_name()
    xs = [x + lib.width(n) / 2 for x, n, _ in seq if n == tap]
    if not xs:
        return None
    lo = seq[0][0] + lib.width(seq[0][1]) if seq[0][1] == end else seq[0][0]
    hi = seq[-1][0] if seq[-1][1] == end else seq[-1][0] + lib.width(seq[-1][1])
    between = max((b - a for a, b in zip(xs, xs[1:])), default=0)
    return between, max(xs[0] - lo, hi - xs[-1])


def tap_problems(lib, rows):
    """The tap policy (template tap) on placed rows {row: [(x, name, mirrored)]}: every row has a tap,
    tap centres at most max_spacing apart, a row's inner ends at most max_spacing / 2 from the nearest
    tap centre.  It keeps every device within the kit's LU.a / LU.b (template tap.lu_limit) of a tie.
    Returns {row: [problem lines]} of the rows that break it."""
    limit = dbu(load().tap.max_spacing)
    out = {}
    for r, seq in sorted(rows.items()):
        spans = tap_spans(lib, seq)
        if spans is None:
            out[r] = [f"row {r}: no {tap_name()}"]
            continue
        between, end = spans
        probs = []
        if between > limit:
            probs.append(f"row {r}: tap centres {between / 1000:g} um apart, more than {limit / 1000:g} um")
        if 2 * end > limit:
            probs.append(f"row {r}: a row end {end / 1000:g} um from the nearest tap centre, more than "
                         f"{limit / 2000:g} um")
        if probs:
            out[r] = probs
    return out


def activ_span(lib, name, implant):
    """(left, right) dbu of a cell's P+ (implant 'p') or N+ ('n') Activ, all its polygons together."""
    t = load()
    act = db.Region(lib.cells[name].begin_shapes_rec(lib.layout.layer(*t.layers["Activ"])))
    psd = db.Region(lib.cells[name].begin_shapes_rec(lib.layout.layer(*t.layers["pSD"])))
    b = ((act & psd) if implant == "p" else (act - psd)).bbox()
    if b.empty():
        tools.fail(f"{name} has no {implant.upper()}+ Activ")
    return b.left, b.right


def rowend_name():
    return load().rowend.cell


def rowend_rows(lib, names=None):
    """[items] of the row-end rows, bottom to top from row 3 (so the first is flipped): for each cell
    other than the row end, R0 then MY, two rows (flipped, then not), each
    endcap | cell | fill .. tap .. fill | cell | endcap, all of one width."""
    names = sorted(names or lib.cells)
    end, tap, site = rowend_name(), tap_name(), dbu(load().site.width)
    fill = min((n for n in names if spec.load_cell(n).kind == "fill"), key=lib.width)
    others = [n for n in names if n != end]
    wmax = max(lib.width(n) for n in others)
    inner = 2 * wmax + lib.width(tap) + 2 * site             # between the two end cells of a row
    rows = []
    for n in others:
        for mirror in (False, True):
            pad = (inner - 2 * lib.width(n) - lib.width(tap)) // site
            middle = [(fill, False)] * (pad // 2) + [(tap, False)] + [(fill, False)] * (pad - pad // 2)
            items = [(end, False), (n, mirror)] + middle + [(n, mirror), (end, False)]
            rows += [items, items]
    return rows


def rowend_control(lib, path, cell=None):
    """The first row-end row of `cell` (default: the first logic cell) without its endcaps, alone, as
    row 0 (not flipped): the cell's wells and implants end where the row ends.  Returns the top name."""
    names = sorted(lib.cells)
    cell = cell or min(n for n in names if spec.load_cell(n).kind == "logic")
    items = next(r for r in rowend_rows(lib, names) if r[1] == (cell, False))
    top = lib.new_top("kl_rowend_control")
    lib.row(top, items[1:-1], 0, 0)
    lib.write(top, path)
    return top.name


def flat_row(lib, top_name, items, path, keep_text_of=None):
    """A flat row of items [(name, mirror)], top cell `top_name`. keep_text_of: index of the one
    item whose pin labels are kept (other cells keep only VDD/VSS labels)."""
    top = lib.new_top(top_name + "__row")
    x = 0
    for i, (name, mirror) in enumerate(items):
        sub = lib.cells[name]
        if keep_text_of is not None and i != keep_text_of:
            sub = _power_labels_only(lib, name)
        w = lib.width(name)
        t = db.Trans(db.Trans.M90, x + w, 0) if mirror else db.Trans(db.Trans.R0, x, 0)
        top.insert(db.CellInstArray(sub.cell_index(), t))
        x += w
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    out = db.Layout()
    out.dbu = lib.layout.dbu
    c = out.create_cell(top_name)
    c.copy_tree(top)
    c.flatten(True)
    tmp = path.with_name(path.name + ".tmp.gds")
    out.write(str(tmp))
    tmp.replace(path)
    return path


def _power_labels_only(lib, name):
    cname = f"{name}__powerlabels"
    c = lib.layout.cell(cname)
    if c is not None:
        return c
    c = lib.layout.create_cell(cname)
    c.copy_tree(lib.cells[name])
    for key in TEXT_LAYERS:
        li = lib.layout.find_layer(*key)
        if li is None:
            continue
        keep = [s.text for s in c.shapes(li).each() if s.is_text() and s.text.string in ("VDD", "VSS")]
        c.shapes(li).clear()
        for t in keep:
            c.shapes(li).insert(t)
    return c


def row_sequences(lib, top):
    """{row: [(x, name, mirrored_MY)]} of a placed array, left to right (for checking coverage)."""
    h = dbu(load().site.height)
    names = {c.cell_index(): n for n, c in lib.cells.items()}
    rows = {}
    for inst in top.each_inst():
        t = inst.trans
        flipped = t.rot in (db.Trans.M0.rot, db.Trans.R180.rot)
        mirrored = t.rot in (db.Trans.M90.rot, db.Trans.R180.rot)
        r = t.disp.y // h - (1 if flipped else 0)
        x = t.disp.x - (lib.width(names[inst.cell_index]) if mirrored else 0)
        rows.setdefault(r, []).append((x, names[inst.cell_index], mirrored))
    return {r: sorted(v) for r, v in rows.items()}


def width_um(name, path=None):
    """Width (um) of a cell's prBoundary in its GDS (default build/cells/<name>/<name>.gds), read and
    checked as every arrangement reads it (Library)."""
    return Library([name], gds={name: path} if path else None).width(name) / 1000
