"""UNMET.md holds every item of the brief that is not built (tests/cases/brief_items.yaml says how each
is recognised as built), by its key in the first column of the 'Not built' table, and no row for an
item that is built; every cell the brief names has either its folder under cells/ or its row.  Its
'Figures not met' table has a row '<cell> <figure>' for exactly the cell.yaml targets that the committed
reports/compare.md (reproduced by tests/test_compare.py) does not meet at some corner and load, with the
measured worst ratio in it.  The checks themselves are tried on made-up cases: a missing row, a stale
row and an unknown key must each fail, and a figure at its target passes where one just past it fails."""
import re
from pathlib import Path

import pytest
import yaml

from kataloop import bound, compare, spec
from kataloop.template import ROOT

ITEMS = yaml.safe_load((Path(__file__).parent / "cases" / "brief_items.yaml").read_text())


def rows(text, heading):
    """First-column keys of the table under `## heading`."""
    part = text.split(f"## {heading}", 1)
    assert len(part) == 2, f"UNMET.md has no '## {heading}' section"
    keys = []
    for line in part[1].split("\n## ", 1)[0].splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] not in ("key", "what") and not set(cells[0]) <= set("-"):
            keys.append(cells[0])
    return keys


def built(rule, root=ROOT, cells=None):
    (how, what), = rule.items()
    cells = spec.names() if cells is None else cells
    if how == "cell":
        return (root / "cells" / what / "cell.yaml").exists()
    if how == "path":
        return (root / what).exists()
    if how == "make_target":
        mk = [root / "Makefile"] + sorted((root / "mk").glob("*.mk"))
        return any(re.search(rf"^{re.escape(what)}\s*:", p.read_text(), re.M) for p in mk if p.exists())
    if how == "cell_kind":
        return any(spec.load_cell(c).kind == what for c in cells)
    if how == "cell_name":
        return any(re.search(what, c) for c in cells)
    raise AssertionError(f"unknown built_when {how}")


def problems(unmet_text, items, root=ROOT):
    keys = rows(unmet_text, "Not built")
    known = {i["key"] for i in items}
    out = [f"row '{k}' names no item of tests/cases/brief_items.yaml" for k in keys if k not in known]
    for i in items:
        done = built(i["built_when"], root)
        if not done and i["key"] not in keys:
            out.append(f"{i['key']} is not built ({i['built_when']}) and has no row in UNMET.md")
        if done and i["key"] in keys:
            out.append(f"{i['key']} is built ({i['built_when']}) but still has its row in UNMET.md")
    return out


def test_unmet_lists_exactly_what_is_not_built():
    text = (ROOT / "UNMET.md").read_text()
    p = problems(text, ITEMS)
    assert p == [], "\n".join(p)
    rows(text, "Figures not met")                  # the section is there (it may be empty)


def test_every_cell_the_brief_names_is_a_folder_or_a_row():
    text = (ROOT / "UNMET.md").read_text()
    for i in ITEMS:
        if "cell" in i["built_when"]:
            name = i["built_when"]["cell"]
            assert (ROOT / "cells" / name).is_dir() or i["key"] in rows(text, "Not built"), name


@pytest.mark.parametrize("damage", ["missing_row", "stale_row", "unknown_key"])
def test_check_catches(damage):
    text = (ROOT / "UNMET.md").read_text()
    if damage == "missing_row":
        bad = "\n".join(l for l in text.splitlines() if not l.startswith("| kl_isel_1 "))
        want = "kl_isel_1 is not built"
    elif damage == "stale_row":
        bad = text.replace("| kl_isel_1 |", "| kl_dxor2_1 | x | x | x | x |\n| kl_isel_1 |", 1)
        want = "kl_dxor2_1 is built"
    else:
        bad = text.replace("| kl_isel_1 |", "| kl_isel_9 |", 1)
        want = "row 'kl_isel_9'"
    p = problems(bad, ITEMS)
    print(p)
    assert any(want in x for x in p), p


# ---------------------------------------------------------------- figures not met

def worst(report, name, figure):
    """The worst ratio ours / kit of a figure in a reports/compare.md table (area: its one column)."""
    row = report[name]
    return max(v[0] for k, v in row.items() if k == figure or k.endswith(f" {figure}"))


def unmet_figures(report, cells=None):
    """{'<cell> <figure>': (worst ratio, target)} for every target not met."""
    out = {}
    for n in cells or spec.names():
        c = spec.load_cell(n)
        for fig, target in c.targets.items():
            m = worst(report, n, fig)
            if m > target:
                out[f"{n} {fig}"] = (m, target)
    return out


def unmet_sites(bound_rows):
    """{'<cell> sites': (reached sites, limit sites)} for every cell of reports/bound.md (make bound) whose
    width is past its limit (its diffusion-sharing bound plus the template's margin, at most its
    cell.yaml max_sites)."""
    return {f"{c} sites": (int(r["reached sites"]), int(r["limit sites"]))
            for c, r in bound_rows.items() if int(r["reached sites"]) > int(r["limit sites"])}


def committed_bound():
    return bound.read_report(bound.REPORT.read_text())


def figure_problems(unmet_text, report, bound_rows=None):
    rows_ = {}
    part = unmet_text.split("## Figures not met", 1)[1].split("\n## ", 1)[0]
    for line in part.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] != "what" and not set(cells[0]) <= set("-"):
            rows_[cells[0]] = cells
    want = unmet_figures(report)
    sites = unmet_sites(committed_bound() if bound_rows is None else bound_rows)
    out = [f"'{k}' is met or not a target, but has a row" for k in rows_ if k not in want and k not in sites]
    for k, (m, t) in sites.items():
        if k not in rows_:
            out.append(f"{k}: {m} sites against at most {t} is not met and has no row")
        elif f"{m} sites" not in rows_[k][1] or f"<= {t} sites" not in rows_[k][2]:
            out.append(f"{k}: the row does not say {m} sites measured, <= {t} sites target")
    for k, (m, t) in want.items():
        if k not in rows_:
            out.append(f"{k}: {m:.3f}x against {t:g}x is not met and has no row")
        elif f"{m:.3f}x" not in rows_[k][1] or f"{t:g}x" not in rows_[k][2]:
            out.append(f"{k}: the row does not say {m:.3f}x measured, {t:g}x target")
    return out


def committed_report():
    return compare.read_report((ROOT / "reports" / "compare.md").read_text())


def test_figures_not_met_are_listed():
    p = figure_problems((ROOT / "UNMET.md").read_text(), committed_report())
    assert p == [], "\n".join(p)


def test_figure_at_its_target_passes_and_just_past_fails():
    rep = committed_report()
    name = next(n for n in spec.names() if "area" in spec.load_cell(n).targets)
    target = spec.load_cell(name).targets["area"]
    key = next(k for k in rep[name] if k == "area")
    for ratio, unmet in ((target, False), (target * 1.001, True), (target * 0.999, False)):
        rep[name][key] = (ratio,) + rep[name][key][1:]
        assert (f"{name} area" in unmet_figures(rep, [name])) == unmet, ratio


def test_sites_at_the_limit_pass_and_just_past_fail():
    """A cell one site past its limit needs its row; at its limit it must have none; both orders of
    two cells (one past, one at) are told apart."""
    rows_ = committed_bound()
    a, b = sorted(rows_)[:2]
    text = (ROOT / "UNMET.md").read_text()
    for ra, rb in ((1, 0), (0, 1)):
        fake = {c: dict(r) for c, r in rows_.items()}
        for c, past in ((a, ra), (b, rb)):
            fake[c]["reached sites"] = str(int(fake[c]["limit sites"]) + past)
        got = unmet_sites(fake)
        assert (f"{a} sites" in got, f"{b} sites" in got) == (bool(ra), bool(rb))
        past = a if ra else b
        p = figure_problems(text, committed_report(), fake)
        assert any(f"{past} sites:" in x and "has no row" in x for x in p), p
