"""Damaged copies of good layouts, each of which a named check must catch, on every cell it applies to.

    python -m kataloop.damage [CELL ...]     make every damage of the cells, run its check, print "caught: ..."

  m1_space     Metal1: the edge of one Metal1 shape facing its nearest Metal1 neighbour is moved
               towards it until the gap is 0.01 um below rule M1.b          -> DRC reports M1.b
  act_space    Activ: the same with the two nearest Activ islands, gap 0.01 um below Act.b
                                                                             -> DRC reports Act.b
  well_gap     NWell: a gap 0.01 um below NW.b (or the whole cell, where narrower) cut into the
               cell's NWell, which its neighbours' NWell then faces       -> DRC reports NW.b
  lone_contact the only contact of a node is removed (a poly gate whose only contact joins it to
               its Metal1)                                                   -> LVS mismatch
  swap_pins    the cell's first two signal pins exchange labels (A/AN of kl_dxor2_1, A/Y of an
               inverter: an asymmetric cell's pins swapped)                  -> LVS mismatch
  cut_node     an inner node (a net that is no pin) cut in two: a slice of one of its Metal1
               shapes removed where that splits the net (connectivity of Activ, GatPoly, Cont,
               Metal1, Via1 and Metal2 recomputed to be sure); in a cell whose inner nodes have no
               Metal1 (the shared diffusion of a NAND2's or NOR2's series pair), a slice across the
               middle of an uncontacted diffusion, which splits it in two    -> LVS mismatch

Which damage applies to which cell is a table (APPLIES) over the cell's kind and pins.  The damaged
copies are made from the same flat arrangements the checks use (kataloop.drc / kataloop.lvs), in the
run folder, never over a cell's own GDS.  The good copy of each arrangement is checked once and must
pass; each damaged copy must fail its named check.  The exit code is 1 if any damage is missed.
"""
import sys
from pathlib import Path

import klayout.db as db

from . import arrays, drc, lvs, paths, spec, tools
from .template import dbu, load

RULES = {"M1.b": ((8, 0), 0.18), "Act.b": ((1, 0), 0.21), "NW.b": ((31, 0), 0.62)}
CONT, POLY, METAL1, ACTIV, VIA1, METAL2, NWELL = (6, 0), (5, 0), (8, 0), (1, 0), (19, 0), (10, 0), (31, 0)
DRC_RULE = {"m1_space": "M1.b", "act_space": "Act.b", "well_gap": "NW.b"}
WITH_DEVICES = {"logic", "tie", "decap"}
# damage -> the cells it applies to (a kind set, or a test of the cell)
APPLIES = {
    "m1_space": WITH_DEVICES | {"tap"},
    "act_space": WITH_DEVICES | {"tap"},
    "well_gap": {"fill", "endcap"},
    "lone_contact": WITH_DEVICES,
    "swap_pins": lambda c: len(c.inputs + c.outputs) >= 2,
    "cut_node": lambda c: bool(inner_nets(c)),
}
DAMAGES = tuple(APPLIES)


def _flat_cell(gds):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    top.flatten(True)
    return ly, top


def _write(ly, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def narrow_space(src_gds, dst_gds, layer, rule_um, search_um=3.0, within=None):
    """Grow one shape of `layer` towards its nearest neighbour (another island) so that the gap
    becomes rule - 0.01 um; within: a box the gap must lie in (the cell under test). Returns a text
    describing the damage."""
    ly, top = _flat_cell(src_gds)
    li = ly.layer(*layer)
    region = db.Region(top.shapes(li)).merged()
    polys = list(region.each())
    target = int(round((rule_um - 0.01) / ly.dbu))
    best = None
    for i, a in enumerate(polys):
        for b in polys[i + 1:]:
            if not a.bbox().enlarged(int(search_um / ly.dbu)).overlaps(b.bbox()):
                continue
            pairs = db.Region(a).separation_check(db.Region(b), int(search_um / ly.dbu), False,
                                                  db.Metrics.Projection)
            for ep in pairs.each():
                d = ep.distance()
                e = ep.first
                if within is not None and not within.contains(ep.bbox().center()):
                    continue
                if d > target and (e.dx() == 0 or e.dy() == 0) and (best is None or d < best[0]):
                    best = (d, ep)
    if best is None:
        tools.fail(f"{src_gds}: no two {layer} islands within {search_um} um to bring together")
    d, ep = best
    e1, e2 = ep.first, ep.second
    grow = d - target
    if e1.dy() == 0:                                   # horizontal edge: grow up or down
        sign = 1 if e2.p1.y > e1.p1.y else -1
        x1, x2 = sorted((e1.p1.x, e1.p2.x))
        y = e1.p1.y
        box = db.Box(x1, min(y, y + sign * grow), x2, max(y, y + sign * grow))
    else:                                              # vertical edge: grow left or right
        sign = 1 if e2.p1.x > e1.p1.x else -1
        y1, y2 = sorted((e1.p1.y, e1.p2.y))
        x = e1.p1.x
        box = db.Box(min(x, x + sign * grow), y1, max(x, x + sign * grow), y2)
    top.shapes(li).insert(box)
    _write(ly, dst_gds)
    return (f"layer {layer[0]}/{layer[1]} gap {d * ly.dbu:.3f} -> {target * ly.dbu:.3f} um "
            f"at ({box.center().x * ly.dbu:.3f}, {box.center().y * ly.dbu:.3f})")


def remove_lone_contact(src_gds, dst_gds, within=None):
    """Remove the contact of a GatPoly island (inside `within`, if given) that has exactly one contact."""
    ly, top = _flat_cell(src_gds)
    cont = db.Region(top.shapes(ly.layer(*CONT)))
    poly = db.Region(top.shapes(ly.layer(*POLY))).merged()
    for p in poly.each():
        if within is not None and not within.contains(p.bbox().center()):
            continue
        inside = cont.interacting(db.Region(p))
        if inside.count() == 1:
            victim = next(inside.each()).bbox()
            shapes = top.shapes(ly.layer(*CONT))
            for s in list(shapes.each()):
                if s.bbox() == victim:
                    shapes.erase(s)
                    break
            _write(ly, dst_gds)
            return f"contact at ({victim.center().x * ly.dbu:.3f}, {victim.center().y * ly.dbu:.3f}) removed"
    tools.fail(f"{src_gds}: no poly node with exactly one contact")


def swap_labels(src_gds, dst_gds, a, b):
    """Exchange the pin labels a and b (Metal1 text and pin layers' texts)."""
    ly, top = _flat_cell(src_gds)
    n = 0
    for li in ly.layer_indexes():
        shapes = top.shapes(li)
        for s in list(shapes.each()):
            if s.is_text() and s.text_string in (a, b):
                t = s.text
                t.string = b if s.text_string == a else a
                shapes.replace(s, t)
                n += 1
    if n < 2:
        tools.fail(f"{src_gds}: labels {a} and {b} not both found")
    _write(ly, dst_gds)
    return f"{n} labels {a}<->{b} exchanged"


def inner_nets(cell):
    """Nets of the schematic that are no pin (and not a rail)."""
    nets = {n for d in cell.devices for n in (d.d, d.g, d.s)}
    return sorted(nets - set(cell.pins))


def applies(kind, cell):
    a = APPLIES[kind]
    return a(cell) if callable(a) else cell.kind in a


def plan(names=None):
    """{cell: [damages]} for every cell (each cell has at least one)."""
    out = {}
    for n in names or spec.names():
        cell = spec.load_cell(n)
        out[n] = [k for k in DAMAGES if applies(k, cell)]
        if not out[n]:
            tools.fail(f"no damage applies to {n}")
    return out


def well_gap(src_gds, dst_gds, cell_box, rule_um):
    """Cut a gap of rule - 0.01 um (or the whole cell, if narrower) out of the NWell inside cell_box."""
    ly, top = _flat_cell(src_gds)
    li = ly.layer(*NWELL)
    gap = min(int(round((rule_um - 0.01) / ly.dbu)), cell_box.width())
    cx = cell_box.center().x
    cut = db.Box(cx - gap // 2, cell_box.bottom - 1000, cx - gap // 2 + gap, cell_box.top + 1000)
    reg = (db.Region(top.shapes(li)).merged() - db.Region(cut))
    top.shapes(li).clear()
    top.shapes(li).insert(reg)
    _write(ly, dst_gds)
    return f"NWell gap of {gap * ly.dbu:.3f} um cut at x={cx * ly.dbu:.3f}"


def _net_count(ly, top, m1):
    """Nets with a contact or via, from Activ (less GatPoly), GatPoly, Cont, Metal1 (given), Via1, Metal2."""
    def reg(k):
        return db.Region(top.begin_shapes_rec(ly.layer(*k))).merged()
    sd = reg(ACTIV) - reg(POLY)
    poly, cont, via, m2 = reg(POLY), reg(CONT), reg(VIA1), reg(METAL2)
    layers = [sd, poly, cont, m1, via, m2]
    links = [(0, 2), (1, 2), (2, 3), (3, 4), (4, 5)]
    polys = [(i, p) for i, r in enumerate(layers) for p in r.each()]
    parent = list(range(len(polys)))

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a
    by_layer = {}
    for k, (i, p) in enumerate(polys):
        by_layer.setdefault(i, []).append((k, p))
    for a, b in links:
        for ka, pa in by_layer.get(a, []):
            ra = db.Region(pa)
            for kb, pb in by_layer.get(b, []):
                if pa.bbox().overlaps(pb.bbox()) and not (ra & db.Region(pb)).is_empty():
                    parent[find(ka)] = find(kb)
    return len({find(k) for k, (i, _) in enumerate(polys) if i == 2})     # nets that hold a contact


def cut_node(src_gds, dst_gds, cell_box, step_um=0.1, width_um=0.2):
    """Remove a slice of one Metal1 shape of an inner node inside cell_box so that its net splits.
    Candidates: Metal1 islands inside the cell that carry no label and touch no rail; slices across
    them (vertical, then horizontal) every step_um; the first that adds a net is kept."""
    ly, top = _flat_cell(src_gds)
    li = ly.layer(*METAL1)
    m1 = db.Region(top.shapes(li)).merged()
    labels = [s.text for k in ((8, 25), (8, 2)) if ly.find_layer(*k) is not None
              for s in top.shapes(ly.find_layer(*k)).each() if s.is_text()]
    h = dbu(load().site.height)
    rail = dbu(load().rails.width) // 2
    base = _net_count(ly, top, m1)
    step, width = int(step_um / ly.dbu), int(width_um / ly.dbu)
    for poly in m1.each():
        b = poly.bbox()
        if not cell_box.contains(b.p1) or not cell_box.contains(b.p2) or b.bottom <= rail or b.top >= h - rail:
            continue
        if any(poly.inside(db.Point(t.x, t.y)) for t in labels):
            continue
        cuts = [db.Box(x, b.bottom - 10, x + width, b.top + 10) for x in range(b.left + step, b.right - width, step)]
        cuts += [db.Box(b.left - 10, y, b.right + 10, y + width) for y in range(b.bottom + step, b.top - width, step)]
        for c in cuts:
            trial = m1 - (db.Region(poly) & db.Region(c))
            if _net_count(ly, top, trial) > base:
                top.shapes(li).clear()
                top.shapes(li).insert(trial)
                _write(ly, dst_gds)
                return (f"Metal1 of an inner node cut at ({c.center().x * ly.dbu:.3f}, "
                        f"{c.center().y * ly.dbu:.3f}): {base} -> {base + 1} nets")
    what = _cut_shared_diffusion(ly, top, cell_box, width)
    if what:
        _write(ly, dst_gds)
        return what
    tools.fail(f"{src_gds}: no Metal1 cut splits an inner node, and no inner node is a shared diffusion")


def _cut_shared_diffusion(ly, top, cell_box, width):
    """An inner node with no Metal1: the diffusion two series devices share, which carries no contact
    (a node with a contact is wired; one without joins nothing but the two channels beside it).  A
    slice across its middle, narrower than the diffusion, splits it into the two devices' own ends.
    Returns the text of the damage, or None if the cell has no such node."""
    li = ly.layer(*ACTIV)
    activ = db.Region(top.shapes(li)).merged()
    poly = db.Region(top.begin_shapes_rec(ly.layer(*POLY))).merged()
    cont = db.Region(top.begin_shapes_rec(ly.layer(*CONT)))
    for sd in (activ - poly).each():
        b = sd.bbox()
        if not cell_box.contains(b.p1) or not cell_box.contains(b.p2) or cont.interacting(db.Region(sd)).count():
            continue
        w = min(width, b.width() // 2)
        cut = db.Box(b.center().x - w // 2, b.bottom - 10, b.center().x - w // 2 + w, b.top + 10)
        if ((db.Region(sd) - db.Region(cut)).merged()).count() != 2:
            continue
        top.shapes(li).clear()
        top.shapes(li).insert(activ - db.Region(cut))
        return (f"shared diffusion of an inner node cut at ({cut.center().x * ly.dbu:.3f}, "
                f"{b.center().y * ly.dbu:.3f}), {w * ly.dbu:.3f} um of its {b.width() * ly.dbu:.3f}: one node -> two")
    return None


def _dut_box(lib, items, index):
    x = sum(lib.width(n) for n, _ in items[:index])
    return db.Box(x, 0, x + lib.width(items[index][0]), dbu(load().site.height))


def make(kind, cell, run_dir, lib=None):
    """Write the damaged copy for one damage of one cell, beside the good arrangement it is made
    from (klayout.db work only).  Returns a job for check()."""
    run_dir = Path(run_dir)
    c = spec.load_cell(cell)
    if not applies(kind, c):
        tools.fail(f"damage {kind} does not apply to {cell}")
    lib = lib or arrays.Library(sorted({cell, arrays.tap_name(), lvs.HELPER_LOGIC}))
    if kind in DRC_RULE:
        layer, value = RULES[DRC_RULE[kind]]
        gds, top, _, _ = drc.prepare_tapped(cell, run_dir / "good", lib)
        bad = run_dir / kind / f"{top}.gds"
        box = _dut_box(lib, [(arrays.tap_name(), False), (cell, False)], 1)       # tap | cell | tap
        if kind == "well_gap":
            what = well_gap(gds, bad, box, value)
        else:
            what = narrow_space(gds, bad, layer, value, within=box)
        return dict(kind=kind, cell=cell, what=what, good=gds, bad=bad, top=top, run_dir=run_dir)
    gds, cdl, top, _, _ = lvs.prepare(cell, run_dir / "good", lib)
    bad = run_dir / kind / f"{top}.gds"
    items, dut = lvs.arrangement(cell)
    box = _dut_box(lib, items, dut)
    if kind == "lone_contact":
        what = remove_lone_contact(gds, bad, within=box)
    elif kind == "swap_pins":
        what = swap_labels(gds, bad, *(c.inputs + c.outputs)[:2])
    else:
        what = cut_node(gds, bad, box)
    return dict(kind=kind, cell=cell, what=what, good=gds, bad=bad, top=top, cdl=cdl, run_dir=run_dir)


def check_good(job):
    """The named check on the good copy the damage was made from: must pass."""
    d = job["run_dir"] / "good"
    if job["kind"] in DRC_RULE:
        return drc.run(job["good"], job["top"], d / "drc").clean
    return lvs.run(job["good"], job["cdl"], job["top"], d / "lvs").match


def check(job, good=None):
    """Run the named check on the damaged copy (and on the good copy, unless `good` gives its
    verdict). Returns (caught, text); caught needs the good copy to pass that check and the damaged
    copy to fail it."""
    good = check_good(job) if good is None else good
    d = job["run_dir"] / job["kind"]
    if job["kind"] in DRC_RULE:
        rule = DRC_RULE[job["kind"]]
        bad = drc.run(job["bad"], job["top"], d / "drc")
        caught = good and bad.counts.get(rule, 0) > 0
        return caught, (f"{job['cell']} {job['what']}: DRC reports {rule}={bad.counts.get(rule, 0)} "
                        f"(good copy {'clean' if good else 'NOT CLEAN'}); all rules hit: {bad.counts}")
    bad = lvs.run(job["bad"], job["cdl"], job["top"], d / "lvs")
    caught = good and not bad.match
    return caught, (f"{job['cell']} {job['what']}: LVS {'mismatch' if not bad.match else 'MATCH'} "
                    f"(good copy {'matches' if good else 'DOES NOT MATCH'})")


def run_cell(cell, run_dir, lib=None):
    """Every damage of one cell: [(kind, caught, text)]; the good DRC and LVS copies are checked once."""
    jobs = [make(k, cell, run_dir, lib) for k in plan([cell])[cell]]
    goods = {}
    out = []
    for job in jobs:
        g = "drc" if job["kind"] in DRC_RULE else "lvs"
        if g not in goods:
            goods[g] = check_good(job)
        caught, text = check(job, goods[g])
        out.append((job["kind"], caught, text))
    return out


def main(argv=None):
    from concurrent.futures import ThreadPoolExecutor
    names = (argv if argv is not None else sys.argv[1:]) or spec.names()
    base = paths.BUILD / "checks" / "damage"
    lib = arrays.Library(sorted(set(names) | {arrays.tap_name(), lvs.HELPER_LOGIC}))
    with ThreadPoolExecutor(drc.jobs()) as pool:
        results = list(pool.map(lambda n: run_cell(n, base / n, lib), names))
    missed = 0
    for n, res in zip(names, results):
        for k, caught, text in res:
            print(f"{'caught' if caught else 'MISSED'}: {k}: {text}")
            missed += not caught
    return 1 if missed else 0


if __name__ == "__main__":
    tools.entry(main)
