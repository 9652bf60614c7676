"""Independent check of the Liberty views against a bench of its own (make verify).

    python -m kataloop.verify [--corner typ|slow] [--lib FILE] [CELL ...]

For every cell of cells/ and each template corner, the committed views/<library>_<corner>.lib (or --lib)
is read with liberty.parse and held against ngspice runs on the cell's Magic extraction
(<build>/cells/<cell>/<cell>.pex.spice, `make pex`).  Nothing is shared with the characteriser
(kataloop/char.py): its own decks, its own measurements on the waveforms ngspice writes (wrdata, read with
compare.read_wrdata), its own choice of points; kataloop.sim only supplies the corner's model header, the
netlist preparation (pre_layout=0) and the ngspice run; the cell's inputs, function and dual-rail pairs
come from cells/<cell>/cell.yaml (kataloop.spec).  Which side inputs an arc holds, and at which slews and
loads, is read from the file under test (its `when` and its table indices): the file is checked at its
own word, in its own units, thresholds and slew derate.

Entries checked (each a row; a table per cell and corner is printed):
  corner            nom_voltage and nom_temperature are the corner's
  area              Liberty area = the layout's width (prBoundary of the GDS) x the row height
  function          every output's Liberty function against one DC operating point per input state
                    (2^n states, invalid dual-rail pairs included; a tie cell: its one state); the output
                    reads 1 above 90 % of VDD, 0 below 10 %, anything between fails
  leakage_power     each `when` (one input state) against VDD x the VDD current of that state;
  cell_leakage_power  the mean over the states (the Liberty default where no `when` holds)
  arcs              a timing and an internal_power group for exactly the (input, output) pairs whose
                    cell.yaml function depends on the input
  timing_sense      the output's direction on the input's rise in the simulation, in every way the arc is
                    used: positive_unate if it rises with it, negative_unate if it falls
  cell_rise, cell_fall, rise_transition, fall_transition
                    at the table's four index corners and its centre (index 0, the last and the middle one
                    of each axis): input 50 % to output 50 %, output 20-80 % (the file's thresholds)
  rise_power, fall_power
                    internal energy as the Liberty defines it (char.py's docstring states the same): the
                    energy the copy's VDD source gives over the edge's window, less the static power, less
                    C x VDD^2 for every output that rises in the window (the load's switching energy, which
                    the tool adds back as 0.5 C VDD^2 per toggle); measured here as the trapezoid of the VDD
                    current's samples, the static power taken from the DC run (the leakage of the state
                    before the input's 50 % crossing until it, of the state after it from then on)
  rise_capacitance, fall_capacitance, capacitance
                    per input: the charge its source gives over the input's rise (fall) over VDD, the
                    largest over the pin's arcs, ways and simulated points; capacitance: of both edges
Every table figure and pin capacitance is held to the WORST (largest) of the ways the arc is used, within
the tolerance both ways ("min for max": a table as good as the better way fails wherever the ways differ
by more than the tolerance).  The held way holds the side inputs at the Liberty `when`.  An input of a
dual-rail pair (cell.yaml dual_rail) is also used with its partner rail switching the other way at the
same time (B rising while BN falls, the mirror ramp): the pair way.  A partner that `when` does not name
is held at 0 in the held way (the spacer -> data move; at 1 the pin would rise into the pair's (1,1),
which no dual-rail code uses).  dual_rail_rows() is issue 7 item 2's one-sided form: each dual-rail arc's
delay and transition within tolerance of the pair-switching simulation, or slower.

The bench.  One ngspice run per grid point (slew, load) of a cell and corner holds a copy of the cell per
(arc, way), each with its own VDD and input sources, so that every figure is measured apart and the copies
switch together (shared time steps cost little).  The arc's input is an ideal PWL ramp (0-100 % in
slew x slew_derate / (upper - lower slew threshold)) rising at T1 and falling H later; the arc's output
carries the table's load, every other output OTHER_LOAD.  The time scale of a point is R x load, R the
weakest pull of an arc's output at VDD/2 in any state its copies visit (from the DC run): H = WIN_BASE +
the ramp + WIN_RC x R x load; largest time step (R x load + EDGE_RAMP x ramp) / EDGE_STEPS, within 1 and
10 ps (on kl_inv_1, kl_inv_4 and kl_dxor2_1 at slow no figure moves by more than 0.45 % or 0.02 fJ against
0.5 and 1 ps steps everywhere).  The run starts from its DC operating point.  Every window must settle:
the output within 1 % of VDD of its rail from 80 % of the window on, and the supply's energy over the
window's last tenth, beyond the static power, within 1 % of the edge's energy (or SETTLE_E_FLOOR); else
one error line.  One DC run per cell and corner (.op, a copy per input state, and one per state and output
with that output held at VDD/2) gives the function, the leakage and the pull strengths.

Tolerance (TOL): a figure passes when |Liberty - bench| <= max(rel x bench, floor):
  delay, transition   2 %  or 0.5 ps
  internal energy     3 %  or 0.05 fJ
  capacitance         2 %  or 0.01 fF
  leakage             1 %  or 0.01 pW
  area                0.001 um2
  function, timing_sense, corner, the arcs present: equal.
Why: against the views (char.py's fast mode) the bench agrees within 0.6 % on delay, 0.45 % on
transition, 0.8 % or 0.02 fJ on internal energy, 0.15 % on capacitance and exactly on leakage and area,
so each tolerance is two to three times the two benches' disagreement.  It is tight enough to catch
each error tests/test_verify.py plants: a factor of 2 (any entry), rise and fall swapped (kl_inv_1's
edges differ by 8 % in delay and 17 % in transition; every logic cell's swaps are caught at both
corners), a swapped sense, the other corner's figures (delays about 1.5x, leakage 3x apart), the slow corner
simulated with the typical models (19 % faster), loads ten times smaller than the index, and the better
of a dual-rail arc's two ways where the worse is promised (kl_dxor2_1: up to 5 % in delay at the points
simulated, several times in internal energy).  A single figure between the simulated points is not
seen: five of a 7x7 table's 49 are simulated.

Output: a table per cell and corner (entries, figures checked, failures, the worst figure and its
deviation in tolerances), each failure one line, the CPU seconds of the runs (about 150 CPU-s for the
library at both corners, most of it kl_dxor2_1's 16 copies per point); records of the simulated figures in
<build>/verify/<corner>/<cell>/record.json, keyed by this module, the extraction, the corner and the
points, so a rerun with nothing changed simulates nothing.  Exit 1 on a failure.
"""
import argparse
import hashlib
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import compare, liberty, paths, sim, spec, tools
from .template import load

# ---------------------------------------------------------------- tolerances

# kind: (relative, absolute floor, unit); a figure passes when |Liberty - bench| <= max(rel x bench, floor)
TOL = {
    "delay": (0.02, 0.0005, "ns"),
    "transition": (0.02, 0.0005, "ns"),
    "power": (0.03, 5e-5, "pJ"),
    "capacitance": (0.02, 1e-5, "pF"),
    "leakage": (0.01, 0.01, "pW"),
    "area": (0.0, 1e-3, "um2"),
}
KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
        "fall_transition": "transition", "rise_power": "power", "fall_power": "power",
        "capacitance": "capacitance", "rise_capacitance": "capacitance", "fall_capacitance": "capacitance",
        "leakage_power": "leakage", "cell_leakage_power": "leakage", "area": "area"}
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
ENTRIES = ("corner", "area", "function", "leakage_power", "cell_leakage_power", "arcs", "timing_sense") + \
    TIME_TABLES + POWER_TABLES + ("rise_capacitance", "fall_capacitance", "capacitance")
# the grid points simulated in every table: the four index corners and the centre (fractions of the index)
POINTS = ((0.0, 0.0), (0.0, 1.0), (1.0, 0.0), (1.0, 1.0), (0.5, 0.5))
LOGIC_HI, LOGIC_LO = 0.9, 0.1     # a DC output level reads 1 above 90 % of VDD, 0 below 10 %

# the bench
T1 = 0.2e-9               # the input's rise starts here; the run starts from its operating point
WIN_BASE = 0.6e-9         # each half window: WIN_BASE + the ramp + WIN_RC x R x the load
WIN_RC = 6.0
EDGE_RAMP = 0.05          # the output edge's time scale: R x the load + EDGE_RAMP x the input ramp
EDGE_STEPS = 50           # largest time step: the edge's time scale / EDGE_STEPS, within these:
TMAX_MIN, TMAX_MAX = 1e-12, 10e-12
OTHER_LOAD = 0.0005       # pF on each output that is not the arc's (the smallest table load)
SETTLE_V = 0.01           # output within 1 % of VDD of its rail ...
SETTLE_AT = 0.8           # ... from 80 % of each half window on
SETTLE_E, SETTLE_E_FLOOR = 0.01, 5e-6   # last tenth's energy beyond static: 1 % of the edge's, or 5 aJ (pJ)

UNITS = {"time_unit": {"1ns": 1.0, "1ps": 1e-3}, "voltage_unit": {"1V": 1.0, "1mV": 1e-3},
         "leakage_power_unit": {"1pW": 1.0, "1nW": 1e3, "1uW": 1e6}}
CAP_UNITS = {"pf": 1.0, "ff": 1e-3}


# ---------------------------------------------------------------- Liberty expressions

def evaluate(expr, values):
    """Value (0/1) of a Liberty boolean expression on {pin: 0/1} (views.compile_expr: ! ' & * space | + ^,
    parentheses, 0 and 1); ValueError on bad syntax or a name not in values."""
    from .views import compile_expr
    f, names = compile_expr(expr)
    unknown = sorted(names - set(values))
    if unknown:
        raise ValueError(f"unknown pin '{unknown[0]}'")
    return f(values)


def states(inputs):
    n = len(inputs)
    return [{p: (k >> (n - 1 - i)) & 1 for i, p in enumerate(inputs)} for k in range(2 ** n)]


def state_name(st):
    return "&".join(p if v else f"!{p}" for p, v in st.items()) or "-"


def when_state(cell_name, when, inputs, where):
    """The one assignment of `inputs` on which the Liberty condition `when` holds (a state: {pin: 0/1})."""
    try:
        hits = [st for st in states(inputs) if evaluate(when, st)]
    except ValueError as e:
        tools.fail(f"{cell_name} {where}: cannot read when \"{when}\" ({e})")
    if len(hits) != 1:
        tools.fail(f"{cell_name} {where}: when \"{when}\" holds in {len(hits)} states of {', '.join(inputs)}, not one")
    return hits[0]


# ---------------------------------------------------------------- the file under test

def conventions(lib):
    """Thresholds (fractions), slew derate and unit scales of a parsed Liberty library."""
    a = lib["attrs"]
    out = {}
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        if k not in a:
            tools.fail(f"Liberty library has no {k}")
        out[k] = float(a[k]) / 100
    out["slew_derate"] = float(a.get("slew_derate_from_library", 1.0))
    for k, table in UNITS.items():
        if a.get(k) not in table:
            tools.fail(f"Liberty {k} {a.get(k)!r} is not one of {', '.join(table)}")
        out[k] = table[a[k]]
    cl = lib["complex"].get("capacitive_load_unit")
    if not cl or len(cl[0]) != 2 or cl[0][1].lower() not in CAP_UNITS:
        tools.fail(f"Liberty capacitive_load_unit {cl} is not (1, pf) or (1, ff)")
    out["cap_unit"] = float(cl[0][0]) * CAP_UNITS[cl[0][1].lower()]     # in pF
    for k in ("nom_voltage", "nom_temperature"):
        out[k] = float(a[k]) if k in a else None
    return out


def _tables(g):
    res = {}
    for tab in g["groups"]:
        try:
            i1 = [float(x) for x in re.split(r"[,\s]+", tab["complex"]["index_1"][0][0].strip()) if x]
            i2 = [float(x) for x in re.split(r"[,\s]+", tab["complex"]["index_2"][0][0].strip()) if x]
            vals = [[float(x) for x in re.split(r"[,\s]+", r.strip()) if x] for r in tab["complex"]["values"][0]]
        except (KeyError, ValueError, IndexError):
            tools.fail(f"Liberty table {tab['type']} is not a 2-D table with index_1, index_2 and values")
        if len(vals) != len(i1) or any(len(r) != len(i2) for r in vals):
            tools.fail(f"Liberty table {tab['type']}: {len(vals)} rows for {len(i1)} slews")
        res[tab["type"]] = (i1, i2, vals)
    return res


def cell_view(lib, name):
    """What the Liberty file says of one cell: area, leakage, pins, arcs, as plain data."""
    g = liberty.find_cell(lib, name)
    v = {"area": float(g["attrs"]["area"]) if "area" in g["attrs"] else None,
         "cell_leakage_power": float(g["attrs"]["cell_leakage_power"]) if "cell_leakage_power" in g["attrs"] else None,
         "leakage": [], "pins": {}, "timing": [], "power": []}
    for x in g["groups"]:
        if x["type"] == "leakage_power":
            v["leakage"].append((x["attrs"].get("when", ""), float(x["attrs"]["value"])))
        if x["type"] != "pin":
            continue
        pin = x["args"][0]
        v["pins"][pin] = {k: x["attrs"][k] for k in ("direction", "function") if k in x["attrs"]}
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if k in x["attrs"]:
                v["pins"][pin][k] = float(x["attrs"][k])
        for t in x["groups"]:
            if t["type"] == "timing":
                v["timing"].append({"pin": t["attrs"].get("related_pin", ""), "out": pin,
                                    "sense": t["attrs"].get("timing_sense", ""), "when": t["attrs"].get("when", ""),
                                    "tables": _tables(t)})
            elif t["type"] == "internal_power":
                v["power"].append({"pin": t["attrs"].get("related_pin", ""), "out": pin,
                                   "when": t["attrs"].get("when", ""), "tables": _tables(t)})
    return v


# ---------------------------------------------------------------- what the cell spec says

def depends(cell, out, pin):
    """Does output `out` of the cell.yaml function depend on input `pin`?"""
    return any(sim.evaluate(cell.function[out], st) != sim.evaluate(cell.function[out], {**st, pin: 1 - st[pin]})
               for st in sim.states(cell))


def partner(cell, pin):
    for pair in cell.dual_rail.get("inputs", []):
        if pin in pair:
            return pair[1 - list(pair).index(pin)]
    return None


def side_state(cell, pin, when, where):
    """The side inputs of an arc from `pin` held in its held way: the one state of the other inputs in
    which the Liberty `when` holds.  A dual-rail partner that `when` does not name (it moves in the pair
    way) is held at 0 there: the pin's rise is then the spacer -> data move (0,0) -> (1,0); at 1 the pin
    would rise into the pair's (1,1), which no dual-rail code uses."""
    mate = partner(cell, pin)
    others = [p for p in cell.inputs if p != pin]
    named = set(re.findall(r"[A-Za-z_]\w*", when))
    free = [p for p in others if not (p == mate and p not in named)]
    if not when and free:
        tools.fail(f"{cell.name}: {where} has no when, and the cell has other inputs")
    side = when_state(cell.name, when, free, where) if free else {}
    if mate is not None and mate not in side:
        side[mate] = 0
    return {p: side[p] for p in others}


def ways(cell, pin, out, side):
    """The ways the arc pin->out is used, each {name, side (held inputs), mate (the rail switching the other
    way, or None)}: the Liberty's side state held; for a dual-rail input also its partner rail switching
    opposite while the other side inputs hold.  A way whose output does not toggle is an error."""
    res = [{"name": "held", "side": dict(side), "mate": None}]
    mate = partner(cell, pin)
    if mate is not None:
        res.append({"name": "pair", "side": {p: v for p, v in side.items() if p != mate}, "mate": mate})
    for w in res:
        lo = {**w["side"], pin: 0}
        hi = {**w["side"], pin: 1}
        if w["mate"]:
            lo[w["mate"]], hi[w["mate"]] = 1, 0
        if sim.evaluate(cell.function[out], lo) == sim.evaluate(cell.function[out], hi):
            tools.fail(f"{cell.name}: {out} does not toggle with {pin} in the {w['name']} way "
                       f"({state_name(lo)} -> {state_name(hi)})")
    return res


# ---------------------------------------------------------------- benches

def _supplies(cell, node_vdd):
    return {p: (node_vdd if d == "power" else "0") for p, d in cell.pins.items() if d in ("power", "ground")}


def dc_deck(cell, corner, ports):
    """One .op: a copy of the cell per input state, each with its own VDD source, outputs left open
    (function, leakage); and a copy per state and output with that output held at VDD/2 (its pull
    strength: the bench's time scale)."""
    vdd = corner.vdd
    sts = sim.states(cell) if cell.inputs else [{}]
    L = [f"* verify: DC of {cell.name} at {corner.name}, every input state", sim.header(corner).rstrip(),
         ".include cell.spice", f"Vhi hi 0 {vdd}", f"Vmid mid 0 {vdd / 2}"]
    lets = []
    for k, st in enumerate(sts):
        ins = {p: ("hi" if v else "0") for p, v in st.items()}
        nodes = {**ins, **{o: f"s{k}_{o.lower()}" for o in cell.outputs}, **_supplies(cell, f"vdd{k}")}
        L += [f"Vdd{k} vdd{k} 0 {vdd}", f"X{k} {sim.instance_nodes(cell, ports, nodes)} {cell.name}"]
        lets += [f"let kl_i{k} = vdd{k}#branch"]
        lets += [f"let kl_v{k}_{o.lower()} = v(s{k}_{o.lower()})" for o in cell.outputs]
        for o in cell.outputs:
            f = f"{k}_{o.lower()}"
            nodes = {**ins, **{x: f"f{f}_{x.lower()}" for x in cell.outputs}, **_supplies(cell, f"vf{f}")}
            L += [f"Vf{f} vf{f} 0 {vdd}", f"Vh{f} f{f}_{o.lower()} mid 0",
                  f"Xf{f} {sim.instance_nodes(cell, ports, nodes)} {cell.name}"]
            lets += [f"let kl_h{f} = vh{f}#branch"]
    L += [".control", "op"]
    for x in lets:
        L += [x, f"print {x.split()[1]}"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n", sts


def run_dc(cell, corner, ports, run_dir):
    """Per input state: {state, leakage_pW (VDD x the VDD current), out_V (open outputs), r_ohm (each output's
    pull at VDD/2: VDD/2 over the current it then gives)}."""
    deck, sts = dc_deck(cell, corner, ports)
    meas, _ = sim.run(run_dir, "dc", deck)
    res = []
    for k, st in enumerate(sts):
        keys = [f"kl_i{k}"] + [f"kl_{x}{k}_{o.lower()}" for o in cell.outputs for x in "vh"]
        if any(key not in meas for key in keys):
            tools.fail(f"{cell.name} {corner.name}: no operating point of state {k} (see {run_dir}/dc.log)")
        res.append({"state": st, "leakage_pW": -meas[f"kl_i{k}"] * corner.vdd * 1e12,
                    "out_V": {o: meas[f"kl_v{k}_{o.lower()}"] for o in cell.outputs},
                    "r_ohm": {o: corner.vdd / 2 / max(abs(meas[f"kl_h{k}_{o.lower()}"]), 1e-15)
                              for o in cell.outputs}})
    return res


def _ramp(conv, slew):
    """Full 0-100 % time (s) of an ideal ramp whose table slew (Liberty time units) is `slew`."""
    span = conv["slew_upper_threshold_pct_rise"] - conv["slew_lower_threshold_pct_rise"]
    return slew * conv["time_unit"] * 1e-9 * conv["slew_derate"] / span


def timing(conv, slew, load_, r_ohm):
    """(ramp, half window, largest step) in s of a point whose slowest output pulls with r_ohm."""
    ramp = _ramp(conv, slew)
    rc = r_ohm * load_ * conv["cap_unit"] * 1e-12
    tmax = min(max(TMAX_MIN, (rc + EDGE_RAMP * ramp) / EDGE_STEPS), TMAX_MAX)
    return ramp, WIN_BASE + ramp + WIN_RC * rc, tmax


def point_deck(cell, corner, conv, ports, copies, slew, load_, r_ohm, name):
    """Deck of one grid point (slew, load): a copy of the cell per (arc, way), each with its own VDD and
    input sources; the arc's input an ideal PWL ramp rising at T1 and falling at T1 + H, a dual-rail mate
    switching the other way on the mirror ramp, the other inputs tied to the way's side state; the arc's
    output loaded with `load_`, the other outputs with OTHER_LOAD.  Returns (deck, vectors, H)."""
    vdd = corner.vdd
    r, h, tmax = timing(conv, slew, load_, r_ohm)
    up = [(0, 0), (T1, 0), (T1 + r, vdd), (T1 + h, vdd), (T1 + h + r, 0)]
    L = [f"* verify: {cell.name} {corner.name} at slew {slew:g}, load {load_:g}: {len(copies)} copies ({name})",
         sim.header(corner).rstrip(), ".include cell.spice", f"Vhi hi 0 {vdd}"]
    vecs = []
    for k, (arc, w) in enumerate(copies):
        pin, out = arc["pin"], arc["out"]
        nodes = {p: ("hi" if v else "0") for p, v in w["side"].items()}
        nodes[pin] = f"in{k}"
        L.append(f"Vin{k} in{k} 0 {sim.pwl(up)}")
        if w["mate"]:
            nodes[w["mate"]] = f"mate{k}"
            L.append(f"Vmate{k} mate{k} 0 {sim.pwl([(t, vdd - v) for t, v in up])}")
        nodes.update({o: f"o{k}_{o.lower()}" for o in cell.outputs})
        nodes.update(_supplies(cell, f"vdd{k}"))
        L += [f"Vdd{k} vdd{k} 0 {vdd}", f"X{k} {sim.instance_nodes(cell, ports, nodes)} {cell.name}"]
        for o in cell.outputs:
            c = load_ if o == out else OTHER_LOAD
            L.append(f"C{k}_{o.lower()} o{k}_{o.lower()} 0 {c * conv['cap_unit'] * 1e-12:.6g}")
        vecs += [f"v(in{k})", f"i(vdd{k})", f"i(vin{k})"] + [f"v(o{k}_{o.lower()})" for o in cell.outputs]
    tstop = T1 + 2 * h
    L += [f".tran 1p {tstop:.6g} 0 {tmax:.6g}", ".control", "set wr_singlescale", "set wr_vecnames",
          "option numdgt=12", "run", f"wrdata {name}.data {' '.join(vecs)}", ".endc", ".end"]
    return "\n".join(L) + "\n", vecs, h


def last_cross(t, y, level, rising, a, b):
    """The last time in [a, b] at which y passes `level` going up (rising) or down, by linear interpolation
    between samples; None if it does not."""
    m = (t >= a) & (t <= b)
    idx = np.nonzero(m)[0]
    if len(idx) < 2:
        return None
    tt, yy = t[idx], y[idx] - level
    hit = np.nonzero((yy[:-1] < 0) & (yy[1:] >= 0) if rising else (yy[:-1] > 0) & (yy[1:] <= 0))[0]
    if not len(hit):
        return None
    i = hit[-1]
    return float(tt[i] + (tt[i + 1] - tt[i]) * (-yy[i]) / (yy[i + 1] - yy[i]))


def integral(t, y, a, b):
    """Trapezoidal integral of samples y(t) over [a, b], both ends interpolated."""
    ya, yb = np.interp([a, b], t, y)
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([ya], y[m], [yb]))
    return float(np.sum(np.diff(tt) * (yy[1:] + yy[:-1]) / 2))


def measure_copy(t, vin, out, outs, idd, iin, corner, conv, h, leak_w):
    """Figures of one copy (Liberty units): the arc's output's direction on the input rise, delays,
    transitions, internal energies and input charges of both edges.  outs: {output: (waveform, load pF)},
    `out` the arc's; leak_w: (W before the rise, W after it) -- the static power of the two states from
    the DC run."""
    vdd = corner.vdd
    vout = outs[out][0]
    tu = conv["time_unit"] * 1e-9
    windows = ((T1, T1 + h, True), (T1 + h, T1 + 2 * h, False))
    res = {}
    v0 = float(np.interp(T1, t, vout))
    v1 = float(np.interp(T1 + h - 1e-12, t, vout))
    v2 = float(np.interp(T1 + 2 * h - 1e-12, t, vout))
    for v in (v0, v1, v2):
        if min(v, vdd - v) > SETTLE_V * vdd:
            return None, f"output at {v:.4f} V, not settled at a rail (window {h * 1e9:.2f} ns)"
    if abs(v1 - v0) < 0.5 * vdd or abs(v2 - v1) < 0.5 * vdd:
        return None, "output does not switch"
    out_rises_first = v1 > v0
    res["sense"] = "positive_unate" if out_rises_first else "negative_unate"
    for (a, b, in_rise), leak_before, leak_after in zip(windows, leak_w, leak_w[::-1]):
        o_rise = out_rises_first == in_rise
        thr_in = conv["input_threshold_pct_rise" if in_rise else "input_threshold_pct_fall"] * vdd
        thr_out = conv["output_threshold_pct_rise" if o_rise else "output_threshold_pct_fall"] * vdd
        lo = conv["slew_lower_threshold_pct_rise" if o_rise else "slew_lower_threshold_pct_fall"] * vdd
        hi = conv["slew_upper_threshold_pct_rise" if o_rise else "slew_upper_threshold_pct_fall"] * vdd
        tin = last_cross(t, vin, thr_in, in_rise, a, b)
        tout = last_cross(t, vout, thr_out, o_rise, a, b)
        t_hi = last_cross(t, vout, hi, o_rise, a, b)
        t_lo = last_cross(t, vout, lo, o_rise, a, b)
        if None in (tin, tout, t_hi, t_lo):
            return None, "a threshold is not crossed"
        edge = "rise" if o_rise else "fall"
        e_unit = conv["voltage_unit"] * conv["cap_unit"] * 1e-12
        e_supply = -vdd * integral(t, idd, a, b)
        e_static = leak_before * (tin - a) + leak_after * (b - tin)
        # the switching energy of every output that rises in the window (C x VDD^2 from the supply)
        e_load = sum(c * conv["cap_unit"] * 1e-12 * vdd * vdd for y, c in outs.values()
                     if np.interp(a, t, y) < LOGIC_LO * vdd and np.interp(b, t, y) > LOGIC_HI * vdd)
        e_int = (e_supply - e_static - e_load) / e_unit
        # settled: the output at its rail from SETTLE_AT of the window on, the supply quiet in its last tenth
        m = (t >= a + SETTLE_AT * (b - a)) & (t <= b) & (np.abs(vout - (vdd if o_rise else 0.0)) > SETTLE_V * vdd)
        if m.any():
            return None, (f"output {edge} not settled: {float(vout[m][-1]):.4f} V at "
                          f"{(float(t[m][-1]) - a) * 1e9:.3f} ns of a {(b - a) * 1e9:.3f} ns window")
        e_tail = (-vdd * integral(t, idd, b - 0.1 * (b - a), b) - leak_after * 0.1 * (b - a)) / e_unit
        if abs(e_tail) > max(SETTLE_E * abs(e_supply - e_static) / e_unit, SETTLE_E_FLOOR):
            return None, (f"supply not settled after the output {edge}: the window's last tenth draws "
                          f"{e_tail * 1e3:.4f} fJ beyond static")
        res[f"cell_{edge}"] = (tout - tin) / tu
        res[f"{edge}_transition"] = abs(t_hi - t_lo) / tu / conv["slew_derate"]
        res[f"{edge}_power"] = e_int
        q_in = -integral(t, iin, a, b)
        res[f"cap_{'rise' if in_rise else 'fall'}"] = abs(q_in) / vdd / (conv["cap_unit"] * 1e-12)
    return res, None


def grid_points(i1, i2):
    """The POINTS of a table with indices i1 (slews), i2 (loads): [(i, j, slew, load)]."""
    out = []
    for fi, fj in POINTS:
        i, j = round(fi * (len(i1) - 1)), round(fj * (len(i2) - 1))
        if (i, j) not in [(x[0], x[1]) for x in out]:
            out.append((i, j, i1[i], i2[j]))
    return out


def run_point(cell, corner, conv, ports, copies, slew, load_, dc, run_dir, name):
    """Simulate one grid point (every arc and way as a copy) in one ngspice run; the figures per copy.
    The run's time scale is the weakest pull (dc r_ohm) of an arc's output in any state a copy visits."""
    leak = {state_name(x["state"]): x["leakage_pW"] * 1e-12 for x in dc}
    r_of = {state_name(x["state"]): x["r_ohm"] for x in dc}
    visits = [({**w["side"], arc["pin"]: v, **({w["mate"]: 1 - v} if w["mate"] else {})}, arc["out"])
              for arc, w in copies for v in (0, 1)]
    r_ohm = max(r_of[state_name({p: st[p] for p in cell.inputs})][o] for st, o in visits)
    deck, vecs, h = point_deck(cell, corner, conv, ports, copies, slew, load_, r_ohm, name)
    data = Path(run_dir) / f"{name}.data"
    data.unlink(missing_ok=True)
    sim.run(run_dir, name, deck)
    t, v = compare.read_wrdata(data, vecs)
    res = []
    for k, (arc, w) in enumerate(copies):
        lo = {**w["side"], arc["pin"]: 0}
        if w["mate"]:
            lo[w["mate"]] = 1
        hi = {p: (1 - x if p in (arc["pin"], w["mate"]) else x) for p, x in lo.items()}
        lw = tuple(leak[state_name({p: st[p] for p in cell.inputs})] for st in (lo, hi))
        outs = {o: (v[f"v(o{k}_{o.lower()})"], load_ if o == arc["out"] else OTHER_LOAD) for o in cell.outputs}
        figs, why = measure_copy(t, v[f"v(in{k})"], arc["out"], outs, v[f"i(vdd{k})"], v[f"i(vin{k})"],
                                 corner, conv, h, lw)
        if figs is None:
            tools.fail(f"{cell.name} {corner.name} arc {arc['pin']}->{arc['out']} {w['name']} slew {slew:g} "
                       f"load {load_:g}: {why} (see {run_dir}/{name}.sp)")
        res.append(figs)
    data.unlink(missing_ok=True)
    return res


# ---------------------------------------------------------------- simulate one cell and corner

def layout_width(name):
    """Cell width (um): the prBoundary of its GDS (build/cells/<cell>/<cell>.gds)."""
    from . import arrays
    g = paths.gds(name)
    if not g.exists():
        tools.fail(f"no layout {g} (run `make layout` first)")
    return arrays.width_um(name)


def plan(cell, view):
    """The arcs to simulate, from the Liberty's timing groups of the cell's outputs: pin, out, side state
    (the Liberty `when`), the ways and the grid points of its tables."""
    arcs = []
    for a in view["timing"]:
        if a["out"] not in cell.outputs or a["pin"] not in cell.inputs:
            continue            # reported by check()
        side = side_state(cell, a["pin"], a["when"], f"arc {a['pin']}->{a['out']}")
        t = a["tables"].get("cell_rise") or next(iter(a["tables"].values()), None)
        if t is None:
            tools.fail(f"{cell.name}: arc {a['pin']}->{a['out']} has no table")
        arcs.append({"pin": a["pin"], "out": a["out"], "when": a["when"], "side": side,
                     "ways": ways(cell, a["pin"], a["out"], side), "points": grid_points(t[0], t[1])})
    return arcs


def record_key(cell_name, corner, conv, arcs):
    h = hashlib.sha256()
    h.update(Path(__file__).read_bytes())
    h.update(sim.extracted_netlist(cell_name).read_bytes())
    h.update(json.dumps([corner.lib, corner.vdd, corner.temp, conv, arcs], sort_keys=True, default=str).encode())
    return h.hexdigest()


def _cpu_children():
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def simulate(cell_name, corner, lib, run_dir, jobs=1):
    """Every figure of the bench for one cell at one corner (a sim.Corner, or any object with name, lib,
    vdd, temp), at the points and side states the parsed Liberty `lib` names: a JSON-able record."""
    cell = spec.load_cell(cell_name)
    conv = conventions(lib)
    view = cell_view(lib, cell_name)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    sim.prepare_netlist(sim.extracted_netlist(cell_name), run_dir / "cell.spice")
    ports = sim.subckt_ports(run_dir / "cell.spice", cell.name)
    arcs = plan(cell, view) if cell.kind == "logic" else []
    c0, w0 = _cpu_children(), time.monotonic()
    dc = run_dc(cell, corner, ports, run_dir)
    groups = {}
    for a in arcs:
        for (i, j, s_, c_) in a["points"]:
            for w in a["ways"]:
                groups.setdefault((s_, c_), []).append((a, w, i, j))
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futs = {pt: pool.submit(tools.quiet, run_point, cell, corner, conv, ports, [(a, w) for a, w, _, _ in cps],
                                pt[0], pt[1], dc, run_dir, f"p{n}")
                for n, (pt, cps) in enumerate(groups.items())}
        try:
            res = {pt: f.result() for pt, f in futs.items()}
        except tools.KitError as e:
            tools.fail(e.msg)
    for a in arcs:
        a["sim"] = {w["name"]: [] for w in a["ways"]}
    for pt, cps in groups.items():
        for (a, w, i, j), figs in zip(cps, res[pt]):
            a["sim"][w["name"]].append({"i": i, "j": j, "slew": pt[0], "load": pt[1], **figs})
    return {"cell": cell_name, "corner": corner.name, "models": corner.lib, "vdd": corner.vdd, "temp": corner.temp,
            "conv": conv, "dc": dc, "arcs": arcs, "width_um": layout_width(cell_name),
            "height_um": float(load().site.height), "runs": 1 + len(groups),
            "cpu_s": _cpu_children() - c0, "wall_s": time.monotonic() - w0}


def lib_path(corner_name):
    """The committed Liberty file of a template corner."""
    return paths.VIEWS / f"{load().library}_{sim.Corner(corner_name).liberty}.lib"


def recorded(cell_name, corner_name, lib_file=None, root=None, jobs=1):
    """The record of one cell at one template corner, simulated at the points of `lib_file` (default the
    committed file): read from <root>/<corner>/<cell>/record.json when its key (this module, the extraction,
    the corner, the points and side states) is the same, else simulated there and written.  A lock file
    lets parallel callers (pytest-xdist workers) wait for one simulation instead of repeating it."""
    corner = sim.Corner(corner_name)
    lib = liberty.parse(lib_file or lib_path(corner_name))
    cell = spec.load_cell(cell_name)
    conv = conventions(lib)
    arcs = plan(cell, cell_view(lib, cell_name)) if cell.kind == "logic" else []
    key = record_key(cell_name, corner, conv, arcs)
    d = Path(root or paths.BUILD / "verify") / corner_name / cell_name
    d.mkdir(parents=True, exist_ok=True)
    path = d / "record.json"
    with tools.locked(d / ".lock"):
        if path.exists():
            try:
                rec = json.loads(path.read_text())
            except ValueError:
                rec = {}
            if rec.get("key") == key:
                rec["cached"] = True
                return rec
        rec = simulate(cell_name, corner, lib, d, jobs)
        rec["key"] = key
        tools.write_atomic(path, json.dumps(rec, indent=1) + "\n")
        rec["cached"] = False
        return rec


def mixed_corner(name, models_of):
    """A corner with `name`'s supply and temperature and the MOS models of corner `models_of` (the
    characteriser bug 'slow corner simulated with the typical models', for the planted-error test)."""
    a, b = sim.Corner(name), sim.Corner(models_of)
    return SimpleNamespace(name=f"{name}-with-{b.lib}", lib=b.lib, vdd=a.vdd, temp=a.temp, liberty=a.liberty)


# ---------------------------------------------------------------- the check

def tolerance(entry, ref):
    rel, floor, _ = TOL[KIND[entry]]
    return max(rel * abs(ref), floor)


def _row(entry, place, lib, ref, note="", tol=None, ok=None):
    """One checked figure.  For numeric entries tol defaults to the entry's tolerance around ref."""
    if ok is None:
        tol = tolerance(entry, ref) if tol is None else tol
        ok = lib is not None and abs(lib - ref) <= tol
    dev = (lib - ref) / tol if (tol and lib is not None and isinstance(lib, float)) else None
    return {"entry": entry, "place": place, "lib": lib, "sim": ref, "tol": tol, "ok": bool(ok), "dev": dev,
            "note": note}


def _level(v, vdd):
    return 1 if v > LOGIC_HI * vdd else 0 if v < LOGIC_LO * vdd else None


def check(lib, rec):
    """Rows (dicts: entry, place, lib, sim, tol, ok, dev, note) of one cell's Liberty figures in the parsed
    file `lib` against its record `rec` (simulate / recorded)."""
    name = rec["cell"]
    cell = spec.load_cell(name)
    view = cell_view(lib, name)
    conv = conventions(lib)
    rows = []
    # corner
    for k, want in (("nom_voltage", rec["vdd"]), ("nom_temperature", rec["temp"])):
        got = conv[k]
        rows.append(_row("corner", k, got, want, ok=got is not None and abs(got - want) < 1e-9))
    # area
    area = rec["width_um"] * rec["height_um"]
    rows.append(_row("area", f"{rec['width_um']:g} x {rec['height_um']:g} um", view["area"], area,
                     ok=None if view["area"] is not None else False))
    # pins and function
    for p, d in cell.pins.items():
        if d in ("input", "output"):
            got = view["pins"].get(p, {}).get("direction")
            if got != d:
                rows.append(_row("function", f"pin {p}", got, d, note="direction", ok=False))
    extra = sorted(set(view["pins"]) - set(cell.inputs + cell.outputs))
    if extra:
        rows.append(_row("function", "pins", " ".join(extra), "-", note="pins the cell does not have", ok=False))
    vdd = rec["vdd"]
    for o in cell.outputs:
        expr = view["pins"].get(o, {}).get("function")
        bad = []
        for x in rec["dc"]:
            level = _level(x["out_V"][o], vdd)
            try:
                want = evaluate(expr, x["state"]) if expr is not None else None
            except ValueError as e:
                want = f"unreadable ({e})"
            if level is None or level != want:
                bad.append(f"{state_name(x['state'])}: {o}={x['out_V'][o]:.3f} V, Liberty {want}")
        rows.append(_row("function", o, expr, f"{len(rec['dc'])} DC states",
                         note="; ".join(bad[:3]) + (f" (+{len(bad) - 3})" if len(bad) > 3 else ""), ok=not bad))
    # leakage
    by_state = {state_name(x["state"]): x["leakage_pW"] for x in rec["dc"]}
    seen = set()
    for when, value in view["leakage"]:
        try:
            st = when_state(name, when, cell.inputs, "leakage_power") if cell.inputs else {}
        except tools.KitError as e:
            rows.append(_row("leakage_power", f"when {when}", value, None, note=e.msg, ok=False))
            continue
        key = state_name(st)
        rows.append(_row("leakage_power", f"when {when}", value, by_state[key] * conv["leakage_power_unit"] ** -1))
        seen.add(key)
    if cell.inputs and seen != set(by_state):
        rows.append(_row("leakage_power", "states", f"{len(seen)} states", f"{len(by_state)} states",
                         note="a leakage_power per input state", ok=False))
    mean = sum(by_state.values()) / len(by_state) / conv["leakage_power_unit"]
    rows.append(_row("cell_leakage_power", "mean over the states", view["cell_leakage_power"], mean,
                     ok=None if view["cell_leakage_power"] is not None else False))
    # arcs present: exactly the dependences of the cell.yaml function
    want = {(p, o) for o in cell.outputs for p in cell.inputs if cell.kind == "logic" and depends(cell, o, p)}
    for kind in ("timing", "power"):
        got = [(a["pin"], a["out"]) for a in view[kind]]
        if sorted(got) != sorted(want):
            rows.append(_row("arcs", kind, " ".join(f"{p}->{o}" for p, o in sorted(got)),
                             " ".join(f"{p}->{o}" for p, o in sorted(want)), note="not the function's arcs", ok=False))
    if cell.kind == "logic" and not [r for r in rows if r["entry"] == "arcs"]:
        rows.append(_row("arcs", "timing, internal_power", len(want), len(want), ok=True))
    sims = {(a["pin"], a["out"]): a for a in rec["arcs"]}
    for a in view["timing"]:
        s = sims.get((a["pin"], a["out"]))
        if s is None:
            continue
        arc = f"{a['pin']}->{a['out']}"
        if a["when"] != s["when"]:
            rows.append(_row("arcs", arc, a["when"], s["when"], note="when differs from the record's", ok=False))
            continue
        senses = {w: {f["sense"] for f in figs} for w, figs in s["sim"].items()}
        sense_ok = all(v == {a["sense"]} for v in senses.values())
        rows.append(_row("timing_sense", arc, a["sense"], "/".join(sorted(set().union(*senses.values()))),
                         note="" if sense_ok else ", ".join(f"{w}: {'/'.join(sorted(v))}" for w, v in senses.items()),
                         ok=sense_ok))
        for k in TIME_TABLES:
            if k not in a["tables"]:
                rows.append(_row(k, arc, None, None, note="no table", ok=False))
                continue
            rows += _table_rows(k, arc, a["tables"][k][2], s["sim"])
    for a in view["power"]:
        s = sims.get((a["pin"], a["out"]))
        if s is None:
            continue
        arc = f"{a['pin']}->{a['out']}"
        if a["when"] != s["when"]:
            rows.append(_row("arcs", f"internal_power {arc}", a["when"], s["when"],
                             note="when differs from the timing arc's", ok=False))
            continue
        for k in POWER_TABLES:
            if k not in a["tables"]:
                rows.append(_row(k, arc, None, None, note="no table", ok=False))
                continue
            rows += _table_rows(k, arc, a["tables"][k][2], s["sim"])
    # pin capacitance: the largest input charge over the pin's arcs, ways and points
    for p in cell.inputs if cell.kind == "logic" else []:
        per_way = {}
        for s in rec["arcs"]:
            if s["pin"] == p:
                for w, figs in s["sim"].items():
                    per_way.setdefault(w, []).extend(figs)
        pv = view["pins"].get(p, {})
        if not per_way:
            continue
        for k, keys in (("rise_capacitance", ("cap_rise",)), ("fall_capacitance", ("cap_fall",)),
                        ("capacitance", ("cap_rise", "cap_fall"))):
            by_way = {w: max(f[x] for f in figs for x in keys) for w, figs in per_way.items()}
            worst = max(by_way, key=by_way.get)
            note = _ways_note(by_way, worst)
            rows.append(_row(k, f"pin {p}", pv.get(k), by_way[worst], note=note, ok=None if k in pv else False))
    return rows


def _ways_note(by_way, worst):
    if len(by_way) < 2:
        return ""
    return ", ".join(f"{w} {v:.5g}" for w, v in by_way.items()) + f": {worst} is the worse"


def _table_rows(k, arc, vals, sims):
    """Rows of table k of an arc: at each simulated point, the Liberty value against the worst (largest)
    of the ways' figures (sims: {way: [figures per point]})."""
    rows = []
    for n, f in enumerate(sims["held"]):
        by_way = {w: figs[n][k] for w, figs in sims.items()}
        worst = max(by_way, key=by_way.get)
        rows.append(_row(k, f"{arc} [{f['i']}][{f['j']}]", vals[f["i"]][f["j"]], by_way[worst],
                         note=_ways_note(by_way, worst)))
    return rows


def dual_rail_rows(lib, rec):
    """Issue 7 item 2: every delay and transition table of an arc from a dual-rail input against the
    pair-switching simulation (the partner rail moving the other way at the same time), one-sided: the
    table within tolerance of it, or slower.  (check() holds the tables to the worse of the two ways
    within tolerance on both sides.)"""
    rows = []
    sims = {(a["pin"], a["out"]): a for a in rec["arcs"] if "pair" in a["sim"]}
    for a in cell_view(lib, rec["cell"])["timing"]:
        s = sims.get((a["pin"], a["out"]))
        if s is None or s["when"] != a["when"]:
            continue
        for k in TIME_TABLES:
            vals = a["tables"][k][2]
            for f in s["sim"]["pair"]:
                got, ref = vals[f["i"]][f["j"]], f[k]
                tol = tolerance(k, ref)
                rows.append(_row(k, f"{a['pin']}->{a['out']} [{f['i']}][{f['j']}] pair", got, ref, tol=tol,
                                 ok=got >= ref - tol, note="within tolerance of the pair way, or slower"))
    return rows


def problems(rows):
    return [r for r in rows if not r["ok"]]


def _fmt(v):
    if v is None:
        return "-"
    if isinstance(v, float):
        return f"{v:.6g}"
    return str(v)


def row_line(r):
    dev = f" ({r['dev']:+.2f} tol)" if r["dev"] is not None else ""
    tol = f", tolerance {r['tol']:.3g}" if isinstance(r["tol"], float) else ""
    note = f" [{r['note']}]" if r["note"] else ""
    return f"{r['entry']} {r['place']}: Liberty {_fmt(r['lib'])}, bench {_fmt(r['sim'])}{tol}{dev}{note}"


def report(rec, rows):
    """A short table of one cell and corner: per entry, figures checked, failures, the worst figure."""
    out = [f"{rec['cell']} {rec['corner']} ({rec['models']}, {rec['vdd']:g} V, {rec['temp']:g} C): "
           f"{len(rec['dc'])} DC states, {len(rec['arcs'])} arcs, {rec['runs']} ngspice runs, "
           f"{rec['cpu_s']:.1f} CPU-s{' (recorded)' if rec.get('cached') else ''}"]
    out.append(f"  {'entry':18s} {'n':>4s} {'fail':>4s}  worst")
    for e in ENTRIES:
        rs = [r for r in rows if r["entry"] == e]
        if not rs:
            continue
        bad = [r for r in rs if not r["ok"]]
        num = [r for r in rs if r["dev"] is not None]
        if bad:
            w = bad[0]
        elif num:
            w = max(num, key=lambda r: abs(r["dev"]))
        else:
            w = rs[0]
        rel = ""
        if isinstance(w["lib"], float) and isinstance(w["sim"], float) and w["sim"]:
            rel = f" ({(w['lib'] - w['sim']) / abs(w['sim']):+.2%})"
        dev = f", {w['dev']:+.2f} tol" if w["dev"] is not None else ""
        out.append(f"  {e:18s} {len(rs):4d} {len(bad):4d}  {w['place']}: {_fmt(w['lib'])} vs {_fmt(w['sim'])}"
                   f"{rel}{dev}")
    for r in problems(rows):
        out.append("  FAIL " + row_line(r))
    return "\n".join(out)


def verify(cells, corner_name, lib_file=None, root=None, jobs=1):
    """Check `cells` at one corner: prints each cell's table; returns the failing rows."""
    lib = liberty.parse(lib_file or lib_path(corner_name))
    bad = []
    for c in cells:
        rec = recorded(c, corner_name, lib_file, root, jobs)
        rows = check(lib, rec)
        print(report(rec, rows), flush=True)
        bad += [{**r, "cell": c} for r in problems(rows)]
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m kataloop.verify",
                                 description="check the Liberty views against an independent ngspice bench")
    ap.add_argument("--corner", choices=sim.corners(), action="append", help="default: every template corner")
    ap.add_argument("--lib", help="the Liberty file to check (one --corner; default: the committed view)")
    ap.add_argument("cells", nargs="*", help="default: every cell")
    a = ap.parse_args(argv)
    corners = a.corner or sim.corners()
    if a.lib and len(corners) != 1:
        tools.fail("--lib takes one --corner")
    for c in a.cells:
        if c not in spec.names():
            tools.fail(f"unknown cell '{c}'")
    cells = a.cells or spec.names()
    jobs = compare.jobs()
    c0 = _cpu_children()
    bad = []
    for cn in corners:
        bad += verify(cells, cn, a.lib, None, jobs)
    print(f"verify: {len(cells)} cells x {len(corners)} corners, {len(bad)} failure(s), "
          f"{_cpu_children() - c0:.0f} CPU-s of ngspice")
    return 1 if bad else 0


if __name__ == "__main__":
    tools.entry(main)
