"""UNMET.md holds every item of the brief that is not built (tests/cases/brief_items.yaml says how each
is recognised as built), by its key in the first column of the 'Not built' table, and no row for an
item that is built; every cell the brief names has either its folder under cells/ or its row.  The
check itself is tried on made-up cases: a missing row, a stale row and an unknown key must each fail."""
import re
from pathlib import Path

import pytest
import yaml

from kataloop import spec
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
