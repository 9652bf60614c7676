"""The sizing loop: device widths and finger counts of a logic cell iterated against a weighted cost.

    python -m kataloop.size [CELL ...]        (make size [CELLS=...]): every logic cell with a sizing block

    cost = w_delay * D + w_energy * E + w_area * A

each term the cell's figure over its kit reference's (cell.yaml reference), on the kit-comparison bench
(kataloop.compare: slew and loads from the template's compare block, the typical and the slow corner):
D the worst tpd ratio and E the worst energy-per-event ratio over corners and loads, A the area ratio.
Every candidate is laid out (kataloop.layout), extracted (kataloop.pex) and simulated (kataloop.compare)
in a run folder of its own, build/size/<cell>/<sizes>/, by a process of its own (KL_JOBS at once); no
estimate stands in for a layout.  A rerun takes a candidate's record from its folder where the inputs it
was made from (fingerprint: the stages' code, the template, the cell's spec less its sizes) are the same.  A candidate that cannot be laid out costs infinity.

The search: from cell.yaml's sizing start, each step tries every sized parameter `reach` bound steps up
and down, all of them up and all down together, plus the template's sizing.paired_moves moves of two
parameters at once (drawn by a random.Random seeded with sizing.seed), and accepts the cheapest candidate
if it beats the current point.  When none does, the next reach of the template's sizing.reach (coarse
strides first, then single bound steps) takes over; the search ends after the last reach or after
sizing.max_steps accepted steps (the template's, or the cell's own where it sets a smaller one).  A layout change (a column more, a route of its own) makes the cost
rough in the widths, so the strides and the moves of all sizes together step over small bumps.  Ties break on the sizes, so
two runs give the same sizes.  A line per accepted step while it runs; at the end the chosen sizes go
into cell.yaml (its `sizes:` line) and the trajectory into reports/size/<cell>.md.
"""
import argparse
import hashlib
import json
import math
import os
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import paths, spec, tools
from .drc import jobs
from .template import ROOT, TEMPLATE_FILE, load

REPORTS = ROOT / "reports" / "size"
EPS = 1e-9


def sizable():
    return [n for n in spec.names() if spec.load_cell(n).sizing]


def tag(sizes):
    return "_".join(f"{k}{_fmt(v)}" for k, v in sorted(sizes.items()))


def _fmt(v):
    return f"{v:g}"


def _snap(name, v):
    return int(round(v)) if name.startswith("nf") else round(v, 3)


# ---------------------------------------------------------------- one candidate

def evaluate_here(name, sizes, run_dir):
    """In this process (KL_BUILD is the candidate's folder): lay out, extract and bench the cell with
    these sizes.  The candidate is one spec.Cell, loaded with its sizes and handed to each stage (layout,
    the extraction's check, the bench); nothing else in the process sees them.  Returns the compare
    result plus the area, or {"error": why}."""
    from . import compare, layout, pex
    from .layout import LayoutError
    cell = spec.load_cell(name, sizes=sizes)
    try:
        layout.generate(load().tap.cell)
        cl = layout.generate(cell)
    except LayoutError as e:
        return {"error": f"layout: {e}"}
    area = round(cl.width / 1000 * load().site.height, 6)
    netlist, _ = pex.extract(name, Path(run_dir) / "pex", cell=cell)
    res = compare.measure(cell, netlist, area, Path(run_dir) / "bench")
    return {"result": res, "width": cl.width / 1000}


def fingerprint(name):
    """What a candidate's figures depend on besides its sizes: the stages' code (every kataloop module
    but this one), the template, and the cell's schematic and cell.yaml less its sizes and step limit."""
    h = hashlib.sha256()
    for p in sorted((ROOT / "kataloop").glob("*.py")):
        if p.name != "size.py":
            h.update(p.name.encode() + p.read_bytes())
    h.update(TEMPLATE_FILE.read_bytes())
    d = spec.CELLS_DIR / name
    h.update((d / "schematic.sp").read_bytes())
    h.update(re.sub(r"^(sizes: .*|  max_steps: .*)$", "", (d / "cell.yaml").read_text(), flags=re.M).encode())
    return h.hexdigest()


def evaluate(name, sizes, root, fp=None):
    """A candidate in a process and a run folder of its own; returns its record.  A record left in the
    folder by an earlier run with the same fingerprint is taken as it is (that candidate was laid out,
    extracted and simulated from the same inputs); otherwise the folder is cleared and made anew."""
    run = Path(root) / tag(sizes)
    out = run / "result.json"
    if fp and out.exists():
        rec = json.loads(out.read_text())
        if rec.get("fingerprint") == fp and rec.get("sizes") == sizes:
            return rec
    if run.exists():
        import shutil
        shutil.rmtree(run)
    run.mkdir(parents=True)
    env = dict(os.environ, KL_BUILD=str(run.resolve()), OMP_NUM_THREADS="1")
    p = subprocess.run([sys.executable, "-m", "kataloop.size", "--eval", name, "--sizes", json.dumps(sizes),
                        "--out", str(run / "result.json")], cwd=ROOT, env=env, stdin=subprocess.DEVNULL,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run / "eval.out").write_text(p.stdout)
    if p.returncode != 0 or not out.exists():
        last = (p.stdout.strip().splitlines() or [f"exit {p.returncode}"])[-1]
        return {"sizes": sizes, "error": last, "cost": math.inf}
    rec = json.loads(out.read_text())
    rec["sizes"] = sizes
    if fp:
        rec["fingerprint"] = fp
        tools.write_atomic(out, json.dumps(rec))
    return rec


def score(cell, rec):
    """Fill in the cost terms of a record (its ratios to the reference)."""
    from . import compare
    if "error" in rec:
        rec["cost"] = math.inf
        return rec
    r = compare.ratios(rec["result"])
    d = max(v for c in r["tpd"].values() for v in c.values())
    e = max(v for c in r["energy"].values() for v in c.values())
    a = r["area"]
    w = cell.sizing["weights"]
    rec["terms"] = {"delay": d, "energy": e, "area": a}
    rec["cost"] = w["delay"] * d + w["energy"] * e + w["area"] * a
    return rec


# ---------------------------------------------------------------- the search

def moves(cell, cur, rnd, reach=1):
    """Candidates around `cur`: every bounded size `reach` bound steps up and down, all of them up and
    all down together, then the paired moves (two sizes at once, drawn by rnd)."""
    b = cell.sizing["bounds"]
    out = []

    def moved(base, k, sign):
        lo, hi, step = b[k]
        v = _snap(k, min(hi, max(lo, base[k] + sign * reach * step)))
        return None if abs(v - base[k]) < EPS else {**base, k: v}

    for k in sorted(b):
        for sign in (1, -1):
            m = moved(cur, k, sign)
            if m:
                out.append(m)
    for sign in (1, -1):
        m = dict(cur)
        for k in sorted(b):
            m = moved(m, k, sign) or m
        if m != cur:
            out.append(m)
    keys = sorted(b)
    for _ in range(load().sizing.paired_moves):
        if len(keys) < 2:
            break
        k1, k2 = rnd.sample(keys, 2)
        s1, s2 = rnd.choice((1, -1)), rnd.choice((1, -1))
        m = moved(cur, k1, s1)
        m = m and moved(m, k2, s2)
        if m:
            out.append(m)
    seen, uniq = set(), []
    for m in out:
        t = tag(m)
        if t not in seen:
            seen.add(t)
            uniq.append(m)
    return uniq


def _describe(old, new):
    return ", ".join(f"{k} {_fmt(old[k])}->{_fmt(new[k])}" for k in sorted(new) if abs(new[k] - old[k]) > EPS)


def run(name, pool, log=print):
    """Size one cell.  Returns (trajectory, best record)."""
    cell = spec.load_cell(name)
    if not cell.sizing:
        tools.fail(f"{name} has no sizing block in its cell.yaml")
    t = load().sizing
    rnd = random.Random(f"{t.seed}:{name}")
    root = paths.BUILD / "size" / name
    cache = {}
    fp = fingerprint(name)

    def get(batch):
        todo = [s for s in batch if tag(s) not in cache]
        for s, rec in zip(todo, pool.map(lambda s: evaluate(name, s, root, fp), todo)):
            cache[tag(s)] = score(cell, rec)
        return [cache[tag(s)] for s in batch]

    start = {k: _snap(k, float(v)) for k, v in cell.sizing["start"].items()}
    cur = get([start])[0]
    if "error" in cur:
        tools.fail(f"{name}: the start sizes cannot be evaluated: {cur['error']}")
    traj = [{"step": 0, "move": "start", **_row(cur)}]
    log(f"size {name} step 0: {_line(cur)}")
    step, limit = 0, min(t.max_steps, cell.sizing.get("max_steps", t.max_steps))
    for reach in t.reach:                   # coarse strides first, then the bound steps themselves
        while step < limit:
            cands = get(moves(cell, cur["sizes"], rnd, reach))
            best = min(cands, key=lambda r: (r["cost"], tag(r["sizes"])))
            if not best["cost"] < cur["cost"] - 1e-6:
                log(f"size {name}: no move of {reach} step(s) lowers the cost after step {step} "
                    f"({len(cands)} candidates tried, {len(cache)} evaluated in all)")
                break
            step += 1
            traj.append({"step": step, "move": _describe(cur["sizes"], best["sizes"]), **_row(best)})
            log(f"size {name} step {step}: {_describe(cur['sizes'], best['sizes'])}: {_line(best)}")
            cur = best
        else:
            log(f"size {name}: stopped at the step limit ({limit})")
            break
    return traj, cur, len(cache)


def _row(rec):
    return {"sizes": rec["sizes"], "cost": rec["cost"], "terms": rec["terms"], "result": rec["result"]}


def _line(rec):
    tm = rec["terms"]
    return (f"cost {rec['cost']:.4f} (delay {tm['delay']:.3f}, energy {tm['energy']:.3f}, "
            f"area {tm['area']:.3f}) at {tag(rec['sizes'])}")


# ---------------------------------------------------------------- outputs

def write_sizes(name, sizes):
    """Put the chosen sizes into cells/<name>/cell.yaml's one-line `sizes:` mapping."""
    p = spec.CELLS_DIR / name / "cell.yaml"
    text = p.read_text()
    line = "sizes: {" + ", ".join(f"{k}: {_fmt(v)}" for k, v in sizes.items()) + "}"
    new, n = re.subn(r"^sizes: \{[^\n}]*\}$", line, text, count=1, flags=re.M)
    if n != 1:
        tools.fail(f"{p}: no one-line 'sizes: {{...}}' to write the chosen sizes into")
    tools.write_atomic(p, new)


def report(name, traj, best, n_eval):
    """The committed report: the trajectory and the final ratios."""
    from . import compare
    cell = spec.load_cell(name)
    w = cell.sizing["weights"]
    c = load().compare
    refs = " + ".join(r["cell"] for r in cell.reference)
    keys = list(cell.sizing["start"])
    L = [f"# {name}: sizing", "",
         f"cost = {w['delay']:g} x delay + {w['energy']:g} x energy + {w['area']:g} x area, each over {refs} "
         f"on the kit-comparison bench (input ramp {c.slew * 1000:g} ps 20-80 %, loads "
         f"{' and '.join(f'{x * 1000:g}' for x in c.loads)} fF, corners {' and '.join(c.corners)}): "
         f"delay the worst tpd ratio, energy the worst energy-per-event ratio over corners and loads.  "
         f"`make size CELLS={name}` (seed {load().sizing.seed}, {n_eval} candidates laid out, extracted and "
         f"simulated).", "",
         "| step | move | " + " | ".join(keys) + " | cost | delay | energy | area |",
         "|---" * (len(keys) + 6) + "|"]
    for r in traj:
        L.append(f"| {r['step']} | {r['move']} | " + " | ".join(_fmt(r["sizes"][k]) for k in keys)
                 + f" | {r['cost']:.4f} | {r['terms']['delay']:.3f} | {r['terms']['energy']:.3f}"
                 f" | {r['terms']['area']:.3f} |")
    rt = compare.ratios(best["result"])
    res = best["result"]
    L += ["", f"Final, ours / {refs}: area {res['area']['ours']:.2f} / {res['area']['ref']:.2f} um2 "
              f"({rt['area']:.3f}).", "",
          "| corner | load (fF) | tpd (ps) | ratio | transition (ps) | ratio | energy (fJ) | ratio |",
          "|---|---|---|---|---|---|---|---|"]
    for corner, by_load in res["corners"].items():
        for ld, f in by_load.items():
            o, r_ = f["ours"], f["ref"]
            L.append(f"| {corner} | {float(ld) * 1000:g} | {o['tpd'] * 1e12:.1f} / {r_['tpd'] * 1e12:.1f} | "
                     f"{rt['tpd'][corner][ld]:.3f} | {o['trans'] * 1e12:.1f} / {r_['trans'] * 1e12:.1f} | "
                     f"{rt['trans'][corner][ld]:.3f} | {o['energy'] * 1e15:.2f} / {r_['energy'] * 1e15:.2f} | "
                     f"{rt['energy'][corner][ld]:.3f} |")
    REPORTS.mkdir(parents=True, exist_ok=True)
    tools.write_atomic(REPORTS / f"{name}.md", "\n".join(L) + "\n")
    tools.write_atomic(paths.BUILD / "size" / name / "trajectory.json",
                       json.dumps({"trajectory": traj, "best": best}, indent=1))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m kataloop.size", description="size logic cells (make size)")
    ap.add_argument("cells", nargs="*", help="cells (default: every cell with a sizing block)")
    ap.add_argument("--no-write", action="store_true", help="leave cell.yaml and reports/ alone")
    ap.add_argument("--eval", help=argparse.SUPPRESS)
    ap.add_argument("--sizes", help=argparse.SUPPRESS)
    ap.add_argument("--out", help=argparse.SUPPRESS)
    a = ap.parse_args(argv)
    if a.eval:
        try:
            rec = evaluate_here(a.eval, json.loads(a.sizes), Path(a.out).parent)
        except tools.KitError as e:
            rec = {"error": getattr(e, "msg", "failed")}
        tools.write_atomic(a.out, json.dumps(rec))
        return 0
    names = a.cells or sizable()
    for n in names:
        if n not in spec.names():
            tools.fail(f"unknown cell '{n}'")
    results = {}
    with ThreadPoolExecutor(jobs()) as pool:
        for n in names:
            traj, best, n_eval = run(n, pool, log=lambda s: print(s, flush=True))
            results[n] = best["sizes"]
            if not a.no_write:
                write_sizes(n, best["sizes"])
                report(n, traj, best, n_eval)
            print(f"size {n}: {tag(best['sizes'])}" + ("" if a.no_write else
                  f" -> cells/{n}/cell.yaml, reports/size/{n}.md"), flush=True)
    return 0


if __name__ == "__main__":
    tools.entry(main)
