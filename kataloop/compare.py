"""Kit comparison: each logic cell beside its kit reference(s) on one bench, one ngspice run per corner.

    python -m kataloop.compare [CELL ...]      (make compare: every cell with a reference)

Writes reports/compare.md (committed: one table, ratios ours / kit with the absolute figures) and
<build>/compare/compare.json (every figure); the runs go to <build>/compare/<cell>/.

Kit cells.  Each reference (cell.yaml `reference: [{cell: <kit cell>, pins: {<kit pin>: <our pin>}}]`)
is cut from the kit's sg13g2_stdcell.gds with klayout.db into a GDS of its own and extracted with Magic
as kataloop.pex extracts ours (extract all; ext2spice lvs; cthresh 0; rthresh 0; port order from the
.subckt line).  Kit cells carry their taps, so they are extracted alone; the extraction must give every
pMOS bulk VDD and every nMOS bulk VSS, and the devices of the kit CDL: as many (a CDL device of ng
fingers and multiplier m counts ng*m, Magic extracts one device per finger) and, per model, the same
total width within 1 %.  Cached in <build>/kit/<cell>/<cell>.pex.spice (kit_netlist).  Kit area: the
kit LEF SIZE (a pair: the sum); ours: the caller's (make compare: our GDS prBoundary, kataloop.char.area).

The bench (template `compare`).  Per (cell, corner) one ngspice run holds, for each load, a copy of our
cell and a copy of its reference cell(s), every output of both loaded with that load.  Each copy of our
cell has its own VDD source; the reference cells of one copy share one (so the energies of a pair such
as sg13g2_xor2_1 + sg13g2_xnor2_1 add).  Every MOS gets pre_layout=0 (sim.prepare_netlist).  Inputs are
ideal PWL ramps of the template slew (20-80 %, so 0-100 % in slew / 0.6), a source per input of ours in
each copy of ours and of the reference;
a dual-rail pair (cell.dual_rail inputs) switches both rails at once in opposite directions, and a
reference input follows the waveform of our pin it maps to.

Events.  An input group is a dual-rail pair or a single input; a valid state gives each group a value
(a pair's value is its first rail).  The bench walks an Eulerian circuit of the directed graph whose
nodes are the valid states and whose edges flip one group, so every group switches both ways in every
state of the others, each directed edge once (inverter: 0->1->0; two pairs: 8 events).  Each event has a
window of fixed length, the input ramp at its start.

Figures per (corner, load), for ours and for the reference, measured here in Python on the waveforms
ngspice writes (wrdata; no measuring code is shared with kataloop.char, the bench is an independent
check of the characteriser):
  tpd     worst over events and switching outputs of input 50 % to the output's last 50 % crossing;
  trans   worst 20-80 % output transition (the last crossings of the window);
  energy  mean over events of the supply energy over the event's window minus the static power (the
          mean supply power over the last tenth of the window) times the window, plus VDD times the
          charge the copy's inputs draw from their sources in the window (what a driver's supply gives
          to the input pins, so a wider input costs energy); the load's charge is included.
Settling is checked in every window: every output within SETTLE of VDD of its expected rail at 80 %
of the window and at its end, and the supply energy of the last fifth of the window within SETTLE_E of
the event's energy (the figure above: supply and input charge) from the static power; otherwise one error
line.  (The supply part alone can be about zero: when a NAND2's output falls as its second input rises,
the charge that input drives through its pMOS gate into VDD about cancels what the short circuit draws.)

Time step: .tran with a largest step TMAX = 1.93 ps.  Halving it changes no figure of any cell, corner and
load by more than 0.21 % (kl_buf_4's kit cell, trans at 10 fF; `make compare-step` prints each cell's
largest change, tests/test_compare.py holds kl_inv_1 and kl_buf_4 to 0.5 %).  Why 1.93 and not 2: see
off_grid.
"""
import argparse
import json
import math
import os
import re
import shutil
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import paths, pex, sim, spec, tools
from .template import ROOT, load

KIT = "sg13g2_stdcell"
TMAX = 1.93e-12           # largest time step (s); see step_check and off_grid
SETTLE = 0.01             # outputs within 1 % of VDD of their rail at 80 % and at the end of each window
SETTLE_E = 0.002          # the last fifth of a window draws at most 0.2 % of the event's energy beyond static
T0 = 1e-9                 # first event (s); the run starts from the operating point of the first state
WINDOW_BASE = 1.0e-9      # event window (s): WINDOW_BASE + 1.5 ramps + WINDOW_PER_PF x the largest load
WINDOW_PER_PF = 60e-9
REPORT = ROOT / "reports" / "compare.md"


def bench():
    """The template's bench conditions: (slew ns, [loads pF], [corners])."""
    c = load().get("compare")
    if not c:
        tools.fail("template/kl_template.yaml has no 'compare' section")
    return float(c["slew"]), [float(x) for x in c["loads"]], list(c["corners"])


# ---------------------------------------------------------------- the kit

def _kit_file(kind, suffix):
    p = tools.pdk() / "libs.ref" / KIT / kind / f"{KIT}.{suffix}"
    if not p.exists():
        tools.fail(f"the kit's {kind} file is missing: {p}")
    return p


_CDL = {}
_CDL_LOCK = threading.Lock()


def kit_cdl():
    """{kit cell: {"ports": [...], "dirs": {pin: I|O|B}, "devices": [{model, w_um, n}]}} from the kit CDL."""
    path = _kit_file("cdl", "cdl")
    with _CDL_LOCK:
        if path not in _CDL:
            cells, cur = {}, None
            for line in sim._logical_lines(path.read_text()):
                tok = line.split()
                if not tok:
                    continue
                key = tok[0].upper()
                if key == ".SUBCKT":
                    cur = cells[tok[1]] = {"ports": tok[2:], "dirs": {}, "devices": []}
                elif key == ".ENDS":
                    cur = None
                elif cur is not None and key == "*.PININFO":
                    cur["dirs"] = dict(t.split(":", 1) for t in tok[1:])
                elif cur is not None and tok[0][:1] in "Mm" and len(tok) >= 6:
                    par = dict(re.findall(r"(\w+)=(\S+)", line))
                    m, ng = int(float(par.get("m", 1))), int(float(par.get("ng", 1)))
                    cur["devices"].append({"model": tok[5], "w_um": _si(par["w"]) * 1e6 * m, "n": m * ng})
            _CDL[path] = cells
        return _CDL[path]


def _si(s):
    """A SPICE number with a scale suffix (740.00n, 1.12u) in SI units."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", s)
    if not m:
        tools.fail(f"cannot read the number '{s}'")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    suf = m.group(2).lower()[:1]
    if suf not in scale:
        tools.fail(f"cannot read the number '{s}'")
    return float(m.group(1)) * scale[suf]


def kit_cell(name):
    """The kit CDL's entry of a kit cell; an unknown name stops with one line."""
    cells = kit_cdl()
    if name not in cells:
        tools.fail(f"unknown kit cell '{name}': not in {_kit_file('cdl', 'cdl')}")
    return cells[name]


def kit_area(name):
    """Kit cell area (um2) from the kit LEF SIZE."""
    kit_cell(name)
    text = _kit_file("lef", "lef").read_text()
    m = re.search(rf"^MACRO {re.escape(name)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S | re.M)
    if not m:
        tools.fail(f"no SIZE of {name} in the kit LEF")
    return round(float(m.group(1)) * float(m.group(2)), 6)


def cut_kit_gds(name, dest):
    """The kit cell `name` (with its subcells) cut from the kit GDS into a GDS of its own."""
    import klayout.db as db
    kit_cell(name)
    src = db.Layout()
    src.read(str(_kit_file("gds", "gds")))
    top = src.cell(name)
    if top is None:
        tools.fail(f"unknown kit cell '{name}': not in {_kit_file('gds', 'gds')}")
    out = db.Layout()
    out.dbu = src.dbu
    out.create_cell(name).copy_tree(top)
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = dest.with_name(f".{dest.name}.{os.getpid()}.{threading.get_ident()}.tmp.gds")
    out.write(str(tmp))
    os.replace(tmp, dest)
    return dest


def kit_check(name, text):
    """Problems (list of strings) with the extraction of kit cell `name`: ports, bulks, devices."""
    ref = kit_cell(name)
    ports, devices, caps = pex.parse(text)
    if ports is None:
        return ["no .subckt line"]
    problems = []
    if sorted(ports) != sorted(ref["ports"]):
        problems.append(f"ports {ports} are not the kit CDL's {ref['ports']}")
    for d in devices:
        want = "VDD" if d["model"].endswith("pmos") else "VSS"
        if d["b"] != want:
            problems.append(f"{d['name']} ({d['model']}) bulk is {d['b']}, not {want}")
    n_cdl = sum(d["n"] for d in ref["devices"])
    if len(devices) != n_cdl:
        problems.append(f"{len(devices)} devices extracted, the kit CDL has {n_cdl}")
    widths = _widths(text)
    for model in sorted({d["model"] for d in ref["devices"]} | set(widths)):
        want = sum(d["w_um"] for d in ref["devices"] if d["model"] == model)
        got = widths.get(model, 0.0)
        if abs(got - want) > 0.01 * want:
            problems.append(f"{model}: total width {got:.3f} um extracted, the kit CDL has {want:.3f} um")
    return problems


def _widths(text):
    """Total device width per model (um) of a Magic netlist (w=... per device, m=... multiplier)."""
    out = {}
    for line in sim._logical_lines(text):
        tok = line.split()
        if tok and tok[0][:1] in "Xx" and len(tok) >= 6:
            par = dict(re.findall(r"(\w+)=(\S+)", line))
            if "w" in par:
                w = _si(par["w"]) * 1e6 * float(par.get("m", 1))
                out[tok[5]] = out.get(tok[5], 0.0) + w
    return out


_KIT_LOCKS = {}
_KIT_LOCKS_LOCK = threading.Lock()


def kit_dir(name):
    return paths.BUILD / "kit" / name


def kit_netlist(name, folder=None):
    """The Magic extraction of kit cell `name`: <build>/kit/<name>/<name>.pex.spice (or in `folder`),
    made once (cached); a cached file is checked again before use."""
    kit_cell(name)
    d = Path(folder or kit_dir(name))
    with _KIT_LOCKS_LOCK:
        lock = _KIT_LOCKS.setdefault(str(d.resolve()), threading.Lock())
    with lock:
        dest = d / f"{name}.pex.spice"
        if dest.exists() and not kit_check(name, dest.read_text()):
            return dest
        tools.need("magic")
        d.mkdir(parents=True, exist_ok=True)
        gds = cut_kit_gds(name, d / f"{name}.gds")
        run = Path(tempfile.mkdtemp(prefix="magic.", dir=d))      # one folder per extraction
        out = run / f"{name}.pex.spice"
        (run / "pex.tcl").write_text(pex.TCL.format(gds=gds.resolve(), top=name, out=out.name))
        rc, _ = tools.run(["magic", "-dnull", "-noconsole", "-rcfile", str(tools.magicrc()), "pex.tcl"],
                          cwd=run, log=run / "magic_pex.out")
        if not out.exists():
            tools.fail(f"Magic wrote no netlist for kit cell {name} (exit {rc}); see {run}/magic_pex.out")
        text = pex.tidy(out.read_text())
        problems = kit_check(name, text)
        if problems:
            tools.fail(f"extraction of kit cell {name}: " + "; ".join(problems) + f" (see {out})")
        tools.write_atomic(dest, text)
        shutil.rmtree(run, ignore_errors=True)
        return dest


# ---------------------------------------------------------------- events

def groups(cell):
    """Input groups: each dual-rail pair (both rails) and each other input alone, in pin order."""
    pairs = [list(p) for p in cell.dual_rail.get("inputs", [])]
    out, seen = [], set()
    for p in cell.inputs:
        if p in seen:
            continue
        g = next((pr for pr in pairs if p in pr), [p])
        out.append(g)
        seen |= set(g)
    return out


def pin_values(grps, state):
    """{pin: 0/1} of a valid state (one value per group; a pair's second rail is the complement)."""
    vals = {}
    for g, v in zip(grps, state):
        vals[g[0]] = v
        if len(g) == 2:
            vals[g[1]] = 1 - v
    return vals


def walk(n):
    """Eulerian circuit over the valid states of n groups (tuples of 0/1) whose edges flip one group:
    the list of states, first = last = all zeros, every directed edge once (Hierholzer; from each state
    it tries first the group after the one just switched, so for two pairs:
    00 -> 10 -> 11 -> 01 -> 00 -> 01 -> 11 -> 10 -> 00)."""
    def flip(s, i):
        return tuple(1 - x if j == i else x for j, x in enumerate(s))
    used = set()
    stack, circuit = [((0,) * n, n - 1)], []
    while stack:
        s, last = stack[-1]
        nxt = next(((s, flip(s, g), g) for g in ((last + 1 + k) % n for k in range(n))
                    if (s, flip(s, g)) not in used), None)
        if nxt:
            used.add(nxt[:2])
            stack.append(nxt[1:])
        else:
            circuit.append(stack.pop()[0])
    return circuit[::-1]


# ---------------------------------------------------------------- the bench

def _nodes_ours(cell, j):
    nodes = {p: f"in{j}o_{p.lower()}" for p in cell.inputs}
    nodes.update({p: f"o{j}_{p.lower()}" for p in cell.outputs})
    nodes.update({p: (f"vo{j}" if d == "power" else "0") for p, d in cell.pins.items() if d in ("power", "ground")})
    return nodes


def _ref_instance(cell, ref, ports, j, k):
    """Instance line of reference `ref` (kit cell) in copy j."""
    kc = kit_cell(ref["cell"])
    nodes = []
    for p in ports:
        d = kc["dirs"].get(p)
        if d == "B":
            if p.upper() not in ("VDD", "VSS"):
                tools.fail(f"{cell.name}: kit cell {ref['cell']} supply pin {p} is neither VDD nor VSS")
            nodes.append(f"vr{j}" if p.upper() == "VDD" else "0")
            continue
        if p not in ref["pins"]:
            tools.fail(f"{cell.name}: reference {ref['cell']} pin {p} is not mapped onto a pin of ours")
        ours = ref["pins"][p]
        want = "input" if d == "I" else "output"
        if cell.pins.get(ours) != want:
            tools.fail(f"{cell.name}: reference {ref['cell']} {want} {p} maps onto {ours}, which is not an {want}")
        nodes.append(f"in{j}r_{ours.lower()}" if d == "I" else f"r{j}_{ours.lower()}")
    for p in ref["pins"]:
        if p not in ports:
            tools.fail(f"{cell.name}: reference {ref['cell']} has no pin {p} (ports {' '.join(ports)})")
    return f"Xr{j}_{k} {' '.join(nodes)} {ref['cell']}"


def off_grid(gaps_fs, tmax_fs):
    """True if no gap between consecutive breakpoints (whole fs) is a whole number of tmax / 10 / 2^k.

    After a breakpoint ngspice restarts at a tenth of the step and doubles it up to tmax, so through a
    settled stretch it walks a grid of tmax / 10 / 2^k from that breakpoint.  When the next breakpoint
    lies on that grid, rounding leaves a time point some 1e-22 s short of it, and ngspice-45 stops with
    "timestep too small" (seen with windows of whole 10 ps and steps of 1 and 2 ps).  TMAX = 1.93 ps
    (193 is prime) keeps round windows off the grid of TMAX and of TMAX / 2; this checks it."""
    return all((g * 10 * 2 ** k) % tmax_fs for g in gaps_fs for k in range(12))


def window(slew_ns, loads, tmax=TMAX):
    """(ramp, window) in s: the window a whole number of 10 ps, lengthened (by 10 ps, ten times at most)
    until every breakpoint gap is off the step grid (off_grid) of TMAX, of TMAX / 2 (so that step_check
    compares the same bench) and of tmax."""
    ramp_fs = round(slew_ns / 0.6 * 1e6)
    w_fs = math.ceil((WINDOW_BASE + 1.5 * ramp_fs * 1e-15 + WINDOW_PER_PF * max(loads)) / 10e-12) * 10000
    for _ in range(10):
        gaps = [round(T0 * 1e15), ramp_fs, w_fs - ramp_fs]
        if all(off_grid(gaps, round(t * 1e15)) for t in (TMAX, TMAX / 2, tmax)):
            return ramp_fs * 1e-15, w_fs * 1e-15
        w_fs += 10000
    tools.fail(f"no event window keeps the breakpoints off the grid of a {tmax * 1e12:g} ps step")


def deck(cell, corner, our_ports, ref_ports, slew_ns, loads, tmax=TMAX):
    """(deck text, input groups, states walked, vectors written, ramp, window); times in s."""
    vdd = corner.vdd
    grps = groups(cell)
    states = walk(len(grps))
    ramp, w = window(slew_ns, loads, tmax)
    tstop = T0 + (len(states) - 1) * w
    L = [f"* kit comparison {cell.name} {corner.name}: slew {slew_ns} ns, loads {loads} pF",
         sim.header(corner).rstrip(), ".include ours.spice"]
    L += [f".include {r['cell']}.spice" for r in cell.reference]
    # inputs: ideal PWL sources walking the states, one per input of ours in each copy of ours and of
    # the reference (the same waveform), so that each copy's input charge is its own
    first = pin_values(grps, states[0])
    wave = {}
    for p in cell.inputs:
        pts, v = [(0.0, first[p] * vdd)], first[p]
        for e, st in enumerate(states[1:]):
            nv = pin_values(grps, st)[p]
            if nv != v:
                t = T0 + e * w
                pts += [(t, v * vdd), (t + ramp, nv * vdd)]
                v = nv
        wave[p] = sim.pwl(pts)
    vecs = [f"v(in0o_{p.lower()})" for p in cell.inputs]
    for j, c in enumerate(loads):
        for side in "or":
            for p in cell.inputs:
                L.append(f"Vin{j}{side}_{p.lower()} in{j}{side}_{p.lower()} 0 {wave[p]}")
                vecs.append(f"i(vin{j}{side}_{p.lower()})")
        L.append(f"Vo{j} vo{j} 0 {vdd}")
        L.append(f"Vr{j} vr{j} 0 {vdd}")
        L.append(f"Xo{j} {sim.instance_nodes(cell, our_ports, _nodes_ours(cell, j))} {cell.name}")
        for k, r in enumerate(cell.reference):
            L.append(_ref_instance(cell, r, ref_ports[r["cell"]], j, k))
        for o in cell.outputs:
            L.append(f"Co{j}_{o.lower()} o{j}_{o.lower()} 0 {c * 1e-12:.6g}")
            L.append(f"Cr{j}_{o.lower()} r{j}_{o.lower()} 0 {c * 1e-12:.6g}")
            vecs += [f"v(o{j}_{o.lower()})", f"v(r{j}_{o.lower()})"]
        vecs += [f"i(vo{j})", f"i(vr{j})"]
    L += [f".tran 1p {tstop:.6g} 0 {tmax:.6g}", ".control", "set wr_singlescale", "set wr_vecnames",
          "option numdgt=12", "run", f"wrdata {corner.name}.data {' '.join(vecs)}", ".endc", ".end"]
    return "\n".join(L) + "\n", grps, states, vecs, ramp, w


def read_wrdata(path, vecs):
    """{vector: array} and the time array from an ngspice wrdata file (single scale, names on top)."""
    path = Path(path)
    if not path.exists():
        tools.fail(f"ngspice wrote no waveforms: {path}")
    with open(path) as fh:
        head = fh.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(vecs) + 1 or len(head) != len(vecs) + 1:
        tools.fail(f"{path}: expected time and {len(vecs)} vectors, found {len(head)} columns")
    return data[:, 0], {v: data[:, i + 1] for i, v in enumerate(vecs)}


def _crossings(t, y, level):
    """Times where y crosses `level` (linear interpolation), with +1 (upward) or -1 (downward)."""
    d = y - level
    idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0) | (d[:-1] >= 0) & (d[1:] < 0))[0]
    out = []
    for i in idx:
        f = d[i] / (d[i] - d[i + 1])
        out.append((t[i] + f * (t[i + 1] - t[i]), 1 if d[i + 1] >= 0 else -1))
    return out


def _last(t, y, level, sense, before=math.inf):
    xs = [x for x, s in _crossings(t, y, level) if s == sense and x <= before]
    return xs[-1] if xs else None


def _integral(t, y, a, b):
    """Trapezoidal integral of y over [a, b] (points interpolated at both ends)."""
    ya, yb = np.interp([a, b], t, y)
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([ya], y[m], [yb]))
    return float(np.sum((tt[1:] - tt[:-1]) * (yy[1:] + yy[:-1]) / 2))


def figures(cell, corner, t, v, grps, states, loads, ramp, w):
    """{load: {"ours": {...}, "ref": {...}}} from the waveforms; unsettled windows stop with one line."""
    vdd = corner.vdd
    res = {}
    for j, c in enumerate(loads):
        res[c] = {}
        for side, node, supply in (("ours", "o", f"i(vo{j})"), ("ref", "r", f"i(vr{j})")):
            tpd, trans, energy = [], [], []
            for e in range(len(states) - 1):
                a, b = T0 + e * w, T0 + (e + 1) * w
                old, new = pin_values(grps, states[e]), pin_values(grps, states[e + 1])
                moved = [g for g in grps if old[g[0]] != new[g[0]]]
                assert len(moved) == 1
                tin = _last(t, v[f"v(in0o_{moved[0][0].lower()})"], vdd / 2, 1 if new[moved[0][0]] else -1, b)
                if tin is None or not a <= tin <= a + ramp:
                    tools.fail(f"{cell.name} {corner.name}: input {moved[0][0]} does not cross 50 % in its ramp "
                               f"at event {e}")
                where = f"{cell.name} {corner.name} load {c} pF {'kit' if side == 'ref' else 'ours'}, event {e} " \
                        f"({''.join(map(str, states[e]))}->{''.join(map(str, states[e + 1]))})"
                for o in cell.outputs:
                    y = v[f"v({node}{j}_{o.lower()})"]
                    want0, want1 = sim.evaluate(cell.function[o], old), sim.evaluate(cell.function[o], new)
                    for at in (a + 0.8 * w, b):
                        got = float(np.interp(at, t, y))
                        if abs(got - want1 * vdd) > SETTLE * vdd:
                            tools.fail(f"{where}: {o} is {got:.4f} V at {(at - a) * 1e9:.2f} ns of a "
                                       f"{w * 1e9:.2f} ns window, want {want1 * vdd:g} V: not settled")
                    if want0 == want1:
                        continue
                    sense = 1 if want1 else -1
                    mid = _last(t, y, vdd / 2, sense, b)
                    hi = _last(t, y, 0.8 * vdd if sense > 0 else 0.2 * vdd, sense, b)
                    lo = _last(t, y, 0.2 * vdd if sense > 0 else 0.8 * vdd, sense, hi if hi else b)
                    if mid is None or hi is None or lo is None or mid < a:
                        tools.fail(f"{where}: {o} does not switch in its window")
                    tpd.append(mid - tin)
                    trans.append(hi - lo)
                i = v[supply]
                e_all = -vdd * _integral(t, i, a, b)
                p_static = -vdd * _integral(t, i, b - 0.1 * w, b) / (0.1 * w)
                e_event = e_all - p_static * w
                e_tail = -vdd * _integral(t, i, b - 0.2 * w, b) - p_static * 0.2 * w
                # the charge this copy's inputs take from their sources, as a driver's supply gives it
                q_in = sum(_integral(t, np.maximum(-v[f"i(vin{j}{side[0]}_{p.lower()})"], 0.0), a, b)
                           for p in cell.inputs)
                e_fig = e_event + vdd * q_in
                if not abs(e_tail) <= SETTLE_E * abs(e_fig):
                    tools.fail(f"{where}: supply not settled (the last fifth of the window draws "
                               f"{e_tail * 1e15:.4f} fJ beyond static, {abs(e_tail / e_fig) * 100:.3f} % of the "
                               f"event's {e_fig * 1e15:.4f} fJ)")
                energy.append(e_fig)
            res[c][side] = {"tpd": float(max(tpd)), "trans": float(max(trans)), "energy": float(np.mean(energy))}
    return res


def _run_corner(cell, corner, our_ports, ref_ports, run_dir, slew, loads, tmax=TMAX):
    text, grps, states, vecs, ramp, w = deck(cell, corner, our_ports, ref_ports, slew, loads, tmax)
    data = run_dir / f"{corner.name}.data"
    data.unlink(missing_ok=True)
    sim.run(run_dir, corner.name, text)
    t, v = read_wrdata(data, vecs)
    return figures(cell, corner, t, v, grps, states, loads, ramp, w)


def _prepare(cell, netlist, run_dir):
    """Our netlist and the kit netlists, prepared (pre_layout=0) in run_dir; their port orders."""
    if not cell.reference:
        tools.fail(f"{cell.name} has no kit reference (cell.yaml reference)")
    for r in cell.reference:
        kit_cell(r["cell"])                        # an unknown kit cell stops here, before any run
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    sim.prepare_netlist(netlist, run_dir / "ours.spice")
    our_ports = sim.subckt_ports(run_dir / "ours.spice", cell.name)
    ref_ports = {}
    for r in cell.reference:
        sim.prepare_netlist(kit_netlist(r["cell"]), run_dir / f"{r['cell']}.spice")
        ref_ports[r["cell"]] = sim.subckt_ports(run_dir / f"{r['cell']}.spice", r["cell"])
    return our_ports, ref_ports


def measure(cell, netlist, area_um2, run_dir, corners=None):
    """Our cell (a spec.Cell, its extracted `netlist`, area `area_um2`) beside its kit reference(s):
    one ngspice run per corner in run_dir (a folder of its own); corners default to the template's.
    Returns {"area": {"ours": um2, "ref": um2 (the references' sum)}, "corners": {corner: {load_pF:
    {"ours": {"tpd": s, "trans": s, "energy": J}, "ref": {...}}}}}."""
    return _measure(cell, netlist, area_um2, run_dir, corners, TMAX)


def _measure(cell, netlist, area_um2, run_dir, corners, tmax):
    slew, loads, default = bench()
    run_dir = Path(run_dir)
    our_ports, ref_ports = _prepare(cell, netlist, run_dir)
    out = {"area": {"ours": float(area_um2), "ref": sum(kit_area(r["cell"]) for r in cell.reference)},
           "corners": {}}
    for name in corners or default:
        out["corners"][name] = _run_corner(cell, sim.Corner(name), our_ports, ref_ports, run_dir, slew, loads, tmax)
    return out


def ratios(result):
    """ours / ref of every figure: {"area": r, "tpd": {corner: {load: r}}, "trans": ..., "energy": ...}."""
    a = result["area"]
    out = {"area": a["ours"] / a["ref"]}
    for k in ("tpd", "trans", "energy"):
        out[k] = {cn: {ld: f["ours"][k] / f["ref"][k] for ld, f in per.items()}
                  for cn, per in result["corners"].items()}
    return out


def step_check(cell, netlist, area_um2, run_dir, corners=None):
    """Largest relative change of any figure when TMAX is halved: (change, where)."""
    a = _measure(cell, netlist, area_um2, Path(run_dir) / "step", corners, TMAX)
    b = _measure(cell, netlist, area_um2, Path(run_dir) / "half", corners, TMAX / 2)
    worst = (0.0, "")
    for cn, per in a["corners"].items():
        for ld, f in per.items():
            for side in ("ours", "ref"):
                for k, x in f[side].items():
                    y = b["corners"][cn][ld][side][k]
                    worst = max(worst, (abs(x - y) / abs(y), f"{cn} {ld} pF {side} {k}"))
    return worst


# ---------------------------------------------------------------- report

def _fmt_load(c):
    return f"{c * 1000:g} fF"


def report(results, slew, loads, corners):
    """reports/compare.md text: one row per cell."""
    refs = {n: " + ".join(r["cell"] for r in spec.load_cell(n).reference) for n in results}
    L = ["# Kit comparison (make compare)", "",
         f"Bench: slew {slew} ns (20-80 %, ideal ramp), loads {', '.join(_fmt_load(c) for c in loads)} on every "
         f"output, corners {', '.join(corners)}; each cell and its kit reference extracted with Magic the same way "
         "(pre_layout=0), one ngspice run per cell and corner (kataloop/compare.py).", "",
         "Each figure: ratio ours / kit (ours/kit): tpd and trans (worst, 20-80 %) in ps, energy (mean per event, "
         "load charge and input charge included) in fJ; area in um2.  Below 1 is better for ours.", ""]
    head = ["cell", "kit", "area"]
    for cn in corners:
        for c in loads:
            head += [f"{cn} {_fmt_load(c)} tpd", f"{cn} {_fmt_load(c)} trans", f"{cn} {_fmt_load(c)} energy"]
    L += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for n, res in results.items():
        r = ratios(res)
        a = res["area"]
        row = [n, refs[n], f"{r['area']:.3f} ({a['ours']:.2f}/{a['ref']:.2f})"]
        for cn in corners:
            for c in loads:
                f = res["corners"][cn][c]
                for k, scale, dig in (("tpd", 1e12, 2), ("trans", 1e12, 2), ("energy", 1e15, 3)):
                    row.append(f"{r[k][cn][c]:.3f} ({f['ours'][k] * scale:.{dig}f}/{f['ref'][k] * scale:.{dig}f})")
        L.append("| " + " | ".join(row) + " |")
    return "\n".join(L) + "\n"


REPORT_FIG = re.compile(r"([0-9.]+) \(([0-9.]+)/([0-9.]+)\)")


def read_report(text):
    """{cell: {column: (ratio, ours, ref)}} from a reports/compare.md text."""
    lines = [l for l in text.splitlines() if l.startswith("|")]
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    out = {}
    for l in lines[2:]:
        cells = [c.strip() for c in l.strip("|").split("|")]
        row = {}
        for h, c in zip(head[2:], cells[2:]):
            m = REPORT_FIG.fullmatch(c)
            if not m:
                tools.fail(f"reports/compare.md: cannot read '{c}' ({cells[0]}, {h})")
            row[h] = tuple(float(x) for x in m.groups())
        out[cells[0]] = row
    return out


def _merge(parts, corners):
    """One result from the single-corner results {corner: result} of one cell."""
    first = parts[corners[0]]
    return {"area": first["area"], "corners": {cn: parts[cn]["corners"][cn] for cn in corners}}


def logic_cells():
    return [n for n in spec.names() if spec.load_cell(n).reference]


def jobs():
    try:
        return max(1, int(os.environ.get("KL_JOBS", "2")))
    except ValueError:
        tools.fail(f"KL_JOBS must be an integer, not {os.environ['KL_JOBS']!r}")


def main(argv=None):
    from . import char
    ap = argparse.ArgumentParser(prog="python -m kataloop.compare",
                                 description="each logic cell beside its kit reference, one bench per corner")
    ap.add_argument("--report", default=None, help="report to write (default: reports/compare.md for every "
                    "cell, <build>/compare/compare.md for some)")
    ap.add_argument("--step-check", action="store_true",
                    help="only run each cell's bench at TMAX and TMAX / 2 and print the largest change of a figure")
    ap.add_argument("cells", nargs="*", help="cells (default: every cell with a reference)")
    a = ap.parse_args(argv)
    names = a.cells or logic_cells()
    cells = {n: spec.load_cell(n) for n in names}     # an unknown cell stops here with one line
    for c in cells.values():
        if not c.reference:
            tools.fail(f"{c.name} has no kit reference (cell.yaml reference)")
        for r in c.reference:
            kit_cell(r["cell"])
    slew, loads, corners = bench()
    nets = {n: sim.extracted_netlist(n) for n in names}
    areas = {n: char.area(n) for n in names}
    base = paths.BUILD / "compare"
    lock = threading.Lock()
    t0 = time.monotonic()
    if a.step_check:
        for n in names:
            change, where = step_check(cells[n], nets[n], areas[n], base / "step" / n)
            print(f"compare {n}: halving the {TMAX * 1e12:g} ps step changes a figure by {change * 100:.3f} % at most "
                  f"({where})", flush=True)
        return 0

    parts = {n: {} for n in names}
    started = {}

    def one(n, cn):
        """One (cell, corner) run; the cell's progress line once its last corner is done."""
        started.setdefault(n, time.monotonic())
        res = measure(cells[n], nets[n], areas[n], base / n, [cn])
        with lock:
            parts[n][cn] = res
            if len(parts[n]) == len(corners):
                r = ratios(_merge(parts[n], corners))
                print(f"compare {n}: area {r['area']:.3f}, " + ", ".join(
                    f"{c} tpd {min(r['tpd'][c].values()):.3f}-{max(r['tpd'][c].values()):.3f}" for c in corners)
                    + f" ({time.monotonic() - started[n]:.1f} s)", flush=True)

    # the longest benches first (most input groups), every corner of a cell a run of its own
    todo = sorted(((n, cn) for n in names for cn in corners), key=lambda x: -len(groups(cells[x[0]])))
    with ThreadPoolExecutor(jobs()) as pool:
        refs = sorted({r["cell"] for c in cells.values() for r in c.reference})
        try:
            list(pool.map(lambda k: tools.quiet(kit_netlist, k), refs))
            list(pool.map(lambda x: tools.quiet(one, *x), todo))
        except tools.KitError as e:
            tools.fail(e.msg)
    results = {n: _merge(parts[n], corners) for n in names}
    tools.write_atomic(base / "compare.json", json.dumps(
        {"bench": {"slew_ns": slew, "loads_pF": loads, "corners": corners, "tmax_s": TMAX},
         "cells": {n: {"area": r["area"], "ratios": ratios(r),
                       "corners": {cn: {str(c): f for c, f in per.items()} for cn, per in r["corners"].items()}}
                   for n, r in results.items()}}, indent=1, default=str))
    out = Path(a.report or (base / "compare.md" if a.cells else REPORT))
    tools.write_atomic(out, report(results, slew, loads, corners))
    print(f"compare: {len(results)} cells in {time.monotonic() - t0:.1f} s -> {out}, {base / 'compare.json'}")
    return 0


if __name__ == "__main__":
    tools.entry(main)
