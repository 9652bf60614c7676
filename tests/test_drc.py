"""DRC sign-off: the kit's run_drc.py --no_density (extra rules on, nothing waived) reports zero
errors on every cell placed as kl_tap | cell | kl_tap, and on the abutment array (three rows, the
middle one flipped so rails are shared; every cell beside every other in both orders and all four
MY mirrorings; taps exactly tap.max_spacing apart in one segment of each row, never farther; every
row between two row-end cells; above them the row-end rows, every cell at both ends of a row in
each mirroring and each row orientation).  The control: one of the row-end rows without its row
ends must fail NW.c or pSD.c."""
import itertools

import pytest

from kataloop import arrays, drc, spec
from kataloop.template import dbu, load

CELLS = spec.names()


@pytest.mark.parametrize("name", CELLS)
def test_cell_between_taps_is_drc_clean(name, run_dir):
    res = drc.check_tapped(name, run_dir)
    print(res.line())
    assert res.clean, res.line()


def test_abutment_array_is_drc_clean(run_dir):
    res = drc.check_array(run_dir)
    print(res.line())
    assert res.clean, res.line()


def test_abutment_array_covers_every_pair_and_the_tap_policy(run_dir):
    """The array itself: every ordered pair in every MY combination abuts in each of the three pair
    rows; taps there never farther apart than tap.max_spacing and exactly that far once per row; the
    array is at least that wide; every row begins and ends with the row-end cell; the row-end rows put
    every other cell next to both row ends, R0 and MY, in flipped and unflipped rows."""
    lib = arrays.Library()
    top_name, rep = arrays.abutment(lib, run_dir / "array.gds")
    top = lib.layout.cell(top_name)
    rows = arrays.row_sequences(lib, top)
    assert sorted(rows) == list(range(rep["rows"])) and rep["rows"] == 3 + rep["rowend_rows"]
    spacing = dbu(load().tap.max_spacing)
    assert rep["width_um"] * 1000 >= spacing
    tap = arrays.tap_name()
    want = {((a, ma), (b, mb)) for a, b in itertools.product(CELLS, repeat=2)
            for ma, mb in itertools.product((False, True), repeat=2)}
    for r, seq in rows.items():
        for (x0, a, ma), (x1, b, mb) in zip(seq, seq[1:]):
            assert x1 == x0 + lib.width(a), f"row {r}: gap or overlap at x={x1}"
        assert seq[0][1] == seq[-1][1] == arrays.rowend_name(), f"row {r} does not begin and end with the row end"
        if r >= 3:
            continue
        got = {((a, ma), (b, mb)) for (_, a, ma), (_, b, mb) in zip(seq, seq[1:])}
        assert want <= got, f"row {r} misses {sorted(want - got)[:4]}"
        taps = [x for x, n, _ in seq if n == tap]
        pitches = [b - a for a, b in zip(taps, taps[1:])]
        assert max(pitches) <= spacing and spacing in pitches
    # the row-end rows: every other cell next to the row end at both ends, R0 and MY, flipped or not
    ends = {(seq[1][1], seq[1][2], r % 2) for r, seq in rows.items() if r >= 3}
    ends_r = {(seq[-2][1], seq[-2][2], r % 2) for r, seq in rows.items() if r >= 3}
    want_ends = {(n, m, f) for n in CELLS if n != arrays.rowend_name() for m in (False, True) for f in (0, 1)}
    assert ends == ends_r == want_ends, sorted(want_ends - ends)[:4]


def test_row_without_row_ends_fails(run_dir, record_property):
    """The control: a row-end row of the array with its two end cells taken away fails the kit's
    NW.c or pSD.c (the cell's P+ Activ meets the end of the row's NWell and pSD)."""
    lib = arrays.Library()
    gds = run_dir / "kl_rowend_control.gds"
    top = arrays.rowend_control(lib, gds)
    res = drc.run(gds, top, run_dir / "drc")
    print(res.line())
    hit = {r: n for r, n in res.counts.items() if r in ("NW.c", "pSD.c")}
    assert hit, res.line()
    record_property("caught", f"row without its row ends -> DRC reports {hit} (all rules hit: {res.counts})")


def test_report_parser_counts_rules(tmp_path):
    rdb = tmp_path / "x_full.lyrdb"
    rdb.write_text("<report-database><items>"
                   "<item><category>'M1.b'</category><multiplicity>2</multiplicity></item>"
                   "<item><category>'M1.b'</category><multiplicity>1</multiplicity></item>"
                   "<item><category>'Act.b'</category><multiplicity>1</multiplicity></item>"
                   "</items></report-database>")
    assert drc.parse_lyrdb(rdb) == {"M1.b": 3, "Act.b": 1}
