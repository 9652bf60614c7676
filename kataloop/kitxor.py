"""KLayout XOR of Activ, GatPoly and Metal1 between each of our cells and every kit cell.

    python -m kataloop.kitxor [CELL ...]

The kit's library is read in place ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/
sg13g2_stdcell.gds, never copied).  Each pair is compared with the cells' prBoundary origins
aligned, and again with our cell mirrored (MY, MX and both) inside its own outline.  A pair is
"equal" when the XOR of all three layers is empty; the check fails if any pair is equal.
Per cell it reports the closest kit cell (smallest XOR area).
"""
import sys
from dataclasses import dataclass

import klayout.db as db

from . import arrays, paths, spec, tools

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
MIRRORS = ("R0", "MY", "MX", "R180")


def kit_gds():
    p = tools.pdk() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
    if not p.exists():
        tools.fail(f"the kit's standard-cell GDS is missing: {p}")
    return p


def _regions(layout, cell):
    return {k: db.Region(cell.begin_shapes_rec(layout.layer(*v))).merged() for k, v in LAYERS.items()}


def _outline(layout, cell):
    b = cell.bbox_per_layer(layout.layer(*arrays.BOUNDARY))
    return b if not b.empty() else cell.bbox()


def _mirror(kind, box):
    """Transformation mirroring a shape inside `box` onto itself."""
    return {"R0": db.Trans(),
            "MY": db.Trans(db.Trans.M90, box.left + box.right, 0),
            "MX": db.Trans(db.Trans.M0, 0, box.bottom + box.top),
            "R180": db.Trans(db.Trans.R180, box.left + box.right, box.bottom + box.top)}[kind]


@dataclass
class Closest:
    cell: str
    kit_cell: str
    mirror: str
    xor_area_um2: float
    equal: bool

    def line(self):
        state = "EQUAL to" if self.equal else "differs from every kit cell; closest"
        return (f"kitxor {self.cell}: {state} {self.kit_cell} ({self.mirror}), "
                f"XOR area {self.xor_area_um2:.3f} um2")


def compare(lib, kit_layout, kit_cells):
    """For every cell of lib: list of Closest (one per cell), equal=True if any XOR is empty."""
    kit = []
    for c in kit_cells:
        o = _outline(kit_layout, c)
        regs = _regions(kit_layout, c)
        kit.append((c.name, {k: r.moved(-o.left, -o.bottom) for k, r in regs.items()}))
    results = []
    for name, cell in sorted(lib.cells.items()):
        o = _outline(lib.layout, cell)
        ours = _regions(lib.layout, cell)
        best = None
        for m in MIRRORS:
            t = _mirror(m, o)
            mine = {k: r.transformed(t).moved(-o.left, -o.bottom) for k, r in ours.items()}
            for kname, theirs in kit:
                area = sum((mine[k] ^ theirs[k]).area() for k in LAYERS) * lib.layout.dbu ** 2
                if best is None or area < best.xor_area_um2:
                    best = Closest(name, kname, m, area, area == 0)
        results.append(best)
    return results


def run(names=None, lib=None):
    lib = lib or arrays.Library(names)
    kl = db.Layout()
    kl.read(str(kit_gds()))
    kit_cells = [c for c in kl.top_cells()]
    if not kit_cells:
        tools.fail(f"{kit_gds()}: no cells")
    return compare(lib, kl, kit_cells), len(kit_cells)


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or spec.names()
    for n in names:
        spec.load_cell(n)          # an unknown name stops here with one clear line
    results, n = run(names)
    text = "".join(r.line() + "\n" for r in results) + f"kitxor: {len(results)} cells x {n} kit cells x {len(MIRRORS)} orientations\n"
    tools.write_atomic(paths.BUILD / "checks" / "kitxor" / "summary.txt", text)
    print(text, end="")
    return 1 if any(r.equal for r in results) else 0


if __name__ == "__main__":
    tools.entry(main)
