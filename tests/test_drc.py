"""DRC sign-off: the kit's run_drc.py --no_density (extra rules on, nothing waived) reports zero
errors on every cell placed as kl_tap | cell | kl_tap, and on the abutment array (three rows, the
middle one flipped so rails are shared; every cell beside every other in both orders and all four
MY mirrorings; taps exactly tap.max_spacing apart in one segment of each row, never farther; every
row between two row-end cells; above them the row-end rows, every cell at both ends of a row in
each mirroring and each row orientation).  The control: one of the row-end rows without its row
ends must fail NW.c or pSD.c.  The rules at their limits: test structures at a kit rule's value are
clean and one grid step past it give that rule's marker (spacing, enclosure, latch-up), and the tap
policy passes taps at its limit and fails them one site farther."""
import itertools
from pathlib import Path

import klayout.db as db
import pytest

from kataloop import arrays, drc, drclimits, spec
from kataloop.arrays import activ_span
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
    rows; taps there exactly tap.max_spacing apart once per row, and every row keeps the tap policy
    (arrays.tap_problems: never farther apart, row ends within half of it); the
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
        assert spacing in [b - a for a, b in zip(taps, taps[1:])]
    assert arrays.tap_problems(lib, rows) == {}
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


# ------------------------------------------------------------------ the rules at their limits
LIMITS = drclimits.load_table(Path(__file__).parent / "cases" / "drc_limits.yaml")
# what the brief asks of each kind: spacing of these layers, enclosures of Cont and Via1
MUST = {"spacing": {"M1.b", "M2.b", "Act.b", "Gat.b", "Cnt.b"},
        "enclosure": {"Cnt.c", "M1.c1", "V1.c"}, "latchup": {"LU.a", "LU.b"}}


def check_cases(placed, got, stray, record_property, what):
    """Each case at its limit without a marker, each case past it with its rule's marker; no marker
    elsewhere."""
    for cid, rule, d, passes, _ in placed:
        print(f"{what} {cid}: {'at the limit' if passes else 'past it'}: {got[cid] or 'clean'}")
    for cid, rule, d, passes, _ in placed:
        if passes:
            assert got[cid] == {}, f"{cid} at the kit's value is not clean: {got[cid]}"
        else:
            assert rule in got[cid], f"{cid}, one grid step past the rule, gives no {rule}: {got[cid]}"
            record_property("caught", f"{what} {rule} at d = {d:g} um -> kit DRC: {rule} "
                                      f"(all at the case: {got[cid]})")
    assert not stray, f"markers on no case: {stray}"


@pytest.mark.parametrize("kind", ["spacing", "enclosure"])
def test_drc_rules_at_their_limits(kind, run_dir, record_property):
    """The kit's run_drc.py on one GDS of test structures (tests/cases/drc_limits.yaml, rule values
    from the kit's rule tables): each spacing (Metal1, Metal2, Activ, GatPoly, Cont) and enclosure
    (Activ and GatPoly around Cont, Metal1 over Cont at its sides and endcap, Metal1 and Metal2 around
    Via1, sides and endcaps) at its rule is clean; one grid step short gives that rule's marker."""
    assert MUST[kind] <= {c["rule"] for c in LIMITS[kind]["cases"]}
    gds = run_dir / f"drc_limits_{kind}.gds"
    top, placed = drclimits.write_cases(LIMITS, kind, gds)
    res = drc.run(gds, top, run_dir / "drc")
    print(res.line())
    got, stray = drclimits.attribute(drclimits.markers(res.run_dir), placed)
    check_cases(placed, got, stray, record_property, kind)


def tap_limit_rows(lib):
    """{row id: (row index, items, the project's tap policy passes?, the kit rule it must fail or None)}:
    rows of kl_tap and kl_inv_1 with fills, each between row ends.  'pitch': two taps at
    tap.max_spacing (centres) and one site farther; 'end': the tap at half of it from the row's inner
    end and one site farther; 'LU.a': one tap, kl_inv_1's P+ Activ at the last site within the kit's
    LU.a of the tap's NWell tie, and one site farther; 'LU.b': its N+ Activ one site beyond LU.b of
    the substrate tie."""
    t, rules = load(), drclimits.kit_rules()
    site, limit = dbu(t.site.width), dbu(t.tap.max_spacing)
    tap, end, inv, fill = arrays.tap_name(), arrays.rowend_name(), "kl_inv_1", "kl_fill_1"
    wt, wi = lib.width(tap), lib.width(inv)
    assert lib.width(fill) == site
    n_pitch, r1 = divmod(limit - wt - wi, site)          # fills between two taps at the limit
    n_end, r2 = divmod(limit // 2 - wi - wt // 2, site)  # fills between the row's end and the tap
    assert r1 == r2 == 0, "tap.max_spacing is not a whole number of sites from these cells"
    # single-tap rows: P+ far edge and N+ near edge of kl_inv_1 from the tap's ties, k fills between
    d_a = wt + activ_span(lib, inv, "p")[1] - activ_span(lib, tap, "n")[1]
    d_b = wt + activ_span(lib, inv, "n")[0] - activ_span(lib, tap, "p")[1]
    k_a = (dbu(rules["LU.a"]) - d_a) // site
    k_b = (dbu(rules["LU.b"]) - d_b) // site

    def pitch(n):
        return [(end, False), (tap, False)] + [(fill, False)] * (n // 2) + [(inv, False)] + \
            [(fill, False)] * (n - n // 2) + [(tap, False), (end, False)]

    def at_end(n):
        return [(end, False), (inv, False)] + [(fill, False)] * n + [(tap, False), (end, False)]

    def single(k):
        return [(end, False), (tap, False)] + [(fill, False)] * k + [(inv, False), (end, False)]
    def um(v):
        return f"{v / 1000:g} um"
    # project rows low, kit rows well above them (no tie of one group within LU.b of the other)
    return {f"kl_tap centres {um(limit)} apart (at the limit)": (0, pitch(n_pitch), True, None),
            f"kl_tap centres {um(limit + site)} apart": (2, pitch(n_pitch + 1), False, None),
            f"row end {um(limit // 2)} from a kl_tap centre (at the limit)": (4, at_end(n_end), True, None),
            f"row end {um(limit // 2 + site)} from a kl_tap centre": (6, at_end(n_end + 1), False, None),
            f"kl_inv_1 P+ Activ {um(d_a + k_a * site)} from kl_tap's NWell tie (last site within LU.a)":
                (16, single(k_a), None, None),
            f"kl_inv_1 P+ Activ {um(d_a + (k_a + 1) * site)} from kl_tap's NWell tie (one site farther)":
                (18, single(k_a + 1), None, "LU.a"),
            f"kl_inv_1 N+ Activ {um(d_b + (k_b + 1) * site)} from kl_tap's substrate tie (one site past LU.b)":
                (20, single(k_b + 1), None, "LU.b")}


def test_tap_spacing_at_its_limit(run_dir, record_property):
    """The tap policy (template tap: kl_tap centres at most max_spacing apart in a row, a row's ends at
    most half that from a tap) serves the kit's latch-up rules LU.a (P+ Activ in an NWell within 20 um
    of an NWell tie) and LU.b (N+ Activ within 20 um of a substrate tie).  The kit's deck checks those
    20 um, not the policy's 36 um, so a row one site past the policy is still clean in the kit's DRC:
    the policy's own check (arrays.tap_problems, as the abutment array uses it) passes taps at the
    limit and fails them one site farther, for the pitch and for the row end.  The kit's rules at
    their own limit, in one run of its DRC: rows of kl_tap | fills | kl_inv_1 with the P+ Activ at the
    last site within LU.a pass and one site farther fail LU.a, the N+ Activ one site beyond LU.b fails
    LU.b (at LU.b's last site the P+ Activ is already past LU.a, so a clean row there cannot be made of
    these cells); and hand-drawn ties with P+ / N+ Activ exactly at 20 um pass and one grid step
    farther fail."""
    lib = arrays.Library(sorted({arrays.tap_name(), arrays.rowend_name(), "kl_inv_1", "kl_fill_1"}))
    rows = tap_limit_rows(lib)
    top = lib.new_top("kl_tap_limits")
    h = dbu(load().site.height)
    placed = []
    for rid, (r, items, _, rule) in rows.items():
        x = lib.row(top, items, 0, r)
        box = db.DBox(0, r * h / 1000, x / 1000, (r + 1) * h / 1000).enlarged(drclimits.MARGIN, drclimits.MARGIN)
        placed.append((rid, rule, None, rule is None, box))
    hand = drclimits.draw(LIMITS, "latchup", lib.layout, top, origin=(60.0, 0.0))
    gds = lib.write(top, run_dir / "kl_tap_limits.gds")
    # the project's own rule on the project's rows
    seqs = arrays.row_sequences(lib, top)
    probs = arrays.tap_problems(lib, seqs)
    for rid, (r, _, passes, _) in rows.items():
        if passes is None:
            continue
        print(f"tap policy, {rid}: {probs.get(r, 'passes')}")
        assert (r not in probs) == passes, f"{rid}: {probs.get(r)}"
        if not passes:
            assert len(probs[r]) == 1
            record_property("caught", f"{rid} -> tap policy check: {probs[r][0]}")
    # the kit's DRC on everything
    res = drc.run(gds, top.name, run_dir / "drc")
    print(res.line())
    got, stray = drclimits.attribute(drclimits.markers(res.run_dir), placed + hand)
    for rid, (r, _, passes, rule) in rows.items():
        print(f"kit DRC, row {rid}: {got[rid] or 'clean'}")
        if passes is False:
            continue                 # past the policy, within the kit's rule: not the kit's to catch
        if rule is None:
            assert got[rid] == {}, f"{rid}: {got[rid]}"
        else:
            assert rule in got[rid], f"{rid}: no {rule} ({got[rid]})"
            record_property("caught", f"{rid} -> kit DRC: {rule} (all at the row: {got[rid]})")
    check_cases(hand, got, [], record_property, "latch-up")
    assert not stray, f"markers on no row or case: {stray}"
