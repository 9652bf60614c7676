"""NLDM characterisation with ngspice, from the extracted netlist, at one template corner.

Tables are 7x7: index_1 = input transition (ns, 20-80 %, slew_derate 1, so the linear input ramp runs
0-100 % in slew/0.6), index_2 = output load (pF).  Delays at 50 %/50 %, output transitions 20-80 %.

Every (slew, load) point is one copy of the cell with its own input source and supply (so its delay,
energy and input charge are measured apart).  The input rises at T1 and falls at T2 = T1 + H, H the
window of the point's STEP_GROUPS group (_window); every output must settle inside its window (checked).

Two modes measure the same figures over the same windows:
- "fast" (the default, `make liberty`): one ngspice run per arc and way, one `tran` per point under the
  simulator's own truncation-error control (FAST_OPTIONS), waveforms measured here; about 14 CPU-s per
  arc and corner on kl_dxor2_1, whose arcs all take both ways (7 for one way; `make char-bench`).
  See "fast benches" below.
- "fine" (the reference, `--fine`, `make char-fine`): one run per (arc, way, slew, STEP_GROUPS group) holding
  one copy per load, with the largest time step forced to 1 ps (loads below 5 fF, and every load at input
  slews up to FINE_SLEW_1P) or 4 ps, measured by
  ngspice's .meas; about 160 CPU-s per arc and corner on kl_dxor2_1 (both ways).
tests/test_char_speed.py holds the fast Liberty of kl_dxor2_1 to the fine tables (0.5 % or 0.3 ps).

Internal energy (per edge of the output): supply energy of the copy over the window minus its static
(leakage) power times the window, minus C*VDD^2 for every output that rises in the window (the arc's
output with its load, any other with LOADS[0]: the switching energy the tool adds back is 0.5*C*VDD^2 per
toggle); the static power is the supply current averaged over the last 0.2 ns of the window.  Only the
supply counts: what the input sources deliver is the driver's, through the pin capacitance.
Units: ns, pF, V, pJ; leakage in pW.

Arcs: every input that the output depends on.  The side inputs hold one sensitising state, chosen by:
the pin's dual-rail partner at 0 first (the spacer -> data move of a dual-rail code), then valid other
pairs, then the lowest binary state.  A dual-rail input (cell.yaml `dual_rail`) is used in two ways,
and its arc is simulated in both (WAYS), each figure of every table point the worse (larger) of the two:
"held", the partner at 0 (spacer -> data), and "pair", the partner ramping the other way at the same
time with the same ramp (data -> data: the pin rises while the partner falls, and the reverse).  The
pair way must give the arc's output edges (checked); it also switches the other output of the pair the
other way.  Its energy is the supply energy of that whole move by the rule above: both rails' input
stages, both outputs' edges (the other output's at LOADS[0]) and everything inside; so on an arc whose
pair way is the larger, the energy of a data -> data move is written on each output's arc, and a power
tool that adds both outputs' edges counts the move's internal energy about twice (an upper bound).
`when` (and sdf_cond) name the side inputs that hold through both ways, not the partner: it changes in
the pair way (and its (1, 1) state, invalid in a dual-rail code, is not used).  Pin capacitance: the
input charge of the copy at (slew 0.05 ns, load 0.005 pF), rise and fall, largest over the pin's arcs
and their ways (a pin's charge grows with the partner moving against it, through the coupling between
the two).
Leakage: one .op over every input state (one copy per state), VDD supply power.  Tie and decap cells
have no input: their one state gives their leakage, and they have no arc.
"""
import argparse
import json
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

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
# ... except at the two fastest input slews, where every group takes 1 ps: against a 17 ps input ramp
# the 4 ps step left the output-fall energy of kl_dxor2_1's A and AN arcs 0.6 % off a 0.25 ps run (and
# kl_inv_1's output-rise energy 1.0-1.35 %), where 1 ps agrees with it.
FINE_SLEW_1P = 0.025      # ns
SETTLE = 0.01             # outputs must be within 1 % of VDD from the rail at the end of each window


def jobs():
    try:
        return max(1, int(os.environ.get("KL_JOBS", "2")))
    except ValueError:
        tools.fail(f"KL_JOBS must be an integer, not {os.environ['KL_JOBS']!r}")


WAYS = ("held", "pair")   # how a dual-rail input's partner moves during its arc (see the docstring)


@dataclass
class Arc:
    pin: str
    out: str
    sense: str          # positive_unate | negative_unate
    side: dict          # side inputs -> 0/1 (the dual-rail partner, if any, at 0: its "held" way)
    mate: str = None    # the pin's dual-rail partner, which the "pair" way moves against the pin

    @property
    def name(self):
        return f"{self.pin}_{self.out}"

    def ways(self):
        return WAYS if self.mate else WAYS[:1]

    def cond(self):
        """The side inputs that hold through every way of the arc (the partner does not)."""
        return {p: v for p, v in self.side.items() if p != self.mate}

    def when(self):
        return "&".join(p if v else f"!{p}" for p, v in self.cond().items())

    def states(self, way):
        """(before, after) the input's rising edge: every input's value in that way of the arc."""
        before, after = {**self.side, self.pin: 0}, {**self.side, self.pin: 1}
        if way == "pair":
            before[self.mate] = 1
        return before, after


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
            mate = partner(cell, p)
            arc = Arc(p, o, s, side, mate)
            if mate:
                if side[mate] or edges(cell, arc, "pair")[o] != edges(cell, arc, "held")[o]:
                    tools.fail(f"{cell.name}: arc {p}->{o}: with {mate} moving against {p} the output does not "
                               f"make the arc's edges; such a dual-rail cell is not supported")
            out.append(arc)
    return out


def edges(cell, arc, way):
    """{output: (value before, after the input's rising edge)} in one way of the arc."""
    before, after = arc.states(way)
    return {o: (sim.evaluate(cell.function[o], before), sim.evaluate(cell.function[o], after))
            for o in cell.outputs}


def rising_load(cell, arc, way, load_pf):
    """Load (pF) on the outputs that rise after the input's rising edge ("1") and after its falling edge
    ("2") in one way of the arc: the arc's output carries load_pf, the others LOADS[0]."""
    res = {"1": 0.0, "2": 0.0}
    for o, (a, b) in edges(cell, arc, way).items():
        if a != b:
            res["1" if b else "2"] += load_pf if o == arc.out else LOADS[0]
    return res


def worse(results):
    """Per figure, the worse (larger) of the ways' results (dicts of run_arc / run_arc_fast figures)."""
    return {k: max(r[k] for r in results) for k in results[0]}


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


def arc_deck(cell, corner, arc, ports, slew_ns, loads_pf, tag="", tmax="1p", way="held"):
    """Deck text: one copy of the cell per load, input ramp of slew_ns; way "pair": the partner's
    source ramps the other way at the same time (same ramp)."""
    vdd = corner.vdd
    ramp, h = _window(slew_ns, loads_pf)
    t2 = T1 + h
    tstop = t2 + h
    out_rises_first = arc.sense == "positive_unate"
    L = [f"* {cell.name} arc {arc.pin}->{arc.out} when {arc.when() or '1'} way {way} slew {slew_ns} ns {tag}",
         sim.header(corner).rstrip(), ".include cell.spice"]
    for s, v in arc.side.items():
        L.append(f"V{s} side_{s.lower()} 0 {v * vdd}")
    hv = vdd / 2
    for j, c in enumerate(loads_pf):
        nodes = {p: f"side_{p.lower()}" for p in arc.side}
        nodes[arc.pin] = f"in{j}"
        if way == "pair":
            nodes[arc.mate] = f"mate{j}"
            L.append(f"Vmate{j} mate{j} 0 {sim.pwl(_mate_points(vdd, ramp, h))}")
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


def run_arc(cell, corner, arc, ports, slew_ns, loads_pf, run_dir, name, ways=None):
    """Simulate one arc at one slew over loads (one deck per way and STEP_GROUPS group). Returns a list
    (per load) of dicts in ns/pF/pJ units, each figure the worse of `ways` (default: all of the arc's)."""
    per_way = []
    for way in ways or arc.ways():
        res, done = [], 0
        for g, (below, tmax) in enumerate(STEP_GROUPS):
            group = [c for c in loads_pf[done:] if c < below]
            if group:
                step = "1p" if slew_ns <= FINE_SLEW_1P else tmax
                tag = f"{name}_{'ab'[g]}" + ("_pair" if way == "pair" else "")
                res += _run_deck(cell, corner, arc, ports, slew_ns, group, run_dir, tag, step, way)
                done += len(group)
        per_way.append(res)
    return [worse(rs) for rs in zip(*per_way)]


def _run_deck(cell, corner, arc, ports, slew_ns, loads_pf, run_dir, name, tmax, way):
    deck, h = arc_deck(cell, corner, arc, ports, slew_ns, loads_pf, name, tmax, way)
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
        rising = rising_load(cell, arc, way, c)
        for k in ("1", "2"):
            supply = -vdd * meas[f"q{k}_{j}"]
            leak = -vdd * meas[f"l{k}_{j}"] * h
            e[k] = supply - leak - rising[k] * 1e-12 * vdd * vdd
        rise_k, fall_k = ("1", "2") if out_rises_first else ("2", "1")
        r = {
            "cell_rise": meas[f"d{rise_k}_{j}"] * 1e9,
            "cell_fall": meas[f"d{fall_k}_{j}"] * 1e9,
            "rise_transition": meas[f"t{rise_k}_{j}"] * 1e9,
            "fall_transition": meas[f"t{fall_k}_{j}"] * 1e9,
            "rise_power": e[rise_k] * 1e12,
            "fall_power": e[fall_k] * 1e12,
            "cap_rise": abs(meas[f"qi1_{j}"]) / vdd * 1e12,
            "cap_fall": abs(meas[f"qi2_{j}"]) / vdd * 1e12,
        }
        res.append(r)
    return res


# ---------------------------------------------------------------- fast benches (the default)
#
# One ngspice run per arc and way: one copy of the cell with its input source and load, and a .control block
# that runs one `tran` per (slew, load) point after `alter`ing the input ramp and the load, writing
# each waveform with `wrdata`; the figures are then measured here.  What is measured is what the
# reference decks measure (arc_deck), over the same windows (_point_window).  How, and why (each
# measured on kl_inv_1, kl_buf_4 and kl_dxor2_1 against the reference and against 0.25 ps steps):
#  - one copy per `tran`: the copies of a reference deck share every time point, so each pays for the
#    others' edges; several slews in one deck cost more than one deck per slew, not less.  One run per
#    arc reads the kit's models once (about 0.1 s of model set-up per copy and deck otherwise);
#  - time steps: ngspice's truncation-error control, not a forced largest step (FAST_TMAX only bounds
#    the quiet stretches).  It is tightened by FAST_OPTIONS: reltol*trtol = 1e-5 sets the error allowed
#    per step relative to each charge; chgtol = 1 fC is the charge below which it is absolute;
#  - charge meters (v(kl_qdd), v(kl_qin)): a current-controlled source copies the supply (input)
#    current into a 1 F capacitor, whose voltage is then the charge so far, integrated with the
#    simulator's own formula at every step.  The supply and input charge over a window are read from
#    it: exact whatever the step, while a trapezoid over the samples of a current is not (with long
#    steps the trapezoidal method lets a current ring from sample to sample).  Being a capacitor, the
#    meter's own truncation error is controlled too, which keeps the steps short enough for the charge
#    integral: the devices' charges do not, since during a slow input ramp they move almost linearly and
#    let the step grow, while the crowbar current, which no charge holds, is what the energy integrates;
#  - a threshold crossing of the output: the cubic through the two samples around it and one on each
#    side (a straight line between samples cuts corners on a curved edge once steps grow); of the input:
#    the straight line (the ramp is linear and its corners are time points).
# At these settings the fast tables lie within 0.25 % of 0.25 ps-step runs for all but a few figures of
# kl_inv_1 (slow-ramp output fall energy, within 0.4 %).  Where they differ from the reference by more
# than 0.5 %, the reference is the one that moves with a smaller step: the output-fall energy of
# kl_dxor2_1's A and AN arcs at 0.01 ns input slew and 5 fF or more (0.5 to 0.65 %), kl_inv_1's
# output-rise energy there (1.0 to 1.35 %); its 4 ps step does not resolve a 17 ps input ramp.
FAST_OPTIONS = "reltol=1e-4 trtol=0.1 chgtol=1e-15"
FAST_TMAX = "1n"
FAST_TSTEP = "10p"
LEAK_SPAN = 0.2e-9        # static power: the supply current averaged over the last 0.2 ns of each window


def _point_window(slew_ns, load_pf):
    """The reference deck's window for this point: its STEP_GROUPS group's largest load sets it."""
    below = next(b for b, _ in STEP_GROUPS if load_pf < b)
    lo = max((b for b, _ in STEP_GROUPS if b <= load_pf), default=0.0)
    return _window(slew_ns, [c for c in LOADS if lo <= c < below])


def _ramp_points(vdd, ramp, h):
    """The input of one point: the reference's ramps (arc_deck)."""
    t2 = T1 + h
    return [(0, 0), (T1, 0), (T1 + ramp, vdd), (t2, vdd), (t2 + ramp, 0)]


def _mate_points(vdd, ramp, h):
    """The partner's ramps in the "pair" way: the input's, upside down (same times, same ramp)."""
    return [(t, vdd - v) for t, v in _ramp_points(vdd, ramp, h)]


def fast_deck(cell, corner, arc, ports, points, name, tmax=FAST_TMAX, way="held"):
    """Deck text for one way of one arc: one copy of the cell, one `tran` per (slew_ns, load_pf) of
    `points`.  Returns (deck, windows in s)."""
    vdd = corner.vdd
    out = arc.out.lower()
    pair = way == "pair"
    nodes = {p: f"side_{p.lower()}" for p in arc.side}
    nodes[arc.pin] = "in"
    if pair:
        nodes[arc.mate] = "mate"
    for o in cell.outputs:
        nodes[o] = f"o_{o.lower()}"
    for p, d in cell.pins.items():
        if d == "power":
            nodes[p] = "vdd"
        elif d == "ground":
            nodes[p] = "0"
    L = [f"* {cell.name} arc {arc.pin}->{arc.out} when {arc.when() or '1'} way {way}: {len(points)} points {name}",
         sim.header(corner).rstrip(), ".include cell.spice", f".options {FAST_OPTIONS}"]
    for s, v in arc.side.items():
        L.append(f"V{s} side_{s.lower()} 0 {v * vdd}")
    L.append(f"Vdd vdd 0 {vdd}")
    L.append(f"Vin in 0 {sim.pwl(_ramp_points(vdd, *_point_window(*points[0])))}")   # each tran alters it
    if pair:
        L.append(f"Vmate mate 0 {sim.pwl(_mate_points(vdd, *_point_window(*points[0])))}")
    L.append(f"X0 {sim.instance_nodes(cell, ports, nodes)} {cell.name}")
    for o in cell.outputs:
        L.append(f"C_{o.lower()} o_{o.lower()} 0 {LOADS[0] * 1e-12:.6g}")
    # charge meters (see above): v(kl_q<src>) = the charge through V<src> since t = 0, in coulombs
    for src in ("dd", "in"):
        L += [f"Fq{src} 0 kl_q{src} V{src} 1", f"Cq{src} kl_q{src} 0 1"]
    L.append(".ic v(kl_qdd)=0 v(kl_qin)=0")
    L += [".control", "set wr_singlescale", "set wr_vecnames"]
    hs = []
    for j, (slew, c) in enumerate(points):
        ramp, h = _point_window(slew, c)
        hs.append(h)
        pts = " ".join(f"{t:.6g} {v:.6g}" for t, v in _ramp_points(vdd, ramp, h))
        L += [f"alter @vin[pwl] = [ {pts} ]", f"alter c_{out} = {c * 1e-12:.6g}"]
        if pair:
            mpts = " ".join(f"{t:.6g} {v:.6g}" for t, v in _mate_points(vdd, ramp, h))
            L += [f"alter @vmate[pwl] = [ {mpts} ]"]
        L += [
              f"tran {FAST_TSTEP} {T1 + 2 * h:.6g} 0 {tmax}",
              f"wrdata {name}_{j}.txt v(in) v(o_{out}) v(kl_qdd) v(kl_qin)", "destroy all"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n", hs


def _crossings(t, v, val, rising):
    """Indices i with v[i] on one side of val and v[i+1] on the other (or on it), in the direction asked."""
    a, b = v[:-1] - val, v[1:] - val
    return np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]


def crossing(t, v, val, rising, cubic=True):
    """Time of the first crossing of val (rising or falling), as ngspice's .meas counts them, or None.
    cubic: through samples i-1..i+2 around the bracket [i, i+1] (fewer at the ends), root by bisection
    inside the bracket; else the straight line between the two samples."""
    idx = _crossings(t, v, val, rising)
    if not len(idx):
        return None
    i = int(idx[0])
    t0, dt = t[i], t[i + 1] - t[i]
    lin = t0 + (val - v[i]) * dt / (v[i + 1] - v[i])
    if not cubic or dt <= 0:
        return lin
    j = max(0, min(i - 1, len(t) - 4))
    xs, ys = (t[j:j + 4] - t0) / dt, v[j:j + 4] - val
    coef = np.polyfit(xs, ys, len(xs) - 1)
    lo, hi, flo = 0.0, 1.0, ys[i - j]
    for _ in range(60):
        m = 0.5 * (lo + hi)
        fm = np.polyval(coef, m)
        if (fm < 0) == (flo < 0):
            lo, flo = m, fm
        else:
            hi = m
    return t0 + 0.5 * (lo + hi) * dt


def charge(t, meter, a, b):
    """Charge through a metered source between times a and b (the meter read linearly between samples)."""
    qa, qb = np.interp([a, b], t, meter)
    return float(qb - qa)


def read_wave(path, cols):
    """A wrdata file (one time column, a header of vector names) as {name: array}."""
    path = Path(path)
    if not path.exists():
        tools.fail(f"ngspice wrote no waveform {path}")
    head = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if [h.lower() for h in head] != ["time"] + [c.lower() for c in cols] or data.shape[1] != len(head):
        tools.fail(f"{path}: unexpected columns {head}")
    return {h.lower(): data[:, k] for k, h in enumerate(head)}


def run_arc_fast(cell, corner, arc, ports, run_dir, name, points=None, tmax=FAST_TMAX, ways=None):
    """Simulate one arc at every (slew, load) of the tables (or of `points`), one ngspice run per way
    (`ways`, default: all of the arc's).  Returns {(slew_ns, load_pf): dict in ns/pF/pJ units}, the same
    figures as run_arc, each the worse of the ways.  tmax: the largest step (a small one gives a
    converged check of a few points, see bench)."""
    points = points or [(s, c) for s in SLEWS for c in LOADS]
    per_way = [_run_way_fast(cell, corner, arc, ports, run_dir, name + ("_pair" if way == "pair" else ""),
                             points, tmax, way) for way in ways or arc.ways()]
    return {pt: worse([r[pt] for r in per_way]) for pt in points}


def _run_way_fast(cell, corner, arc, ports, run_dir, name, points, tmax, way):
    deck, hs = fast_deck(cell, corner, arc, ports, points, name, tmax, way)
    sim.run(run_dir, name, deck)
    vdd = corner.vdd
    out = f"v(o_{arc.out.lower()})"
    out_rises_first = arc.sense == "positive_unate"
    e1, e2 = (True, False) if out_rises_first else (False, True)
    lo, hi, hv = SLEW_LO * vdd, SLEW_HI * vdd, vdd / 2
    res = {}
    for j, ((slew, c), h) in enumerate(zip(points, hs)):
        w = read_wave(run_dir / f"{name}_{j}.txt", ["v(in)", out, "v(kl_qdd)", "v(kl_qin)"])
        t, vin, y = w["time"], w["v(in)"], w[out]
        t2, tstop = T1 + h, T1 + 2 * h
        where = f"{cell.name} {corner.name} arc {arc.name} slew {slew} load {c}"
        m = {}
        for k, in_rise, o_rise in (("1", True, e1), ("2", False, e2)):
            trig = crossing(t, vin, hv, in_rise, cubic=False)
            targ = crossing(t, y, hv, o_rise)
            a, b = (lo, hi) if o_rise else (hi, lo)
            ta, tb = crossing(t, y, a, o_rise), crossing(t, y, b, o_rise)
            if None in (trig, targ, ta, tb):
                tools.fail(f"{where}: measurement failed (no output edge {k}; see {run_dir / (name + '.log')})")
            m["d" + k], m["t" + k] = targ - trig, tb - ta
        for k, want in (("1", vdd if out_rises_first else 0.0), ("2", 0.0 if out_rises_first else vdd)):
            end = (t2 if k == "1" else tstop) - 1e-12
            v_end = float(np.interp(end, t, y))
            if abs(v_end - want) > SETTLE * vdd:
                tools.fail(f"{where}: output not settled ({v_end:.4f} V at the end of a {h * 1e9:.2f} ns window)")
        qdd, qin = w["v(kl_qdd)"], w["v(kl_qin)"]
        e = {}
        rising = rising_load(cell, arc, way, c)
        for k, (a, b) in (("1", (T1, t2)), ("2", (t2, tstop))):
            leak = charge(t, qdd, b - LEAK_SPAN, b) / LEAK_SPAN
            e[k] = -vdd * (charge(t, qdd, a, b) - leak * h) - rising[k] * 1e-12 * vdd * vdd
            m["qi" + k] = charge(t, qin, a, b)
        rise_k, fall_k = ("1", "2") if out_rises_first else ("2", "1")
        res[(slew, c)] = {
            "cell_rise": m[f"d{rise_k}"] * 1e9,
            "cell_fall": m[f"d{fall_k}"] * 1e9,
            "rise_transition": m[f"t{rise_k}"] * 1e9,
            "fall_transition": m[f"t{fall_k}"] * 1e9,
            "rise_power": e[rise_k] * 1e12,
            "fall_power": e[fall_k] * 1e12,
            "cap_rise": abs(m["qi1"]) / vdd * 1e12,
            "cap_fall": abs(m["qi2"]) / vdd * 1e12,
        }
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
    if paths.gds(name).exists():
        from . import arrays
        return round(arrays.width_um(name), 4)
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

MODES = ("fast", "fine")


def characterise(cell_name, corner_name, source="pex", run_root=None, pool=None, mode="fast"):
    """All tables of one cell at one corner, as a plain dict (see liberty.py).  mode: "fast" (one run per
    arc and way, run_arc_fast) or "fine" (the reference: one run per arc, way, slew and STEP_GROUPS group,
    run_arc); each figure the worse of the arc's ways."""
    if mode not in MODES:
        tools.fail(f"unknown characterisation mode {mode!r} (one of {', '.join(MODES)})")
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
        # one job per way of each arc (and, fine, per slew); the ways are joined below (worse)
        if mode == "fine":
            futs = {(a.name, w, i): pool.submit(tools.quiet, run_arc, cell, corner, a, ports, s, LOADS, run_dir,
                                                f"{a.name}_s{i}", (w,))
                    for a in cell_arcs for w in a.ways() for i, s in enumerate(SLEWS)}
        else:
            futs = {(a.name, w): pool.submit(tools.quiet, run_arc_fast, cell, corner, a, ports, run_dir,
                                             f"{a.name}_fast", None, FAST_TMAX, (w,))
                    for a in cell_arcs for w in a.ways()}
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
        if mode == "fine":
            grid = [[worse([table[(a.name, w, i)][j] for w in a.ways()]) for j in range(len(LOADS))]
                    for i in range(len(SLEWS))]
        else:
            grid = [[worse([table[(a.name, w)][(s, c)] for w in a.ways()]) for c in LOADS] for s in SLEWS]
        t = {k: [[grid[i][j][k] for j in range(len(LOADS))] for i in range(len(SLEWS))]
             for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        cp = grid[CAP_POINT[0]][CAP_POINT[1]]
        data["arcs"].append({"pin": a.pin, "out": a.out, "sense": a.sense, "when": a.when(), "side": a.side,
                             "mate": a.mate, "tables": t, "cap_rise": cp["cap_rise"], "cap_fall": cp["cap_fall"]})
    data["leakage"] = table["leakage"]
    data["caps"] = {}
    for p in cell.inputs:
        mine = [a for a in data["arcs"] if a["pin"] == p]
        data["caps"][p] = {"rise": max(a["cap_rise"] for a in mine), "fall": max(a["cap_fall"] for a in mine)}
    return data


def library(corner_name, cells=None, source="pex", run_root=None, mode="fast"):
    cells = cells or spec.names()
    with ThreadPoolExecutor(jobs()) as pool:
        return [characterise(c, corner_name, source, run_root, pool=pool, mode=mode) for c in cells]


# ---------------------------------------------------------------- the fine reference and its comparison
#
# `make char-fine` keeps the reference (mode "fine") of one cell at one corner as a JSON fixture with the
# sha256 of the extracted netlist it was made from; tests/test_char_speed.py holds the committed Liberty
# (mode "fast") to it figure by figure.

FINE_REL = 0.005          # every figure within 0.5 % of the fine one,
FINE_TIME = 0.0003        # or 0.3 ps (ns) for time figures,
FINE_FLOOR = {"power": 5e-6, "cap": 1e-6}   # or, for energies (pJ) and capacitances (pF) near zero,
# 0.5 % of 1 fJ and 1 aF: an internal energy that is a difference of supply and load energy can sit
# near zero (kl_inv_1's output fall), where 0.5 % of itself is below what any step resolves
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def netlist_sha256(cell_name):
    """sha256 of the extracted netlist text (build/cells/<cell>/<cell>.pex.spice)."""
    import hashlib
    return hashlib.sha256(sim.extracted_netlist(cell_name).read_bytes()).hexdigest()


def fine_fixture(cell_name, corner_name, run_root=None):
    """The fine tables of one cell at one corner, with the fingerprint of the netlist they came from."""
    sha = netlist_sha256(cell_name)
    with ThreadPoolExecutor(jobs()) as pool:
        d = characterise(cell_name, corner_name, "pex", run_root, pool=pool, mode="fine")
    if sha != netlist_sha256(cell_name):
        tools.fail(f"{paths.pex(cell_name)} changed while {cell_name} was characterised")
    return {"cell": cell_name, "corner": corner_name, "mode": "fine",
            "netlist": f"<build>/cells/{cell_name}/{cell_name}.pex.spice", "netlist_sha256": sha,
            "slews": SLEWS, "loads": LOADS,
            "arcs": [{k: a[k] for k in ("pin", "out", "when", "tables")} for a in d.get("arcs", [])],
            "caps": d.get("caps", {}), "leakage": d.get("leakage", [])}


def fixture_figures(fx):
    """{place: (value, kind)} of a fixture (or of characterise()'s data: arcs, caps, leakage); kind: time,
    power or cap."""
    out = {}
    for a in fx["arcs"]:
        for k in TABLES:
            kind = "power" if k.endswith("_power") else "time"
            for i, row in enumerate(a["tables"][k]):
                for j, v in enumerate(row):
                    out[f"{a['pin']}->{a['out']} {k}[{i}][{j}]"] = (v, kind)
    for p, c in fx["caps"].items():
        out[f"pin {p} rise_capacitance"] = (c["rise"], "cap")
        out[f"pin {p} fall_capacitance"] = (c["fall"], "cap")
    leak = fx["leakage"]
    if leak:
        out["cell_leakage_power"] = (sum(x["power"] for x in leak) / len(leak), "power")
        for x in leak:
            if x["state"]:
                out[f"leakage_power {_state(x['state'])}"] = (x["power"], "power")
    return out


def _state(st):
    return "&".join(p if v else f"!{p}" for p, v in st.items())


def liberty_figures(lib, fx):
    """The same places as fixture_figures(fx), read from a parsed Liberty file (kataloop.liberty.parse)."""
    from . import liberty
    name = fx["cell"]
    cell = liberty.find_cell(lib, name)
    out = {}
    for a in fx["arcs"]:
        for kind in ("timing", "internal_power"):
            t = liberty.arc_tables(lib, name, a["pin"], a["out"], kind=kind)
            if t["when"] != a["when"]:
                tools.fail(f"{name} {a['pin']}->{a['out']}: Liberty when '{t['when']}', fixture '{a['when']}'")
            for k in [k for k in TABLES if k in t]:
                i1, i2, vals = t[k]
                if (i1, i2) != (fx["slews"], fx["loads"]):
                    tools.fail(f"{name} {a['pin']}->{a['out']} {k}: Liberty axes differ from the fixture's")
                for i, row in enumerate(vals):
                    for j, v in enumerate(row):
                        out[f"{a['pin']}->{a['out']} {k}[{i}][{j}]"] = v
    for g in cell["groups"]:
        if g["type"] == "pin" and "rise_capacitance" in g["attrs"]:
            for k in ("rise_capacitance", "fall_capacitance"):
                out[f"pin {g['args'][0]} {k}"] = float(g["attrs"][k])
        if g["type"] == "leakage_power":
            out[f"leakage_power {g['attrs']['when']}"] = float(g["attrs"]["value"])
    if "cell_leakage_power" in cell["attrs"]:
        out["cell_leakage_power"] = float(cell["attrs"]["cell_leakage_power"])
    return out


def fine_tolerance(fine, kind):
    return max(FINE_REL * abs(fine), FINE_TIME if kind == "time" else FINE_FLOOR[kind])


def fine_deviations(fine_figs, got):
    """Problem lines: every place of fine_figs ({place: (value, kind)}) must be in got ({place: value})
    within fine_tolerance.  Returns (problems, worst), worst = {kind: (deviation/tolerance, place, fine, got)}."""
    probs, worst = [], {}
    for k, (f, kind) in fine_figs.items():
        if k not in got:
            probs.append(f"{k}: missing")
            continue
        v, tol = got[k], fine_tolerance(f, kind)
        r = abs(v - f) / tol
        if r > worst.get(kind, (-1,))[0]:
            worst[kind] = (r, k, f, v)
        if abs(v - f) > tol:
            rel = f"{(v - f) / f:+.2%}" if f else "from 0"
            probs.append(f"{k}: fine {f:.6g}, got {v:.6g} ({rel}, tolerance {tol:.3g})")
    return probs, worst


def fixture_path(folder, cell_name, corner_name):
    return Path(folder) / f"{cell_name}_{corner_name}.json"


# ---------------------------------------------------------------- benchmark

def _cpu_children():
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _timed(fn, *args, **kw):
    import time
    c0, w0 = _cpu_children(), time.monotonic()
    out = fn(*args, **kw)
    return out, _cpu_children() - c0, time.monotonic() - w0


CHECK_TMAX = "0.25p"      # largest step of the converged check
CHECK_POINTS = 3


def _converged_check(cell_name, corner_name, fine, fast, run_dir):
    """The CHECK_POINTS table points where fast and fine differ most (relative to the tolerance), simulated
    again with a CHECK_TMAX largest step: which of the two moves with a smaller step."""
    worst = {}
    for a, b in zip(fine["arcs"], fast["arcs"]):
        for k in TABLES:
            kind = "power" if k.endswith("_power") else "time"
            for i in range(len(SLEWS)):
                for j in range(len(LOADS)):
                    f, v = a["tables"][k][i][j], b["tables"][k][i][j]
                    r = abs(v - f) / fine_tolerance(f, kind)
                    key = (a["pin"], a["out"], i, j)
                    if r > 1 and r > worst.get(key, (0,))[0]:
                        worst[key] = (r, k)
    cell = spec.load_cell(cell_name)
    corner = sim.Corner(corner_name)
    run_dir.mkdir(parents=True, exist_ok=True)
    ports = _prepare(cell, sim.extracted_netlist(cell_name), run_dir)
    by_name = {(x.pin, x.out): x for x in arcs(cell)}
    for n, ((pin, out, i, j), (r, k)) in enumerate(sorted(worst.items(), key=lambda kv: -kv[1][0])[:CHECK_POINTS]):
        res = run_arc_fast(cell, corner, by_name[(pin, out)], ports, run_dir, f"check{n}", [(SLEWS[i], LOADS[j])],
                           CHECK_TMAX)[(SLEWS[i], LOADS[j])]
        f = next(a for a in fine["arcs"] if (a["pin"], a["out"]) == (pin, out))["tables"][k][i][j]
        v = next(a for a in fast["arcs"] if (a["pin"], a["out"]) == (pin, out))["tables"][k][i][j]
        c = res[k]
        print(f"    {pin}->{out} {k} at {SLEWS[i]} ns, {LOADS[j]} pF: fine {f:.6g}, fast {v:.6g}, "
              f"{CHECK_TMAX} steps {c:.6g} (fine {(f - c) / c:+.2%}, fast {(v - c) / c:+.2%})", flush=True)


def bench(cell_name="kl_dxor2_1", fine_corners=("typ",), run_root=None):
    """CPU-s per arc and corner of the fine and the fast mode on one cell, the fast result's largest
    deviation from the fine one (and, where it is beyond the tolerance, a check of the worst points with
    a 0.25 ps step), and the whole library's characterisation (fast, both corners): CPU-s (ngspice, the
    children of this process) and wall-s at KL_JOBS.  Prints as it goes."""
    root = Path(run_root or paths.BUILD / "char-bench")
    n_arcs = len(arcs(spec.load_cell(cell_name)))
    print(f"kataloop char bench: {cell_name} ({n_arcs} arcs), KL_JOBS={jobs()}", flush=True)
    fast = {}
    for corner in sim.corners():
        d, cpu, wall = _timed(library, corner, [cell_name], "pex", root / "fast" / corner, "fast")
        fast[corner] = d[0]
        print(f"  fast {corner:5s}: {cpu / n_arcs:7.1f} CPU-s per arc ({cpu:.0f} CPU-s, {wall:.0f} s wall)", flush=True)
    for corner in fine_corners:
        d, cpu, wall = _timed(library, corner, [cell_name], "pex", root / "fine" / corner, "fine")
        print(f"  fine {corner:5s}: {cpu / n_arcs:7.1f} CPU-s per arc ({cpu:.0f} CPU-s, {wall:.0f} s wall)", flush=True)
        got = {k: v for k, (v, _) in fixture_figures(fast[corner]).items()}
        probs, worst = fine_deviations(fixture_figures(d[0]), got)
        for kind, (r, k, f, v) in sorted(worst.items()):
            rel = f"{(v - f) / f:+.2%}" if f else "from 0"
            print(f"    fast vs fine, largest {kind} deviation: {k}: {f:.6g} -> {v:.6g} ({rel}, "
                  f"{r:.2f} of the tolerance)")
        print(f"    {len(probs)} of {len(got)} figures beyond 0.5 % / 0.3 ps", flush=True)
        if probs:
            _converged_check(cell_name, corner, d[0], fast[corner], root / "converged" / corner)
    cells = spec.names()
    cpu_all = wall_all = 0.0
    for corner in sim.corners():
        _, cpu, wall = _timed(library, corner, cells, "pex", root / "library" / corner, "fast")
        cpu_all, wall_all = cpu_all + cpu, wall_all + wall
        print(f"  library {corner:5s}: {cpu:.0f} CPU-s, {wall:.0f} s wall ({len(cells)} cells)", flush=True)
    print(f"  library, both corners: {cpu_all:.0f} CPU-s, {wall_all:.0f} s wall at KL_JOBS={jobs()}", flush=True)


def main(argv=None):
    from . import liberty
    ap = argparse.ArgumentParser(prog="python -m kataloop.char",
                                 description="characterise cells and write the corner's Liberty file")
    ap.add_argument("--corner", choices=sim.corners(), default="typ")
    ap.add_argument("--out", default=str(paths.BUILD / "views"), help="folder for the .lib (default build/views)")
    ap.add_argument("--netlist", default="pex", help="pex (default, the extraction) or sch (pre-layout stand-in)")
    ap.add_argument("--run-root", default=None, help="folder for the ngspice runs (default build/char/<corner>)")
    ap.add_argument("--fine", action="store_true",
                    help="the reference mode: fixed small steps, one run per arc, slew and load group (slow)")
    ap.add_argument("--fixture", metavar="DIR",
                    help="write the cells' fine tables with their netlist's sha256 to DIR/<cell>_<corner>.json "
                         "(implies --fine; no .lib)")
    ap.add_argument("--bench", action="store_true",
                    help="print CPU-s per arc of both modes on kl_dxor2_1 (fine at --corner) and the whole "
                         "library's characterisation time")
    ap.add_argument("cells", nargs="*", help="cells (default: all)")
    a = ap.parse_args(argv)
    for c in a.cells:
        if c not in spec.names():
            tools.fail(f"unknown cell '{c}'")
    if a.bench:
        if a.fine or a.fixture or a.netlist != "pex" or len(a.cells) > 1:
            tools.fail("--bench takes at most one cell and no --fine, --fixture or --netlist")
        bench(a.cells[0] if a.cells else "kl_dxor2_1", (a.corner,), a.run_root)
        return 0
    if a.fixture:
        if not a.cells or a.netlist != "pex":
            tools.fail("--fixture needs the cells named and the extraction (--netlist pex)")
        for c in a.cells:
            fx = fine_fixture(c, a.corner, a.run_root)
            path = fixture_path(a.fixture, c, a.corner)
            tools.write_atomic(path, json.dumps(fx, indent=1) + "\n")
            print(path)
        return 0
    data = library(a.corner, a.cells or None, a.netlist, a.run_root, "fine" if a.fine else "fast")
    out = Path(a.out)
    corner = sim.Corner(a.corner)
    lib = out / f"{load().library}_{corner.liberty}.lib"
    tools.write_atomic(lib, liberty.render(data, corner))
    tools.write_atomic(Path(a.run_root or paths.BUILD / "char" / corner.name) / "char.json",
                       json.dumps(data, indent=1))
    print(lib)
    return 0


if __name__ == "__main__":
    tools.entry(main)
