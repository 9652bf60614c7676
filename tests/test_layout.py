"""The layout stage (kataloop/layout.py, make layout): the same cells give the same GDS bytes from two
runs (each in a build folder and a process of its own, under different hash seeds), a line per cell as
it runs; a cell that cannot be laid out (tests/cases/cells/kl_badwide: the widest fingers leave no
gate-contact row between the bands) stops the run with one line naming it, its widths and the
conflicts, and leaves neither its earlier GDS nor its extraction, so DRC and LVS then refuse it with one
line naming the missing GDS; and the sizing loop hands each stage the candidate's spec.Cell, so that
nothing else in the process sees its sizes."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from kataloop import spec
from kataloop.template import ROOT

CASES = Path(__file__).parent / "cases" / "cells"
BAD = "kl_badwide"
GOOD_SIZES = {"wn": 0.56, "wp": 0.86}       # kl_badwide's schematic at sizes that can be laid out
SAME = ["kl_nand2_1", "kl_decap_4", "kl_tap"]


def run(args, build, **env):
    e = dict(os.environ, KL_BUILD=str(build), **env)
    return subprocess.run(args, cwd=ROOT, env=e, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def py(*args):
    return [sys.executable, *args]


def errors(stderr):
    return [line for line in stderr.splitlines() if line.startswith("kataloop:")]


def test_two_runs_give_the_same_gds(run_dir):
    """Fixed seeds and loops limited by count: two runs of the layout stage, each in a build folder of its
    own and under another PYTHONHASHSEED (set and dict orders differ), write the same bytes; each prints
    one line per cell as it goes."""
    outs = []
    for k in (1, 2):
        p = run(py("-m", "kataloop.layout", *SAME), run_dir / f"build{k}", PYTHONHASHSEED=str(k))
        assert p.returncode == 0, p.stderr
        lines = p.stdout.splitlines()
        assert len(lines) == len(SAME), lines
        for name, line in zip(SAME, lines):
            assert re.fullmatch(rf"layout {name}: \d+\.\d\d x 3\.36 um(, placement found after \d+ tries)?, \d+\.\d CPU-s -> \S+",
                                line), line
        outs.append({n: (run_dir / f"build{k}" / "cells" / n / f"{n}.gds").read_bytes() for n in SAME})
    for n in SAME:
        assert outs[0][n] == outs[1][n], f"{n}: the two runs wrote different GDS"


@pytest.fixture(scope="module")
def failed(run_root):
    """A build folder where kl_badwide was laid out and extracted at sizes that fit (the GDS and the
    extraction a later stage would read), then laid out at its own sizes, which do not; returns (build,
    the failed run)."""
    build = run_root / "layout_failed" / "build"
    code = (f"from kataloop import layout, paths, pex, spec\n"
            f"layout.generate('kl_tap')\n"
            f"cell = spec.load_cell({BAD!r}, cells_dir={str(CASES)!r}, sizes={GOOD_SIZES!r})\n"
            f"layout.generate(cell)\n"
            f"pex.extract({BAD!r}, paths.BUILD / 'pex', cell=cell)\n")
    p = run(py("-c", code), build)
    assert p.returncode == 0, p.stderr
    for f in ("gds", "pex.spice"):
        assert (build / "cells" / BAD / f"{BAD}.{f}").stat().st_size > 0
    return build, run(py("-m", "kataloop.layout", "--cells-dir", str(CASES), BAD), build)


def test_failed_layout_one_line_and_no_stale_layout(failed):
    """The earlier layout and extraction (made from the candidate's sizes: the loaded Cell reached the
    layout and the extraction's check) are gone after the failure; the run ends non-zero with one line:
    the cell, the widths tried and the conflicts."""
    build, p = failed
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, err)
    assert len(err) == 1, err
    assert re.match(rf"kataloop: error: {BAD}: no layout \(widths \d+\.\d\d to \d+\.\d\d um tried\): "
                    r"no placement could be routed in \d+ tries \(.*fingers too wide: no gate-contact row between the bands",
                    err[0]), err[0]
    assert p.stdout == ""
    assert not (build / "cells" / BAD / f"{BAD}.gds").exists()
    assert not (build / "cells" / BAD / f"{BAD}.pex.spice").exists()
    assert not [f for f in (build / "cells" / BAD).iterdir() if ".tmp" in f.name]


@pytest.mark.parametrize("how", ["module", "make"])
@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_checks_refuse_after_a_failed_layout(failed, check, how):
    """DRC and LVS (the module and its make target) on the cell whose layout failed: non-zero, one line
    naming the missing GDS, and no run of the kit's decks."""
    build, _ = failed
    gds = build / "cells" / BAD / f"{BAD}.gds"
    args = py("-m", f"kataloop.{check}", BAD) if how == "module" else ["make", "--no-print-directory", check,
                                                                       f"CELLS={BAD}"]
    p = run(args, build)
    err = errors(p.stderr)
    assert p.returncode != 0
    assert err == [f"kataloop: error: no layout for {BAD}: {gds} is missing (build the cells first)"], p.stderr
    assert not (build / "checks" / check / BAD / check).exists(), "the kit's deck ran"


def test_candidate_sizes_are_handed_down(monkeypatch, tmp_path):
    """size.evaluate_here loads the candidate with its sizes and hands that Cell to the layout, the
    extraction and the bench; load_cell afterwards, in the same process, still gives cell.yaml's sizes."""
    from kataloop import compare, layout, pex, size
    name = "kl_inv_1"
    committed = yaml.safe_load((spec.CELLS_DIR / name / "cell.yaml").read_text())["sizes"]
    cand = {"wn": 0.41, "wp": 0.66}
    assert all(cand[k] != committed[k] for k in cand)
    seen = {}

    class Laid:
        width = 1440

    def fake_generate(cell, run_dir=None):
        seen.setdefault("layout", []).append(cell)
        return Laid()

    def fake_extract(name_, run_dir, lib=None, dest=None, cell=None):
        seen["pex"] = (name_, cell)
        return tmp_path / "x.pex.spice", 0.0

    def fake_measure(cell, netlist, area, run_dir, corners=None):
        seen["compare"] = cell
        return {"area": area}

    monkeypatch.setattr(layout, "generate", fake_generate)
    monkeypatch.setattr(pex, "extract", fake_extract)
    monkeypatch.setattr(compare, "measure", fake_measure)
    rec = size.evaluate_here(name, cand, tmp_path)
    assert rec["width"] == 1.44
    tap, cell = seen["layout"]
    assert tap == "kl_tap"
    assert isinstance(cell, spec.Cell) and cell.name == name and cell.sizes == cand
    assert {d.name: d.w for d in cell.devices} == {"MN0": cand["wn"], "MP0": cand["wp"]}
    assert seen["pex"] == (name, cell) and seen["compare"] is cell
    again = spec.load_cell(name)
    assert again.sizes == committed
    assert {d.name: d.w for d in again.devices} == {"MN0": committed["wn"], "MP0": committed["wp"]}
    assert not hasattr(spec, "try_sizes") and not hasattr(spec, "_TRIAL")


def test_candidate_that_cannot_be_laid_out(monkeypatch, tmp_path):
    """A candidate whose layout fails costs an error record (and so infinity), and is not extracted."""
    from kataloop import layout, pex, size

    def fake_generate(cell, run_dir=None):
        if not isinstance(cell, str):
            raise layout.LayoutError(f"{cell.name}: no layout (width 1.44 um): test")
        return None

    monkeypatch.setattr(layout, "generate", fake_generate)
    monkeypatch.setattr(pex, "extract", lambda *a, **k: pytest.fail("extracted a candidate with no layout"))
    assert size.evaluate_here("kl_inv_1", {"wn": 0.41, "wp": 0.66}, tmp_path) == \
        {"error": "layout: kl_inv_1: no layout (width 1.44 um): test"}
