"""DC tests of the cells without logic, on their Magic extraction, at every template corner (ngspice
through kataloop.sim).  What each kind must show, with its limits in the cell's cell.yaml `dc`:

  tie     the output's level with nothing on it (within level_within x VDD of its rail) and its
          resistance to that rail (at most r_max_ohm): the output forced 50 mV off the rail, R = 50 mV
          over the current it then draws.
  decap   the capacitance between VDD and VSS (at least c_min_fF; AC at 1 MHz) and the leakage
          current from VDD (at most i_max_nA).
  fill, endcap, tap   no device, and VDD draws under 1 pA (the tap's ties are checked with an inverter
          in tests/test_dc.py).

    python -m kataloop.dc [CELL ...]      every such cell and corner; exit 1 on a failure
"""
import sys
from pathlib import Path

from . import paths, pex, sim, spec, tools

DV = 0.05              # V: how far the tie output is forced off its rail
I_PASSIVE = 1e-12      # A: the most a cell without devices may draw
KINDS = ("tie", "decap", "fill", "endcap", "tap")


def figures(name, corner, netlist=None, run_dir=None):
    """The DC figures of one cell at one corner: tie {level_V, rail_V, r_ohm}; decap {c_fF, i_nA};
    others {devices, i_A}."""
    cell = spec.load_cell(name)
    if cell.kind not in KINDS:
        tools.fail(f"{name} is a {cell.kind} cell: it gets a function check, not a DC test")
    c = sim.Corner(corner)
    net = Path(netlist or sim.extracted_netlist(name))
    run_dir = Path(run_dir or paths.BUILD / "checks" / "dc" / corner / name)
    supplies = {p: (c.vdd if d == "power" else 0.0) for p, d in cell.pins.items() if d in ("power", "ground")}
    if cell.kind == "tie":
        (out, val), = cell.function.items()
        rail = c.vdd if val == "1" else 0.0
        free = sim.op(net, name, supplies, run_dir / "level", corner)
        forced = rail - DV if val == "1" else rail + DV
        pulled = sim.op(net, name, {**supplies, out: forced}, run_dir / "resistance", corner)
        i = abs(pulled[out])
        return {"level_V": free[f"V({out})"], "rail_V": rail, "r_ohm": DV / i if i else float("inf")}
    if cell.kind == "decap":
        cap = sim.capacitance(net, name, "VDD", "VSS", run_dir / "cap", corner)
        leak = sim.op(net, name, supplies, run_dir / "leak", corner)["VDD"]
        return {"c_fF": cap * 1e15, "i_nA": leak * 1e9}
    _, devs, _ = pex.parse(net.read_text())
    return {"devices": len(devs), "i_A": sim.op(net, name, supplies, run_dir / "leak", corner)["VDD"]}


def check(name, corner, figs, limits=None):
    """Failures (list of strings) of a cell's figures against its limits (cell.yaml dc, or `limits`)."""
    cell = spec.load_cell(name)
    lim = dict(limits if limits is not None else cell.dc)
    vdd = sim.Corner(corner).vdd
    bad = []
    if cell.kind == "tie":
        off = abs(figs["level_V"] - figs["rail_V"])
        if off > lim["level_within"] * vdd:
            bad.append(f"output {figs['level_V']:.4f} V is {off * 1e3:.1f} mV from its rail "
                       f"(limit {lim['level_within'] * vdd * 1e3:.1f} mV)")
        if figs["r_ohm"] > lim["r_max_ohm"]:
            bad.append(f"resistance to the rail {figs['r_ohm']:.0f} ohm > {lim['r_max_ohm']} ohm")
    elif cell.kind == "decap":
        if figs["c_fF"] < lim["c_min_fF"]:
            bad.append(f"capacitance {figs['c_fF']:.2f} fF < {lim['c_min_fF']} fF")
        if abs(figs["i_nA"]) > lim["i_max_nA"]:
            bad.append(f"leakage {figs['i_nA']:.3f} nA > {lim['i_max_nA']} nA")
    else:
        if figs["devices"]:
            bad.append(f"{figs['devices']} device(s) in a cell that has none")
        if abs(figs["i_A"]) >= I_PASSIVE:
            bad.append(f"VDD draws {figs['i_A']:.3e} A (limit {I_PASSIVE:g} A)")
    return [f"{name} {corner}: {b}" for b in bad]


def line(name, corner, figs):
    if "r_ohm" in figs:
        return f"dc {name} {corner}: output {figs['level_V']:.4f} V (rail {figs['rail_V']:.2f} V), {figs['r_ohm']:.0f} ohm to the rail"
    if "c_fF" in figs:
        return f"dc {name} {corner}: {figs['c_fF']:.2f} fF between VDD and VSS, leakage {figs['i_nA']:.3f} nA"
    return f"dc {name} {corner}: {figs['devices']} devices, I(VDD) {figs['i_A']:.2e} A"


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or \
        [n for n in spec.names() if spec.load_cell(n).kind in KINDS]
    out, bad = [], []
    for n in names:
        for corner in sim.corners():
            figs = figures(n, corner)
            out.append(line(n, corner, figs))
            bad += check(n, corner, figs)
    text = "\n".join(out + [f"FAIL {b}" for b in bad]) + "\n"
    tools.write_atomic(paths.BUILD / "checks" / "dc" / "summary.txt", text)
    print(text, end="")
    return 1 if bad else 0


if __name__ == "__main__":
    tools.entry(main)
