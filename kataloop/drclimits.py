"""DRC at its limits: test structures drawn from a table of cases (tests/cases/drc_limits.yaml), each
at a kit rule's value and one grid step past it, many cases to one GDS so that one run of the
kit's DRC decides them all; each marker is given to its case by where it lies.

  kit_rules()             {rule: value} from the kit's rule tables (docs/main_rules.md, extra_rules.md)
  draw(table, kind, ...)  the cases of one kind (spacing, enclosure, latchup) into a layout
  write_cases(...)        the same alone in a GDS
  markers(run_dir)        every marker of a DRC run: [(rule, box in um)]
  attribute(marks, where) {case: {rule: count}} and the markers of no case
"""
import ast
import re
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db
import yaml

from . import tools
from .template import load

DOCS = ("main_rules.md", "extra_rules.md")
MARGIN = 0.5          # um around a case's shapes that still counts as the case


def kit_rules():
    """{rule: value} of every rule with a number in the kit's DRC rule tables."""
    docs = tools.pdk() / "libs.tech" / "klayout" / "tech" / "drc" / "docs"
    rules = {}
    for name in DOCS:
        p = docs / name
        if not p.exists():
            tools.fail(f"the kit's DRC rule table is missing: {p}")
        for line in p.read_text().splitlines():
            cols = [c.strip() for c in line.strip().strip("|").split("|")]
            if len(cols) >= 3 and re.fullmatch(r"[A-Za-z0-9]+\.[A-Za-z0-9.]+", cols[0]):
                try:
                    v = float(cols[-1])
                except ValueError:
                    continue
                if rules.setdefault(cols[0], v) != v:
                    tools.fail(f"the kit's rule tables give {cols[0]} two values: {rules[cols[0]]} and {v}")
    if not rules:
        tools.fail(f"no rule values read from {docs}")
    return rules


def load_table(path):
    path = Path(path)
    if not path.exists():
        tools.fail(f"no DRC limit table {path}")
    try:
        return yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        tools.fail(f"{path}: not YAML ({str(e).splitlines()[0]})")


def _value(expr, names):
    """A coordinate: a number, or + - * of numbers and names (rule values with _ for ., and d)."""
    if isinstance(expr, (int, float)):
        return float(expr)

    def ev(n):
        if isinstance(n, ast.Expression):
            return ev(n.body)
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)):
            return float(n.value)
        if isinstance(n, ast.Name):
            if n.id not in names:
                tools.fail(f"DRC limit table: unknown name '{n.id}' in '{expr}'")
            return names[n.id]
        if isinstance(n, ast.UnaryOp) and isinstance(n.op, ast.USub):
            return -ev(n.operand)
        if isinstance(n, ast.BinOp) and isinstance(n.op, (ast.Add, ast.Sub, ast.Mult)):
            a, b = ev(n.left), ev(n.right)
            return a + b if isinstance(n.op, ast.Add) else a - b if isinstance(n.op, ast.Sub) else a * b
        tools.fail(f"DRC limit table: cannot read coordinate '{expr}'")
    try:
        return ev(ast.parse(str(expr), mode="eval"))
    except SyntaxError:
        tools.fail(f"DRC limit table: cannot read coordinate '{expr}'")


def _box(rect, names, grid, where):
    layer, *xy = rect
    if layer not in load().layers or len(xy) != 4:
        tools.fail(f"DRC limit table: {where}: bad rectangle {rect}")
    nm = []
    for v in (_value(e, names) for e in xy):
        n = round(v * 1000)
        if abs(v * 1000 - n) > 1e-6 or n % round(grid * 1000):
            tools.fail(f"DRC limit table: {where}: {v:g} um is off the {grid} um grid")
        nm.append(n)
    x1, y1, x2, y2 = nm
    if x2 <= x1 or y2 <= y1:
        tools.fail(f"DRC limit table: {where}: empty rectangle {rect}")
    return layer, db.Box(x1, y1, x2, y2)


def kind_of(table, kind):
    k = table.get(kind)
    if not isinstance(k, dict) or not k.get("cases"):
        tools.fail(f"DRC limit table: no cases of kind '{kind}'")
    return k


def cases(table, kind, rules=None):
    """[(case id, rule, d in um, passes?)] of one kind: each rule at its value and one grid step past
    it (short of a minimum; beyond a maximum where the kind says past: 1)."""
    rules = rules or kit_rules()
    grid, k = float(table["grid"]), kind_of(table, kind)
    step = grid * int(k.get("past", -1))
    out = []
    for c in k["cases"]:
        if c["rule"] not in rules:
            tools.fail(f"DRC limit table: rule {c['rule']} is not in the kit's rule tables")
        v = rules[c["rule"]]
        out.append((f"{c['rule']}@{v:g}", c["rule"], v, True))
        out.append((f"{c['rule']}@{v + step:g}", c["rule"], round(v + step, 6), False))
    return out


def draw(table, kind, layout, top, origin=(0.0, 0.0), rules=None):
    """The cases of `kind` into `top` of `layout` (dbu 1 nm), from origin (um): a column per rule, its
    case at the limit below and the one past it above, the kind's pitch apart, and a substrate tie
    between the rows in the middle where the kind asks for one.  Returns
    [(case id, rule, d, passes, DBox in um around the case)]."""
    rules = rules or kit_rules()
    k = kind_of(table, kind)
    grid, p = float(table["grid"]), round(float(k["pitch"]) * 1000)
    names = {r.replace(".", "_"): v for r, v in rules.items()}
    layers = {n: layout.layer(*load().layers[n]) for n in load().layers}
    o = db.Vector(round(origin[0] * 1000), round(origin[1] * 1000))
    placed = []
    spec = {c["rule"]: c for c in k["cases"]}
    for n, (cid, rule, d, passes) in enumerate(cases(table, kind, rules)):
        shift = o + db.Vector((n // 2) * p, (n % 2) * p)
        region = db.Box()
        for rect in spec[rule]["shapes"]:
            layer, box = _box(rect, {**names, "d": d}, grid, cid)
            box = box.moved(shift)
            top.shapes(layers[layer]).insert(box)
            region += box
        placed.append((cid, rule, d, passes, region.to_dtype(layout.dbu).enlarged(MARGIN, MARGIN)))
    if k.get("tie"):
        tie = o + db.Vector(round(len(k["cases"]) * p / 2), p // 2)
        for rect in table["tie"]:
            layer, box = _box(rect, names, grid, "tie")
            top.shapes(layers[layer]).insert(box.moved(tie))
    return placed


def write_cases(table, kind, gds, rules=None):
    """The cases of one kind alone in a GDS (top cell drc_limits_<kind>). Returns (top name, placed)."""
    lay = db.Layout()
    lay.dbu = 0.001
    top = lay.create_cell(f"drc_limits_{kind}")
    placed = draw(table, kind, lay, top, rules=rules)
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = gds.with_name(gds.name + ".tmp.gds")
    lay.write(str(tmp))
    tmp.replace(gds)
    return top.name, placed


_NUM = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"


def markers(run_dir):
    """[(rule, DBox in um)] of every item of the DRC run's *_full.lyrdb: the box around its value's
    coordinates (edge pairs, polygons, boxes, edges)."""
    reports = sorted(Path(run_dir).glob("*_full.lyrdb"))
    if not reports:
        tools.fail(f"no DRC report in {run_dir}")
    root = ET.parse(reports[0]).getroot()
    out = []
    for item in root.find("items") if root.find("items") is not None else []:
        rule = (item.findtext("category") or "?").strip().strip("'")
        text = " ".join((v.text or "") for v in item.iter("value"))
        pts = re.findall(rf"({_NUM}),({_NUM})", text)
        if not pts:
            tools.fail(f"{reports[0]}: a {rule} marker without coordinates: {text[:80]!r}")
        xs, ys = [float(x) for x, _ in pts], [float(y) for _, y in pts]
        out.append((rule, db.DBox(min(xs), min(ys), max(xs), max(ys))))
    return out


def attribute(marks, placed):
    """({case id: {rule: count}}, [(rule, box)] of markers on no case or on more than one)."""
    got = {cid: {} for cid, *_ in placed}
    stray = []
    for rule, box in marks:
        hit = [cid for cid, *_, area in placed if area.touches(box)]
        if len(hit) != 1:
            stray.append((rule, box))
            continue
        got[hit[0]][rule] = got[hit[0]].get(rule, 0) + 1
    return got, stray
