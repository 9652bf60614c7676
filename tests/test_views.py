"""The views as data (kataloop/views.py), on the committed views (KL_VIEWS):
- every timing table of both corners rises strictly with load at every slew;
- the slow / typical ratio of every cell_rise and cell_fall figure (point by point) lies in the range the
  kit's sg13g2_stdcell shows between the same two corners (kataloop.views.kit_range states how it is taken);
- every cell's pins (names, directions, functions, power pins) agree between cell.yaml, both Liberty
  files, the LEF, the Verilog and the CDL/SPICE netlists.
Planted on copies, each caught by the named check: a LEF pin written INOUT, kl_dxor2_1's ZN given Z's
function (Liberty, Verilog, CDL), pins missing or renamed in each view, power pins renamed or swapped, a
direction changed, tables made non-monotone, a slow table scaled into the typical range and a typical one by
the slow ratio (and the reverse); at the limits a plateau in load fails and the smallest rise passes, and a
ratio at either edge of the kit's range passes while one 0.01 % beyond it fails."""
import re
import statistics

import pytest

from kataloop import liberty, netlist, paths, spec, views
from kataloop.template import load

LIB = load().library
FILES = {f"liberty:{c}": paths.VIEWS / views.corner_file(LIB, c) for c in ("typ", "slow")}
FILES.update({"lef": paths.VIEWS / f"{LIB}.lef", "verilog": paths.VIEWS / f"{LIB}.v"})
BEYOND = 1e-4          # "just outside" the kit's ratio range: 0.01 % past its edge


def committed(view):
    p = FILES[view]
    assert p.exists(), f"{p} is not committed (make library)"
    return p.read_text()


# ------------------------------------------------------------------ the committed views

@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_tables_rise_with_load(corner):
    lib = liberty.parse(FILES[f"liberty:{corner}"])
    n = len(views.timing_tables(lib))
    probs = views.monotone_problems(lib, FILES[f"liberty:{corner}"].name)
    print(f"{corner}: {n} timing tables, {len(probs)} not rising with load")
    assert n > 0 and probs == [], "\n".join(probs)


def test_kit_range_is_the_kits():
    """The range comes from the kit's files of the template's two corners and is a slow > typ range."""
    lo, hi, desc = views.kit_range()
    print(desc)
    assert views.kit_lib("typ").name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert views.kit_lib("slow").name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert 1.0 < lo < hi


def test_slow_to_typical_ratio_within_kit_range():
    lo, hi, desc = views.kit_range()
    typ, slow = (liberty.parse(FILES[f"liberty:{c}"]) for c in ("typ", "slow"))
    rs, _ = views.ratios(typ, slow)
    least, most = min(rs), max(rs)
    print(f"ours: {least[0]:.4f} ({views._arc(least[1])} at {least[2]:g} ns, {least[3]:g} pF) to "
          f"{most[0]:.4f} ({views._arc(most[1])} at {most[2]:g} ns, {most[3]:g} pF) over {len(rs)} points")
    print(desc)
    probs = views.ratio_problems(typ, slow, lo, hi)
    assert rs and probs == [], "\n".join(probs[:40])


@pytest.mark.parametrize("cell", spec.names())
def test_pins_agree_across_views(cell):
    probs = views.pin_problems(views.read_views(cells=[cell]), [cell])
    assert probs == [], "\n".join(probs)


# ------------------------------------------------------------------ text surgery on copies

def block(text, start_re, end_re):
    """(start, end) of the first block from start_re to the first end_re after it."""
    m = re.search(start_re, text, re.M)
    assert m, f"no {start_re}"
    e = re.search(end_re, text[m.end():], re.M)
    assert e, f"no {end_re} after {start_re}"
    return m.start(), m.end() + e.end()


def in_block(text, span, fn):
    s, e = span
    new = fn(text[s:e])
    assert new != text[s:e], "the plant changed nothing"
    return text[:s] + new + text[e:]


def lib_cell(text, cell):
    return block(text, rf"^  cell \({cell}\) \{{", r"^  \}")


def lef_macro(text, cell):
    return block(text, rf"^MACRO {cell}\b", rf"^END {cell}\b")


def v_module(text, cell):
    return block(text, rf"^module {cell}\b", r"^endmodule\b")


def table(text, cell, out, pin, kind):
    """(span of the values' rows, rows as lists of floats) of the first `kind` table of the arc pin->out."""
    s, e = lib_cell(text, cell)
    body = text[s:e]
    p = re.search(rf"pin \({out}\) \{{", body)
    r = re.search(rf'related_pin : "{pin}";', body[p.end():])
    base = p.end() + r.end()
    k = re.search(rf"{kind} \(\w+\) \{{.*?values \((.*?)\);", body[base:], re.S)
    rows = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', k.group(1))]
    return (s + base + k.start(1), s + base + k.end(1)), rows


def set_table(text, cell, out, pin, kind, fn):
    """A copy with the table's rows replaced by fn(rows) (written at full precision)."""
    (a, b), rows = table(text, cell, out, pin, kind)
    new = fn([list(r) for r in rows])
    body = ", \\\n".join('            "' + ", ".join(f"{v:.17g}" for v in r) + '"' for r in new)
    return text[:a] + " \\\n" + body + " \\\n          " + text[b:]


def write(run_dir, view, text):
    p = run_dir / FILES[view].name
    p.write_text(text)
    return {view: p}


def dxor_functions(text):
    z = re.search(r'pin \(Z\) \{.*?function : "([^"]*)"', text[slice(*lib_cell(text, "kl_dxor2_1"))], re.S).group(1)
    zn = re.search(r'pin \(ZN\) \{.*?function : "([^"]*)"', text[slice(*lib_cell(text, "kl_dxor2_1"))], re.S).group(1)
    return z, zn


def lib_zn_as_z(text):
    z, zn = dxor_functions(text)
    return in_block(text, lib_cell(text, "kl_dxor2_1"), lambda b: b.replace(f'function : "{zn}"', f'function : "{z}"'))


def verilog_zn_as_z(text):
    def f(b):
        z = re.search(r"assign Z = ([^;]*);", b).group(1)
        return re.sub(r"assign ZN = [^;]*;", f"assign ZN = {z};", b)
    return in_block(text, v_module(text, "kl_dxor2_1"), f)


def cdl_zn_as_z(text):
    """ZN's NAND fed by t1 and t2 (Z's) instead of t3 and t4."""
    out = []
    for line in text.splitlines():
        if re.match(r"M[NP]ZN", line):
            line = re.sub(r"\bt3\b", "t1", re.sub(r"\bt4\b", "t2", line))
        out.append(line)
    return "\n".join(out) + "\n"


def rename(text, old, new):
    return re.sub(rf"\b{old}\b", new, text)


def subckt_only(text, old, new):
    return "\n".join(re.sub(rf"\b{old}\b", new, l) if l.lower().startswith(".subckt") else l
                     for l in text.splitlines()) + "\n"


# view -> cell -> (what was planted, function of the committed text -> planted text, words the problems name)
PIN_PLANTS = {
    "lef_inout": ("lef", "kl_inv_1", "LEF pin kl_inv_1.A written DIRECTION INOUT",
                  lambda t: in_block(t, lef_macro(t, "kl_inv_1"),
                                     lambda b: re.sub(r"(PIN A\n\s*DIRECTION) INPUT", r"\1 INOUT", b)),
                  "pin A is INOUT SIGNAL"),
    "lib_typ_zn_function": ("liberty:typ", "kl_dxor2_1", "typical Liberty: kl_dxor2_1 ZN given Z's function",
                            lib_zn_as_z, "function of ZN"),
    "lib_slow_zn_function": ("liberty:slow", "kl_dxor2_1", "slow Liberty: kl_dxor2_1 ZN given Z's function",
                             lib_zn_as_z, "function of ZN"),
    "verilog_zn_function": ("verilog", "kl_dxor2_1", "Verilog: kl_dxor2_1 ZN assigned Z's function",
                            verilog_zn_as_z, "function of ZN"),
    "cdl_zn_function": ("cdl", "kl_dxor2_1", "CDL: kl_dxor2_1 ZN's NAND fed by Z's nodes t1, t2",
                        cdl_zn_as_z, "function of ZN"),
    "lib_pin_missing": ("liberty:slow", "kl_dxor2_1", "slow Liberty: kl_dxor2_1 pin BN removed",
                        lambda t: in_block(t, lib_cell(t, "kl_dxor2_1"),
                                           lambda b: re.sub(r"\n    pin \(BN\) \{[^{}]*\}", "", b)),
                        "pin BN (input in cell.yaml) is missing"),
    "lib_pg_renamed": ("liberty:typ", "kl_tap", "typical Liberty: kl_tap pg_pin VDD renamed VPWR",
                       lambda t: in_block(t, lib_cell(t, "kl_tap"), lambda b: b.replace("pg_pin (VDD)", "pg_pin (VPWR)")),
                       "pin VDD (power in cell.yaml) is missing"),
    "lef_pin_renamed": ("lef", "kl_inv_1", "LEF: kl_inv_1 pin A renamed A1",
                        lambda t: in_block(t, lef_macro(t, "kl_inv_1"),
                                           lambda b: b.replace("PIN A\n", "PIN A1\n").replace("END A\n", "END A1\n")),
                        "pin A (input in cell.yaml) is missing"),
    "lef_power_renamed": ("lef", "kl_decap_4", "LEF: kl_decap_4 pin VSS renamed VGND",
                          lambda t: in_block(t, lef_macro(t, "kl_decap_4"), lambda b: rename(b, "VSS", "VGND")),
                          "pin VSS (ground in cell.yaml) is missing"),
    "verilog_pin_renamed": ("verilog", "kl_buf_1", "Verilog: kl_buf_1 port A renamed A1",
                            lambda t: in_block(t, v_module(t, "kl_buf_1"), lambda b: rename(b, "A", "A1")),
                            "pin A (input in cell.yaml) is missing"),
    "verilog_direction": ("verilog", "kl_inv_2", "Verilog: kl_inv_2 output Y declared input",
                          lambda t: in_block(t, v_module(t, "kl_inv_2"),
                                             lambda b: b.replace("  output Y;\n  input A;", "  input Y, A;")),
                          "pin Y is input"),
    "cdl_pininfo_missing": ("cdl", "kl_inv_1", "CDL: kl_inv_1 A left out of *.PININFO",
                            lambda t: t.replace(" A:I", ""), "pin A is (not in *.PININFO)"),
    "cdl_direction": ("cdl", "kl_buf_1", "CDL: kl_buf_1 *.PININFO X:B (was X:O)",
                      lambda t: t.replace(" X:O", " X:B"), "pin X is B"),
    "cdl_rails_swapped": ("cdl", "kl_inv_1", "CDL: kl_inv_1 devices with VDD and VSS exchanged",
                          lambda t: "\n".join(l if l.startswith((".", "*")) else
                                              rename(rename(rename(l, "VDD", "RAILTMP"), "VSS", "VDD"), "RAILTMP", "VSS")
                                              for l in t.splitlines()) + "\n",
                          "bulk on VSS, not on the power pin VDD"),
    "spice_pin_renamed": ("spice", "kl_inv_1", "SPICE: kl_inv_1 port Y renamed YB on the .subckt line",
                          lambda t: subckt_only(t, "Y", "YB"), "pin Y (output in cell.yaml) is missing"),
}


@pytest.mark.parametrize("kind", list(PIN_PLANTS))
def test_planted_pin_disagreement_is_caught(kind, run_dir, record_property):
    view, cell, what, fn, words = PIN_PLANTS[kind]
    if view in ("cdl", "spice"):
        text = getattr(netlist, view)(spec.load_cell(cell))
        got = views.read_views(texts={view: {cell: fn(text)}})
    else:
        got = views.read_views(write(run_dir, view, fn(committed(view))))
    probs = views.pin_problems(got)
    for p in probs:
        print(p)
    assert probs, f"{what}: not caught"
    assert all(p.startswith(f"{cell} {view}: ") for p in probs), "problems outside the planted cell and view"
    hit = [p for p in probs if words in p]
    assert hit, f"no problem names '{words}'"
    record_property("caught", f"{what} -> views pins: {hit[0]}")


# ------------------------------------------------------------------ tables: load

def monotone(path):
    return views.monotone_problems(liberty.parse(path), path.name)


TABLE_PLANTS = {
    # kind: (corner, cell, out, pin, table, what, rows -> rows)
    "swap": ("typ", "kl_inv_1", "Y", "A", "cell_rise", "typical kl_inv_1 cell_rise: loads 4 and 5 of slew 4 swapped",
             lambda r: r[:3] + [r[3][:3] + [r[3][4], r[3][3]] + r[3][5:]] + r[4:]),
    "transition": ("slow", "kl_dxor2_1", "ZN", "BN", "fall_transition",
                   "slow kl_dxor2_1 BN->ZN fall_transition: the last load's figure below the one before",
                   lambda r: r[:6] + [r[6][:6] + [r[6][5] * 0.99]]),
    "plateau": ("typ", "kl_buf_4", "X", "A", "cell_fall", "typical kl_buf_4 cell_fall: load 5 equal to load 4 (a plateau)",
                lambda r: r[:2] + [r[2][:4] + [r[2][3]] + r[2][5:]] + r[3:]),
}


@pytest.mark.parametrize("kind", list(TABLE_PLANTS))
def test_planted_non_monotone_table_is_caught(kind, run_dir, record_property):
    corner, cell, out, pin, tab, what, fn = TABLE_PLANTS[kind]
    view = f"liberty:{corner}"
    p = write(run_dir, view, set_table(committed(view), cell, out, pin, tab, fn))[view]
    probs = monotone(p)
    for x in probs:
        print(x)
    assert len(probs) == 1 and probs[0].startswith(f"{p.name}: {cell} {pin}->{out}") and tab in probs[0]
    record_property("caught", f"{what} -> views load: {probs[0]}")


def test_smallest_rise_with_load_passes(run_dir):
    """At the limit: load 5 of a row a relative 1e-9 above load 4 (the figure before it) passes."""
    fn = lambda r: r[:2] + [r[2][:4] + [r[2][3] * (1 + 1e-9)] + r[2][5:]] + r[3:]
    p = write(run_dir, "liberty:typ", set_table(committed("liberty:typ"), "kl_buf_4", "X", "A", "cell_fall", fn))
    assert monotone(p["liberty:typ"]) == []


# ------------------------------------------------------------------ tables: corners

def median_ratio():
    typ, slow = (liberty.parse(FILES[f"liberty:{c}"]) for c in ("typ", "slow"))
    return statistics.median(r for r, *_ in views.ratios(typ, slow)[0])


def ratio_check(files):
    lo, hi, _ = views.kit_range()
    typ, slow = (liberty.parse(files.get(f"liberty:{c}", FILES[f"liberty:{c}"])) for c in ("typ", "slow"))
    return views.ratio_problems(typ, slow, lo, hi)


CORNER_PLANTS = {
    # kind: (corner edited, cell, out, pin, table, what, factor of the median ratio m, side)
    "slow_as_typ": ("slow", "kl_inv_1", "Y", "A", "cell_fall",
                    "slow kl_inv_1 cell_fall scaled into the typical range (/ the median slow/typ ratio)",
                    lambda m: 1 / m),
    "typ_as_slow": ("typ", "kl_dxor2_1", "Z", "A", "cell_rise",
                    "typical kl_dxor2_1 A->Z cell_rise scaled by the slow ratio (x the median slow/typ ratio)",
                    lambda m: m),
    "typ_too_fast": ("typ", "kl_buf_2", "X", "A", "cell_rise",
                     "typical kl_buf_2 cell_rise divided by the slow ratio (slow/typ then its square)",
                     lambda m: 1 / m),
}


@pytest.mark.parametrize("kind", list(CORNER_PLANTS))
def test_planted_wrong_corner_table_is_caught(kind, run_dir, record_property):
    corner, cell, out, pin, tab, what, factor = CORNER_PLANTS[kind]
    f = factor(median_ratio())
    view = f"liberty:{corner}"
    probs = ratio_check(write(run_dir, view, set_table(committed(view), cell, out, pin, tab,
                                                       lambda r: [[v * f for v in row] for row in r])))
    print(f"scaled by {f:.4f}: {len(probs)} point(s) outside")
    for x in probs[:5]:
        print(x)
    assert probs and all(x.startswith(f"{cell} {pin}->{out}") and tab in x for x in probs)
    record_property("caught", f"{what} -> views corners: {probs[0]} (and {len(probs) - 1} more point(s))")


EDGES = {"low": (0, lambda lo, hi: lo, 1 - BEYOND), "high": (1, lambda lo, hi: hi, 1 + BEYOND)}


@pytest.mark.parametrize("edge", list(EDGES))
@pytest.mark.parametrize("where", ["at", "beyond"])
def test_ratio_at_the_kit_range_edge(edge, where, run_dir, record_property):
    """One point of kl_inv_1's slow cell_rise (slew 0.05 ns, load 0.005 pF) set to the typical figure times
    the range's edge passes; 0.01 % beyond it fails, naming that point."""
    lo, hi, _ = views.kit_range()
    _, r_edge, step = EDGES[edge]
    ratio = r_edge(lo, hi) * (step if where == "beyond" else 1)
    (_, _), typ_rows = table(committed("liberty:typ"), "kl_inv_1", "Y", "A", "cell_rise")
    i, j = 2, 2

    def fn(rows):
        rows[i][j] = typ_rows[i][j] * ratio
        return rows
    probs = ratio_check(write(run_dir, "liberty:slow",
                              set_table(committed("liberty:slow"), "kl_inv_1", "Y", "A", "cell_rise", fn)))
    print(f"{edge} edge {r_edge(lo, hi):.6f}, planted {ratio:.6f}: {probs}")
    if where == "at":
        assert probs == []
    else:
        assert len(probs) == 1 and probs[0].startswith("kl_inv_1 A->Y cell_rise at 0.05 ns, 0.005 pF")
        record_property("caught", f"slow kl_inv_1 cell_rise at 0.05 ns / 0.005 pF with slow/typ "
                                  f"{BEYOND:.2%} {'below' if edge == 'low' else 'above'} the kit's range -> "
                                  f"views corners: {probs[0]}")
