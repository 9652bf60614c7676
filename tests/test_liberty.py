"""Liberty views: CI regenerates both corners from the extracted netlists and every figure must lie within
1 % (or 0.5 ps for time figures) of the committed views/*.lib; a damaged copy (one delay halved) must be
caught by the same comparison; per logic cell one arc is re-simulated at a point between table indices
and must lie within 5 % or 2 ps (the larger) of the table's bilinear interpolation (a dual-rail input's arc:
the worse of its partner held and moving against it); OpenSTA reads both files without a warning; a
dual-rail input's arc covers both ways, its when and sdf_cond true in every state of both."""
import re
import subprocess

import pytest

from kataloop import char, liberty, paths, pex, sim, spec, tools
from kataloop.template import load

LIB = load().library
CORNERS = sim.corners()
LOGIC = [c for c in spec.names() if spec.load_cell(c).kind == "logic"]
RESIM = (0.07, 0.0075)     # ns, pF: between indices 0.05/0.1 and 0.005/0.01


def committed(corner):
    p = paths.VIEWS / f"{LIB}_{sim.Corner(corner).liberty}.lib"
    assert p.exists(), f"{p} is not committed (make liberty)"
    return p


def ensure_pex(run_dir, cells=LOGIC):
    for c in cells:
        if not paths.pex(c).exists():
            pex.extract(c, run_dir / "pex" / c)


@pytest.mark.parametrize("corner", CORNERS)
def test_regenerated_liberty_matches_committed(corner, run_dir):
    ensure_pex(run_dir)
    out = run_dir / "views"
    cp = char.main(["--corner", corner, "--out", str(out), "--run-root", str(run_dir / "char")])
    assert cp == 0
    new = out / committed(corner).name
    probs = liberty.compare(committed(corner), new)
    for p in probs[:50]:
        print(p)
    assert probs == []


def test_damaged_liberty_is_caught(run_dir, record_property):
    src = committed("typ")
    text = src.read_text()
    m = re.search(r'(cell_rise \(delay_7x7\) \{.*?values \( \\\n\s*")([-\d.e]+)', text, re.S)
    assert m, "no cell_rise table"
    half = float(m.group(2)) / 2
    bad = run_dir / src.name
    bad.write_text(text[:m.start(2)] + f"{half:.6g}" + text[m.end(2):])
    probs = liberty.compare(src, bad)
    print("caught: Liberty delay halved ->", probs)
    assert len(probs) == 1 and "cell_rise" in probs[0] and "values[0][0]" in probs[0]
    record_property("caught", f"Liberty delay halved -> Liberty check: {probs[0]}")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", LOGIC)
def test_resimulated_arc_matches_table(name, corner, run_dir):
    ensure_pex(run_dir, [name])
    cell = spec.load_cell(name)
    lib = liberty.parse(committed(corner))
    arc = char.arcs(cell)[0]
    tabs = liberty.arc_tables(lib, name, arc.pin, arc.out)
    assert tabs["when"] == arc.when()
    ports = char._prepare(cell, paths.pex(name), run_dir)
    slew, load_pf = RESIM
    got = char.run_arc(cell, sim.Corner(corner), arc, ports, slew, [load_pf], run_dir, "resim")[0]
    for k in liberty.TIME_TABLES:
        i1, i2, vals = tabs[k]
        assert i1[0] < slew < i1[-1] and slew not in i1 and load_pf not in i2
        want = liberty.interpolate(i1, i2, vals, slew, load_pf)
        tol = max(0.05 * abs(want), 0.002)
        print(f"{name} {corner} {arc.pin}->{arc.out} {k} at {slew} ns / {load_pf} pF: "
              f"simulated {got[k]:.5f} ns, table {want:.5f} ns (tolerance {tol:.5f})")
        assert abs(got[k] - want) <= tol


def test_opensta_reads_both_without_warnings(run_dir):
    sta = tools.need("sta")
    tcl = run_dir / "read.tcl"
    lines = []
    for c in CORNERS:
        p = committed(c)
        lines.append(f"read_liberty {p}")
        for cell in spec.names():
            lines.append(f"report_lib_cell {p.stem}/{cell}")
    lines.append("exit")
    tcl.write_text("\n".join(lines) + "\n")
    r = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, timeout=120)
    out = r.stdout + r.stderr
    print(out)
    assert r.returncode == 0
    assert "Warning" not in out and "Error" not in out
    for cell in spec.names():
        assert f"Cell {cell}" in out


def test_liberty_structure():
    """Both files: every cell with area and pg_pins; logic cells with 7x7 tables, leakage per state,
    pin capacitance, and timing_sense from the function; tie cells with their constant function, a
    leakage and no arc; physical-only cells dont_use and dont_touch, fills is_filler_cell, decaps
    is_decap_cell with their leakage."""
    for c in CORNERS:
        lib = liberty.parse(committed(c))
        corner = sim.Corner(c)
        assert float(lib["attrs"]["nom_voltage"]) == corner.vdd
        assert float(lib["attrs"]["nom_temperature"]) == corner.temp
        assert {tuple(a) for a in lib["complex"]["voltage_map"]} == {("VDD", f"{corner.vdd:g}"), ("VSS", "0")}
        for name in spec.names():
            cell = spec.load_cell(name)
            g = liberty.find_cell(lib, name)
            assert float(g["attrs"]["area"]) > 0
            assert {p["args"][0] for p in g["groups"] if p["type"] == "pg_pin"} == {"VDD", "VSS"}
            pins = {p["args"][0]: p for p in g["groups"] if p["type"] == "pin"}
            if cell.kind in liberty.PHYSICAL:
                assert g["attrs"]["dont_use"] == g["attrs"]["dont_touch"] == "true" and not pins
                assert {k for k, v in g["attrs"].items() if k.startswith("is_") and v == "true"} == \
                    set(liberty.PHYSICAL[cell.kind])
                assert (float(g["attrs"]["cell_leakage_power"]) > 0) == bool(cell.devices)
                continue
            assert "dont_use" not in g["attrs"]
            if cell.kind == "tie":
                assert {p: pins[p]["attrs"]["function"] for p in pins} == cell.function
                assert not [t for p in pins.values() for t in p["groups"]]          # no arc
                assert float(g["attrs"]["cell_leakage_power"]) > 0
                continue
            leaks = [x for x in g["groups"] if x["type"] == "leakage_power"]
            assert len(leaks) == 2 ** len(cell.inputs)
            for a in char.arcs(cell):
                t = liberty.arc_tables(lib, name, a.pin, a.out)
                assert t["timing_sense"] == a.sense
                for k in liberty.TIME_TABLES:
                    i1, i2, vals = t[k]
                    assert (i1, i2) == (char.SLEWS, char.LOADS)
                    assert len(vals) == 7 and all(len(r) == 7 for r in vals)
                    assert all(v > 0 for r in vals for v in r)
                p = liberty.arc_tables(lib, name, a.pin, a.out, kind="internal_power")
                assert set(p) >= {"rise_power", "fall_power"}
            for pin in cell.inputs:
                pg = next(p for p in g["groups"] if p["type"] == "pin" and p["args"] == [pin])
                assert 0 < float(pg["attrs"]["capacitance"]) < 0.05
    dx = spec.load_cell("kl_dxor2_1")
    # Z = A&!B | AN&!BN, ZN = A&!BN | AN&!B: each output rises with a select rail and falls with a data rail
    assert {(a.pin, a.sense) for a in char.arcs(dx)} == {("A", "positive_unate"), ("AN", "positive_unate"),
                                                         ("B", "negative_unate"), ("BN", "negative_unate")}
    assert len(char.arcs(dx)) == 8


DRIVE_TOL = 0.20      # drive N pulls N times the _1, within 20 %


def drive_ratio(lib, base, cell):
    """How many times harder `cell` pulls than `base`: the ratio of their delay slopes over load
    (the output resistance) at 0.05 ns input slew, 20 to 60 fF, rise and fall."""
    b, c = spec.load_cell(base), spec.load_cell(cell)
    out = {}
    for k in ("cell_rise", "cell_fall"):
        slopes = []
        for name, cl in ((base, b), (cell, c)):
            i1, i2, v = liberty.arc_tables(lib, name, cl.inputs[0], cl.outputs[0])[k]
            i, j0, j1 = i1.index(0.05), i2.index(0.02), i2.index(0.06)
            slopes.append((v[i][j1] - v[i][j0]) / (i2[j1] - i2[j0]))
        out[k] = slopes[0] / slopes[1]
    return out


def drive_off(ratio, n, tol=DRIVE_TOL):
    """Is a measured drive ratio outside N within tol (relative, with a little float slack)?"""
    return abs(ratio - n) > tol * n * (1 + 1e-9)


def drive_problems(lib, base, cell, n, tol=DRIVE_TOL):
    return [f"{cell} pulls {r:.2f} times {base} on {k}, not {n} (within {tol:.0%})"
            for k, r in drive_ratio(lib, base, cell).items() if drive_off(r, n, tol)]


def test_drive_limit_at_and_past():
    for n in (2, 4):
        assert not drive_off(n * (1 + DRIVE_TOL), n) and not drive_off(n * (1 - DRIVE_TOL), n)
        assert drive_off(n * (1 + DRIVE_TOL) * 1.01, n) and drive_off(n * (1 - DRIVE_TOL) * 0.99, n)


@pytest.mark.parametrize("corner", CORNERS)
def test_drive_n_pulls_n_times_the_1(corner):
    """Every kl_<family>_<N> with a kl_<family>_1 beside it: the _N's output resistance is 1/N of
    the _1's (delay slope over load), within 20 %; claimed against the wrong N (the _1 as a _2, the
    _4 as a _2) it fails."""
    lib = liberty.parse(committed(corner))
    fams = {}
    for n in LOGIC:
        m = re.fullmatch(r"(kl_\w+)_(\d+)", n)
        if m and f"{m.group(1)}_1" in LOGIC:
            fams.setdefault(m.group(1), []).append(int(m.group(2)))
    fams = {f: d for f, d in fams.items() if len(d) > 1}
    assert set(fams) >= {"kl_inv", "kl_buf"}
    for fam, drives in sorted(fams.items()):
        for n in sorted(drives):
            r = drive_ratio(lib, f"{fam}_1", f"{fam}_{n}")
            print(f"{corner} {fam}_{n}: pulls {r['cell_rise']:.2f} (rise) and {r['cell_fall']:.2f} (fall) times {fam}_1")
            assert drive_problems(lib, f"{fam}_1", f"{fam}_{n}", n) == []
    assert drive_problems(lib, "kl_inv_1", "kl_inv_1", 2) and drive_problems(lib, "kl_inv_1", "kl_inv_4", 2)


DUAL = [c for c in LOGIC if spec.load_cell(c).dual_rail.get("inputs")]


def when_holds(when, state):
    """Is a Liberty `when` ("A&!B", "" for none) true in a state {pin: 0/1}?"""
    return all(state[t.lstrip("!")] == (0 if t.startswith("!") else 1) for t in when.split("&") if t)


def when_problems(cell, arc, when):
    """The states of the arc's ways (before and after each edge) in which `when` is false."""
    return [f"{arc.pin}->{arc.out} {way}: '{when}' is false in {st}"
            for way in arc.ways() for st in arc.states(way) if not when_holds(when, st)]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", DUAL)
def test_dual_rail_arc_conditions(name, corner, record_property):
    """Every arc of a dual-rail input covers both ways (partner held at 0, partner moving against the pin);
    the pair way makes the arc's output edges; its Liberty when and sdf_cond are true in every state of
    both ways (so they leave the partner out), and its comment says so.  The condition of the single way
    (the partner at 0 named) is false in the pair way and is caught."""
    cell = spec.load_cell(name)
    lib = liberty.parse(committed(corner))
    text = committed(corner).read_text()
    for a in char.arcs(cell):
        assert a.mate == char.partner(cell, a.pin) and a.ways() == ("held", "pair")
        assert char.edges(cell, a, "pair")[a.out] == char.edges(cell, a, "held")[a.out]
        for kind in ("timing", "internal_power"):
            t = liberty.arc_tables(lib, name, a.pin, a.out, kind=kind)
            assert t["when"] == a.when() and a.mate not in t["when"].replace("!", "").split("&")
            assert when_problems(cell, a, t["when"]) == []
        sdf = " && ".join(f"{p} == 1'b{v}" for p, v in a.cond().items())
        assert f'when : "{a.when()}";\n        sdf_cond : "{sdf}";' in text
        assert f"{a.mate} held at 0 or moving against {a.pin} (the worse of the two)" in text
        single = "&".join(p if v else f"!{p}" for p, v in a.side.items())     # the partner named at 0
        probs = when_problems(cell, a, single)
        assert probs and all(" pair: " in p for p in probs)
    record_property("caught", f"{name} {corner} when naming the partner at 0 -> dual-rail arc condition: {probs[0]}")


def test_single_rail_arcs_one_way():
    """Inputs without a partner are characterised in one way, their when naming every side input."""
    for name in [c for c in LOGIC if c not in DUAL]:
        for a in char.arcs(spec.load_cell(name)):
            assert a.mate is None and a.ways() == ("held",) and a.cond() == a.side


def test_pair_way_without_the_arc_edges_stops(record_property):
    """A dual-rail cell whose output does not make the arc's edges when the partner moves against the pin
    (Z = A|AN: the pair move keeps Z at 1) stops with one line."""
    import dataclasses
    dx = spec.load_cell("kl_dxor2_1")
    bad = dataclasses.replace(dx, function={**dx.function, "Z": "A|AN"})
    with pytest.raises(tools.KitError) as e:
        char.arcs(bad)
    msg = e.value.msg
    assert "A->Z" in msg and "AN moving against A" in msg and "\n" not in msg
    record_property("caught", f"dual-rail pair move without the arc's edges (Z = A|AN) -> char.arcs: {msg}")


def test_worse_of_the_ways():
    """Each figure of a table point is the larger of the ways', figure by figure."""
    held = {"cell_rise": 0.10, "cell_fall": 0.20, "rise_power": 0.003, "cap_rise": 0.008}
    pair = {"cell_rise": 0.11, "cell_fall": 0.19, "rise_power": 0.004, "cap_rise": 0.007}
    assert char.worse([held, pair]) == {"cell_rise": 0.11, "cell_fall": 0.20, "rise_power": 0.004, "cap_rise": 0.008}
    assert char.worse([held]) == held
