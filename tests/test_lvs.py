"""LVS sign-off: the kit's run_lvs.py (--run_mode=deep) matches each cell's GDS against its CDL
(kataloop.netlist.cdl of the cell's schematic); pass is decided from the log text.
Tapless cells are compared in the row that ties them (kl_tap | cell | kl_tap); kl_tap as the only
tie of an inverter (kl_inv_1 | kl_tap); kl_fill_1 between a tap and an inverter (see kataloop.lvs)."""
import pytest

from kataloop import arrays, lvs, spec

CELLS = spec.names()


@pytest.mark.parametrize("name", CELLS)
def test_cell_matches_its_schematic(name, run_dir):
    res = lvs.check(name, run_dir)
    print(res.line())
    assert res.match, res.line()


def test_inverter_without_tap_does_not_match(run_dir):
    """Control for the kl_tap arrangement: with kl_fill_1 (no ties) in place of kl_tap the
    inverter's bulks float, and LVS must say so -- the tap test is not passing by default."""
    items, dut = lvs.arrangement(arrays.tap_name())
    fill = [n for n in CELLS if spec.load_cell(n).kind == "fill"][0]
    lib = arrays.Library(sorted({n for n, _ in items} | {fill}))
    top = f"{arrays.tap_name()}_lvs"
    swapped = [(fill if n == arrays.tap_name() else n, m) for n, m in items]
    gds = arrays.flat_row(lib, top, swapped, run_dir / f"{top}.gds", keep_text_of=dut)
    cdl = run_dir / f"{top}.cdl"
    cdl.write_text(lvs.wrapper_cdl(top, items, dut))
    res = lvs.run(gds, cdl, top, run_dir / "lvs")
    print(res.line())
    assert not res.match
