"""Diffusion-sharing bound: the narrowest width each logic and tie cell can have under the template's slot
model, beside the width its layout reaches.

    python -m kataloop.bound [--out FILE] [CELL ...]    (make bound: every logic and tie cell, reports/bound.md)

The slot model (kataloop.place Placement._slots, kataloop.layout Builder).  Every finger (a device of
nf=N is N fingers) stands in a column; a column holds at most one nMOS and at most one pMOS finger; gates
sit on odd slots, diffusions on even slots.  Neighbouring fingers of a row share their diffusion when the
facing nets agree; where they do not, that row needs a column without a finger of its own (an empty
column, or one holding a finger of the other row only).  So each row is a multigraph (nodes: diffusion
nets, edges: fingers), its fingers in one order are trails through it, and the fewest trails covering it
are, summed over its connected components, max(1, odd-degree nodes / 2).  A row of F fingers in T
trails needs F + T - 1 columns, and the cell C = the larger of its two rows' counts.  Placement.n_slots is
then 2C + 1 at least, and Builder makes the cell slot_x(n_slots) + first_slot_x wide, rounded up to whole
sites: that is the bound.  It is a lower bound, not a placement: pairing the rows' columns may need more.

The width reached is the prBoundary (template layers) of build/cells/<cell>/<cell>.gds; Via1 and Metal2
are counted as merged polygons of the flattened cell.  Limits, as data: the template's
bound.max_sites_over (sites above the bound a cell may take) and a cell.yaml max_sites (the most sites of
that cell); a cell meets its target when it is within both.  A missing or unreadable GDS stops with one
line and a non-zero exit.
"""
import argparse
import subprocess
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import paths, spec, tools
from .template import ROOT, dbu, load

KINDS = ("logic", "tie")
REPORT = ROOT / "reports" / "bound.md"
ROWS = ("n", "p")


# ---------------------------------------------------------------- the bound

def trails(edges):
    """The fewest trails covering the multigraph of `edges` (pairs of nodes; a pair (a, a) is a loop):
    per connected component max(1, odd-degree nodes / 2); 0 for no edges."""
    parent = {}

    def find(x):
        while parent.setdefault(x, x) != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    degree = defaultdict(int)
    for a, b in edges:
        degree[a] += 1
        degree[b] += 1
        parent[find(a)] = find(b)
    odd = defaultdict(int)
    for node in degree:
        odd[find(node)] += degree[node] % 2
    return sum(max(1, k // 2) for k in odd.values())


def row_columns(edges):
    """Columns a row of fingers needs: fingers + (trails - 1); 0 for an empty row."""
    return len(edges) + trails(edges) - 1 if edges else 0


def finger_rows(devices):
    """{'n': [(drain, source)] per finger, 'p': [...]}."""
    rows = {r: [] for r in ROWS}
    for d in devices:
        rows["p" if d.is_p else "n"].extend([(d.d, d.s)] * d.nf)
    return rows


def width_nm(columns):
    """Cell width (nm) of C columns as layout.Builder makes it: slot_x(2C + 1) + first_slot_x, that is
    first_slot_x + slot * (2C + 1) + first_slot_x, before rounding up to whole sites."""
    t = load().devices
    x0, slot = dbu(t.first_slot_x), dbu(t.slot)
    return x0 + slot * (2 * columns + 1) + x0


def site_nm():
    return dbu(load().site.width)


@dataclass(frozen=True)
class Bound:
    transistors: int
    fingers: dict        # row -> fingers
    trails: dict         # row -> fewest trails
    columns: int         # C, the larger row's columns
    width: int           # nm, before rounding to sites
    sites: int

    @property
    def width_um(self):
        return self.width / 1000


def bound_of(devices):
    """The bound of a cell made of these devices (spec.Device)."""
    rows = finger_rows(devices)
    c = max(row_columns(rows[r]) for r in ROWS)
    w = width_nm(c)
    return Bound(transistors=len(devices), fingers={r: len(rows[r]) for r in ROWS},
                 trails={r: trails(rows[r]) for r in ROWS}, columns=c, width=w,
                 sites=-(-w // site_nm()))


# ---------------------------------------------------------------- limits

def max_sites_over(template=None):
    """The template's bound.max_sites_over: a whole number >= 0, or one error line."""
    b = (load() if template is None else template).get("bound")
    v = b.get("max_sites_over") if isinstance(b, dict) else None
    if not isinstance(v, int) or isinstance(v, bool) or v < 0:
        tools.fail("template bound.max_sites_over must be a whole number of sites >= 0 "
                   f"(found {v!r})")
    return v


def limit(bound_sites, over, max_sites=0):
    """The most sites a cell may take: its bound plus `over`, and no more than max_sites when given (> 0)."""
    lim = bound_sites + over
    return min(lim, max_sites) if max_sites else lim


def verdict(bound_sites, reached_sites, over, max_sites=0):
    """(within: reached at most `over` sites above the bound, met: reached within limit())."""
    return reached_sites - bound_sites <= over, reached_sites <= limit(bound_sites, over, max_sites)


# ---------------------------------------------------------------- the layout

@dataclass(frozen=True)
class Reached:
    width: int       # nm, of the prBoundary
    sites: int
    via1: int        # merged polygons
    metal2: int

    @property
    def width_um(self):
        return self.width / 1000


def reached(path, name):
    """Width and Via1 / Metal2 polygon counts of cell `name` in the GDS at path; a missing or unreadable
    file, no prBoundary, or a width of no whole number of sites stops with one line."""
    path = Path(path)
    if not path.exists():
        tools.fail(f"{name}: GDS missing: {path} (make layout)")
    lay, top = tools.read_gds(path, name)
    layers = load().layers

    def region(layer):
        li = lay.find_layer(*layers[layer])
        return db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()

    pr = region("prBoundary")
    if pr.is_empty():
        tools.fail(f"{path}: no prBoundary ({'/'.join(map(str, layers.prBoundary))}) in {name}")
    w = pr.bbox().width()
    site = site_nm()
    if w % site:
        tools.fail(f"{path}: prBoundary of {name} is {w / 1000:.3f} um wide, not a whole number of "
                   f"{site / 1000:g} um sites")
    return Reached(width=w, sites=w // site, via1=region("Via1").count(), metal2=region("Metal2").count())


# ---------------------------------------------------------------- the report

def cells_of():
    """Every logic and tie cell."""
    return [n for n in spec.names() if spec.load_cell(n).kind in KINDS]


def git_commit():
    """`git rev-parse --short HEAD` of the repository, with a note when its tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                f":!{REPORT.relative_to(ROOT)}"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        tools.fail(f"cannot name the commit of this run (git rev-parse --short HEAD): {e}")
    return head + (" (with uncommitted changes)" if dirty else "")


COLUMNS = ("cell", "kind", "transistors", "fingers n/p", "trails n/p", "columns C", "bound um",
           "bound sites", "limit sites", "reached um", "reached sites", "sites over", "within", "Via1",
           "Metal2", "target")
# the columns that follow from the cell specs and the template alone (the rest from the built GDS)
BOUND_COLUMNS = COLUMNS[:9]


def rows_of(names, gds_of=paths.gds):
    """{cell: {column: text}} for the report; every GDS is read first, so a missing one stops it."""
    over = max_sites_over()
    out = {}
    for n in names:
        cell = spec.load_cell(n)
        if cell.kind not in KINDS:
            tools.fail(f"{n} is a {cell.kind} cell: the bound is for {' and '.join(KINDS)} cells")
        b = bound_of(cell.devices)
        r = reached(gds_of(n), n)
        if r.sites < b.sites:
            tools.fail(f"{n}: {r.sites} sites in its GDS, below its bound of {b.sites}: the slot model "
                       "here and the layout's disagree")
        within, met = verdict(b.sites, r.sites, over, cell.max_sites)
        out[n] = {"cell": n, "kind": cell.kind, "transistors": str(b.transistors),
                  "fingers n/p": f"{b.fingers['n']} / {b.fingers['p']}",
                  "trails n/p": f"{b.trails['n']} / {b.trails['p']}", "columns C": str(b.columns),
                  "bound um": f"{b.width_um:.3f}", "bound sites": str(b.sites),
                  "limit sites": str(limit(b.sites, over, cell.max_sites)),
                  "reached um": f"{r.width_um:.3f}", "reached sites": str(r.sites),
                  "sites over": str(r.sites - b.sites), "within": "yes" if within else "no",
                  "Via1": str(r.via1), "Metal2": str(r.metal2), "target": "met" if met else "not met"}
    return out


def render(rows, commit, target="make bound"):
    over = max_sites_over()
    site = site_nm() / 1000
    t = load().devices
    pr = "/".join(map(str, load().layers.prBoundary))
    capped = [f"{n} {spec.load_cell(n).max_sites}" for n in rows if spec.load_cell(n).max_sites]
    met = sum(r["target"] == "met" for r in rows.values())
    head = [h if h != "within" else f"within {over} site{'s' if over != 1 else ''}" for h in COLUMNS]
    lines = [
        "# Diffusion-sharing bound",
        "",
        f"Written by `{target}` (`kataloop/bound.py`) at commit {commit}, from the cells' GDS as built "
        "(`make layout`).",
        "",
        "Per row (nMOS, pMOS) the fingers are the edges of a multigraph on the diffusion nets; the fewest trails",
        "covering it are, summed over its connected components, max(1, odd-degree nets / 2), and the row needs",
        "fingers + trails - 1 columns.  C is the larger row's count; the bound is the width `layout.Builder`",
        f"gives 2C + 1 slots, {t.first_slot_x} + {t.slot} x (2C + 1) + {t.first_slot_x} um, in whole "
        f"{site:g} um sites.",
        f"Limit: the bound plus {over} site{'s' if over != 1 else ''} (template `bound.max_sites_over`)"
        + (f", and at most cell.yaml `max_sites` ({', '.join(capped)})" if capped else "") + ".  "
        f"Reached, Via1 and Metal2 (merged polygons) are read from the GDS (prBoundary {pr}).",
        "",
        "| " + " | ".join(head) + " |",
        "|" + "|".join("---" for _ in COLUMNS) + "|",
    ]
    for r in rows.values():
        lines.append("| " + " | ".join(r[c] for c in COLUMNS) + " |")
    lines += ["", f"{met} of {len(rows)} cells meet their limit."]
    return "\n".join(lines) + "\n"


def read_report(text):
    """{cell: {column: text}} of a report's table (the column 'within N sites' read as 'within')."""
    out = {}
    head = None
    for line in text.splitlines():
        if not line.startswith("|"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells[0] == "cell":
            head = ["within" if c.startswith("within ") else c for c in cells]
        elif head and not set(cells[0]) <= set("-"):
            out[cells[0]] = dict(zip(head, cells))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m kataloop.bound", description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(REPORT), help="report to write (default reports/bound.md)")
    ap.add_argument("cells", nargs="*", help="cells (default: every logic and tie cell)")
    a = ap.parse_args(argv)
    names = a.cells or cells_of()
    rows = rows_of(names)
    text = render(rows, git_commit())
    tools.write_atomic(a.out, text)
    for r in rows.values():
        print(f"{r['cell']}: bound {r['bound sites']} sites ({r['bound um']} um, C = {r['columns C']}), "
              f"reached {r['reached sites']}, limit {r['limit sites']}: {r['target']}")
    print(f"bound of {len(rows)} cells -> {a.out}")
    return 0


if __name__ == "__main__":
    tools.entry(main)
