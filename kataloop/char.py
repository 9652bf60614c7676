"""NLDM characterisation with ngspice, from the extracted netlist, at one template corner.

Tables are 7x7: index_1 = input transition (ns, 20-80 %, slew_derate 1, so the linear input ramp runs
0-100 % in slew/0.6), index_2 = output load (pF).  Delays at 50 %/50 %, output transitions 20-80 %.

One ngspice run per (arc, input slew) holds seven copies of the cell, one per load, each with its own
input source and supply (so every copy's delay, energy and input charge is measured apart).  The input
rises at T1 and falls at T2 = T1 + H; every measurement must settle inside its window (checked).

Internal energy (per edge of the output): supply energy of the copy over the window minus its static
(leakage) power times the window, minus C_load*VDD^2 on an output rise (the switching energy the tool adds
back is 0.5*C*VDD^2 per toggle).  Units: ns, pF, V, pJ; leakage in pW.

Arcs: every input that the output depends on.  The side inputs hold one sensitising state, chosen by:
the pin's dual-rail partner at 0 first (the spacer -> data move of a dual-rail code), then valid other
pairs, then the lowest binary state; it is written to the arc as `when`.  Pin capacitance: the input
charge of the copy at (slew 0.05 ns, load 0.005 pF), rise and fall, largest over the pin's arcs.
Leakage: one .op over every input state (one copy per state), VDD supply power.  Tie and decap cells
have no input: their one state gives their leakage, and they have no arc.
"""
import argparse
import json
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import paths, sim, spec, tools
from .template import load

SLEWS = [0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5]          # ns (20-80 %)
LOADS = [0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06]   # pF
CAP_POINT = (2, 2)        # (slew index, load index) where the input pin charge is taken: 0.05 ns, 0.005 pF
SLEW_LO, SLEW_HI = 0.2, 0.8
T1 = 0.5e-9               # first input edge (s)
# Largest time step, by load: at the two smallest loads outputs switch in about 10 ps, where a 5 ps
# step moved transitions by 6 % and 1 ps stays within 0.03 ps of 0.5 ps; from 5 fF on, 4 ps stays
# within 0.4 % of 1 ps (measured on kl_inv_1 and kl_dxor2_1).  Each group is its own deck, whose
# window follows its own largest load.
STEP_GROUPS = ((0.005, "1p"), (float("inf"), "4p"))    # (loads below, largest step)
SETTLE = 0.01             # outputs must be within 1 % of VDD from the rail at the end of each window


def jobs():
    try:
        return max(1, int(os.environ.get("KL_JOBS", "2")))
    except ValueError:
        tools.fail(f"KL_JOBS must be an integer, not {os.environ['KL_JOBS']!r}")


@dataclass
class Arc:
    pin: str
    out: str
    sense: str          # positive_unate | negative_unate
    side: dict          # side inputs -> 0/1

    @property
    def name(self):
        return f"{self.pin}_{self.out}"

    def when(self):
        return "&".join(p if v else f"!{p}" for p, v in self.side.items())


def sense_of(cell, out, pin):
    """positive_unate / negative_unate / None (no dependence); non-unate stops (not in this library yet)."""
    ups = downs = 0
    for st in sim.states(cell):
        if st[pin]:
            continue
        lo = sim.evaluate(cell.function[out], st)
        hi = sim.evaluate(cell.function[out], {**st, pin: 1})
        ups += hi > lo
        downs += hi < lo
    if ups and downs:
        tools.fail(f"{cell.name}: {out} is not unate in {pin}; non-unate arcs are not supported")
    return "positive_unate" if ups else "negative_unate" if downs else None


def partner(cell, pin):
    for pair in cell.dual_rail.get("inputs", []):
        if pin in pair:
            return pair[1 - pair.index(pin)]
    return None


def sensitising_states(cell, out, pin):
    res = []
    for st in sim.states(cell):
        if st[pin]:
            continue
        if sim.evaluate(cell.function[out], st) != sim.evaluate(cell.function[out], {**st, pin: 1}):
            res.append({p: v for p, v in st.items() if p != pin})
    return res


def _side_key(cell, pin, side, order):
    mate = partner(cell, pin)
    invalid = sum(1 for a, b in cell.dual_rail.get("inputs", []) if pin not in (a, b) and side[a] == side[b])
    return (1 if mate and side[mate] else 0, invalid, order)


def arcs(cell):
    out = []
    for o in cell.outputs:
        for p in cell.inputs:
            s = sense_of(cell, o, p)
            if s is None:
                continue
            cands = sensitising_states(cell, o, p)
            side = min(((c, i) for i, c in enumerate(cands)), key=lambda ci: _side_key(cell, p, ci[0], ci[1]))[0]
            out.append(Arc(p, o, s, side))
    return out


# ---------------------------------------------------------------- benches

SETTLE_NS_PER_PF = 80.0   # window grows with the largest load: about 5 RC of a weak output at slow


def _window(slew_ns, loads_pf):
    """Input ramp (s) and the length of each half of the bench (s)."""
    ramp = slew_ns / (SLEW_HI - SLEW_LO) * 1e-9
    return ramp, 2e-9 + 1.5 * ramp + SETTLE_NS_PER_PF * max(loads_pf) * 1e-9


def _prepare(cell, netlist, run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)
    sim.prepare_netlist(netlist, run_dir / "cell.spice")
    return sim.subckt_ports(run_dir / "cell.spice", cell.name)


def arc_deck(cell, corner, arc, ports, slew_ns, loads_pf, tag="", tmax="1p"):
    """Deck text: one copy of the cell per load, input ramp of slew_ns."""
    vdd = corner.vdd
    ramp, h = _window(slew_ns, loads_pf)
    t2 = T1 + h
    tstop = t2 + h
    out_rises_first = arc.sense == "positive_unate"
    L = [f"* {cell.name} arc {arc.pin}->{arc.out} when {arc.when() or '1'} slew {slew_ns} ns {tag}",
         sim.header(corner).rstrip(), ".include cell.spice"]
    for s, v in arc.side.items():
        L.append(f"V{s} side_{s.lower()} 0 {v * vdd}")
    hv = vdd / 2
    for j, c in enumerate(loads_pf):
        nodes = {p: f"side_{p.lower()}" for p in arc.side}
        nodes[arc.pin] = f"in{j}"
        for o in cell.outputs:
            nodes[o] = f"o{j}_{o.lower()}"
        for p, d in cell.pins.items():
            if d == "power":
                nodes[p] = f"vdd{j}"
            elif d == "ground":
                nodes[p] = "0"
        L.append(f"Vdd{j} vdd{j} 0 {vdd}")
        L.append(f"Vin{j} in{j} 0 {sim.pwl([(0, 0), (T1, 0), (T1 + ramp, vdd), (t2, vdd), (t2 + ramp, 0)])}")
        L.append(f"X{j} {sim.instance_nodes(cell, ports, nodes)} {cell.name}")
        for o in cell.outputs:
            cl = c if o == arc.out else LOADS[0]
            L.append(f"C{j}_{o.lower()} o{j}_{o.lower()} 0 {cl * 1e-12:.6g}")
        y = f"v(o{j}_{arc.out.lower()})"
        e1, e2 = ("RISE", "FALL") if out_rises_first else ("FALL", "RISE")
        # delays: input rise (edge 1) and input fall (edge 2)
        L.append(f".meas tran d1_{j} TRIG v(in{j}) VAL={hv} RISE=1 TARG {y} VAL={hv} {e1}=1")
        L.append(f".meas tran d2_{j} TRIG v(in{j}) VAL={hv} FALL=1 TARG {y} VAL={hv} {e2}=1")
        lo, hi = SLEW_LO * vdd, SLEW_HI * vdd
        for k, e in (("1", e1), ("2", e2)):
            a, b = (lo, hi) if e == "RISE" else (hi, lo)
            L.append(f".meas tran t{k}_{j} TRIG {y} VAL={a} {e}=1 TARG {y} VAL={b} {e}=1")
        L.append(f".meas tran q1_{j} INTEG i(vdd{j}) FROM={T1} TO={t2}")
        L.append(f".meas tran q2_{j} INTEG i(vdd{j}) FROM={t2} TO={tstop}")
        L.append(f".meas tran l1_{j} AVG i(vdd{j}) FROM={t2 - 0.2e-9} TO={t2}")
        L.append(f".meas tran l2_{j} AVG i(vdd{j}) FROM={tstop - 0.2e-9} TO={tstop}")
        L.append(f".meas tran qi1_{j} INTEG i(vin{j}) FROM={T1} TO={t2}")
        L.append(f".meas tran qi2_{j} INTEG i(vin{j}) FROM={t2} TO={tstop}")
        L.append(f".meas tran v1_{j} FIND {y} AT={t2 - 1e-12}")
        L.append(f".meas tran v2_{j} FIND {y} AT={tstop - 1e-12}")
    L.append(f".tran 1p {tstop:.6g} 0 {tmax}")
    L.append(".end")
    return "\n".join(L) + "\n", h


def run_arc(cell, corner, arc, ports, slew_ns, loads_pf, run_dir, name):
    """Simulate one arc at one slew over loads (one deck per STEP_GROUPS group). Returns a list
    (per load) of dicts in ns/pF/pJ units."""
    res, done = [], 0
    for g, (below, tmax) in enumerate(STEP_GROUPS):
        group = [c for c in loads_pf[done:] if c < below]
        if group:
            res += _run_deck(cell, corner, arc, ports, slew_ns, group, run_dir, f"{name}_{'ab'[g]}", tmax)
            done += len(group)
    return res


def _run_deck(cell, corner, arc, ports, slew_ns, loads_pf, run_dir, name, tmax):
    deck, h = arc_deck(cell, corner, arc, ports, slew_ns, loads_pf, name, tmax)
    meas, _ = sim.run(run_dir, name, deck)
    vdd = corner.vdd
    out_rises_first = arc.sense == "positive_unate"
    res = []
    for j, c in enumerate(loads_pf):
        need = [f"{k}_{j}" for k in ("d1", "d2", "t1", "t2", "q1", "q2", "l1", "l2", "qi1", "qi2", "v1", "v2")]
        miss = [k for k in need if k not in meas]
        if miss:
            tools.fail(f"{cell.name} {corner.name} arc {arc.name} slew {slew_ns} load {c}: "
                       f"measurement failed ({', '.join(miss)}; see {run_dir / (name + '.log')})")
        want1 = vdd if out_rises_first else 0.0
        want2 = vdd - want1
        for k, want in (("v1", want1), ("v2", want2)):
            if abs(meas[f"{k}_{j}"] - want) > SETTLE * vdd:
                tools.fail(f"{cell.name} {corner.name} arc {arc.name} slew {slew_ns} load {c}: output not settled "
                           f"({meas[f'{k}_{j}']:.4f} V at the end of a {h * 1e9:.2f} ns window)")
        e = {}
        for k in ("1", "2"):
            supply = -vdd * meas[f"q{k}_{j}"]
            leak = -vdd * meas[f"l{k}_{j}"] * h
            e[k] = supply - leak
        cap_j = c * 1e-12
        rise_k, fall_k = ("1", "2") if out_rises_first else ("2", "1")
        r = {
            "cell_rise": meas[f"d{rise_k}_{j}"] * 1e9,
            "cell_fall": meas[f"d{fall_k}_{j}"] * 1e9,
            "rise_transition": meas[f"t{rise_k}_{j}"] * 1e9,
            "fall_transition": meas[f"t{fall_k}_{j}"] * 1e9,
            "rise_power": (e[rise_k] - cap_j * vdd * vdd) * 1e12,
            "fall_power": e[fall_k] * 1e12,
            "cap_rise": abs(meas[f"qi1_{j}"]) / vdd * 1e12,
            "cap_fall": abs(meas[f"qi2_{j}"]) / vdd * 1e12,
        }
        res.append(r)
    return res


def leakage(cell, corner, ports, run_dir):
    """Supply leakage power (pW) per input state, one .op over a copy per state."""
    vdd = corner.vdd
    sts = sim.states(cell)
    L = [f"* {cell.name} leakage", sim.header(corner).rstrip(), ".include cell.spice",
         f"Vhi hi 0 {vdd}"]
    for k, st in enumerate(sts):
        nodes = {p: ("hi" if v else "0") for p, v in st.items()}
        for o in cell.outputs:
            nodes[o] = f"s{k}_{o.lower()}"
        for p, d in cell.pins.items():
            if d == "power":
                nodes[p] = f"vdd{k}"
            elif d == "ground":
                nodes[p] = "0"
        L.append(f"Vdd{k} vdd{k} 0 {vdd}")
        L.append(f"X{k} {sim.instance_nodes(cell, ports, nodes)} {cell.name}")
    L += [".control", "op"]
    for k in range(len(sts)):
        L.append(f"let leak_{k} = -{vdd}*vdd{k}#branch")
        L.append(f"print leak_{k}")
    L += [".endc", ".end"]
    meas, _ = sim.run(run_dir, "leakage", "\n".join(L) + "\n")
    res = []
    for k, st in enumerate(sts):
        if f"leak_{k}" not in meas:
            tools.fail(f"{cell.name} {corner.name}: leakage of state {k} not measured (see {run_dir}/leakage.log)")
        res.append({"state": st, "power": meas[f"leak_{k}"] * 1e12})
    return res


# ---------------------------------------------------------------- cell area

def cell_width(name):
    """Cell width (um) from the GDS prBoundary, else from the committed LEF SIZE."""
    g = paths.BUILD / "cells" / name / f"{name}.gds"
    if g.exists():
        import klayout.db as db
        lay = db.Layout()
        lay.read(str(g))
        top = lay.cell(name)
        pr = load().layers.prBoundary
        li = lay.find_layer(pr[0], pr[1])
        if top is None or li is None or top.shapes(li).is_empty():
            tools.fail(f"{g}: no {name} cell with a prBoundary {pr[0]}/{pr[1]}")
        return round(top.bbox_per_layer(li).width() * lay.dbu, 4)
    lef = paths.VIEWS / "kataloop_sg13g2.lef"
    if lef.exists():
        import re
        m = re.search(rf"MACRO {name}\b.*?SIZE\s+([\d.]+)\s+BY", lef.read_text(), re.S)
        if m:
            return float(m.group(1))
    tools.fail(f"no width for {name}: neither {g} nor a MACRO in {lef}")


def area(name):
    return round(cell_width(name) * load().site.height, 6)


# ---------------------------------------------------------------- one cell

def characterise(cell_name, corner_name, source="pex", run_root=None, pool=None):
    """All tables of one cell at one corner, as a plain dict (see liberty.py)."""
    cell = spec.load_cell(cell_name)
    corner = sim.Corner(corner_name)
    data = {"name": cell.name, "kind": cell.kind, "area": area(cell.name), "pins": cell.pins,
            "function": cell.function}
    if not cell.devices:
        return data
    run_dir = Path(run_root or paths.BUILD / "char" / corner.name) / cell.name
    run_dir.mkdir(parents=True, exist_ok=True)
    ports = _prepare(cell, sim.netlist_for(cell.name, source, run_dir), run_dir)
    if cell.kind != "logic":          # tie and decap cells: leakage only (no input, no arc)
        data["leakage"] = leakage(cell, corner, ports, run_dir)
        return data
    cell_arcs = arcs(cell)
    own = pool is None
    pool = pool or ThreadPoolExecutor(jobs())
    futs = {}
    try:
        futs = {(a.name, i): pool.submit(tools.quiet, run_arc, cell, corner, a, ports, s, LOADS, run_dir,
                                         f"{a.name}_s{i}")
                for a in cell_arcs for i, s in enumerate(SLEWS)}
        futs["leakage"] = pool.submit(tools.quiet, leakage, cell, corner, ports, run_dir)
        table = {k: f.result() for k, f in futs.items()}
    except tools.KitError as e:
        for f in futs.values():
            f.cancel()
        tools.fail(getattr(e, "msg", f"characterisation of {cell.name} failed"))
    finally:
        if own:
            pool.shutdown()
    data["arcs"] = []
    for a in cell_arcs:
        grid = [table[(a.name, i)] for i in range(len(SLEWS))]
        t = {k: [[grid[i][j][k] for j in range(len(LOADS))] for i in range(len(SLEWS))]
             for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        cp = grid[CAP_POINT[0]][CAP_POINT[1]]
        data["arcs"].append({"pin": a.pin, "out": a.out, "sense": a.sense, "when": a.when(), "side": a.side,
                             "tables": t, "cap_rise": cp["cap_rise"], "cap_fall": cp["cap_fall"]})
    data["leakage"] = table["leakage"]
    data["caps"] = {}
    for p in cell.inputs:
        mine = [a for a in data["arcs"] if a["pin"] == p]
        data["caps"][p] = {"rise": max(a["cap_rise"] for a in mine), "fall": max(a["cap_fall"] for a in mine)}
    return data


def library(corner_name, cells=None, source="pex", run_root=None):
    cells = cells or spec.names()
    with ThreadPoolExecutor(jobs()) as pool:
        return [characterise(c, corner_name, source, run_root, pool=pool) for c in cells]


def main(argv=None):
    from . import liberty
    ap = argparse.ArgumentParser(prog="python -m kataloop.char",
                                 description="characterise cells and write the corner's Liberty file")
    ap.add_argument("--corner", choices=sim.corners(), default="typ")
    ap.add_argument("--out", default=str(paths.BUILD / "views"), help="folder for the .lib (default build/views)")
    ap.add_argument("--netlist", default="pex", help="pex (default, the extraction) or sch (pre-layout stand-in)")
    ap.add_argument("--run-root", default=None, help="folder for the ngspice runs (default build/char/<corner>)")
    ap.add_argument("cells", nargs="*", help="cells (default: all)")
    a = ap.parse_args(argv)
    for c in a.cells:
        if c not in spec.names():
            tools.fail(f"unknown cell '{c}'")
    data = library(a.corner, a.cells or None, a.netlist, a.run_root)
    out = Path(a.out)
    corner = sim.Corner(a.corner)
    lib = out / f"{load().library}_{corner.liberty}.lib"
    tools.write_atomic(lib, liberty.render(data, corner))
    tools.write_atomic(Path(a.run_root or paths.BUILD / "char" / corner.name) / "char.json",
                       json.dumps(data, indent=1))
    print(lib)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
