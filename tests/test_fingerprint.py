"""Geometry fingerprint (kataloop/fingerprint.py): every cell rebuilt from source has, layer by layer, the
polygon count, area, bounding box and shape digest committed in views/kataloop_sg13g2.fingerprint.yaml
(make fingerprint writes it; make library too).  A difference names the cell, layer and field.  Planted on
copies of kl_inv_1's GDS, each a change that keeps the kit's DRC and LVS clean (shown on the copy that
holds all three): a Metal1 shape added (polygons, area, shapes), a contact moved one grid step along its
strap (shapes only) and the lowest contact moved one grid step down (bbox, shapes)."""
import klayout.db as db
import pytest

from kataloop import arrays, drc, fingerprint, lvs, paths, spec
from kataloop.template import load

FP = fingerprint.default_file()
PLANT_CELL = "kl_inv_1"
GRID = int(round(load().grid * 1000))      # nm
# kind -> (what is done, the fields it must change, the layer)
PLANTS = {
    "metal1_added": ("a 0.275 x 0.5 um Metal1 shape added beside the A pin (0.19 um away)",
                     {"polygons", "area", "shapes"}, "Metal1"),
    "cont_moved": ("an output contact moved one grid step up its strap, inside the contact box",
                   {"shapes"}, "Cont"),
    "cont_edge": ("the lowest output contact moved one grid step down",
                  {"bbox", "shapes"}, "Cont"),
}


def need_gds(cells):
    missing = [str(paths.gds(c)) for c in cells if not paths.gds(c).exists()]
    assert not missing, f"cells' GDS missing (make layout): {missing}"


def committed():
    assert FP.exists(), f"{FP} is not committed (make fingerprint)"
    return fingerprint.read(FP)


def plant(kinds, out):
    """A copy of kl_inv_1's GDS with the planted changes."""
    lay = db.Layout()
    lay.read(str(paths.gds(PLANT_CELL)))
    top = lay.cell(PLANT_CELL)
    top.flatten(True)
    cont = top.shapes(lay.layer(*load().layers.Cont))

    def find(box):
        hits = [s for s in cont.each() if s.bbox() == box]
        assert len(hits) == 1, f"{PLANT_CELL} has no contact at {box} (the layout changed: pick another)"
        return hits[0]
    if "metal1_added" in kinds:
        top.shapes(lay.layer(*load().layers.Metal1)).insert(db.Box(1055, 1200, 1330, 1700))
    if "cont_moved" in kinds:
        find(db.Box(175, 745, 335, 905)).transform(db.Trans(0, GRID))
    if "cont_edge" in kinds:
        find(db.Box(175, 405, 335, 565)).transform(db.Trans(0, -GRID))
    lay.write(str(out))
    return out


def test_fingerprint_file_covers_every_cell_and_layer():
    fp = committed()
    assert sorted(fp) == spec.names(), "cells differ from cells/: run make fingerprint"
    for cell, layers in fp.items():
        assert list(layers) == list(fingerprint.LAYERS), cell
        for layer, f in layers.items():
            assert list(f) == list(fingerprint.FIELDS), (cell, layer)


def test_kit_layer_numbers_are_the_templates():
    """The fingerprint reads the kit's sg13g2.lyp; the layout writes the template's numbers: the same."""
    kit = fingerprint.kit_layers()
    for layer in fingerprint.LAYERS:
        assert kit[layer] == tuple(load().layers[layer]), layer


@pytest.mark.parametrize("cell", spec.names())
def test_rebuilt_layout_matches_committed_fingerprint(cell):
    need_gds([cell])
    probs = fingerprint.diff(cell, committed().get(cell), fingerprint.texts(fingerprint.of_gds(paths.gds(cell), cell)))
    for p in probs:
        print(p)
    assert probs == [], "\n".join(probs)


@pytest.mark.parametrize("kind", list(PLANTS))
def test_planted_layout_change_is_caught(kind, run_dir, record_property):
    need_gds([PLANT_CELL])
    what, fields, layer = PLANTS[kind]
    gds = plant({kind}, run_dir / f"{PLANT_CELL}.gds")
    probs = fingerprint.diff(PLANT_CELL, committed()[PLANT_CELL],
                             fingerprint.texts(fingerprint.of_gds(gds, PLANT_CELL)))
    for p in probs:
        print(p)
    named = {tuple(p.split(":")[0].split()[1:3]) for p in probs}
    assert named == {(layer, f) for f in fields}
    assert all(p.startswith(f"{PLANT_CELL} {layer} ") and "run make fingerprint" in p for p in probs)
    order = [f for f in fingerprint.FIELDS if f in fields]
    record_property("caught", f"{PLANT_CELL}: {what} -> fingerprint ({layer}: {', '.join(order)}): {probs[0]}")


def test_planted_changes_keep_drc_and_lvs_clean(run_dir):
    """The three plants together on one copy: the kit's DRC (kl_tap | cell | kl_tap) is clean and its LVS
    matches, so only the fingerprint sees them."""
    need_gds([PLANT_CELL, arrays.tap_name()])
    gds = plant(set(PLANTS), run_dir / f"{PLANT_CELL}.gds")
    probs = fingerprint.diff(PLANT_CELL, committed()[PLANT_CELL], fingerprint.texts(fingerprint.of_gds(gds, PLANT_CELL)))
    assert {tuple(p.split(":")[0].split()[1:3]) for p in probs} == \
        {(layer, f) for _, fields, layer in PLANTS.values() for f in fields}
    lib = arrays.Library(sorted({PLANT_CELL, arrays.tap_name(), lvs.HELPER_LOGIC}), gds={PLANT_CELL: gds})
    d = drc.check_tapped(PLANT_CELL, run_dir / "drc", lib)
    print(d.line())
    assert d.clean, d.line()
    v = lvs.check(PLANT_CELL, run_dir / "lvs", lib)
    print(v.line())
    assert v.match, v.line()
