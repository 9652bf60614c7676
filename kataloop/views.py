"""The views as data: Liberty tables that behave as delays do, corners that differ as the kit's do, and
every view of a cell naming the same pins with the same directions and functions.

    python -m kataloop.views        every check on the committed views (KL_VIEWS); exit 1 on a problem

1. Load: every timing table (cell_rise, cell_fall, rise_transition, fall_transition) of both corners
   rises strictly with load (index_2) in every row (every input slew).
2. Corners: the slow / typical ratio of every cell_rise and cell_fall figure of every arc, point by point
   (the same input slew and load; the arc matched by output, related pin and `when`), lies within the
   range the kit's sg13g2_stdcell shows between its Liberty files of the same two corners
   (sg13g2_stdcell_<corner>.lib, <corner> the template's corners[].liberty, typ_1p20V_25C and
   slow_1p08V_125C): the least and the largest slow / typ ratio over every table point of every
   cell_rise and cell_fall table of every combinational arc (timing_type combinational or unset) of the
   kit's combinational cells (no ff, latch or statetable group), at the points whose slew and load index
   both corners share (every point but those of the tristate buffers' and inverters' data arcs, whose
   load indices differ between the kit's corners).  At the range's edges a ratio passes,
   beyond them (by more than float rounding, 1e-9 relative) it fails.
3. Pins: the names, directions and functions of every cell agree between its cell.yaml and each view:
   both Liberty files (pin direction and function, pg_pin type, related power and ground pins, arcs from
   inputs), the LEF (DIRECTION and USE), the Verilog (ports, output/input, assign), and the CDL and SPICE
   netlists that LVS and ngspice read (kataloop.netlist: .SUBCKT ports, the CDL's *.PININFO, pMOS bulks
   on the power pin and nMOS bulks on the ground pin, and each output's function by a switch-level
   evaluation of the transistors over every input state).  What each view writes for each direction is
   the EXPECT table; a view that does not carry power pins (Verilog) must not carry them.
Every problem is one line naming the cell, the view and the figure.
"""
import argparse
import itertools
import re
import sys
from functools import lru_cache
from pathlib import Path

from . import liberty, netlist, paths, sim, spec, tools
from .template import load

DELAY_TABLES = ("cell_rise", "cell_fall")
FLOAT_SLACK = 1e-9            # relative: a ratio at the range's edge passes after float rounding
VIEWS = ("liberty:typ", "liberty:slow", "lef", "verilog", "cdl", "spice")

# what each view writes for each cell.yaml direction (None: the view does not carry such a pin)
EXPECT = {
    "liberty": {"input": "input", "output": "output", "power": "primary_power", "ground": "primary_ground"},
    "lef": {"input": "INPUT SIGNAL", "output": "OUTPUT SIGNAL", "power": "INOUT POWER", "ground": "INOUT GROUND"},
    "verilog": {"input": "input", "output": "output", "power": None, "ground": None},
    "cdl": {"input": "I", "output": "O", "power": "B", "ground": "B"},
    "spice": {"input": "port", "output": "port", "power": "port", "ground": "port"},
}


# ---------------------------------------------------------------- Boolean expressions

_TOKEN = re.compile(r"\s*(1'b[01]|[A-Za-z_]\w*|[01]|[!~&*|+^()'])")
_OPERAND = re.compile(r"1'b[01]|[A-Za-z_]\w*|[01]")
_NOT, _AND, _OR, _XOR = "!~", "&*", "|+", "^"


def compile_expr(text):
    """A function of Liberty (! & | ^, also * +, a postfix ' for not and a space for and), cell.yaml
    (! & |) or Verilog (~ & | ^, 1'b0/1'b1) syntax, as (callable on {pin: 0/1} -> 0/1, set of names).
    Precedence: not, and, xor, or."""
    toks, pos = [], 0
    text = str(text)
    while pos < len(text.rstrip()):
        m = _TOKEN.match(text, pos)
        if not m:
            raise ValueError(f"cannot read '{text[pos:].strip()[:20]}' in '{text}'")
        toks.append(m.group(1))
        pos = m.end()
    names = set()
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take():
        nonlocal i
        i += 1
        return toks[i - 1]

    def atom():
        e = operand()
        while peek() == "'":                       # Liberty's postfix not
            take()
            e = (lambda a: lambda v: 1 - a(v))(e)
        return e

    def operand():
        t = take() if peek() is not None else None
        if t is None:
            raise ValueError(f"'{text}' ends early")
        if t in _NOT:
            a = atom()
            return lambda v: 1 - a(v)
        if t == "(":
            e = disj()
            if peek() != ")":
                raise ValueError(f"unbalanced parentheses in '{text}'")
            take()
            return e
        if t in ("0", "1", "1'b0", "1'b1"):
            c = int(t[-1])
            return lambda v: c
        if re.fullmatch(r"[A-Za-z_]\w*", t):
            names.add(t)
            return lambda v: int(v[t])
        raise ValueError(f"unexpected '{t}' in '{text}'")

    def starts_operand(t):                         # Liberty's and by juxtaposition: "A B" is A&B
        return t is not None and (t == "(" or t in _NOT or bool(_OPERAND.fullmatch(t)))

    def chain(sub, ops, op, juxtaposed=False):
        def parse():
            left = sub()
            while peek() is not None and (peek() in ops or juxtaposed and starts_operand(peek())):
                if peek() in ops:
                    take()
                right = sub()
                left = (lambda a, b: lambda v: op(a(v), b(v)))(left, right)
            return left
        return parse

    conj = chain(atom, _AND, lambda a, b: a & b, juxtaposed=True)
    xor = chain(conj, _XOR, lambda a, b: a ^ b)
    disj = chain(xor, _OR, lambda a, b: a | b)
    if not toks:
        raise ValueError("empty function")
    f = disj()
    if i != len(toks):
        raise ValueError(f"unexpected '{toks[i]}' in '{text}'")
    return f, names


def truth_table(expr, inputs):
    """The function's value over sim.states order of `inputs` (first input the MSB), or a problem text."""
    try:
        f, names = compile_expr(expr)
    except ValueError as e:
        return str(e)
    unknown = sorted(names - set(inputs))
    if unknown:
        return f"'{expr}' names {', '.join(unknown)}, not an input"
    n = len(inputs)
    return tuple(f({p: (k >> (n - 1 - j)) & 1 for j, p in enumerate(inputs)}) for k in range(2 ** n))


def _table_text(tt, inputs):
    """A short form of a truth table for messages: the input states where it is 1."""
    if isinstance(tt, str):
        return tt
    ones = [k for k, v in enumerate(tt) if v]
    return f"1 at states {ones} of ({', '.join(inputs)})" if inputs else f"constant {tt[0]}"


# ---------------------------------------------------------------- Liberty tables

def timing_tables(lib, kinds=liberty.TIME_TABLES):
    """{(cell, out, related_pin, when, kind): (index_1, index_2, values)} of every timing group."""
    out = {}
    for c in lib["groups"]:
        if c["type"] != "cell":
            continue
        for p in c["groups"]:
            if p["type"] != "pin":
                continue
            for t in p["groups"]:
                if t["type"] != "timing":
                    continue
                for tab in t["groups"]:
                    if tab["type"] not in kinds:
                        continue
                    key = (c["args"][0], p["args"][0], t["attrs"].get("related_pin", ""),
                           t["attrs"].get("when", ""), tab["type"])
                    cx = tab["complex"]
                    if "index_1" not in cx or "index_2" not in cx or "values" not in cx:
                        tools.fail(f"Liberty {'/'.join(key)}: a table without index_1, index_2 and values")
                    out[key] = (liberty._floats(cx["index_1"][0][0]), liberty._floats(cx["index_2"][0][0]),
                                [liberty._floats(r) for r in cx["values"][0]])
    return out


def _arc(key):
    cell, out, pin, when, kind = key
    return f"{cell} {pin}->{out}{' when ' + when if when else ''} {kind}"


def monotone_problems(lib, label):
    """Every timing table rises strictly with load at every slew."""
    probs = []
    for key, (i1, i2, vals) in sorted(timing_tables(lib).items()):
        if len(vals) != len(i1) or any(len(r) != len(i2) for r in vals):
            probs.append(f"{label}: {_arc(key)}: {len(vals)} rows for {len(i1)} slews / {len(i2)} loads")
            continue
        if any(b <= a for a, b in zip(i2, i2[1:])):
            probs.append(f"{label}: {_arc(key)}: load index {i2} does not rise")
        for i, row in enumerate(vals):
            for j in range(len(row) - 1):
                if not row[j + 1] > row[j]:
                    probs.append(f"{label}: {_arc(key)} at slew {i1[i]:g} ns: {row[j + 1]:g} at "
                                 f"{i2[j + 1]:g} pF is not above {row[j]:g} at {i2[j]:g} pF")
    return probs


def _same(x, y):
    return abs(x - y) <= FLOAT_SLACK * max(abs(x), abs(y))


def ratios(typ, slow, kinds=DELAY_TABLES, matching_only=False):
    """[(slow / typ, key, slew, load)] for every point of every arc in both, and problem lines for arcs
    that are in one corner only or whose indices differ.  matching_only: where the corners' indices
    differ, take the points whose slew and load are in both (the kit's tristate buffers index their
    loads differently in each corner) instead of a problem."""
    a, b = timing_tables(typ, kinds), timing_tables(slow, kinds)
    out, probs = [], []
    for key in sorted(set(a) | set(b)):
        if key not in a or key not in b:
            probs.append(f"{_arc(key)}: only in the {'typical' if key in a else 'slow'} Liberty")
            continue
        (i1, i2, t), (j1, j2, s) = a[key], b[key]
        if (i1, i2) != (j1, j2) and not matching_only:
            probs.append(f"{_arc(key)}: the corners' table indices differ")
            continue
        for (i, x), (j, y) in itertools.product(enumerate(i1), enumerate(i2)):
            ii = next((k for k, v in enumerate(j1) if _same(v, x)), None)
            jj = next((k for k, v in enumerate(j2) if _same(v, y)), None)
            if ii is None or jj is None:
                continue
            if t[i][j] <= 0:
                probs.append(f"{_arc(key)} at {x:g} ns, {y:g} pF: typical delay {t[i][j]:g} is not > 0")
                continue
            out.append((s[ii][jj] / t[i][j], key, x, y))
    return out, probs


def corner_file(lib_name, corner):
    return f"{lib_name}_{load().corners[corner].liberty}.lib"


def kit_lib(corner):
    """The kit's sg13g2_stdcell Liberty file of a template corner (the same voltage and temperature)."""
    p = tools.pdk() / "libs.ref" / "sg13g2_stdcell" / "lib" / corner_file("sg13g2_stdcell", corner)
    if not p.exists():
        tools.fail(f"the kit's Liberty file for the {corner} corner is missing: {p}")
    return p


def _kit_combinational(lib):
    """A copy of the kit library holding its combinational cells and combinational arcs only."""
    cells = []
    for c in lib["groups"]:
        if c["type"] != "cell" or any(g["type"] in ("ff", "latch", "statetable") for g in c["groups"]):
            continue
        pins = []
        for p in c["groups"]:
            if p["type"] == "pin":
                keep = [t for t in p["groups"] if t["type"] != "timing"
                        or t["attrs"].get("timing_type", "combinational") == "combinational"]
                p = dict(p, groups=keep)
            pins.append(p)
        cells.append(dict(c, groups=pins))
    return dict(lib, groups=cells)


@lru_cache(maxsize=None)
def kit_range():
    """(least, largest) slow / typ delay ratio of the kit's combinational arcs, and a line saying where each
    is and over how many points and cells it was taken."""
    libs = {}
    for c in ("typ", "slow"):
        p = kit_lib(c)
        lib = liberty.parse(p)
        corner = sim.Corner(c)
        if abs(float(lib["attrs"].get("nom_voltage", "nan")) - corner.vdd) > 1e-9 or \
                abs(float(lib["attrs"].get("nom_temperature", "nan")) - corner.temp) > 1e-9:
            tools.fail(f"{p}: not {corner.vdd:g} V {corner.temp:g} C (the template's {c} corner)")
        libs[c] = _kit_combinational(lib)
    rs, probs = ratios(libs["typ"], libs["slow"], matching_only=True)
    if probs or not rs:
        tools.fail(f"the kit's Liberty corners do not pair up: {(probs or ['no combinational arc'])[0]}")
    lo, hi = min(rs), max(rs)
    ncells = len({r[1][0] for r in rs})

    def where(r):
        return f"{_arc(r[1])} at {r[2]:g} ns, {r[3]:g} pF"
    desc = (f"kit sg13g2_stdcell slow/typ delay ratio {lo[0]:.4f} ({where(lo)}) to {hi[0]:.4f} ({where(hi)}), "
            f"over {len(rs)} cell_rise/cell_fall points of {ncells} combinational cells")
    return lo[0], hi[0], desc


def outside(r, lo, hi):
    """Is a ratio outside [lo, hi] by more than float rounding?"""
    return r < lo * (1 - FLOAT_SLACK) or r > hi * (1 + FLOAT_SLACK)


def ratio_problems(typ, slow, lo, hi):
    """Problem lines: arcs whose slow / typ delay ratio at a table point lies outside [lo, hi]."""
    rs, probs = ratios(typ, slow)
    for r, key, s, l in rs:
        if outside(r, lo, hi):
            probs.append(f"{_arc(key)} at {s:g} ns, {l:g} pF: slow/typ {r:.4f} outside the kit's "
                         f"{lo:.4f}..{hi:.4f}")
    return probs


# ---------------------------------------------------------------- the pins of each view
# Each reader gives {cell: {"pins": {pin: what the view writes}, "function": {out: truth table or text},
# "notes": [problem lines of that view alone]}} for the cells it holds.

def _entry():
    return {"pins": {}, "function": {}, "notes": [], "inputs": None}


def liberty_pins(path, cells):
    lib = liberty.parse(path)
    res = {}
    for c in lib["groups"]:
        if c["type"] != "cell":
            continue
        name = c["args"][0]
        e = res[name] = _entry()
        ins = [p["args"][0] for p in c["groups"] if p["type"] == "pin" and p["attrs"].get("direction") == "input"]
        e["inputs"] = ins
        power = {p["args"][0] for p in c["groups"] if p["type"] == "pg_pin"}
        for p in c["groups"]:
            if p["type"] == "pg_pin":
                e["pins"][p["args"][0]] = p["attrs"].get("pg_type", "(no pg_type)")
            elif p["type"] == "pin":
                pin = p["args"][0]
                e["pins"][pin] = p["attrs"].get("direction", "(no direction)")
                if "function" in p["attrs"]:
                    e["function"][pin] = p["attrs"]["function"]
                for k in ("related_power_pin", "related_ground_pin"):
                    v = p["attrs"].get(k)
                    if v is not None and v not in power:
                        e["notes"].append(f"pin {pin} {k} {v} is not a pg_pin of the cell")
                for t in p["groups"]:
                    rp = t["attrs"].get("related_pin")
                    if t["type"] in ("timing", "internal_power") and rp not in ins:
                        e["notes"].append(f"pin {pin} has a {t['type']} arc from {rp}, not an input pin")
    return res


def lef_pins(path, cells):
    res, macro, pin = {}, None, None
    for line in Path(path).read_text().splitlines():
        tok = line.replace(";", " ").split()
        if not tok:
            continue
        if tok[0] == "MACRO" and len(tok) > 1:
            macro = tok[1]
            res[macro] = _entry()
            res[macro]["_raw"] = {}
        elif macro and tok[0] == "PIN" and len(tok) > 1:
            pin = tok[1]
            res[macro]["_raw"][pin] = {}
        elif macro and pin and tok[0] in ("DIRECTION", "USE") and len(tok) > 1:
            res[macro]["_raw"][pin][tok[0]] = tok[1]
        elif tok[0] == "END" and len(tok) > 1:
            if tok[1] == pin:
                pin = None
            elif tok[1] == macro:
                macro = None
    for e in res.values():
        e["pins"] = {p: f"{d.get('DIRECTION', '(no DIRECTION)')} {d.get('USE', '(no USE)')}"
                     for p, d in e.pop("_raw").items()}
    return res


def verilog_pins(path, cells):
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    res = {}
    for m in re.finditer(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S):
        name, ports, body = m.group(1), [p.strip() for p in m.group(2).split(",") if p.strip()], m.group(3)
        e = res[name] = _entry()
        decl = {}
        for d in re.finditer(r"\b(input|output|inout)\b([^;]*);", body):
            for p in d.group(2).split(","):
                if p.strip():
                    decl[p.strip()] = d.group(1)
        for p in ports:
            e["pins"][p] = decl.get(p, "(not declared)")
        for p in sorted(set(decl) - set(ports)):
            e["notes"].append(f"{p} is declared {decl[p]} but is not a port")
        e["inputs"] = [p for p in ports if decl.get(p) == "input"]
        body = re.sub(r"\bspecify\b.*?\bendspecify\b", "", body, flags=re.S)
        for a in re.finditer(r"\bassign\s+(\w+)\s*=\s*([^;]*);", body):
            e["function"][a.group(1)] = a.group(2).strip()
    return res


def netlist_text(flavour, name):
    """The CDL or SPICE text of a cell as the project writes it for LVS and simulation."""
    return getattr(netlist, flavour)(spec.load_cell(name))


def _netlist_entry(text, flavour):
    """One cell's CDL/SPICE text: ports, directions (CDL *.PININFO), devices."""
    e = _entry()
    ports, devices, info = None, [], {}
    for line in sim._logical_lines(text):
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            ports = [p for p in tok[2:] if "=" not in p]
        elif tok[0].upper() == "*.PININFO":
            for t in tok[1:]:
                p, _, d = t.partition(":")
                info[p] = d
        elif tok[0][0].upper() in "MX" and len(tok) >= 6 and re.search(r"[np]mos$", tok[5]):
            devices.append((tok[0], tok[1], tok[2], tok[3], tok[4], "p" if tok[5].endswith("pmos") else "n"))
    if ports is None:
        e["notes"].append("no .subckt line")
        ports = []
    if flavour == "cdl":
        e["pins"] = {p: info.get(p, "(not in *.PININFO)") for p in ports}
        for p in sorted(set(info) - set(ports)):
            e["notes"].append(f"*.PININFO names {p}, not a port")
    else:
        e["pins"] = {p: "port" for p in ports}
    e["devices"] = devices
    return e


def netlist_pins(flavour, cells, texts=None):
    """{cell: entry} of the CDL or SPICE netlists (texts: {cell: text} standing in for the project's)."""
    res = {}
    for name in cells:
        text = (texts or {}).get(name) or netlist_text(flavour, name)
        res[name] = _netlist_entry(text, flavour)
    return res


def switch_level(devices, rails, inputs):
    """Node values of a transistor netlist with rails {node: 0/1} and inputs {node: 0/1} held: nMOS conduct
    on a gate at 1, pMOS at 0; a node takes the value of the held nodes it is joined to by conducting
    devices (None where they disagree, or where a device of unknown gate might join it to another value);
    a node joined to none keeps its value.  Diode-connected devices (gate on drain or source, the other
    terminal on a rail) start their node at that rail.  Iterates to a fixed point (count-limited)."""
    held = dict(rails, **inputs)
    val = {}
    for _, d, g, s, b, t in devices:
        for n in (d, g, s):
            val.setdefault(n, held.get(n))
        for node, other in ((d, s), (s, d)):
            if g == node and other in rails:
                val[node] = rails[other]

    def conducts(t, g):
        v = val.get(g)
        return None if v is None else (v == 1) == (t == "n")

    nodes = sorted(val)
    for _ in range(len(nodes) + 2):
        definite, possible = {}, {}
        for graph, take in ((definite, (True,)), (possible, (True, None))):
            for n in nodes:
                graph[n] = set()
            for _, d, g, s, b, t in devices:
                if conducts(t, g) in take:
                    graph[d].add(s)
                    graph[s].add(d)

        def reach(graph, start):
            seen, todo, drivers = {start}, [start], set()
            while todo:
                n = todo.pop()
                for m in graph[n]:
                    if m in held:
                        drivers.add(held[m])
                    elif m not in seen:
                        seen.add(m)
                        todo.append(m)
            return seen, drivers

        new = dict(val)
        for n in nodes:
            if n in held:
                continue
            group, dv = reach(definite, n)
            _, pv = reach(possible, n)
            if len(dv) == 1 and pv <= dv:
                new[n] = dv.pop()
            elif not dv and not pv and len({val[m] for m in group}) == 1:
                new[n] = val[n]
            else:
                new[n] = None
        if new == val:
            break
        val = new
    return val


def netlist_functions(e, cell):
    """Each output's truth table by switch-level evaluation of the netlist entry's devices (outputs only;
    problems about the rails go to the entry's notes)."""
    power = [p for p, d in cell.pins.items() if d == "power"]
    ground = [p for p, d in cell.pins.items() if d == "ground"]
    for name, d, g, s, b, t in e["devices"]:
        want = power if t == "p" else ground
        if b not in want:
            e["notes"].append(f"{name}: {'p' if t == 'p' else 'n'}MOS bulk on {b}, not on the "
                              f"{'power' if t == 'p' else 'ground'} pin {'/'.join(want) or '(none)'}")
    if not e["devices"] or not cell.outputs:
        return
    rails = {**{p: 1 for p in power}, **{p: 0 for p in ground}}
    tables = {o: [] for o in cell.outputs}
    for st in sim.states(cell):
        val = switch_level(e["devices"], rails, st)
        for o in cell.outputs:
            tables[o].append(val.get(o))
    for o, tt in tables.items():
        bad = [k for k, v in enumerate(tt) if v is None]
        e["function"][o] = (f"undetermined (no single driver) at input states {bad}" if bad else tuple(tt))


def read_views(files=None, cells=None, texts=None):
    """{view: {cell: entry}} of the committed views.  files: {view: path} standing in for views/...;
    texts: {"cdl"|"spice": {cell: text}} standing in for the project's netlists."""
    cells = cells or spec.names()
    lib = load().library
    default = {"liberty:typ": paths.VIEWS / corner_file(lib, "typ"),
               "liberty:slow": paths.VIEWS / corner_file(lib, "slow"),
               "lef": paths.VIEWS / f"{lib}.lef", "verilog": paths.VIEWS / f"{lib}.v"}
    files = dict(default, **(files or {}))
    for v, p in files.items():
        if not Path(p).exists():
            tools.fail(f"{v} view not found: {p}")
    out = {}
    for v in VIEWS:
        kind = v.split(":")[0]
        if kind == "liberty":
            out[v] = liberty_pins(files[v], cells)
        elif kind == "lef":
            out[v] = lef_pins(files[v], cells)
        elif kind == "verilog":
            out[v] = verilog_pins(files[v], cells)
        else:
            out[v] = netlist_pins(kind, cells, (texts or {}).get(kind))
    return out


def pin_problems(views, cells=None):
    """Problem lines: each view of each cell against its cell.yaml."""
    probs = []
    for name in cells or spec.names():
        cell = spec.load_cell(name)
        want_tt = {o: truth_table(f, cell.inputs) for o, f in cell.function.items()}
        for v, entries in views.items():
            kind = v.split(":")[0]
            where = f"{name} {v}"
            e = entries.get(name)
            if e is None:
                probs.append(f"{where}: no such cell in the view")
                continue
            if kind in ("cdl", "spice"):
                netlist_functions(e, cell)
            probs += [f"{where}: {n}" for n in e["notes"]]
            want = {p: EXPECT[kind][d] for p, d in cell.pins.items() if EXPECT[kind][d] is not None}
            for p in sorted(set(want) | set(e["pins"])):
                if p not in e["pins"]:
                    probs.append(f"{where}: pin {p} ({cell.pins[p]} in cell.yaml) is missing")
                elif p not in cell.pins:
                    probs.append(f"{where}: pin {p} ({e['pins'][p]}) is not a pin of cell.yaml")
                elif p not in want:
                    probs.append(f"{where}: pin {p} ({e['pins'][p]}) is cell.yaml's {cell.pins[p]} pin, "
                                 f"which this view does not carry")
                elif e["pins"][p] != want[p]:
                    probs.append(f"{where}: pin {p} is {e['pins'][p]}, cell.yaml's {cell.pins[p]} is {want[p]}")
            if kind not in ("liberty", "verilog", "cdl", "spice"):
                continue
            if kind in ("cdl", "spice") and not e["devices"]:
                continue
            inputs = cell.inputs
            for o in sorted(set(want_tt) | set(e["function"])):
                if o not in want_tt:
                    probs.append(f"{where}: {o} has a function ({e['function'][o]}) but is not an output of cell.yaml")
                    continue
                if o not in e["function"]:
                    probs.append(f"{where}: output {o} has no function")
                    continue
                got = e["function"][o]
                tt = got if isinstance(got, tuple) else truth_table(got, inputs)
                if tt != want_tt[o]:
                    shown = got if isinstance(got, str) else _table_text(tt, inputs)
                    probs.append(f"{where}: function of {o} is {shown}, not cell.yaml's {cell.function[o]} "
                                 f"({_table_text(want_tt[o], inputs)})")
    return probs


# ---------------------------------------------------------------- all checks

def lib_path(corner, files=None):
    return Path((files or {}).get(f"liberty:{corner}") or paths.VIEWS / corner_file(load().library, corner))


def check(files=None, texts=None):
    """Every problem line of the three checks, and a summary line per check."""
    probs, summary = [], []
    libs = {}
    for c in ("typ", "slow"):
        p = lib_path(c, files)
        libs[c] = liberty.parse(p)
        m = monotone_problems(libs[c], p.name)
        probs += m
        summary.append(f"load: {p.name}: {len(timing_tables(libs[c]))} timing tables, "
                       f"{len(m)} not rising with load")
    lo, hi, desc = kit_range()
    rs, _ = ratios(libs["typ"], libs["slow"])
    r = ratio_problems(libs["typ"], libs["slow"], lo, hi)
    probs += r
    if rs:
        summary.append(f"corners: ours {min(rs)[0]:.4f}..{max(rs)[0]:.4f} over {len(rs)} points; {desc}; "
                       f"{len(r)} outside")
    pp = pin_problems(read_views(files, texts=texts))
    probs += pp
    summary.append(f"pins: {len(spec.names())} cells in {len(VIEWS)} views and cell.yaml, {len(pp)} disagreement(s)")
    return probs, summary


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m kataloop.views", description=__doc__.splitlines()[0])
    ap.parse_args(argv)
    probs, summary = check()
    for p in probs:
        print(p)
    for s in summary:
        print(s)
    return 1 if probs else 0


if __name__ == "__main__":
    tools.entry(main)
