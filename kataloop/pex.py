"""Parasitic extraction with Magic: build/cells/<cell>/<cell>.pex.spice.

    python -m kataloop.pex [CELL ...]

Magic: `extract all; ext2spice lvs; ext2spice cthresh 0; ext2spice rthresh 0` -- devices plus
every coupling and ground capacitance, no resistors.  The .subckt port order is Magic's own
(read it from the .subckt line); this module checks that the ports are exactly the cell's pins.

Bulk terminals of a tapless cell: the cell has no well or substrate tie, so extracted alone its
pMOS bulk is a floating NWell node (w_...#) and its nMOS bulk a local `sub` node.  We extract what
a row gives the cell instead: the cell is flattened beside one kl_tap (kl_tap | cell) into a top
cell named like the cell, so Magic joins the NWell to VDD and the substrate to VSS through the
tap's ties and every pMOS bulk is VDD, every nMOS bulk VSS.  The tap adds its own rail and
diffusion capacitance to VDD/VSS (a row always has it); it adds no device.  kl_tap is extracted
alone.  `check()` refuses a netlist whose device bulks are not VDD (pMOS) / VSS (nMOS), whose device
count differs from the schematic, or that holds a floating conductor (a net on no device and no pin,
e.g. Metal2 without a Via1: Magic marks its capacitors **FLOATING and ngspice's operating point on it
is not to be trusted).
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import arrays, paths, spec, tools
from .drc import jobs

TCL = """\
gds read {gds}
load {top}
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o {out}
quit -noprompt
"""


def _cell(name, cell):
    """The spec.Cell the layout was made from: `cell` where the caller has it (a sizing candidate, a cell
    of another folder), else cells/<name> with cell.yaml's sizes."""
    return cell if cell is not None else spec.load_cell(name)


def frame(name, cell=None):
    """The arrangement extracted for `name`: [(cell, mirror)]."""
    if _cell(name, cell).kind == "tap":
        return [(name, False)]
    return [(arrays.tap_name(), False), (name, False)]


def prepare(name, run_dir, lib=None, cell=None):
    run_dir = Path(run_dir)
    items = frame(name, cell)
    lib = lib or arrays.Library(sorted({n for n, _ in items}))
    gds = arrays.flat_row(lib, name, items, run_dir / f"{name}.frame.gds", keep_text_of=len(items) - 1)
    return name, gds, run_dir


def parse(text):
    """(ports, devices, caps) of a Magic .pex.spice: devices as dicts (name, d, g, s, b, model)."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, devices, caps = None, [], []
    for line in lines:
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            ports = tok[2:]
        elif tok[0][0] in "Xx" and len(tok) >= 6:
            devices.append(dict(name=tok[0], d=tok[1], g=tok[2], s=tok[3], b=tok[4], model=tok[5]))
        elif tok[0][0] in "Cc" and len(tok) >= 4:
            caps.append((tok[1], tok[2], tok[3]))
    return ports, devices, caps


def check(name, text, cell=None):
    """Problems (list of strings) with an extracted netlist of cell `name` (cell: its spec.Cell, with
    the sizes it was laid out with; default cells/<name>)."""
    cell = _cell(name, cell)
    ports, devices, caps = parse(text)
    problems = []
    if ports is None:
        return ["no .subckt line"]
    wired = set(ports) | {d[k] for d in devices for k in ("d", "g", "s", "b")} | {"0"}
    floating = sorted({n for a, b, _ in caps for n in (a, b)} - wired)
    if floating:
        problems.append(f"floating conductor(s) {' '.join(floating)}: on no device and no pin")
    if sorted(ports) != sorted(cell.pins):
        problems.append(f"ports {ports} are not the pins {list(cell.pins)}")
    for d in devices:
        want = "VDD" if d["model"].endswith("pmos") else "VSS"
        if d["b"] != want:
            problems.append(f"{d['name']} ({d['model']}) bulk is {d['b']}, not {want}")
    n_sch = sum(dev.nf for dev in cell.devices)
    if len(devices) != n_sch:
        problems.append(f"{len(devices)} devices extracted, schematic has {n_sch}")
    return problems


def tidy(text):
    """Magic's netlist with its capacitors in a fixed order and numbering and each capacitor's two nodes
    in name order (Magic writes both in a different order from run to run: `C1 A BN` in one run is
    `C16 BN A` in the next), and without the ones it rounds to 0."""
    lines = text.splitlines()
    caps = sorted(sorted(l.split()[1:3]) + l.split()[3:] for l in lines if l.startswith("C"))
    caps = [c for c in caps if float(c[2].rstrip("fF").replace("p", "e3") or 0) > 0]
    body = [l for l in lines if not l.startswith("C")]
    end = max(i for i, l in enumerate(body) if l.lower().startswith(".ends"))
    out = body[:end] + [f"C{i} {' '.join(c)}" for i, c in enumerate(caps)] + body[end:]
    return "\n".join(out) + "\n"


def run(name, gds, run_dir, dest=None, cell=None):
    """Extract the prepared frame; write dest (default build/cells/<name>/<name>.pex.spice).  cell: the
    spec.Cell the layout was made from (default cells/<name>), which the netlist is checked against.
    Returns (path, seconds)."""
    tools.need("magic")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{name}.pex.spice"
    if out.exists():
        out.unlink()
    (run_dir / "pex.tcl").write_text(TCL.format(gds=Path(gds).resolve(), top=name, out=out.name))
    t0 = time.monotonic()
    rc, log = tools.run(["magic", "-dnull", "-noconsole", "-rcfile", str(tools.magicrc()), "pex.tcl"],
                        cwd=run_dir, log=run_dir / "magic_pex.out")
    dest = Path(dest or paths.pex(name))
    if not out.exists():
        dest.unlink(missing_ok=True)          # no stale netlist for the stages after this one
        tools.fail(f"Magic wrote no netlist for {name} (exit {rc}); see {run_dir}/magic_pex.out")
    text = tidy(out.read_text())
    problems = check(name, text, cell)
    if problems:
        dest.unlink(missing_ok=True)
        tools.fail(f"extraction of {name}: " + "; ".join(problems) + f" (see {out})")
    tools.write_atomic(dest, text)
    return dest, time.monotonic() - t0


def extract(name, run_dir, lib=None, dest=None, cell=None):
    """Extract cell `name` from its GDS (paths.gds).  cell: the spec.Cell its layout was made from, sizes
    included (kataloop.size's candidates); default cells/<name> with cell.yaml's sizes."""
    return run(*prepare(name, run_dir, lib, cell), dest=dest, cell=cell)


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or spec.names()
    for n in names:
        spec.load_cell(n)          # an unknown name stops here with one clear line
    base = paths.BUILD / "checks" / "pex"
    lib = arrays.Library(sorted(set(names) | {arrays.tap_name()}))
    todo = [prepare(n, base / n, lib) for n in names]
    with ThreadPoolExecutor(jobs()) as pool:
        try:
            results = list(pool.map(lambda a: tools.quiet(run, *a), todo))
        except tools.KitError as e:
            tools.fail(e.msg)
    for n, (path, sec) in zip(names, results):
        ports, devs, caps = parse(path.read_text())
        print(f"pex {n}: {len(devs)} devices, {len(caps)} capacitors, ports {' '.join(ports)} "
              f"({sec:.1f} s) -> {path}")
    return 0


if __name__ == "__main__":
    tools.entry(main)
