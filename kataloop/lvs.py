"""LVS with the kit's run_lvs.py (--run_mode=deep), pass decided from the log text.

    python -m kataloop.lvs [CELL ...]

Cells are tapless, so a logic cell alone has floating NWell and substrate and cannot match a
schematic whose bulks are VDD/VSS; and run_lvs.py extracts nothing from a cell without devices.
Each cell is therefore compared in a flat row with the cells it is used with, against a CDL made
of the cells' own CDL (kataloop.netlist.cdl, written to build/cells/<cell>/<cell>.cdl) and one
wrapper .SUBCKT that instantiates them (the deck flattens the schematic subcircuits the flat
layout does not have):

  logic, tie and decap cell X   kl_tap | X | kl_tap     X's devices, pins and bulks (ties from kl_tap)
  kl_tap         kl_inv_1 | kl_tap            the tap is the inverter's only well and substrate tie:
                                              a tap that does not tie fails (floating bulks)
  fill and endcap cell F   kl_tap | F | kl_inv_1   the cell adds no device and no VDD-VSS short

Only the cell under test keeps its signal pin labels; the others keep VDD/VSS only.
run_lvs.py exits 0 on a mismatch: a pass needs "Netlists match" in its log and no "don't match".
"""
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import arrays, netlist, paths, spec, tools
from .drc import jobs

HELPER_LOGIC = "kl_inv_1"      # the logic cell the tap and fill arrangements use


@dataclass
class LvsResult:
    target: str
    match: bool
    run_dir: Path
    seconds: float
    detail: str = ""

    def line(self):
        state = "match" if self.match else f"MISMATCH ({self.detail})"
        return f"lvs {self.target}: {state} ({self.seconds:.0f} s)  [{self.run_dir}]"


def run_lvs_py():
    p = tools.pdk() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not p.exists():
        tools.fail(f"the kit's run_lvs.py is missing: {p}")
    return p


def write_cdl(name):
    """build/cells/<name>/<name>.cdl from the cell's schematic."""
    text = netlist.cdl(spec.load_cell(name))
    tools.write_atomic(paths.cdl(name), text)
    return text


def arrangement(name):
    """[(cell, mirror)] and the index of the cell under test."""
    tap = arrays.tap_name()
    kind = spec.load_cell(name).kind
    if kind == "tap":
        return [(HELPER_LOGIC, False), (name, False)], 1
    if kind in ("fill", "endcap"):
        return [(tap, False), (name, False), (HELPER_LOGIC, False)], 1
    return [(tap, False), (name, False), (tap, False)], 1


def wrapper_cdl(top, items, dut_index):
    """CDL of the arrangement: each cell's CDL once, then the wrapper."""
    used = sorted({n for n, _ in items})
    cells = {n: spec.load_cell(n) for n in used}
    text = "".join(write_cdl(n) + "\n" for n in used)
    dut = cells[items[dut_index][0]]
    ports = list(dut.ports)
    for p in ("VDD", "VSS"):
        if p not in ports:
            ports.append(p)
    lines = [f".SUBCKT {top} {' '.join(ports)}"]
    for i, (n, _) in enumerate(items):
        c = cells[n]
        conns = [p if (i == dut_index or p in ("VDD", "VSS")) else f"{p}_u{i}" for p in c.ports]
        lines.append(f"X{i} {' '.join(conns)} {n}")
    lines.append(".ENDS")
    return text + "\n".join(lines) + "\n"


def prepare(name, run_dir, lib=None):
    """Write the flat arrangement GDS and its CDL; return run() arguments."""
    run_dir = Path(run_dir)
    items, dut = arrangement(name)
    lib = lib or arrays.Library(sorted({n for n, _ in items}))
    top = f"{name}_lvs"
    gds = arrays.flat_row(lib, top, items, run_dir / f"{top}.gds", keep_text_of=dut)
    cdl = run_dir / f"{top}.cdl"
    tools.write_atomic(cdl, wrapper_cdl(top, items, dut))
    return gds, cdl, top, run_dir / "lvs", f"{name} ({' | '.join(n for n, _ in items)})"


def run(gds, cdl, topcell, run_dir, target=None):
    """Run the kit's LVS; return an LvsResult decided from the log text."""
    run_dir = Path(run_dir)
    if run_dir.exists():              # run_lvs.py appends to its logs: an earlier run's verdict must not count
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    t0 = time.monotonic()
    rc, out = tools.run([tools.python_exe(), str(run_lvs_py()), f"--layout={gds}", f"--netlist={cdl}",
                         f"--topcell={topcell}", f"--run_dir={run_dir}", "--run_mode=deep"],
                        cwd=run_dir, log=run_dir / "run_lvs.out")
    logs = out + "".join(p.read_text(errors="replace") for p in run_dir.glob(f"{topcell}.log"))
    good = "Netlists match" in logs
    bad = "don't match" in logs
    if not good and not bad:
        tools.fail(f"run_lvs.py gave no verdict for {topcell} (exit {rc}); see {run_dir}/run_lvs.out")
    detail = ""
    if bad:
        detail = "netlists don't match"
        ext = run_dir / f"{topcell}_extracted.cir"
        if ext.exists():
            detail += f"; extracted: {ext}"
    return LvsResult(target or topcell, good and not bad, run_dir, time.monotonic() - t0, detail)


def check(name, run_dir, lib=None):
    return run(*prepare(name, run_dir, lib))


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or spec.names()
    base = paths.BUILD / "checks" / "lvs"
    lib = arrays.Library(sorted(set(names) | {arrays.tap_name(), HELPER_LOGIC}))
    todo = [prepare(n, base / n, lib) for n in names]
    with ThreadPoolExecutor(jobs()) as pool:
        results = list(pool.map(lambda a: run(*a), todo))
    text = "\n".join(r.line() for r in results) + "\n"
    tools.write_atomic(base / "summary.txt", text)
    print(text, end="")
    return 0 if all(r.match for r in results) else 1


if __name__ == "__main__":
    tools.entry(main)
