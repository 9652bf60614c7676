"""LEF view of the library, written from the cells' GDS (build/cells/<cell>/<cell>.gds).

Conventions read from the GDS: prBoundary (189/4) = the cell outline; Metal1 pin shapes (8/2) carry
Metal1 text (8/25) with the pin name; everything else on Metal1 (8/0), Metal2 (10/0) and Via1 (19/0)
is obstruction.  Directions and uses come from cells/<cell>/cell.yaml.  Output is deterministic
(sorted, fixed format), so CI regenerates it and requires byte equality with the committed file.

    python -m kataloop.lef write [--out FILE]        # default views/kataloop_sg13g2.lef
    python -m kataloop.lef check [--lef FILE]        # every pin rect on its labelled pin shape, OBS covers the rest
"""
import argparse
from pathlib import Path

import klayout.db as db

from . import paths, spec, tools
from .template import load

LIB = "kataloop_sg13g2"
# LEF CLASS by cell kind, as flows expect them (a tie cell's by its output's constant).  The row end
# is ENDCAP PRE: OpenROAD's place_endcaps puts the one master at both ends (MY at the right end).
KIND_CLASS = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER", "decap": "CORE SPACER",
              "endcap": "ENDCAP PRE", ("tie", "1"): "CORE TIEHIGH", ("tie", "0"): "CORE TIELOW"}


def lef_class(cell):
    if cell.kind == "tie":
        return KIND_CLASS[("tie", set(cell.function.values()).pop())]
    return KIND_CLASS[cell.kind]
DIRECTION = {"input": "INPUT", "output": "OUTPUT", "power": "INOUT", "ground": "INOUT"}
USE = {"input": "SIGNAL", "output": "SIGNAL", "power": "POWER", "ground": "GROUND"}
# LEF layer name -> GDS layers that make its obstruction
OBS_LAYERS = {"Metal1": ["Metal1"], "Via1": ["Via1"], "Metal2": ["Metal2", "Metal2.pin"]}
DBU = 0.001


def _li(lay, name):
    l, d = load().layers[name]
    return lay.layer(l, d)


def _region(cell, lay, name):
    return db.Region(cell.begin_shapes_rec(_li(lay, name))).merged()


def rects(region):
    """A merged Manhattan region as sorted boxes (convex parts of a Manhattan polygon are boxes)."""
    out = []
    for poly in region.merged().decompose_convex_to_region(db.Polygon.PO_horizontal).each():
        if not poly.is_box():
            tools.fail(f"non-Manhattan shape {poly} cannot be written as LEF RECTs")
        b = poly.bbox()
        out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out)


def um(v):
    return f"{v * DBU:.3f}"


class CellView:
    """What the LEF needs from one cell's GDS."""

    def __init__(self, name, gds):
        gds = Path(gds)
        if not gds.exists():
            tools.fail(f"no GDS for {name}: {gds}")
        lay = db.Layout()
        try:
            lay.read(str(gds))
        except RuntimeError as e:
            tools.fail(f"{gds}: cannot read GDS ({str(e).splitlines()[0]})")
        if lay.dbu != DBU:
            tools.fail(f"{gds}: database unit {lay.dbu} um, expected {DBU}")
        top = lay.cell(name)
        if top is None:
            tools.fail(f"{gds}: no cell named {name}")
        self.name, self.gds = name, gds
        bnd = _region(top, lay, "prBoundary")
        if bnd.is_empty():
            tools.fail(f"{gds}: {name} has no prBoundary (189/4) box")
        b = bnd.bbox()
        if (b.left, b.bottom) != (0, 0):
            tools.fail(f"{gds}: prBoundary of {name} does not start at the origin")
        self.width, self.height = b.width(), b.height()
        self.pins = self._pins(top, lay)
        self.metal1 = _region(top, lay, "Metal1") + _region(top, lay, "Metal1.pin")
        self.pin_region = _region(top, lay, "Metal1.pin")
        self.obs = {}
        for lef_layer, gds_layers in OBS_LAYERS.items():
            r = db.Region()
            for g in gds_layers:
                r += _region(top, lay, g)
            if lef_layer == "Metal1":
                r = _region(top, lay, "Metal1") - self.pin_region
            r = r.merged()
            if not r.is_empty():
                self.obs[lef_layer] = r
        self._lay, self._top = lay, top

    def _pins(self, top, lay):
        """{pin name: Region of the 8/2 polygons its 8/25 labels sit on}."""
        shapes = _region(top, lay, "Metal1.pin")
        labels = []
        it = top.begin_shapes_rec(_li(lay, "Metal1.text"))
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                labels.append((t.string, db.Point(t.x, t.y)))
            it.next()
        pins = {}
        for poly in shapes.each():
            here = sorted({n for n, p in labels if poly.inside(p)})   # inside or on the edge
            if not here:
                tools.fail(f"{self.gds}: {self.name} has a Metal1 pin shape {poly.bbox()} without a label")
            if len(here) > 1:
                tools.fail(f"{self.gds}: {self.name} pin shape {poly.bbox()} carries labels {here}")
            pins.setdefault(here[0], db.Region()).insert(poly)
        for n, p in labels:
            if not any(poly.inside(p) for poly in shapes.each()):
                tools.fail(f"{self.gds}: {self.name} label {n} at {p} is not on a Metal1 pin shape (8/2)")
        return {n: r.merged() for n, r in pins.items()}

    def diff_area(self, pin):
        """Source/drain area (um2) wired to the pin's Metal1 (through Via1/Metal2 as well)."""
        lay, top = self._lay, self._top
        m1 = self.metal1
        via1, m2 = _region(top, lay, "Via1"), _region(top, lay, "Metal2")
        net1 = m1.interacting(self.pins[pin])
        for _ in range(m1.count()):          # each round adds at least one Metal1 polygon, or stops
            net2 = m2.interacting(via1.interacting(net1))
            grown = m1.interacting(net1 + via1.interacting(net2))
            if grown.area() == net1.area():
                break
            net1 = grown
        cont = _region(top, lay, "Cont").interacting(net1)
        sd = (_region(top, lay, "Activ") - _region(top, lay, "GatPoly"))
        sd = sd.merged().each()
        area = sum(p.area() for p in sd if not db.Region(p).interacting(cont).is_empty())
        return area * DBU * DBU


def gate_area(cell, pin):
    """Gate area (um2) on an input pin, from the schematic: W x L of every device it drives."""
    l = load().devices.length
    return sum(d.w * d.nf * l for d in cell.devices if d.g == pin)


def macro(cell, view):
    t = load()
    out = [f"MACRO {cell.name}",
           f"  CLASS {lef_class(cell)} ;",
           "  ORIGIN 0 0 ;",
           f"  FOREIGN {cell.name} 0 0 ;",
           f"  SIZE {um(view.width)} BY {um(view.height)} ;",
           "  SYMMETRY X Y ;",
           f"  SITE {t.site.name} ;"]
    for pin, direction in cell.pins.items():
        if pin not in view.pins:
            tools.fail(f"{view.gds}: {cell.name} has no Metal1 pin shape labelled {pin}")
        out += [f"  PIN {pin}", f"    DIRECTION {DIRECTION[direction]} ;", f"    USE {USE[direction]} ;"]
        if direction in ("power", "ground"):
            out.append("    SHAPE ABUTMENT ;")
        elif direction == "input":
            ga = gate_area(cell, pin)
            if ga > 0:
                out += ["    ANTENNAMODEL OXIDE1 ;", f"    ANTENNAGATEAREA {ga:.4f} LAYER Metal1 ;"]
        elif direction == "output":
            da = view.diff_area(pin)
            if da > 0:
                out.append(f"    ANTENNADIFFAREA {da:.4f} LAYER Metal1 ;")
        out += ["    PORT", "      LAYER Metal1 ;"]
        out += [f"        RECT {um(a)} {um(b)} {um(c)} {um(d)} ;" for a, b, c, d in rects(view.pins[pin])]
        out += ["    END", f"  END {pin}"]
    extra = sorted(set(view.pins) - set(cell.pins))
    if extra:
        tools.fail(f"{view.gds}: {cell.name} has labelled pin shapes {extra} that cell.yaml does not name")
    if view.obs:
        out.append("  OBS")
        for layer in ("Metal1", "Via1", "Metal2"):
            if layer in view.obs:
                out.append(f"    LAYER {layer} ;")
                out += [f"      RECT {um(a)} {um(b)} {um(c)} {um(d)} ;" for a, b, c, d in rects(view.obs[layer])]
        out.append("  END")
    out.append(f"END {cell.name}")
    return "\n".join(out) + "\n"


def text(cells=None, gds_of=paths.gds):
    t = load()
    s = t.site
    head = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            f"SITE {s.name}", "  CLASS CORE ;", "  SYMMETRY Y ;",
            f"  SIZE {s.width:.3f} BY {s.height:.3f} ;", f"END {s.name}", ""]
    body = []
    for name in sorted(cells or spec.names()):
        cell = spec.load_cell(name)
        view = CellView(name, gds_of(name))
        _check_outline(view)
        body.append(macro(cell, view))
    return "\n".join(head) + "\n" + "\n".join(body) + "\nEND LIBRARY\n"


def _check_outline(view):
    t = load()
    w_site, h = round(t.site.width / DBU), round(t.site.height / DBU)
    if view.height != h or view.width % w_site:
        tools.fail(f"{view.gds}: {view.name} outline {um(view.width)} x {um(view.height)} is not "
                   f"n x {t.site.width} by {t.site.height}")


def write(out=None, cells=None, gds_of=paths.gds):
    out = Path(out or paths.VIEWS / f"{LIB}.lef")
    tools.write_atomic(out, text(cells, gds_of))
    return out


# ------------------------------------------------------------------ reading and checking a LEF
def parse(lef_path):
    """{macro: {"size": (w, h), "pins": {pin: {layer: [(x1, y1, x2, y2) dbu]}}, "obs": {layer: [...]}}},
    read with KLayout's LEF reader (pin shapes carry their pin name as property 1)."""
    opt = db.LoadLayoutOptions()
    opt.lefdef_config.pin_property_name = 1
    lay = db.Layout()
    try:
        lay.read(str(lef_path), opt)
    except RuntimeError as e:
        tools.fail(f"{lef_path}: cannot read LEF ({str(e).splitlines()[0]})")
    macros = {}
    for cell in lay.each_cell():
        m = macros[cell.name] = {"size": None, "pins": {}, "obs": {}}
        for li in lay.layer_indexes():
            name = lay.get_info(li).name
            layer, _, purpose = name.rpartition(".")
            for shape in cell.shapes(li).each():
                if shape.is_text():
                    continue
                b = shape.bbox()
                box = (b.left, b.bottom, b.right, b.top)
                if name == "OUTLINE":
                    m["size"] = (b.width(), b.height())
                elif purpose == "PIN":
                    m["pins"].setdefault(shape.property(1), {}).setdefault(layer, []).append(box)
                elif purpose == "OBS":
                    m["obs"].setdefault(layer, []).append(box)
    return macros


def _boxes_region(boxes):
    r = db.Region()
    for x1, y1, x2, y2 in boxes:
        r.insert(db.Box(x1, y1, x2, y2))
    return r.merged()


def check(lef_path, gds_of=paths.gds, cells=None):
    """Problems (list of strings; empty = good): every PIN rect lies on a Metal1 pin shape with the
    same label, the OBS lies on the cell's other Metal1/Via1/Metal2, and pins + OBS cover it all."""
    lef_path = Path(lef_path)
    if not lef_path.exists():
        tools.fail(f"no LEF {lef_path}")
    macros = parse(lef_path)
    problems = []
    names = sorted(cells or spec.names())
    for name in sorted(set(names) - set(macros)):
        problems.append(f"{name}: no MACRO in the LEF")
    for name in sorted(macros):
        if name not in names:
            problems.append(f"{name}: MACRO of no cell")
            continue
        m, v = macros[name], CellView(name, gds_of(name))
        if m["size"] != (v.width, v.height):
            problems.append(f"{name}: SIZE {m['size']} differs from prBoundary {(v.width, v.height)}")
        covered = db.Region()
        for pin, layers in sorted(m["pins"].items()):
            for layer, boxes in sorted(layers.items()):
                if layer != "Metal1":
                    problems.append(f"{name}.{pin}: port on {layer}, the cells' pins are on Metal1")
                    continue
                shape = v.pins.get(pin, db.Region())
                for b in boxes:
                    off = _boxes_region([b]) - shape
                    if not off.is_empty():
                        problems.append(f"{name}.{pin}: RECT {' '.join(um(x) for x in b)} is not on a "
                                        f"Metal1 pin shape labelled {pin} ({off.area() * DBU * DBU:.6f} um2 off)")
                covered += _boxes_region(boxes)
        for pin in sorted(set(v.pins) - set(m["pins"])):
            problems.append(f"{name}.{pin}: labelled pin shape has no PIN in the LEF")
        for pin in sorted(set(v.pins) & set(m["pins"])):
            lef_pin = _boxes_region(m["pins"][pin].get("Metal1", []))
            if not (v.pins[pin] - lef_pin).is_empty():
                problems.append(f"{name}.{pin}: part of the pin shape is missing from the LEF PIN")
        for layer in OBS_LAYERS:
            gds_r = v.metal1 if layer == "Metal1" else v.obs.get(layer, db.Region())
            obs = _boxes_region(m["obs"].get(layer, []))
            allowed = gds_r
            if not (obs - allowed).is_empty():
                problems.append(f"{name}: OBS on {layer} where the GDS has no {layer}")
            have = obs + (covered if layer == "Metal1" else db.Region())
            if not (gds_r - have).is_empty():
                problems.append(f"{name}: {layer} of the GDS not covered by PIN or OBS rects")
        for layer in sorted(set(m["obs"]) - set(OBS_LAYERS)):
            problems.append(f"{name}: OBS on unexpected layer {layer}")
    return problems


def main(argv=None):
    ap = argparse.ArgumentParser(prog="kataloop.lef")
    sub = ap.add_subparsers(dest="cmd", required=True)
    w = sub.add_parser("write")
    w.add_argument("--out", default=str(paths.VIEWS / f"{LIB}.lef"))
    c = sub.add_parser("check")
    c.add_argument("--lef", default=str(paths.VIEWS / f"{LIB}.lef"))
    a = ap.parse_args(argv)
    if a.cmd == "write":
        print(write(a.out))
    else:
        problems = check(a.lef)
        for p in problems:
            print(f"LEF check: {p}")
        if problems:
            tools.fail(f"LEF check failed: {len(problems)} problem(s) in {a.lef}")
        print(f"LEF check: {a.lef} OK")


if __name__ == "__main__":
    tools.entry(main)
