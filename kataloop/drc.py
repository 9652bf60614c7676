"""DRC with the kit's run_drc.py (--no_density, extra rules on; nothing waived).

    python -m kataloop.drc [CELL ...]      each cell as kl_tap | cell | kl_tap, and (no CELL named)
                                           the abutment array of all cells

Per-rule counts are read from the run's *_full.lyrdb.  Exit code 1 when any rule is violated.
Runs go to build/checks/drc/<target>/; KL_JOBS (default 2) runs that many at once.
"""
import os
import re
import sys
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import arrays, paths, spec, tools


@dataclass
class DrcResult:
    target: str
    counts: dict = field(default_factory=dict)   # rule -> number of violations
    run_dir: Path = None
    seconds: float = 0.0
    where: dict = field(default_factory=dict)    # rule -> first violation's location

    @property
    def clean(self):
        return not self.counts

    def line(self):
        if self.clean:
            return f"drc {self.target}: clean ({self.seconds:.0f} s)"
        rules = ", ".join(f"{r}={n} [{self.where.get(r, '')}]" for r, n in sorted(self.counts.items()))
        return f"drc {self.target}: {sum(self.counts.values())} violation(s): {rules}  [{self.run_dir}]"


def jobs():
    try:
        return max(1, int(os.environ.get("KL_JOBS", "2")))
    except ValueError:
        tools.fail(f"KL_JOBS={os.environ['KL_JOBS']!r} is not a number")


def run_drc_py():
    p = tools.pdk() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not p.exists():
        tools.fail(f"the kit's run_drc.py is missing: {p}")
    return p


# KLayout 0.30.8 sometimes dies with a signal while it tears down a deep-mode run (seen once in a
# few runs of a routed block with 4 threads; its crash log shows DeepShapeStore's destructor).
# run_drc.py then stops between decks, so such a run decides nothing: it is run again, at most
# CRASH_RUNS times in all.
CRASH_RUNS = 2


def crashed(log_text):
    """Did KLayout die from a signal in this run_drc.py run?"""
    return "Crash log written" in log_text or re.search(r"returned non-zero exit status (-\d+|1[1-9]\d?|[2-9]\d\d)", log_text) is not None


def parse_lyrdb(path, where=None):
    """{rule: count} of the items in a KLayout report database (multiplicity counted).
    where: a dict that receives {rule: first item's value text} (its location)."""
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as e:
        tools.fail(f"{path}: cannot read DRC report ({e})")
    counts = {}
    items = root.find("items")
    for item in (items if items is not None else []):
        cat = (item.findtext("category") or "?").strip().strip("'")
        mult = int(item.findtext("multiplicity") or 1)
        counts[cat] = counts.get(cat, 0) + mult
        if where is not None and cat not in where:
            where[cat] = (item.findtext("values/value") or "").strip()
    return counts


def run(gds, topcell, run_dir, target=None, threads=1):
    """Run the kit's DRC on gds/topcell in run_dir; return a DrcResult.  threads: KLayout threads
    (run_drc.py's --density_thr, which also sets the deep-mode threads; by default it takes every
    core, which oversubscribes parallel runs, and 8 threads once crashed KLayout on a block)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    for attempt in range(CRASH_RUNS):
        for old in run_dir.glob("*.lyrdb"):
            old.unlink()
        rc, out = tools.run([tools.python_exe(), str(run_drc_py()), f"--path={gds}", f"--topcell={topcell}",
                             f"--run_dir={run_dir}", "--no_density", f"--density_thr={threads}"],
                            cwd=run_dir, log=run_dir / "run_drc.out")
        if not crashed(out):
            break
    else:
        tools.fail(f"KLayout crashed in all {CRASH_RUNS} runs of run_drc.py on {topcell}; see {run_dir}/run_drc.out")
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if not reports:
        tools.fail(f"run_drc.py wrote no report for {topcell} (exit {rc}; see {run_dir}/run_drc.out)")
    where = {}
    counts = parse_lyrdb(reports[0], where)
    if rc not in (0, 1) or (rc == 1) != bool(counts):
        tools.fail(f"run_drc.py exit {rc} disagrees with its report ({sum(counts.values())} violations) "
                   f"for {topcell}; see {run_dir}/run_drc.out")
    return DrcResult(target or topcell, counts, run_dir, time.monotonic() - t0, where)


def prepare_tapped(name, run_dir, lib=None):
    """Write kl_tap | name | kl_tap; return run() arguments."""
    lib = lib or arrays.Library([name, arrays.tap_name()])
    gds = Path(run_dir) / f"{name}_tapped.gds"
    top = arrays.tapped(lib, name, gds)
    return gds, top, Path(run_dir) / "drc", f"{name} (tap|cell|tap)"


def prepare_array(run_dir, lib=None):
    """Write the abutment array; return run() arguments."""
    lib = lib or arrays.Library()
    gds = Path(run_dir) / "kl_abutment_array.gds"
    top, rep = arrays.abutment(lib, gds)
    return gds, top, Path(run_dir) / "drc", (f"abutment array ({rep['width_um']} um x {rep['rows']} rows, "
                                             f"{rep['cells']} cells, tap pitch {rep['tap_pitch_um']} um)")


def check_tapped(name, run_dir, lib=None):
    return run(*prepare_tapped(name, run_dir, lib))


def check_array(run_dir, lib=None):
    return run(*prepare_array(run_dir, lib))


def main(argv=None):
    """No cell named: every cell between taps and the abutment array; else only the cells named."""
    argv = argv if argv is not None else sys.argv[1:]
    names = argv or spec.names()
    base = paths.BUILD / "checks" / "drc"
    lib = arrays.Library(None if not argv else sorted(set(names) | {arrays.tap_name()}))
    # klayout.db work first (one thread), then the DRC runs in parallel (separate processes)
    todo = [prepare_tapped(n, base / n, lib) for n in names]
    if not argv:
        todo.append(prepare_array(base / "array", lib))
    with ThreadPoolExecutor(jobs()) as pool:
        results = list(pool.map(lambda a: run(*a), todo))
    text = "\n".join(r.line() for r in results) + "\n"
    tools.write_atomic(base / "summary.txt", text)
    print(text, end="")
    return 0 if all(r.clean for r in results) else 1


if __name__ == "__main__":
    tools.entry(main)
