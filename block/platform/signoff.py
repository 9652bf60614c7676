#!/usr/bin/env python3
"""Sign-off hooks of the kataloop_sg13g2 platform: the kit's own DRC and LVS decks on a routed block.

    python3 signoff.py drc --gds 6_final.gds --top TOP --run-dir DIR [--threads N]
    python3 signoff.py lvs --gds 6_final.gds --cdl 6_final.cdl --top TOP --run-dir DIR

Needs the IHP SG13G2 kit under $PDK_ROOT/ihp-sg13g2 and a Python with the klayout module (the one that
runs this script runs the kit's scripts too).

drc: run_drc.py --no_density (nothing waived) on the block, its pin shapes also on the drawing datatype;
     the errors per rule come from the run's *_full.lyrdb.  Exit 0 when there are none, 1 otherwise.
lvs: run_lvs.py --run_mode=deep.  The cells of this library are tapless (their wells are tied by kl_tap
     in the block), so a cell alone cannot match its schematic: the kl_* instances are flattened into the
     top, and the comparison is device by device.  The CDL is the block's (write_cdl) with the cells'
     subcircuits (--cells-cdl, by default this platform's) put in front of it.  run_lvs.py exits 0 on a mismatch too, so the verdict comes from its
     log: a match needs its match line and its PASS outcome, and no "don't match" anywhere.
Each writes <run-dir>/result.json and prints one line.  A missing input stops with one line, exit 2."""
import argparse
import json
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELL_PREFIX = "kl_"
CELLS_CDL = HERE / "cdl" / "kataloop_sg13g2.cdl"
# KLayout sometimes dies from a signal while it tears down a deep-mode run: such a run decides nothing
# and is run again, at most this many times in all.
CRASH_RUNS = 2


def fail(msg):
    print(f"signoff: error: {msg}", file=sys.stderr)
    sys.exit(2)


def kit():
    k = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    if not (k / "libs.tech" / "klayout").is_dir():
        fail(f"no ihp-sg13g2 kit under PDK_ROOT={os.environ.get('PDK_ROOT', '')!r}")
    return k / "libs.tech" / "klayout" / "tech"


def prepare_gds(src, dst, top, flatten=False):
    """The block's GDS for the kit's decks: pin shapes of datatype 16 also on datatype 2 (the decks read
    pins there, text on 25).  flatten: instances of this library's cells flattened into the top, their
    own pin labels dropped first (they would name the top's internal nets)."""
    import klayout.db as db
    lay = db.Layout()
    try:
        lay.read(str(src))
    except RuntimeError as e:
        fail(f"cannot read {src}: {str(e).splitlines()[0]}")
    if lay.cell(top) is None:
        fail(f"{src} has no cell {top}")
    if flatten:
        for c in lay.each_cell():
            if c.name.startswith(CELL_PREFIX) and c.name != top:
                for li in lay.layer_indexes():
                    if lay.get_info(li).datatype == 25:
                        c.shapes(li).clear()
        for inst in list(lay.cell(top).each_inst()):
            if inst.cell.name.startswith(CELL_PREFIX) and inst.cell.name != top:
                inst.flatten()
        lay.cleanup()
    for li in list(lay.layer_indexes()):
        info = lay.get_info(li)
        if info.datatype == 16:
            to = lay.layer(info.layer, 2)
            for c in lay.each_cell():
                c.shapes(to).insert(c.shapes(li))
    lay.write(str(dst))


def crashed(log_text):
    return "Crash log written" in log_text or \
        re.search(r"returned non-zero exit status (-\d+|1[1-9]\d?|[2-9]\d\d)", log_text) is not None


def run(cmd, run_dir, log):
    p = subprocess.run(cmd, cwd=run_dir, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    (run_dir / log).write_text(p.stdout)
    return p.returncode, p.stdout


def lyrdb_counts(path):
    """{rule: errors} of a KLayout report database (multiplicity counted)."""
    root = ET.parse(path).getroot()
    counts = {}
    items = root.find("items")
    for item in (items if items is not None else []):
        rule = (item.findtext("category") or "?").strip().strip("'")
        counts[rule] = counts.get(rule, 0) + int(item.findtext("multiplicity") or 1)
    return counts


def drc(gds, top, run_dir, threads):
    deck = kit() / "drc" / "run_drc.py"
    g = run_dir / f"{top}.gds"
    prepare_gds(gds, g, top)
    t0 = time.monotonic()
    for _ in range(CRASH_RUNS):
        for old in run_dir.glob("*.lyrdb"):
            old.unlink()
        rc, out = run([sys.executable, str(deck), f"--path={g}", f"--topcell={top}", f"--run_dir={run_dir}",
                       "--no_density", f"--density_thr={threads}"], run_dir, "run_drc.out")
        if not crashed(out):
            break
    else:
        fail(f"KLayout crashed in all {CRASH_RUNS} runs of run_drc.py; see {run_dir / 'run_drc.out'}")
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if not reports:
        fail(f"run_drc.py wrote no report (exit {rc}); see {run_dir / 'run_drc.out'}")
    counts = lyrdb_counts(reports[0])
    if rc not in (0, 1) or (rc == 1) != bool(counts):
        fail(f"run_drc.py exit {rc} disagrees with its report ({sum(counts.values())} errors)")
    return {"errors": sum(counts.values()), "by_rule": counts, "wall_s": round(time.monotonic() - t0, 1)}


def lvs_passed(log_text):
    if re.search(r"Netlists don.t match|netlists do not match", log_text, re.I):
        return False
    return ("Congratulations! Netlists match." in log_text
            and re.search(r"Outcome\s*\|\s*Comparison mode: PASS", log_text) is not None)


def lvs(gds, cdl, top, run_dir, cells_cdl=CELLS_CDL):
    deck = kit() / "lvs" / "run_lvs.py"
    if not Path(cdl).is_file():
        fail(f"no block netlist {cdl}")
    g, n = run_dir / f"{top}.gds", run_dir / f"{top}.cdl"
    prepare_gds(gds, g, top, flatten=True)
    # write_cdl names the cells but does not hold them: their subcircuits go in front
    n.write_text(Path(cells_cdl).read_text() + "\n" + Path(cdl).read_text())
    t0 = time.monotonic()
    rc, out = run([sys.executable, str(deck), f"--layout={g}", f"--netlist={n}", f"--topcell={top}",
                   f"--run_dir={run_dir}", "--run_mode=deep"], run_dir, "lvs.log")
    deck_log = run_dir / f"{top}.log"
    ok = lvs_passed(out + (deck_log.read_text() if deck_log.exists() else ""))
    return {"rc": rc, "match": ok, "wall_s": round(time.monotonic() - t0, 1)}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="signoff.py", description=__doc__.splitlines()[0])
    ap.add_argument("check", choices=["drc", "lvs"])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--cdl")
    ap.add_argument("--cells-cdl", default=str(CELLS_CDL), help="the cells' subcircuits (default: this platform's)")
    ap.add_argument("--threads", type=int, default=2)
    a = ap.parse_args(argv)
    if not Path(a.gds).is_file():
        fail(f"no block GDS {a.gds}")
    run_dir = Path(a.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if a.check == "drc":
        r = drc(Path(a.gds).resolve(), a.top, run_dir, a.threads)
        line = f"DRC {a.top}: {r['errors']} errors {r['by_rule'] or ''}"
        ok = r["errors"] == 0
    else:
        if not a.cdl:
            fail("lvs needs --cdl (the block's netlist, write_cdl)")
        r = lvs(Path(a.gds).resolve(), Path(a.cdl).resolve(), a.top, run_dir, a.cells_cdl)
        ok = r["match"]
        line = f"LVS {a.top}: {'match' if ok else 'MISMATCH'} (see {run_dir / 'lvs.log'})"
    (run_dir / "result.json").write_text(json.dumps(r, indent=1, sort_keys=True) + "\n")
    print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
