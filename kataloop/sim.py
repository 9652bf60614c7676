"""ngspice runs for kata-loop: benches on a cell netlist (extracted or pre-layout), one run folder each.

Every run: the kit's .spiceinit copied into the run folder plus `set num_threads=1`, environment
PDK=ihp-sg13g2 and OMP_NUM_THREADS=1, `.lib cornerMOSlv.lib <mos_tt|mos_ss>` from the template corner.

pre_layout decision (one for the whole project): every MOS instance we simulate gets pre_layout=0.
In sg13g2_moslv_parm.lib the switch only moves the gate overlap/charge lengths
(lov = 2.94e-8 - (1-pre_layout)*9e-9, dlq = -1.37e-8 - (1-pre_layout)*2e-8 for the nMOS, similar for the
pMOS), i.e. pre_layout=1 adds an estimate of the layout's gate-fringe/overlap parasitics to a schematic.
Our characterisation and functional netlists are Magic extractions that carry their own parasitic
capacitances, so pre_layout=1 would count them twice (about +25 % delay, TOOLCHAIN.md).  The pre-layout
X-netlist is only a development stand-in and gets the same setting so that numbers stay comparable.
"""
import re
import threading
from pathlib import Path

from . import netlist as nl
from . import paths, spec, tools
from .template import load

PRE_LAYOUT = 0
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class Corner:
    def __init__(self, name):
        c = load().corners.get(name)
        if c is None:
            tools.fail(f"unknown corner '{name}' (template corners: {', '.join(load().corners)})")
        self.name = name
        self.lib = c.lib
        self.vdd = float(c.vdd)
        self.temp = float(c.temp)
        self.liberty = c.liberty


def corners():
    return list(load().corners)


# ---------------------------------------------------------------- netlists

def _logical_lines(text):
    """SPICE lines with '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def subckt_ports(path, name):
    """Port order of `.subckt name` in the netlist file (Magic chooses it for extracted netlists)."""
    path = Path(path)
    if not path.exists():
        tools.fail(f"netlist not found: {path}")
    for line in _logical_lines(path.read_text()):
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt" and parts[1] == name:
            return [p for p in parts[2:] if "=" not in p]
    tools.fail(f"{path}: no .subckt {name}")


def prepare_netlist(src, dst):
    """Copy a cell netlist for simulation: continuations joined, `.end` dropped, pre_layout set on every
    kit MOS instance (any pre_layout already there is replaced)."""
    src = Path(src)
    if not src.exists():
        tools.fail(f"netlist not found: {src}")
    lines = []
    n_mos = 0
    for line in _logical_lines(src.read_text()):
        s = line.strip()
        if s.lower() == ".end":
            continue
        toks = s.split()
        if toks and toks[0][:1].lower() == "x" and any(t in MODELS for t in toks):
            s = re.sub(r"\s+pre_layout\s*=\s*\S+", "", s) + f" pre_layout={PRE_LAYOUT}"
            n_mos += 1
            line = s
        lines.append(line)
    tools.write_atomic(dst, "\n".join(lines) + "\n")
    return n_mos


def schematic_netlist(cell_name, run_dir):
    """The pre-layout X-netlist of a cell written into run_dir (development stand-in for the extraction)."""
    p = Path(run_dir) / f"{cell_name}.sch.spice"
    tools.write_atomic(p, nl.spice(spec.load_cell(cell_name)))
    return p


def extracted_netlist(cell_name):
    """The Magic extraction (kataloop.pex output). Missing -> one clear error."""
    p = paths.pex(cell_name)
    if not p.exists():
        tools.fail(f"no extracted netlist {p} (run `make pex` first)")
    return p


def netlist_for(cell_name, source, run_dir):
    """source: 'pex' (the extraction, the sign-off default), 'sch' (pre-layout stand-in) or a file path."""
    if source == "pex":
        return extracted_netlist(cell_name)
    if source == "sch":
        return schematic_netlist(cell_name, run_dir)
    return Path(source)


def instance_nodes(cell, ports, nodes):
    """Nodes for an instance line in the netlist's port order. nodes: pin -> node name.
    Ports are matched to pins case-insensitively; an unknown port is an error (no silent float)."""
    low = {k.lower(): v for k, v in nodes.items()}
    out = []
    for p in ports:
        if p.lower() not in low:
            tools.fail(f"{cell.name}: netlist port '{p}' is not a pin of the cell ({', '.join(cell.pins)})")
        out.append(low[p.lower()])
    missing = {k.lower() for k in cell.pins} - {p.lower() for p in ports}
    if missing:
        tools.fail(f"{cell.name}: netlist has no port for pin(s) {', '.join(sorted(missing))}")
    return " ".join(out)


# ---------------------------------------------------------------- running

_LOCK = threading.Lock()


def spiceinit(run_dir):
    """The kit's .spiceinit plus `set num_threads=1` in run_dir (once; runs in threads share a folder)."""
    src = tools.pdk() / "libs.tech" / "ngspice" / ".spiceinit"
    if not src.exists():
        tools.fail(f"kit .spiceinit not found: {src}")
    text = src.read_text().rstrip() + "\nset num_threads=1\n"
    dst = Path(run_dir) / ".spiceinit"
    with _LOCK:
        if not dst.exists() or dst.read_text() != text:
            tools.write_atomic(dst, text)


def header(corner):
    return (f".lib cornerMOSlv.lib {corner.lib}\n"
            f".temp {corner.temp:g}\n")


MEAS_RE = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)", re.M)


def run(run_dir, name, deck):
    """Write deck `name`.sp into run_dir and run ngspice in batch mode. Returns (measures dict, output).
    ngspice errors (non-zero exit, unknown model/subckt) stop with one clear line."""
    tools.need("ngspice")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit(run_dir)
    sp = run_dir / f"{name}.sp"
    tools.write_atomic(sp, deck)
    rc, out = tools.run(["ngspice", "-b", sp.name], cwd=run_dir, log=run_dir / f"{name}.log",
                        env={"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1",
                             "PDK_ROOT": str(tools.pdk().parent)})
    bad = re.search(r"(?im)^.*(unknown subckt|could not find|no such file|fatal|simulation\(s\) aborted|"
                    r"timestep too small).*$", out)
    if rc != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit {rc}"
        tools.fail(f"ngspice failed on {sp}: {why} (see {run_dir / (name + '.log')})")
    meas = {k.lower(): float(v) for k, v in MEAS_RE.findall(out)}
    return meas, out


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


# ---------------------------------------------------------------- DC and small signal

def op(netlist, cell, sources, run_dir, corner="typ"):
    """DC operating point of a cell netlist (an extraction) with ngspice, at a template corner.
    sources: {port: volts}; ports not given (outputs)
    are left to the cell. Returns {port: current the cell draws from that source, A} and
    {"V(port)": volts} for every port."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    prepare_netlist(netlist, run_dir / "cell.spice")
    ports = subckt_ports(run_dir / "cell.spice", cell)
    if not set(sources) <= set(ports):
        tools.fail(f"op: sources {sorted(sources)} are not all ports of {ports}")
    lines = [f"* DC operating point of {cell} (extracted)", header(Corner(corner)).rstrip(),
             ".include cell.spice"]
    lines += [f"V{p} n_{p} 0 {v}" for p, v in sources.items()]
    lines += [f"X1 {' '.join('n_' + p for p in ports)} {cell}", ".control", "op"]
    # SPICE's branch current flows into the source's + node: the cell draws minus that
    lines += [f"let kli_{p.lower()} = -v{p.lower()}#branch" for p in sources]
    lines += [f"let klv_{p.lower()} = v(n_{p.lower()})" for p in ports]
    lines += [f"print {' '.join(f'kli_{p.lower()}' for p in sources)}",
              f"print {' '.join(f'klv_{p.lower()}' for p in ports)}", ".endc", ".end"]
    meas, _ = run(run_dir, f"{cell}_op", "\n".join(lines) + "\n")
    try:
        return {**{p: meas[f"kli_{p.lower()}"] for p in sources},
                **{f"V({p})": meas[f"klv_{p.lower()}"] for p in ports}}
    except KeyError as e:
        tools.fail(f"ngspice gave no operating point for {cell} ({e}); see {run_dir}/{cell}_op.log")


def capacitance(netlist, cell, pos, neg, run_dir, corner="typ", freq=1e6):
    """Small-signal capacitance (F) between two supply ports of a cell netlist at a template corner:
    `pos` at the corner's VDD, `neg` at 0 V, other ports (outputs) left to the cell; an AC source on
    `pos` at `freq`, C = Im(I) / (2 pi f).  At 1 MHz a MOS capacitor's channel resistance is
    negligible, so this is the capacitance a supply sees."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    prepare_netlist(netlist, run_dir / "cell.spice")
    ports = subckt_ports(run_dir / "cell.spice", cell)
    if pos not in ports or neg not in ports:
        tools.fail(f"capacitance: {pos} and {neg} must be ports of {cell} ({ports})")
    c = Corner(corner)
    lines = [f"* capacitance {pos}-{neg} of {cell}", header(c).rstrip(), ".include cell.spice",
             f"Vp n_{pos} 0 DC {c.vdd} AC 1", f"Vn n_{neg} 0 0",
             f"X1 {' '.join('n_' + p for p in ports)} {cell}",
             ".control", f"ac lin 1 {freq:g} {freq:g}",
             f"let klc = -imag(vp#branch) / (2 * 3.141592653589793 * {freq:g})", "print klc", ".endc", ".end"]
    meas, _ = run(run_dir, f"{cell}_cap", "\n".join(lines) + "\n")
    if "klc" not in meas:
        tools.fail(f"ngspice gave no capacitance for {cell}; see {run_dir}/{cell}_cap.log")
    return meas["klc"]


# ---------------------------------------------------------------- logic

def evaluate(expr, values):
    """Evaluate a cell.yaml function (! & | and parentheses over input pins) on {pin: 0/1}."""
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(py, {"__builtins__": {}}, dict(values))))  # tokens checked by spec.load_cell


def states(cell):
    """All 2^n input states, in binary order of cell.inputs (first input is the MSB)."""
    n = len(cell.inputs)
    return [{p: (k >> (n - 1 - i)) & 1 for i, p in enumerate(cell.inputs)} for k in range(2 ** n)]


# ---------------------------------------------------------------- functional check

STEP = 2e-9       # one input state per step
EDGE = 50e-12     # input edge between steps
CLOAD = 5e-15     # output load during the functional check
LOW, HIGH = 0.10, 0.90    # a settled 0 is at most 10 % of VDD, a settled 1 at least 90 %
SETTLE = 0.01             # and it moves at most 1 % of VDD from 75 % of its step to the end
EPS = 1e-9                # of VDD: float rounding at a limit


def level_problem(want, v_mid, v_end, vdd):
    """Why an output measured at 75 % of its step (v_mid) and at the end (v_end) is not a settled
    `want` (0 or 1); '' when it is.  A level exactly at a limit passes."""
    eps = EPS * vdd
    if want and v_end < HIGH * vdd - eps:
        return f"below {HIGH:.0%} of VDD"
    if not want and v_end > LOW * vdd + eps:
        return f"above {LOW:.0%} of VDD"
    if abs(v_end - v_mid) > SETTLE * vdd + eps:
        return f"moves more than {SETTLE:.0%} of VDD after 75 % of the step"
    return ""


def function_check(cell_name, corner_name, source="pex", run_dir=None):
    """One ngspice run per cell and corner: a PWL sequence through every input state (invalid dual-rail
    pairs included); each output is measured at 75 % and at the end of its step and must equal the
    function with a settled level (level_problem: at most 10 % / at least 90 % of VDD, moving at most
    1 % of VDD in the last quarter of the step). Returns (rows, failures)."""
    cell = spec.load_cell(cell_name)
    if cell.kind != "logic":
        tools.fail(f"{cell_name} is a {cell.kind} cell: no function to check")
    corner = Corner(corner_name)
    run_dir = Path(run_dir or paths.BUILD / "char" / "function" / corner.name / cell_name)
    run_dir.mkdir(parents=True, exist_ok=True)
    src = netlist_for(cell_name, source, run_dir)
    prepare_netlist(src, run_dir / "cell.spice")
    ports = subckt_ports(run_dir / "cell.spice", cell.name)
    nodes = {p: p.lower() for p in cell.inputs + cell.outputs}
    nodes.update({p: "vdd" if d == "power" else "0" for p, d in cell.pins.items() if d in ("power", "ground")})
    sts = states(cell)
    vdd = corner.vdd
    lines = [f"* function check {cell.name} {corner.name}", header(corner).rstrip(),
             ".include cell.spice", f"Vdd vdd 0 {vdd}",
             f"X1 {instance_nodes(cell, ports, nodes)} {cell.name}"]
    for pin in cell.inputs:
        pts, prev = [(0, sts[0][pin] * vdd)], sts[0][pin]
        for k, st in enumerate(sts[1:], 1):
            t = k * STEP
            pts += [(t, prev * vdd), (t + EDGE, st[pin] * vdd)]
            prev = st[pin]
        lines.append(f"V{pin} {pin.lower()} 0 {pwl(pts)}")
    for out in cell.outputs:
        lines.append(f"C{out} {out.lower()} 0 {CLOAD:g}")
    tstop = len(sts) * STEP
    lines.append(f".tran 10p {tstop:g}")
    for k in range(len(sts)):
        for out in cell.outputs:
            t_mid = k * STEP + 0.75 * STEP
            t_end = (k + 1) * STEP - 10e-12
            lines.append(f".meas tran m_{out.lower()}_{k} FIND v({out.lower()}) AT={t_mid:g}")
            lines.append(f".meas tran e_{out.lower()}_{k} FIND v({out.lower()}) AT={t_end:g}")
    lines.append(".end")
    meas, _ = run(run_dir, "function", "\n".join(lines) + "\n")
    rows, failures = [], []
    for k, st in enumerate(sts):
        row = {"state": st}
        for out in cell.outputs:
            want = evaluate(cell.function[out], st)
            key_m, key_e = f"m_{out.lower()}_{k}", f"e_{out.lower()}_{k}"
            if key_m not in meas or key_e not in meas:
                failures.append(f"{cell.name} {corner.name} state {st}: no measurement of {out}")
                continue
            v_mid, v_end = meas[key_m], meas[key_e]
            row[out] = (want, v_end)
            why = level_problem(want, v_mid, v_end, vdd)
            if why:
                failures.append(f"{cell.name} {corner.name} state "
                                f"{' '.join(f'{p}={v}' for p, v in st.items())}: {out}={v_end:.4f} V "
                                f"(at 75 %: {v_mid:.4f} V), want {'1' if want else '0'}: {why}")
        rows.append(row)
    return rows, failures


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python -m kataloop.sim", description="functional check of logic cells")
    ap.add_argument("--corner", choices=corners(), action="append")
    ap.add_argument("--netlist", default="pex", help="pex (default), sch, or a netlist file")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    cells = a.cells or [c for c in spec.names() if spec.load_cell(c).kind == "logic"]
    bad = 0
    for c in cells:
        for corner in a.corner or corners():
            rows, failures = function_check(c, corner, a.netlist)
            print(f"{c} {corner}: {len(rows)} states, {'ok' if not failures else 'FAIL'}")
            for f in failures:
                print("  " + f)
            bad += len(failures)
    return 1 if bad else 0


if __name__ == "__main__":
    tools.entry(main)
