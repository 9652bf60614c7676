"""Diffusion-sharing bound (kataloop/bound.py, make bound, reports/bound.md).

The bound of the simple cells and of kl_dxor2_1 against numbers written into this test from their schematics;
the trail count against a brute force over finger orders and flips written here (every row of up to 6
fingers: the cells' own and seeded random ones), and kl_dxor2_1's rows against an exact search over
orders written here too; the larger row, not the smaller, sets the cell (rows of unequal columns, both
ways round); the limit verdicts at the limit and one site past it, on the function and on copies of the
GDS whose prBoundary is moved; a missing or garbled GDS stops with one line; the report regenerated
against the committed one (the bound columns) and against the built GDS as read by kataloop.arrays and
kataloop.fingerprint (width, Via1, Metal2)."""
import itertools
import os
import random
import subprocess
import sys
from collections import Counter
from functools import lru_cache

import klayout.db as db
import pytest

from kataloop import arrays, bound, fingerprint, paths, spec, tools
from kataloop.template import ROOT, load

SITE_UM = load().site.width


def dev(name, d, g, s, p=False, nf=1):
    return spec.Device(name, d, g, s, "VDD" if p else "VSS", "sg13_lv_pmos" if p else "sg13_lv_nmos", 0.42, nf, 0.13)


def need_gds(cells):
    missing = [str(paths.gds(c)) for c in cells if not paths.gds(c).exists()]
    assert not missing, f"cells' GDS missing (make layout): {missing}"


# ---------------------------------------------------------------- bounds written into the test
# width = first_slot_x + slot * (2C + 1) + first_slot_x = 0.255 * (2C + 3) um, in 0.48 um sites (up).
#   inverters _N: N fingers per row, drain OUT source rail: one trail each row, C = N
#   buffers: input inverter (1 finger; 2 in kl_buf_4) and output inverter (1, 2, 4 fingers) meet on the
#     rail: one trail each row, C = fingers of a row
#   nand2: nMOS Y-x-VSS in series (one trail), pMOS Y-VDD twice (one trail): C = 2; nor2 the same turned over
#   ties: one finger per row: C = 1
#   kl_dxor2_1: nMOS 10 fingers, components {Ab, ANb, VSS, xz, Z, xzn, ZN} (odd: Ab ANb Z ZN, 2 trails),
#     {t1, B, t4} and {t2, BN, t3} (1 each): 4 trails, 13 columns; pMOS 14 fingers, one component whose
#     odd nodes are Ab and ANb: 1 trail, 14 columns; C = 14, 7.905 um, 17 sites
EXPECTED = {  # cell: (transistors, fingers n, p, trails n, p, C, bound um, sites)
    "kl_inv_1": (2, 1, 1, 1, 1, 1, 1.275, 3),
    "kl_inv_2": (2, 2, 2, 1, 1, 2, 1.785, 4),
    "kl_inv_4": (2, 4, 4, 1, 1, 4, 2.805, 6),
    "kl_buf_1": (4, 2, 2, 1, 1, 2, 1.785, 4),
    "kl_buf_2": (4, 3, 3, 1, 1, 3, 2.295, 5),
    "kl_buf_4": (4, 6, 6, 1, 1, 6, 3.825, 8),
    "kl_nand2_1": (4, 2, 2, 1, 1, 2, 1.785, 4),
    "kl_nor2_1": (4, 2, 2, 1, 1, 2, 1.785, 4),
    "kl_tiehi": (2, 1, 1, 1, 1, 1, 1.275, 3),
    "kl_tielo": (2, 1, 1, 1, 1, 1, 1.275, 3),
    "kl_dxor2_1": (24, 10, 14, 4, 1, 14, 7.905, 17),
}


def test_written_table_covers_every_logic_and_tie_cell():
    assert sorted(EXPECTED) == bound.cells_of()


@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_bound_as_written(cell):
    b = bound.bound_of(spec.load_cell(cell).devices)
    got = (b.transistors, b.fingers["n"], b.fingers["p"], b.trails["n"], b.trails["p"], b.columns,
           round(b.width_um, 3), b.sites)
    assert got == EXPECTED[cell], f"{cell}: {got}, written here {EXPECTED[cell]}"


# ---------------------------------------------------------------- the trail count against a brute force

def brute_trails(edges):
    """The fewest trails of a row, by trying every order and flip of its fingers: 1 + the fewest
    neighbours whose facing nets differ."""
    if not edges:
        return 0
    best = len(edges)
    for order in itertools.permutations(edges):
        for flips in itertools.product((False, True), repeat=len(order)):
            f = [(b, a) if fl else (a, b) for (a, b), fl in zip(order, flips)]
            breaks = sum(f[i][1] != f[i + 1][0] for i in range(len(f) - 1))
            best = min(best, breaks + 1)
            if best == 1:
                return 1
    return best


def exact_trails(edges):
    """The same by an exhaustive search over the fingers left (a multiset), the net the last one placed
    ends on, and each finger's flip, for rows too long to permute: a finger whose left net is not the
    last one's right net starts a trail (the first always does)."""
    kinds = sorted(Counter(tuple(e) for e in edges).items())
    types = [k for k, _ in kinds]

    @lru_cache(maxsize=None)
    def go(left, end):
        if not any(left):
            return 0
        best = None
        for i, k in enumerate(left):
            if not k:
                continue
            rest = left[:i] + (k - 1,) + left[i + 1:]
            a, b = types[i]
            for x, y in ((a, b), (b, a)):
                c = (0 if end == x else 1) + go(rest, y)
                best = c if best is None else min(best, c)
        return best
    return go(tuple(n for _, n in kinds), None) if edges else 0


def random_rows(count=60, seed=1):
    rnd = random.Random(seed)
    for _ in range(count):
        nets = [f"n{i}" for i in range(rnd.randint(1, 5))]
        yield [(rnd.choice(nets), rnd.choice(nets)) for _ in range(rnd.randint(1, 6))]


WRITTEN = [
    [("a", "a")],                                      # a loop: one trail
    [("a", "b"), ("c", "d")],                          # two components: two trails
    [("a", "b"), ("b", "c"), ("c", "a")],              # a cycle: one trail
    [("x", "a"), ("x", "b"), ("x", "c")],              # a star of three: odd a, b, c, x: two trails
    [("x", "a"), ("x", "b"), ("x", "c"), ("x", "d")],  # a star of four: four odd leaves, two trails
    [("a", "b"), ("a", "b"), ("a", "b")],              # three in parallel: one trail
    [("a", "a"), ("b", "b"), ("a", "b")],              # loops at both ends of an edge
    [("a", "a"), ("b", "b")],                          # two loops apart
    [("a", "b"), ("c", "d"), ("e", "f"), ("g", "h"), ("i", "j"), ("k", "l")],   # six apart
]


def cell_rows(most):
    for c in bound.cells_of():
        for r, edges in bound.finger_rows(spec.load_cell(c).devices).items():
            if 0 < len(edges) <= most:
                yield f"{c}:{r}", edges


def test_trails_agree_with_brute_force():
    cases = list(cell_rows(6)) + [(f"written{i}", e) for i, e in enumerate(WRITTEN)] \
        + [(f"random{i}", e) for i, e in enumerate(random_rows())]
    assert len([c for c in cases if c[0].startswith("kl_")]) >= 20
    wrong = []
    for name, edges in cases:
        want = brute_trails(edges)
        if bound.trails(edges) != want or bound.row_columns(edges) != len(edges) + want - 1:
            wrong.append(f"{name} {edges}: trails {bound.trails(edges)}, brute force {want}")
    assert not wrong, "\n".join(wrong)


def test_exact_search_agrees_with_brute_force():
    """The longer search is held to the brute force where both run."""
    for edges in list(random_rows(30, seed=2)) + WRITTEN:
        assert exact_trails(edges) == brute_trails(edges), edges


def test_dxor2_rows_by_exact_search():
    rows = bound.finger_rows(spec.load_cell("kl_dxor2_1").devices)
    assert (len(rows["n"]), len(rows["p"])) == (10, 14)
    assert exact_trails(rows["n"]) == 4 == bound.trails(rows["n"])
    assert exact_trails(rows["p"]) == 1 == bound.trails(rows["p"])


# ---------------------------------------------------------------- the larger row sets the cell

# nMOS three fingers apart (3 trails, 5 columns); pMOS two fingers on one diffusion (1 trail, 2 columns)
WIDE = [dev("N1", "a", "g1", "b"), dev("N2", "c", "g2", "d"), dev("N3", "e", "g3", "f")]
NARROW = [dev("P1", "y", "g1", "VDD", p=True), dev("P2", "y", "g2", "VDD", p=True)]


def turned(devs):
    """The same devices in the other row."""
    return [dev(d.name, d.d, d.g, d.s, p=not d.is_p, nf=d.nf) for d in devs]


@pytest.mark.parametrize("wide_row", ["n", "p"])
def test_larger_row_sets_the_columns(wide_row):
    devs = WIDE + NARROW if wide_row == "n" else turned(WIDE) + turned(NARROW)
    b = bound.bound_of(devs)
    narrow_row = "p" if wide_row == "n" else "n"
    assert (b.fingers[wide_row], b.trails[wide_row], b.fingers[narrow_row], b.trails[narrow_row]) == (3, 3, 2, 1)
    assert b.columns == 5, f"C = {b.columns}: the smaller row (2 columns) taken instead of the larger (5)"
    assert (round(b.width_um, 3), b.sites) == (3.315, 7)


def test_nf_counts_fingers():
    b = bound.bound_of([dev("N", "Y", "A", "VSS", nf=3), dev("P", "Y", "A", "VDD", p=True, nf=3)])
    assert (b.transistors, b.fingers, b.trails, b.columns) == (2, {"n": 3, "p": 3}, {"n": 1, "p": 1}, 3)


# ---------------------------------------------------------------- limits

@pytest.mark.parametrize("bsites,reached,over,max_sites,within,met", [
    (17, 17, 1, 0, True, True),
    (17, 18, 1, 0, True, True),       # one site over: at the limit, passes
    (17, 19, 1, 0, False, False),     # two over: just past it, fails
    (17, 18, 1, 18, True, True),      # at max_sites
    (17, 19, 1, 18, False, False),    # one past max_sites
    (17, 18, 1, 17, True, False),     # max_sites below the bound plus one binds
    (17, 17, 1, 17, True, True),
    (10, 12, 1, 20, False, False),    # max_sites above the bound plus one: the bound binds
    (4, 4, 0, 0, True, True),         # the margin is data: 0 and 2
    (4, 5, 0, 0, False, False),
    (4, 6, 2, 0, True, True),
    (4, 7, 2, 0, False, False),
])
def test_verdict_at_and_past_the_limit(bsites, reached, over, max_sites, within, met):
    assert bound.verdict(bsites, reached, over, max_sites) == (within, met)


def test_template_and_cell_limits():
    assert bound.max_sites_over() == 1
    assert spec.load_cell("kl_dxor2_1").max_sites == 18
    assert all(spec.load_cell(c).max_sites == 0 for c in bound.cells_of() if c != "kl_dxor2_1")


@pytest.mark.parametrize("tpl", [{}, {"bound": None}, {"bound": {}}, {"bound": {"max_sites_over": -1}},
                                 {"bound": {"max_sites_over": 1.5}}, {"bound": {"max_sites_over": True}}])
def test_bad_template_margin_one_line(tpl, capsys):
    with pytest.raises(tools.KitError) as e:
        bound.max_sites_over(tpl)
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "bound.max_sites_over" in err[0], err
    assert "bound.max_sites_over" in e.value.msg


@pytest.mark.parametrize("where,line", [("kl_inv_1", "max_sites: 0"), ("kl_inv_1", "max_sites: -3"),
                                        ("kl_inv_1", "max_sites: 1.5"), ("kl_inv_1", "max_sites: '18'"),
                                        ("kl_inv_1", "max_sites: true"), ("kl_fill_1", "max_sites: 2")],
                         ids=["zero", "negative", "fraction", "text", "bool", "on_a_fill"])
def test_bad_max_sites_one_line(where, line, run_dir):
    cells = run_dir / "cells"
    d = cells / where
    d.mkdir(parents=True, exist_ok=True)
    (d / "schematic.sp").write_text((spec.CELLS_DIR / where / "schematic.sp").read_text())
    (d / "cell.yaml").write_text((spec.CELLS_DIR / where / "cell.yaml").read_text().rstrip("\n") + f"\n{line}\n")
    r = subprocess.run([sys.executable, "-c", f"from kataloop import spec; spec.load_cell({where!r}, cells_dir={str(cells)!r})"],
                       cwd=ROOT, capture_output=True, text=True)
    err = r.stderr.strip().splitlines()
    assert r.returncode == 2
    assert len(err) == 1 and err[0].startswith("kataloop: error:") and "max_sites" in err[0], err


def boundary_copy(cell, sites, out):
    """A copy of the cell's built GDS with its prBoundary `sites` sites wide (nm: any number)."""
    lay = db.Layout()
    lay.read(str(paths.gds(cell)))
    top = lay.cell(cell)
    li = lay.layer(*load().layers.prBoundary)
    top.shapes(li).clear()
    w = round(sites * SITE_UM * 1000)
    top.shapes(li).insert(db.Box(0, 0, w, round(load().site.height * 1000)))
    lay.write(str(out))
    return out


@pytest.mark.parametrize("cell,over,within,met", [
    ("kl_inv_1", 0, "yes", "met"), ("kl_inv_1", 1, "yes", "met"), ("kl_inv_1", 2, "no", "not met"),
    ("kl_dxor2_1", 1, "yes", "met"), ("kl_dxor2_1", 2, "no", "not met")],
    ids=["kl_inv_1-over0", "kl_inv_1-over1", "kl_inv_1-over2", "kl_dxor2_1-over1", "kl_dxor2_1-over2"])
def test_report_verdict_on_moved_boundary(cell, over, within, met, run_dir):
    """The report's verdict on copies of the built GDS whose prBoundary is the bound plus 0, 1 (at the
    limit: the template's one site, and kl_dxor2_1's max_sites 18) or 2 sites (just past it)."""
    need_gds([cell])
    b = bound.bound_of(spec.load_cell(cell).devices)
    path = boundary_copy(cell, b.sites + over, run_dir / f"{cell}.gds")
    row = bound.rows_of([cell], gds_of=lambda n: path)[cell]
    assert (row["sites over"], row["within"], row["target"]) == (str(over), within, met), row
    assert row["reached sites"] == str(b.sites + over)


# ---------------------------------------------------------------- bad GDS

def one_line(capsys, fn, *words):
    with pytest.raises(tools.KitError):
        fn()
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("kataloop: error:"), err
    for w in words:
        assert w in err[0], err
    return err[0]


def test_missing_gds_one_line(run_dir, capsys):
    path = run_dir / "none" / "kl_inv_1.gds"
    one_line(capsys, lambda: bound.rows_of(["kl_inv_1"], gds_of=lambda n: path), "GDS missing", str(path))


def test_missing_gds_exits_non_zero_and_writes_nothing(run_dir):
    """make bound on a build without the cells: exit 2, one line, the report already there left alone."""
    out = run_dir / "bound.md"
    out.write_text("a good report\n")
    env = dict(os.environ, KL_BUILD=str(run_dir / "empty"))
    r = subprocess.run([sys.executable, "-m", "kataloop.bound", "--out", str(out)], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    err = r.stderr.strip().splitlines()
    assert r.returncode == 2, (r.returncode, r.stdout, r.stderr)
    assert len(err) == 1 and err[0].startswith("kataloop: error:") and "GDS missing" in err[0], err
    assert out.read_text() == "a good report\n"
    assert sorted(p.name for p in run_dir.iterdir() if p.is_file()) == ["bound.md"], "a temporary file was left"


@pytest.mark.parametrize("damage", ["truncated", "garbage", "no_boundary", "odd_width", "other_cell"])
def test_garbled_gds_one_line(damage, run_dir, capsys):
    need_gds(["kl_inv_1"])
    data = paths.gds("kl_inv_1").read_bytes()
    path = run_dir / "kl_inv_1.gds"
    words = [str(path)]
    if damage == "truncated":
        path.write_bytes(data[: len(data) // 3])
        words.append("cannot read GDS")
    elif damage == "garbage":
        path.write_bytes(bytes(random.Random(1).randrange(256) for _ in range(len(data))))
        words.append("cannot read GDS")
    elif damage == "no_boundary":
        lay = db.Layout()
        lay.read(str(paths.gds("kl_inv_1")))
        lay.cell("kl_inv_1").shapes(lay.layer(*load().layers.prBoundary)).clear()
        lay.write(str(path))
        words.append("no prBoundary")
    elif damage == "odd_width":
        boundary_copy("kl_inv_1", 3 + 0.5, path)
        words.append("not a whole number")
    else:
        lay = db.Layout()
        lay.read(str(paths.gds("kl_inv_1")))
        lay.cell("kl_inv_1").name = "kl_other"
        lay.write(str(path))
        words.append("no cell named kl_inv_1")
    one_line(capsys, lambda: bound.rows_of(["kl_inv_1"], gds_of=lambda n: path), *words)


def test_below_the_bound_one_line(run_dir, capsys):
    """A layout narrower than its bound means the bound's slot model is not the layout's: one line."""
    need_gds(["kl_inv_2"])
    path = boundary_copy("kl_inv_2", 3, run_dir / "kl_inv_2.gds")
    one_line(capsys, lambda: bound.rows_of(["kl_inv_2"], gds_of=lambda n: path), "below its bound of 4")


# ---------------------------------------------------------------- the report

def test_report_regenerated():
    """The committed reports/bound.md: its bound columns as regenerated; the regenerated report's width,
    Via1 and Metal2 as the built GDS gives them (kataloop.arrays, kataloop.fingerprint), and its
    verdicts from those."""
    cells = bound.cells_of()
    need_gds(cells)
    assert bound.REPORT.exists(), "reports/bound.md is not committed (make bound)"
    text = bound.REPORT.read_text()
    committed = bound.read_report(text)
    rows = bound.rows_of(cells)
    regen = bound.read_report(bound.render(rows, "x"))
    assert regen == rows
    assert sorted(committed) == sorted(regen) == cells
    diffs = [f"{c} {k}: committed {committed[c].get(k)}, regenerated {regen[c][k]}"
             for c in cells for k in bound.BOUND_COLUMNS if committed[c].get(k) != regen[c][k]]
    assert not diffs, "make bound and commit reports/bound.md:\n" + "\n".join(diffs)
    over = bound.max_sites_over()
    for c in cells:
        r = regen[c]
        w = arrays.width_um(c)
        fp = fingerprint.of_gds(paths.gds(c), c)
        assert (r["reached um"], r["reached sites"]) == (f"{w:.3f}", str(round(w / SITE_UM))), c
        assert (r["Via1"], r["Metal2"]) == (str(fp["Via1"]["polygons"]), str(fp["Metal2"]["polygons"])), c
        b, reached = int(r["bound sites"]), int(r["reached sites"])
        assert r["sites over"] == str(reached - b)
        assert r["within"] == ("yes" if reached - b <= over else "no"), c
        assert r["target"] == ("met" if reached <= int(r["limit sites"]) else "not met"), c


def test_report_names_its_run():
    """The committed report names make bound and a commit of this branch's history."""
    text = bound.REPORT.read_text()
    line = next(l for l in text.splitlines() if l.startswith("Written by"))
    assert "`make bound`" in line and "uncommitted" not in line, line
    commit = line.split("at commit ", 1)[1].split(",", 1)[0].strip()
    r = subprocess.run(["git", "merge-base", "--is-ancestor", commit, "HEAD"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, f"{commit} is not a commit of this branch's history: {r.stderr.strip()}"


def test_make_bound_is_a_target():
    mk = (ROOT / "mk" / "bound.mk").read_text()
    assert "bound: setup" in mk and "kataloop.bound" in mk
    assert "bound (mk/bound.mk)" in (ROOT / "Makefile").read_text()
    r = subprocess.run(["make", "-n", "bound"], cwd=ROOT, capture_output=True, text=True,
                       env=dict(os.environ, PDK="ihp-sg13g2"))
    assert r.returncode == 0 and "-m kataloop.bound --out reports/bound.md" in r.stdout, r.stdout + r.stderr
