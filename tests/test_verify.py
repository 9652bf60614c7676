"""Independent check of the Liberty views (kataloop/verify.py, make verify): its own ngspice bench, no
measuring code of the characteriser.

- every cell at both corners: every entry of the committed Liberty within tolerance of the bench (function,
  area, leakage per state and cell_leakage_power, arcs, timing_sense, the four delay and transition tables
  against the worse of the ways an arc is used, the two internal-energy tables, pin capacitance);
- issue 7 item 2: every delay and transition table of a dual-rail input's arc within tolerance of, or
  slower than, the pair-switching simulation;
- planted errors, each on a copy of a Liberty file in the test's run folder, each caught by the check
  (record_property "caught"): a factor of 2 per entry type, swapped edges, a swapped sense, the other
  corner's figures both ways, min for max on kl_dxor2_1, and the characteriser bugs issue 7 lists;
- the tolerance at its limit: a figure 0.99 of the tolerance off passes and 1.01 fails, both ways.

A cell and corner is simulated once per session (verify.recorded: <build>/verify/<corner>/<cell>/record.json
under a lock, so pytest-xdist workers share it); the planted-error tests work on those records.
"""
import re

import pytest

from kataloop import liberty, paths, pex, sim, spec, tools, verify

CORNERS = sim.corners()
CELLS = spec.names()
LOGIC = [c for c in CELLS if spec.load_cell(c).kind == "logic"]
DUAL = [c for c in LOGIC if spec.load_cell(c).dual_rail.get("inputs")]


def record(name, corner, run_dir):
    """The session's record of one cell and corner (made here if no worker has made it yet)."""
    if not paths.pex(name).exists():
        pex.extract(name, run_dir / "pex" / name)
    return verify.recorded(name, corner)


def committed_text(corner):
    return verify.lib_path(corner).read_text()


def parse_text(run_dir, text, tag):
    """A Liberty copy in the run folder, parsed."""
    p = run_dir / f"{tag}.lib"
    p.write_text(text)
    return liberty.parse(p)


# ---------------------------------------------------------------- editing a Liberty copy

def span(text, header, start=0, end=None):
    """(start, end) of the first brace group at or after `start` whose header matches the regex `header`."""
    m = re.compile(header).search(text, start, len(text) if end is None else end)
    assert m, f"no '{header}' in the Liberty text"
    depth = 0
    for k in range(text.index("{", m.start()), len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return m.start(), k + 1
    raise AssertionError(f"unbalanced group '{header}'")


def cell_span(text, cell):
    return span(text, rf"\bcell \({cell}\) \{{")


def group_span(text, cell, pin, out, kind):
    """The `kind` group (timing / internal_power) of the arc pin->out."""
    a, b = span(text, rf"\bpin \({out}\) \{{", *cell_span(text, cell))
    k = a
    while True:
        g = span(text, rf"\b{kind} \(\) \{{", k, b)
        if f'related_pin : "{pin}";' in text[g[0]:g[1]]:
            return g
        k = g[1]


def table_kind(table):
    return "internal_power" if table.endswith("_power") else "timing"


def table_values(text, cell, pin, out, table):
    a, b = span(text, rf"\b{table} \(\w+\) \{{", *group_span(text, cell, pin, out, table_kind(table)))
    m = re.search(r"values \((.*?)\);", text[a:b], re.S)
    return [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(1))]


def set_table(text, cell, pin, out, table, vals):
    a, b = span(text, rf"\b{table} \(\w+\) \{{", *group_span(text, cell, pin, out, table_kind(table)))
    block = text[a:b]
    m = re.search(r"values \((.*?)\);", block, re.S)
    rows = iter(vals)
    inner = re.sub(r'"[^"]*"', lambda _: '"' + ", ".join(repr(float(v)) for v in next(rows)) + '"', m.group(1))
    return text[:a] + block[:m.start(1)] + inner + block[m.end(1):] + text[b:]


def edit_table(text, cell, pin, out, table, fn):
    """The table with every value v at (i, j) replaced by fn(i, j, v)."""
    vals = table_values(text, cell, pin, out, table)
    return set_table(text, cell, pin, out, table, [[fn(i, j, v) for j, v in enumerate(r)] for i, r in enumerate(vals)])


def set_attr(text, a, b, attr, fn, count=1):
    """attr's value(s) inside text[a:b] replaced by fn(old value text) (the first `count`, 0: all)."""
    block = re.sub(rf"(\b{attr} : )([^;]+);", lambda m: f"{m.group(1)}{fn(m.group(2))};", text[a:b], count=count)
    return text[:a] + block + text[b:]


def cell_attr(text, cell, attr, fn, count=1):
    return set_attr(text, *cell_span(text, cell), attr, fn, count)


def pin_attr(text, cell, pin, attr, fn):
    return set_attr(text, *span(text, rf"\bpin \({pin}\) \{{", *cell_span(text, cell)), attr, fn)


def leakage_attr(text, cell, when, fn):
    a, b = cell_span(text, cell)
    g = span(text, r"\bleakage_power \(\) \{", a, b)
    while f'when : "{when}";' not in text[g[0]:g[1]]:
        g = span(text, r"\bleakage_power \(\) \{", g[1], b)
    return set_attr(text, *g, "value", fn)


def swap_tables(text, cell, pin, out, t1, t2):
    v1, v2 = table_values(text, cell, pin, out, t1), table_values(text, cell, pin, out, t2)
    return set_table(set_table(text, cell, pin, out, t1, v2), cell, pin, out, t2, v1)


def times(k):
    return lambda v: repr(float(v) * k)


# ---------------------------------------------------------------- the check of the committed views

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CELLS)
def test_liberty_against_bench(name, corner, run_dir):
    rec = record(name, corner, run_dir)
    rows = verify.check(liberty.parse(verify.lib_path(corner)), rec)
    print(verify.report(rec, rows))
    entries = {r["entry"] for r in rows}
    assert {"corner", "area", "cell_leakage_power"} <= entries
    kind = spec.load_cell(name).kind
    if kind in ("logic", "tie"):
        assert "function" in entries
    if kind == "logic":
        assert set(verify.TIME_TABLES + verify.POWER_TABLES) | {"timing_sense", "leakage_power", "capacitance",
                                                                "rise_capacitance", "fall_capacitance"} <= entries
        for k in verify.TIME_TABLES + verify.POWER_TABLES:     # at least three points of every table
            assert len([r for r in rows if r["entry"] == k]) >= 3 * len(rec["arcs"])
    assert verify.problems(rows) == [], "\n".join(verify.row_line(r) for r in verify.problems(rows))


@pytest.mark.parametrize("corner", CORNERS)
def test_dual_rail_arcs_not_optimistic(corner, run_dir):
    """Issue 7 item 2: each dual-rail input's arc (partner rail moving the other way at the same time) is
    no faster in the Liberty than in the pair-switching simulation, beyond the tolerance."""
    assert DUAL, "no dual-rail cell"
    lib = liberty.parse(verify.lib_path(corner))
    bad = []
    for name in DUAL:
        rows = verify.dual_rail_rows(lib, record(name, corner, run_dir))
        n_arcs = sum(1 for a in record(name, corner, run_dir)["arcs"] if "pair" in a["sim"])
        assert n_arcs and len(rows) >= 4 * 3 * n_arcs
        worst = min(rows, key=lambda r: r["dev"])
        print(f"{name} {corner}: {len(rows)} figures of {n_arcs} dual-rail arcs; most optimistic: "
              f"{verify.row_line(worst)}")
        bad += [f"{name}: {verify.row_line(r)}" for r in verify.problems(rows)]
    assert bad == [], "\n".join(bad)


# ---------------------------------------------------------------- planted errors

def newly_failing(lib, planted, rec):
    """Rows that fail on the planted copy and pass on the file it was made from."""
    before = {(r["entry"], r["place"]) for r in verify.check(lib, rec) if r["ok"]}
    return [r for r in verify.check(planted, rec) if not r["ok"] and (r["entry"], r["place"]) in before]


def inv_tables(text, fn, cell="kl_inv_1", tables=verify.TIME_TABLES + verify.POWER_TABLES):
    for t in tables:
        text = edit_table(text, cell, "A", "Y", t, fn(t))
    return text


def _width(v):
    return repr(verify.layout_width("kl_inv_1"))


def loads_tenth(text, cell="kl_inv_1"):
    """Every table of the cell as a characteriser would write it had it simulated each load at a tenth
    of its index: the committed table read (interpolated, extrapolated below the first index) at
    load / 10."""
    lib = liberty.parse(verify.lib_path("slow"))
    for k in verify.TIME_TABLES + verify.POWER_TABLES:
        i1, i2, vals = liberty.arc_tables(lib, cell, "A", "Y", kind=table_kind(k))[k]
        text = edit_table(text, cell, "A", "Y", k, lambda i, j, v: liberty.interpolate(i1, i2, vals, i1[i], i2[j] / 10))
    return text


# name: (corner, cell, what was planted, the text edit, entries that must catch it)
PLANTS = {
    "delay_x2": ("typ", "kl_inv_1", "kl_inv_1 cell_rise[3][3] doubled",
                 lambda t: edit_table(t, "kl_inv_1", "A", "Y", "cell_rise", lambda i, j, v: v * 2 if (i, j) == (3, 3) else v),
                 {"cell_rise"}),
    "transition_x2": ("typ", "kl_inv_1", "kl_inv_1 fall_transition[6][6] doubled",
                      lambda t: edit_table(t, "kl_inv_1", "A", "Y", "fall_transition",
                                           lambda i, j, v: v * 2 if (i, j) == (6, 6) else v), {"fall_transition"}),
    "power_x2": ("typ", "kl_inv_1", "kl_inv_1 rise_power[3][3] doubled",
                 lambda t: edit_table(t, "kl_inv_1", "A", "Y", "rise_power", lambda i, j, v: v * 2 if (i, j) == (3, 3) else v),
                 {"rise_power"}),
    "capacitance_x2": ("typ", "kl_inv_1", "kl_inv_1 pin A rise_capacitance doubled",
                       lambda t: pin_attr(t, "kl_inv_1", "A", "rise_capacitance", times(2)), {"rise_capacitance"}),
    "leakage_x2": ("slow", "kl_inv_1", "kl_inv_1 leakage_power when A doubled",
                   lambda t: leakage_attr(t, "kl_inv_1", "A", times(2)), {"leakage_power"}),
    "area_x2": ("typ", "kl_inv_1", "kl_inv_1 area doubled", lambda t: cell_attr(t, "kl_inv_1", "area", times(2)),
                {"area"}),
    "swap_cell_rise_fall": ("typ", "kl_inv_1", "kl_inv_1 cell_rise and cell_fall swapped",
                            lambda t: swap_tables(t, "kl_inv_1", "A", "Y", "cell_rise", "cell_fall"),
                            {"cell_rise", "cell_fall"}),
    "swap_transitions": ("typ", "kl_inv_1", "kl_inv_1 rise_transition and fall_transition swapped",
                         lambda t: swap_tables(t, "kl_inv_1", "A", "Y", "rise_transition", "fall_transition"),
                         {"rise_transition", "fall_transition"}),
    "swap_powers": ("typ", "kl_inv_1", "kl_inv_1 rise_power and fall_power swapped",
                    lambda t: swap_tables(t, "kl_inv_1", "A", "Y", "rise_power", "fall_power"),
                    {"rise_power", "fall_power"}),
    "swap_sense": ("typ", "kl_inv_1", "kl_inv_1 timing_sense negative_unate -> positive_unate",
                   lambda t: set_attr(t, *group_span(t, "kl_inv_1", "A", "Y", "timing"), "timing_sense",
                                      lambda v: "positive_unate"), {"timing_sense"}),
    "sense_swap_dxor": ("slow", "kl_dxor2_1", "kl_dxor2_1 B->Z timing_sense negative_unate -> positive_unate",
                        lambda t: set_attr(t, *group_span(t, "kl_dxor2_1", "B", "Z", "timing"), "timing_sense",
                                           lambda v: "positive_unate"), {"timing_sense"}),
    "typ_with_slow_figures": ("typ", "kl_inv_1", "typical file with kl_inv_1's figures from the slow file",
                              lambda t: t[:cell_span(t, "kl_inv_1")[0]]
                              + committed_text("slow")[slice(*cell_span(committed_text("slow"), "kl_inv_1"))]
                              + t[cell_span(t, "kl_inv_1")[1]:],
                              {"cell_rise", "cell_fall", "leakage_power", "cell_leakage_power"}),
    "slow_with_typ_figures": ("slow", "kl_inv_1", "slow file with kl_inv_1's figures from the typical file",
                              lambda t: t[:cell_span(t, "kl_inv_1")[0]]
                              + committed_text("typ")[slice(*cell_span(committed_text("typ"), "kl_inv_1"))]
                              + t[cell_span(t, "kl_inv_1")[1]:],
                              {"cell_rise", "cell_fall", "leakage_power", "cell_leakage_power"}),
    "internal_power_doubled": ("typ", "kl_inv_1", "characteriser bug: every internal_power value doubled",
                               lambda t: inv_tables(t, lambda k: lambda i, j, v: v * 2, tables=verify.POWER_TABLES),
                               {"rise_power", "fall_power"}),
    "loads_ten_times_smaller": ("slow", "kl_inv_1",
                                "characteriser bug: every load simulated ten times smaller than its index",
                                loads_tenth, {"cell_rise", "cell_fall"}),
    "zn_with_z_function": ("typ", "kl_dxor2_1", "characteriser bug: ZN given the function of Z",
                           lambda t: pin_attr(t, "kl_dxor2_1", "ZN", "function",
                                              lambda v: '"' + spec.load_cell("kl_dxor2_1").function["Z"] + '"'),
                           {"function"}),
    "leakage_1000x_small": ("typ", "kl_inv_1", "characteriser bug: leakage written 1000 times too small",
                            lambda t: cell_attr(cell_attr(t, "kl_inv_1", "value", times(1e-3), 0), "kl_inv_1",
                                                "cell_leakage_power", times(1e-3)),
                            {"leakage_power", "cell_leakage_power"}),
    "area_is_width": ("typ", "kl_inv_1", "characteriser bug: area written as the width alone",
                      lambda t: cell_attr(t, "kl_inv_1", "area", _width), {"area"}),
}


@pytest.mark.parametrize("plant", sorted(PLANTS))
def test_planted_error_is_caught(plant, run_dir, record_property):
    corner, name, what, edit, entries = PLANTS[plant]
    text = committed_text(corner)
    bad = edit(text)
    assert bad != text
    lib = liberty.parse(verify.lib_path(corner))
    planted = parse_text(run_dir, bad, plant)
    rec = record(name, corner, run_dir)
    caught = newly_failing(lib, planted, rec)
    for r in caught:
        print(verify.row_line(r))
    got = {r["entry"] for r in caught}
    assert got & entries, f"{what}: not caught by any of {sorted(entries)} (caught: {sorted(got)})"
    first = next(r for r in caught if r["entry"] in entries)
    record_property("caught", f"{what} ({corner}) -> verify {first['entry']} ({len(caught)} figures fail: "
                              f"{', '.join(sorted(got))}): {verify.row_line(first)}")


def test_swapped_edges_every_cell(run_dir, record_property):
    """Rise and fall swapped in every logic cell's every arc at both corners: caught wherever the cell's
    two edges differ by more than the tolerance at a simulated point; the tables where they do not
    (a symmetric cell: the swap changes nothing that matters) are printed."""
    symmetric, caught_n = [], 0
    for corner in CORNERS:
        text = committed_text(corner)
        lib = liberty.parse(verify.lib_path(corner))
        for name in LOGIC:
            rec = record(name, corner, run_dir)
            for a in rec["arcs"]:
                for t1, t2 in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                               ("rise_power", "fall_power")):
                    bad = swap_tables(text, name, a["pin"], a["out"], t1, t2)
                    planted = parse_text(run_dir, bad, f"swap_{corner}_{name}")
                    at = f"{a['pin']}->{a['out']} ["
                    caught = [r for r in newly_failing(lib, planted, rec)
                              if r["entry"] in (t1, t2) and r["place"].startswith(at)]
                    worst = [{k: max(ws[n][k] for ws in a["sim"].values()) for k in (t1, t2)}
                             for n in range(len(a["sim"]["held"]))]
                    differ = any(abs(f[t1] - f[t2]) > verify.tolerance(t1, f[t1]) + verify.tolerance(t2, f[t2])
                                 for f in worst)
                    if caught:
                        caught_n += 1
                    else:
                        assert not differ, f"{name} {corner} {a['pin']}->{a['out']}: {t1}/{t2} swap not caught"
                        symmetric.append(f"{name} {corner} {a['pin']}->{a['out']} {t1}/{t2}")
    print(f"{caught_n} swaps caught; symmetric within tolerance at every simulated point (swap not "
          f"detectable, and harmless there): {', '.join(symmetric) or 'none'}")
    assert caught_n
    record_property("caught", f"rise and fall swapped in every logic cell's arcs, both corners -> verify tables: "
                              f"{caught_n} swaps caught, {len(symmetric)} symmetric within tolerance")


def test_min_for_max_on_dual_rail(run_dir, record_property):
    """kl_dxor2_1: its dual-rail arcs' tables holding, at the simulated points, the better of the two ways
    (partner held, partner switching the other way) fail; holding the worse they pass (the control)."""
    corner, name = "typ", "kl_dxor2_1"
    rec = record(name, corner, run_dir)
    text = committed_text(corner)
    texts = {}
    for pick in (min, max):
        t = text
        for a in rec["arcs"]:
            if "pair" not in a["sim"]:
                continue
            at = {(f["i"], f["j"]): n for n, f in enumerate(a["sim"]["held"])}
            for k in verify.TIME_TABLES + verify.POWER_TABLES:
                t = edit_table(t, name, a["pin"], a["out"], k, lambda i, j, v: v if (i, j) not in at else
                               pick(ws[at[(i, j)]][k] for ws in a["sim"].values()))
        texts[pick.__name__] = t
    rows = {p: verify.check(parse_text(run_dir, t, f"minmax_{p}"), rec) for p, t in texts.items()}
    tables = verify.TIME_TABLES + verify.POWER_TABLES
    worse_bad = [r for r in verify.problems(rows["max"]) if r["entry"] in tables]
    assert worse_bad == [], [verify.row_line(r) for r in worse_bad]
    caught = [r for r in verify.problems(rows["min"]) if r["entry"] in tables]
    for r in caught:
        print(verify.row_line(r))
    assert caught
    assert all("pair is the worse" in r["note"] or "held is the worse" in r["note"] for r in caught)
    by = {e: len([r for r in caught if r["entry"] == e]) for e in tables}
    first = next(r for r in caught if r["entry"] in verify.TIME_TABLES)
    record_property("caught", f"kl_dxor2_1 ({corner}) tables holding the better of the two dual-rail ways "
                              f"-> verify ({', '.join(f'{e} {n}' for e, n in by.items() if n)} figures fail): "
                              f"{verify.row_line(first)}")


def test_slow_file_simulated_with_typical_models(run_dir, record_property):
    """The characteriser bug 'slow corner simulated with the typical models': kl_inv_1's figures of the slow
    file replaced, at the simulated points, by this bench's run of mos_tt at the slow corner's supply and
    temperature; checked against the slow record, it is caught."""
    name = "kl_inv_1"
    rec = record(name, "slow", run_dir)
    lib = liberty.parse(verify.lib_path("slow"))
    wrong = verify.simulate(name, verify.mixed_corner("slow", "typ"), lib, run_dir / "mixed")
    assert wrong["models"] == "mos_tt" and wrong["vdd"] == rec["vdd"] and wrong["temp"] == rec["temp"]
    text = committed_text("slow")
    figs = {(f["i"], f["j"]): f for f in wrong["arcs"][0]["sim"]["held"]}
    for k in verify.TIME_TABLES + verify.POWER_TABLES:
        text = edit_table(text, name, "A", "Y", k, lambda i, j, v: figs[(i, j)][k] if (i, j) in figs else v)
    for x in wrong["dc"]:
        text = leakage_attr(text, name, verify.state_name(x["state"]), lambda v: repr(x["leakage_pW"]))
    caught = newly_failing(lib, parse_text(run_dir, text, "slow_tt"), rec)
    for r in caught:
        print(verify.row_line(r))
    got = {r["entry"] for r in caught}
    assert {"cell_rise", "cell_fall"} & got, sorted(got)
    first = next(r for r in caught if r["entry"] in ("cell_rise", "cell_fall"))
    record_property("caught", f"characteriser bug: slow corner simulated with the typical models (kl_inv_1) -> "
                              f"verify {first['entry']} ({len(caught)} figures: {', '.join(sorted(got))}): "
                              f"{verify.row_line(first)}")


# ---------------------------------------------------------------- the tolerance at its limit

def _at(rec, k, i, j):
    return next(f for f in rec["arcs"][0]["sim"]["held"] if (f["i"], f["j"]) == (i, j))[k]


# (entry, where, the bench figure, how to write a value there): kl_inv_1 typ; the relative part and the
# floor of the tolerance each at least once
LIMITS = [
    ("cell_rise", "A->Y [6][6]", lambda rec: _at(rec, "cell_rise", 6, 6),
     lambda t, v: edit_table(t, "kl_inv_1", "A", "Y", "cell_rise", lambda i, j, x: v if (i, j) == (6, 6) else x)),
    ("rise_transition", "A->Y [0][0]", lambda rec: _at(rec, "rise_transition", 0, 0),
     lambda t, v: edit_table(t, "kl_inv_1", "A", "Y", "rise_transition", lambda i, j, x: v if (i, j) == (0, 0) else x)),
    ("rise_power", "A->Y [6][0]", lambda rec: _at(rec, "rise_power", 6, 0),
     lambda t, v: edit_table(t, "kl_inv_1", "A", "Y", "rise_power", lambda i, j, x: v if (i, j) == (6, 0) else x)),
    ("fall_power", "A->Y [6][6]", lambda rec: _at(rec, "fall_power", 6, 6),
     lambda t, v: edit_table(t, "kl_inv_1", "A", "Y", "fall_power", lambda i, j, x: v if (i, j) == (6, 6) else x)),
    ("fall_capacitance", "pin A", lambda rec: max(f["cap_fall"] for f in rec["arcs"][0]["sim"]["held"]),
     lambda t, v: pin_attr(t, "kl_inv_1", "A", "fall_capacitance", lambda _: repr(v))),
    ("leakage_power", "when A", lambda rec: rec["dc"][1]["leakage_pW"],
     lambda t, v: leakage_attr(t, "kl_inv_1", "A", lambda _: repr(v))),
    ("cell_leakage_power", "mean over the states", lambda rec: sum(x["leakage_pW"] for x in rec["dc"]) / 2,
     lambda t, v: cell_attr(t, "kl_inv_1", "cell_leakage_power", lambda _: repr(v))),
    ("area", "1.44 x 3.36 um", lambda rec: rec["width_um"] * rec["height_um"],
     lambda t, v: cell_attr(t, "kl_inv_1", "area", lambda _: repr(v))),
]


@pytest.mark.parametrize("entry,where,ref,write", LIMITS, ids=[x[0] for x in LIMITS])
def test_tolerance_at_its_limit(entry, where, ref, write, run_dir, record_property):
    rec = record("kl_inv_1", "typ", run_dir)
    r0 = ref(rec)
    tol = verify.tolerance(entry, r0)
    rel, floor, _ = verify.TOL[verify.KIND[entry]]
    regime = "floor" if tol == floor else "relative"
    text = committed_text("typ")
    out = []
    for sign in (1, -1):
        for k, want in ((0.99, True), (1.01, False)):
            v = r0 + sign * k * tol
            rows = verify.check(parse_text(run_dir, write(text, v), f"limit_{sign}_{k}"), rec)
            row = next(r for r in rows if r["entry"] == entry and r["place"] == where)
            out.append(f"{'+' if sign > 0 else '-'}{k} tol: {'pass' if row['ok'] else 'FAIL'}")
            assert row["ok"] is want, verify.row_line(row)
    print(f"{entry} {where}: bench {r0:.6g}, tolerance {tol:.3g} ({regime}): " + ", ".join(out))
    record_property("caught", f"kl_inv_1 {entry} moved 1.01 tolerance ({regime}, {tol:.3g}) either way -> verify "
                              f"{entry} fails; 0.99 passes")


def test_dual_rail_limit(run_dir):
    """Item 2's one-sided check at its limit: a table 1.01 tolerance faster than the pair-switching
    simulation fails, 0.99 passes, and a slower one passes."""
    rec = record("kl_dxor2_1", "typ", run_dir)
    a = next(a for a in rec["arcs"] if "pair" in a["sim"])
    f = a["sim"]["pair"][0]
    text = committed_text("typ")
    for k, want in ((-1.01, False), (-0.99, True), (0.0, True), (5.0, True)):
        v = f["cell_rise"] + k * verify.tolerance("cell_rise", f["cell_rise"])
        t = edit_table(text, "kl_dxor2_1", a["pin"], a["out"], "cell_rise",
                       lambda i, j, x: v if (i, j) == (f["i"], f["j"]) else x)
        rows = verify.dual_rail_rows(parse_text(run_dir, t, "dual_limit"), rec)
        row = next(r for r in rows if r["entry"] == "cell_rise" and
                   r["place"] == f"{a['pin']}->{a['out']} [{f['i']}][{f['j']}] pair")
        assert row["ok"] is want, (k, verify.row_line(row))


# ---------------------------------------------------------------- the bench itself and bad input

def test_liberty_expressions():
    st = {"A": 1, "AN": 0, "B": 0, "BN": 1}
    assert verify.evaluate("(A&!B)|(AN&!BN)", st) == 1
    assert verify.evaluate("A BN", st) == 1 and verify.evaluate("A' + B", st) == 0 and verify.evaluate("B'", st) == 1
    assert verify.evaluate("A*BN^1", st) == 0 and verify.evaluate("AN+1", st) == 1
    assert verify.evaluate("!(A|B)", st) == 0
    with pytest.raises(ValueError):
        verify.evaluate("A&C", st)
    with pytest.raises(ValueError):
        verify.evaluate("(A&B", st)
    assert verify.when_state("x", "!AN&!B&BN", ["AN", "B", "BN"], "t") == {"AN": 0, "B": 0, "BN": 1}
    with pytest.raises(tools.KitError):
        verify.when_state("x", "!AN&BN", ["AN", "B", "BN"], "t")      # holds in two states


def test_grid_points_cover_the_table():
    i1, i2 = [0.01, 0.1, 1.5], [0.001, 0.01, 0.06]
    pts = verify.grid_points(i1 * 2 + [2.0], i2 * 2 + [0.1])
    assert [(i, j) for i, j, _, _ in pts] == [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)]
    assert pts[3][2:] == (2.0, 0.1)


def test_bad_input_one_line(run_dir, capsys):
    missing = run_dir / "missing.lib"
    with pytest.raises(tools.KitError):
        verify.main(["--corner", "typ", "--lib", str(missing), "kl_inv_1"])
    with pytest.raises(tools.KitError):
        verify.main(["no_such_cell"])
    # a timing arc whose when names no single state of the other inputs
    text = committed_text("typ")
    bad = set_attr(text, *group_span(text, "kl_dxor2_1", "A", "Z", "timing"), "when", lambda v: '"!AN&BN"')
    p = run_dir / "bad_when.lib"
    p.write_text(bad)
    with pytest.raises(tools.KitError):
        verify.recorded("kl_dxor2_1", "typ", p, root=run_dir / "rec")
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 3 and all(e.startswith("kataloop: error: ") for e in err), err
    assert "holds in 2 states" in err[-1]
