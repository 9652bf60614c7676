"""The sizing loop (make size, kataloop/size.py): each sized cell's committed report starts at its
cell.yaml sizing start and ends at its committed sizes with the cost falling at every step; the moves
stay inside the bounds (a size one step below its bound moves onto it, a size at its bound does not move
past it) and are the same from run to run; and a rerun of the loop from scratch, each candidate laid
out, extracted and simulated, gives the committed sizes by the same steps (kl_inv_1, the cheapest)."""
import os
import random
import re
import subprocess
import sys

import pytest

from kataloop import size, spec
from kataloop.template import ROOT

SIZED = size.sizable()
RERUN = "kl_inv_1"


def trajectory(name):
    """[(step, move, sizes, cost)] from reports/size/<name>.md."""
    text = (size.REPORTS / f"{name}.md").read_text()
    keys = list(spec.load_cell(name).sizing["start"])
    rows = []
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0].isdigit():
            sizes = {k: float(v) for k, v in zip(keys, cells[2:2 + len(keys)])}
            rows.append((int(cells[0]), cells[1], sizes, float(cells[2 + len(keys)])))
    return rows


@pytest.mark.parametrize("name", SIZED)
def test_report_runs_from_start_to_the_committed_sizes(name):
    cell = spec.load_cell(name)
    rows = trajectory(name)
    assert rows, f"reports/size/{name}.md has no trajectory (make size CELLS={name})"
    assert [r[0] for r in rows] == list(range(len(rows)))
    assert rows[0][2] == pytest.approx({k: float(v) for k, v in cell.sizing["start"].items()})
    assert rows[-1][2] == pytest.approx({k: float(v) for k, v in cell.sizes.items()}), \
        f"cells/{name}/cell.yaml sizes are not the report's last step"
    costs = [r[3] for r in rows]
    assert all(b < a for a, b in zip(costs, costs[1:])), costs


def test_moves_at_and_past_the_bounds():
    cell = spec.load_cell(RERUN)
    (k, (lo, hi, step)), = [(k, v) for k, v in sorted(cell.sizing["bounds"].items())][:1]
    below = {**cell.sizes, k: round(hi - step, 3)}
    at = {**cell.sizes, k: hi}
    bottom = {**cell.sizes, k: lo}
    ups = [m[k] for m in size.moves(cell, below, random.Random(0)) if m[k] > below[k]]
    assert hi in ups and all(v <= hi for v in ups)
    assert all(m[k] <= hi for m in size.moves(cell, at, random.Random(0)))
    assert all(m[k] >= lo for m in size.moves(cell, bottom, random.Random(0)))
    assert not any(m[k] > hi + 1e-9 or m[k] < lo - 1e-9 for s in (below, at, bottom)
                   for m in size.moves(cell, s, random.Random(1)))
    assert size.moves(cell, below, random.Random("x")) == size.moves(cell, below, random.Random("x"))


def test_rerun_gives_the_committed_sizes(run_dir):
    """The whole loop again for kl_inv_1, in a build folder of its own."""
    env = dict(os.environ, KL_BUILD=str(run_dir / "build"))
    p = subprocess.run([sys.executable, "-m", "kataloop.size", RERUN, "--no-write"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    print(p.stdout, p.stderr)
    assert p.returncode == 0
    steps = re.findall(rf"^size {RERUN} step (\d+): (.*): cost", p.stdout, re.M)
    final = re.findall(rf"^size {RERUN}: (\S+)$", p.stdout, re.M)
    committed = spec.load_cell(RERUN).sizes
    assert final == [size.tag(committed)]
    assert [m for _, m in steps] == [r[1] for r in trajectory(RERUN)[1:]]


@pytest.mark.parametrize("cell,words", [("kl_nosuch_1", "unknown cell 'kl_nosuch_1'"),
                                        ("kl_tap", "kl_tap has no sizing block")])
def test_bad_cell_one_line(cell, words, run_dir):
    env = dict(os.environ, KL_BUILD=str(run_dir / "build"))
    p = subprocess.run([sys.executable, "-m", "kataloop.size", cell, "--no-write"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(err) == 1 and words in err[0], (p.returncode, err)


@pytest.mark.parametrize("name", ["kl_buf_2", "kl_buf_4"])
def test_buffer_output_stage_is_the_drive_1s(name):
    """A buffer of drive N has N fingers of kl_buf_1's output stage (its spec does not size it): after
    make size moves kl_buf_1's output stage, the others follow it, in sizes and in start."""
    one, cell = spec.load_cell("kl_buf_1"), spec.load_cell(name)
    for k in ("wn_out", "wp_out"):
        assert cell.sizes[k] == one.sizes[k] == cell.sizing["start"][k], (name, k)
        assert k not in cell.sizing["bounds"]
