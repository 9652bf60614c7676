"""A geometry fingerprint of every cell, layer by layer, so that a layout change is seen and committed on
purpose even when DRC and LVS stay clean.

    python -m kataloop.fingerprint write [--out FILE]   views/kataloop_sg13g2.fingerprint.yaml from build/cells
    python -m kataloop.fingerprint check [--fp FILE]    the rebuilt GDS against the committed file; exit 1 on a difference

Per cell (build/cells/<cell>/<cell>.gds, the cell flattened) and per layer of LAYERS (drawing layers,
numbers read from the kit's layer properties file, libs.tech/klayout/tech/sg13g2.lyp), of the merged
layer: polygons (how many), area (um2), bbox (x1 y1 x2 y2, um; null when the layer is empty) and shapes
(the first 12 hex digits of the sha256 of the merged polygons: a shape moved inside the cell keeps
count, area and box but not this).  Every figure is exact on the 1 nm database grid, so the comparison
is equality; a difference names the cell, layer and field.
"""
import argparse
import hashlib
import re
import sys
import xml.etree.ElementTree as ET
from functools import lru_cache
from pathlib import Path

import klayout.db as db
import yaml

from . import paths, spec, tools
from .template import load

LAYERS = ("Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell", "Metal1", "Via1", "Metal2")
FIELDS = ("polygons", "area", "bbox", "shapes")
DBU = 0.001


def default_file():
    return paths.VIEWS / f"{load().library}.fingerprint.yaml"


@lru_cache(maxsize=None)
def kit_layers():
    """{layer: (number, datatype)} of LAYERS' drawing purpose from the kit's sg13g2.lyp."""
    lyp = tools.pdk() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not lyp.exists():
        tools.fail(f"the kit's layer properties file is missing: {lyp}")
    found = {}
    for props in ET.parse(lyp).getroot().iter("properties"):
        name, src = props.findtext("name") or "", props.findtext("source") or ""
        m = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", src.strip())
        if m and name.endswith(".drawing"):
            found.setdefault(name[:-len(".drawing")], (int(m.group(1)), int(m.group(2))))
    missing = [k for k in LAYERS if k not in found]
    if missing:
        tools.fail(f"{lyp}: no drawing layer for {', '.join(missing)}")
    return {k: found[k] for k in LAYERS}


def of_gds(path, name):
    """{layer: {polygons, area, bbox, shapes}} of cell `name` in the GDS at path, on the 1 nm grid:
    area in nm2 and bbox in nm (ints) until rendered."""
    lay, top = tools.read_gds(path, name, DBU)
    out = {}
    for layer, (num, dt) in kit_layers().items():
        li = lay.find_layer(num, dt)
        reg = db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()
        polys = sorted(p.to_s() for p in reg.each())
        b = reg.bbox()
        out[layer] = {"polygons": len(polys), "area": reg.area(),
                      "bbox": None if reg.is_empty() else [b.left, b.bottom, b.right, b.top],
                      "shapes": hashlib.sha256("\n".join(polys).encode()).hexdigest()[:12]}
    return out


def _um(v):
    return f"{v * DBU:.3f}"


def field_text(key, v):
    """A field as written in the file (and as compared)."""
    if key == "area":
        return f"{v * DBU * DBU:.6f}"
    if key == "bbox":
        return "null" if v is None else "[" + ", ".join(_um(x) for x in v) + "]"
    if key == "shapes":
        return f'"{v}"'
    return str(v)


def render(fps):
    """The file: a header, then per cell one line per layer."""
    t = load()
    lines = [f"# {t.library} geometry fingerprint: per cell (build/cells/<cell>/<cell>.gds, flattened) and kit",
             "# drawing layer (numbers from the kit's sg13g2.lyp), of the merged layer: polygons, area (um2),",
             "# bbox (x1, y1, x2, y2 in um; null: empty) and shapes (first 12 hex digits of the sha256 of the",
             "# merged polygons).  Written by `make fingerprint` (kataloop/fingerprint.py); the tests compare",
             "# the rebuilt cells with it: a layout change is committed here on purpose."]
    width = max(len(k) for k in LAYERS) + 1
    for name in sorted(fps):
        lines.append(f"{name}:")
        for layer in LAYERS:
            f = fps[name][layer]
            body = ", ".join(f"{k}: {field_text(k, f[k])}" for k in FIELDS)
            lines.append(f"  {(layer + ':').ljust(width)} {{{body}}}")
    return "\n".join(lines) + "\n"


def read(path):
    """{cell: {layer: {field: text as written}}} of a fingerprint file."""
    path = Path(path)
    if not path.exists():
        tools.fail(f"fingerprint file not found: {path} (make fingerprint)")
    try:
        y = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        tools.fail(f"{path}: not valid YAML ({str(e).splitlines()[0]})")
    if not isinstance(y, dict):
        tools.fail(f"{path}: expected a mapping of cells")
    out = {}
    for cell, layers in y.items():
        if not isinstance(layers, dict) or any(not isinstance(v, dict) for v in layers.values()):
            tools.fail(f"{path}: {cell}: expected a mapping of layers to {{{', '.join(FIELDS)}}}")
        out[cell] = {}
        for layer, f in layers.items():
            out[cell][layer] = {}
            for k, v in f.items():
                if k == "area":
                    v = f"{v:.6f}"
                elif k == "bbox":
                    v = "null" if v is None else "[" + ", ".join(f"{x:.3f}" for x in v) + "]"
                elif k == "shapes":
                    v = f'"{v}"'
                out[cell][layer][k] = str(v)
    return out


def texts(fp):
    """{layer: {field: text}} of a cell's fingerprint from of_gds."""
    return {layer: {k: field_text(k, f[k]) for k in FIELDS} for layer, f in fp.items()}


def diff(name, committed, rebuilt):
    """Problem lines of one cell: every layer and field whose rebuilt figure differs from the committed one."""
    hint = "run make fingerprint and commit it if the change is meant"
    if committed is None:
        return [f"{name}: not in the committed fingerprint; {hint}"]
    probs = []
    for layer in sorted(set(committed) | set(rebuilt), key=lambda l: (l not in LAYERS, l)):
        if layer not in rebuilt or layer not in committed:
            probs.append(f"{name} {layer}: {'not fingerprinted' if layer not in rebuilt else 'missing'} "
                         f"in the committed file; {hint}")
            continue
        for k in FIELDS:
            a, b = committed[layer].get(k, "(missing)"), rebuilt[layer][k]
            if a != b:
                probs.append(f"{name} {layer} {k}: committed {a}, rebuilt {b}; {hint}")
    return probs


def check(path=None, cells=None, gds_of=paths.gds):
    """Problem lines of every cell against the committed file."""
    committed = read(path or default_file())
    cells = cells or spec.names()
    probs = []
    for name in cells:
        probs += diff(name, committed.get(name), texts(of_gds(gds_of(name), name)))
    for name in sorted(set(committed) - set(spec.names())):
        probs.append(f"{name}: in the committed fingerprint but not a cell of cells/; run make fingerprint")
    return probs


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m kataloop.fingerprint", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    w = sub.add_parser("write")
    w.add_argument("--out", default=str(default_file()))
    c = sub.add_parser("check")
    c.add_argument("--fp", default=str(default_file()))
    a = ap.parse_args(argv)
    missing = [str(paths.gds(n)) for n in spec.names() if not paths.gds(n).exists()]
    if missing:
        tools.fail(f"cells' GDS missing (make layout): {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    if a.cmd == "write":
        text = render({n: of_gds(paths.gds(n), n) for n in spec.names()})
        tools.write_atomic(a.out, text)
        print(f"fingerprint of {len(spec.names())} cells x {len(LAYERS)} layers -> {a.out}")
        return 0
    probs = check(a.fp)
    for p in probs:
        print(p)
    print(f"{len(probs)} difference(s) from {a.fp}" if probs else f"fingerprint agrees with {a.fp}")
    return 1 if probs else 0


if __name__ == "__main__":
    tools.entry(main)
