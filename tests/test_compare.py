"""Kit comparison (kataloop/compare.py, make compare): the kit extraction of sg13g2_inv_1 has the kit CDL's
devices and bulks; for the single-input cells the bench's worst tpd and transition lie within 3 % of the
committed Liberty tables interpolated at the bench's (slew, load) -- an independent check of the bench
against the characteriser, which a doubled or a swapped figure fails; the committed reports/compare.md is
reproduced within 1 % by a fresh run of every cell;
halving the time step moves no figure by more than 0.5 %; a window too short to settle and an unknown kit
cell each stop with one error line."""
import copy
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kataloop import char, compare, liberty, paths, pex, sim, spec, tools
from kataloop.template import ROOT, load

CASES = Path(__file__).parent / "cases"
LOGIC = compare.logic_cells()
SINGLE = [c for c in LOGIC if len(spec.load_cell(c).inputs) == 1]
SLEW, LOADS, CORNERS = compare.bench()
LIB_TOL = 0.03
REPORT_TOL = 0.01


def extracted(name, run_dir):
    """The cell's extraction: kataloop.pex output, made here if the build has none yet."""
    p = paths.pex(name)
    if not p.exists():
        p, _ = pex.extract(name, run_dir / "pex")
    return p


def area(name, run_dir):
    extracted(name, run_dir)            # the layout is there when the extraction is
    return char.area(name)


# ---------------------------------------------------------------- (a) the kit extraction

def test_kit_inv_1_extraction(run_dir):
    """A fresh extraction of sg13g2_inv_1 (cut from the kit GDS, Magic alone): the kit CDL's devices
    (one nMOS 0.74 um, one pMOS 1.12 um), bulks VDD/VSS, ports the CDL's; a damaged copy is refused."""
    net = compare.kit_netlist("sg13g2_inv_1", run_dir / "kit")
    assert net.parent == run_dir / "kit" and (run_dir / "kit" / "sg13g2_inv_1.gds").exists()
    text = net.read_text()
    ports, devices, caps = pex.parse(text)
    cdl = compare.kit_cell("sg13g2_inv_1")
    assert sorted(ports) == sorted(cdl["ports"]) == ["A", "VDD", "VSS", "Y"]
    got = sorted((d["model"], d["d"], d["g"], d["s"], d["b"]) for d in devices)
    assert got == [("sg13_lv_nmos", "Y", "A", "VSS", "VSS"), ("sg13_lv_pmos", "Y", "A", "VDD", "VDD")]
    assert compare._widths(text) == pytest.approx({"sg13_lv_nmos": 0.74, "sg13_lv_pmos": 1.12})
    assert compare.kit_check("sg13g2_inv_1", text) == []
    assert caps, "no parasitic capacitance extracted"
    # damaged copies: a floating pMOS bulk, a device missing
    bad_bulk = text.replace("VDD VDD sg13_lv_pmos", "VDD w_1# sg13_lv_pmos")
    assert any("bulk is w_1#" in p for p in compare.kit_check("sg13g2_inv_1", bad_bulk))
    no_nmos = "\n".join(l for l in text.splitlines() if "sg13_lv_nmos" not in l)
    probs = compare.kit_check("sg13g2_inv_1", no_nmos)
    assert any("1 devices extracted, the kit CDL has 2" in p for p in probs), probs
    assert compare.kit_area("sg13g2_inv_1") == pytest.approx(1.44 * 3.78)


# ---------------------------------------------------------------- (b) the bench against Liberty

def liberty_problems(name, corner, figures):
    """The bench's worst tpd and trans of our cell (figures: {load: {"ours": {...}}}) against the committed
    Liberty of `corner`, interpolated at (slew, load), max of rise and fall: problems beyond 3 %."""
    lib = liberty.parse(paths.VIEWS / f"{load().library}_{sim.Corner(corner).liberty}.lib")
    cell = spec.load_cell(name)
    (pin,), (out,) = cell.inputs, cell.outputs
    t = liberty.arc_tables(lib, name, pin, out)
    probs = []
    for ld, f in figures.items():
        want = {"tpd": max(liberty.interpolate(*t[k], SLEW, ld) for k in ("cell_rise", "cell_fall")),
                "trans": max(liberty.interpolate(*t[k], SLEW, ld) for k in ("rise_transition", "fall_transition"))}
        for k, w in want.items():
            got = f["ours"][k] * 1e9
            if abs(got - w) > LIB_TOL * w:
                probs.append(f"{name} {corner} {ld} pF {k}: bench {got * 1e3:.2f} ps, Liberty {w * 1e3:.2f} ps")
    return probs


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", SINGLE)
def test_bench_agrees_with_liberty(name, corner, run_dir, record_property):
    cell = spec.load_cell(name)
    res = compare.measure(cell, extracted(name, run_dir), area(name, run_dir), run_dir, [corner])
    figs = res["corners"][corner]
    assert set(figs) == set(LOADS)
    probs = liberty_problems(name, corner, figs)
    assert probs == [], probs
    # damaged copies of the bench's figures fail the same check
    doubled = copy.deepcopy(figs)
    doubled[LOADS[0]]["ours"]["tpd"] *= 2
    swapped = copy.deepcopy(figs)
    for f in swapped.values():
        f["ours"]["tpd"], f["ours"]["trans"] = f["ours"]["trans"], f["ours"]["tpd"]
    caught = liberty_problems(name, corner, doubled)
    assert len(caught) == 1 and "tpd" in caught[0], caught
    assert liberty_problems(name, corner, swapped), "tpd and trans swapped, not caught"
    if name == SINGLE[0] and corner == CORNERS[0]:
        record_property("caught", f"compare tpd doubled -> Liberty check: {caught[0]}")


# ---------------------------------------------------------------- (c) the committed report

@pytest.mark.parametrize("name", LOGIC)
def test_report_reproduced(name, run_dir):
    committed = compare.read_report((ROOT / "reports" / "compare.md").read_text())
    assert set(committed) == set(LOGIC), "reports/compare.md is not of every logic cell (make compare)"
    res = compare.measure(spec.load_cell(name), extracted(name, run_dir), area(name, run_dir), run_dir)
    fresh = compare.read_report(compare.report({name: res}, SLEW, LOADS, CORNERS))[name]
    assert set(fresh) == set(committed[name])
    bad = [f"{k}: committed {committed[name][k]}, fresh {v}" for k, v in fresh.items()
           if any(abs(a - b) > REPORT_TOL * abs(a) for a, b in zip(committed[name][k], v))]
    assert bad == [], bad


# ---------------------------------------------------------------- the bench itself

def test_walk_takes_every_edge_once():
    assert compare.walk(1) == [(0,), (1,), (0,)]
    assert compare.walk(2) == [(0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0)]
    for n in (1, 2, 3, 4):
        w = compare.walk(n)
        edges = list(zip(w, w[1:]))
        assert w[0] == w[-1] == (0,) * n
        assert all(sum(x != y for x, y in zip(a, b)) == 1 for a, b in edges)
        assert len(edges) == len(set(edges)) == n * 2 ** n


def test_dual_rail_pairs_switch_together():
    cell = spec.load_cell("kl_dxor2_1")
    grps = compare.groups(cell)
    assert grps == [["A", "AN"], ["B", "BN"]]
    for st in compare.walk(len(grps)):
        v = compare.pin_values(grps, st)
        assert v["A"] != v["AN"] and v["B"] != v["BN"]


@pytest.mark.parametrize("name", ["kl_inv_1", "kl_buf_4"])
def test_halving_the_step(name, run_dir):
    """kl_buf_4 (and its kit cell) switch fastest of all: the step matters most there."""
    change, where = compare.step_check(spec.load_cell(name), extracted(name, run_dir), area(name, run_dir), run_dir)
    print(f"{name}: halving the step changes a figure by {change * 100:.3f} % at most ({where})")
    assert change <= 0.005, where


def test_short_window_is_caught(run_dir, monkeypatch):
    monkeypatch.setattr(compare, "WINDOW_BASE", 0.1e-9)
    monkeypatch.setattr(compare, "WINDOW_PER_PF", 0.0)
    with pytest.raises(tools.KitError) as e:
        compare.measure(spec.load_cell("kl_inv_1"), extracted("kl_inv_1", run_dir), 1.0, run_dir, ["slow"])
    assert "not settled" in e.value.msg, e.value.msg


def synthetic_bench(supply_pulses, tail, q_in=2e-15, vdd=1.2, ramp=0.1e-9, w=2e-9):
    """Waveforms of kl_inv_1's bench (one load, A 0 -> 1 -> 0) written into the test, as compare.figures reads them:
    the outputs switch 50 ps after the input; in event 0 our supply draws `supply_pulses` ((start, end, A):
    a current of A from start to end after the window opens) and `tail` A in the window's last fifth less
    its last tenth, and our input source gives q_in; the kit copy's supply draws 10 uA for 0.1 ns."""
    dt = 1e-12
    t = np.round(np.arange(0.0, compare.T0 + 2 * w + dt / 2, dt), 15)

    def pwl(pts):
        xs, ys = zip(*pts)
        return np.interp(t, xs, ys)

    a0, a1 = compare.T0, compare.T0 + w
    vin = pwl([(0, 0), (a0, 0), (a0 + ramp, vdd), (a1, vdd), (a1 + ramp, 0), (t[-1], 0)])
    d = 50e-12
    vout = pwl([(0, vdd), (a0 + d, vdd), (a0 + d + ramp, 0), (a1 + d, 0), (a1 + d + ramp, vdd), (t[-1], vdd)])
    iq = q_in / ramp
    iin = pwl([(0, 0), (a0, 0), (a0 + dt, -iq), (a0 + ramp - dt, -iq), (a0 + ramp, 0), (t[-1], 0)])
    ours = [(0, 0)]
    for s0, s1, amp in supply_pulses:
        ours += [(a0 + s0, 0), (a0 + s0 + dt, -amp), (a0 + s1 - dt, -amp), (a0 + s1, 0)]
    ours += [(a1 - 0.2 * w, 0), (a1 - 0.2 * w + dt, -tail), (a1 - 0.1 * w - dt, -tail), (a1 - 0.1 * w, 0), (t[-1], 0)]
    kit = pwl([(0, 0), (a0 + 0.05e-9, 0), (a0 + 0.05e-9 + dt, -1e-5), (a0 + 0.15e-9, -1e-5),
               (a0 + 0.15e-9 + dt, 0), (t[-1], 0)])
    v = {"v(in0o_a)": vin, "i(vin0o_a)": iin, "i(vin0r_a)": iin, "v(o0_y)": vout, "v(r0_y)": vout,
         "i(vo0)": pwl(ours), "i(vr0)": kit}
    return t, v, w, ramp


def settle_figures(supply_pulses, ratio):
    """compare.figures on synthetic_bench with the tail drawn so that the window's last fifth takes `ratio`
    of event 0's energy figure (supply and input charge; the tail is part of the event too)."""
    cell, corner = spec.load_cell("kl_inv_1"), sim.Corner("typ")
    t, v, w, ramp = synthetic_bench(supply_pulses, 0.0)
    a, b = compare.T0, compare.T0 + w
    e_fig = corner.vdd * (compare._integral(t, np.maximum(-v["i(vin0o_a)"], 0), a, b)
                          - compare._integral(t, v["i(vo0)"], a, b))
    t1, v1, _, _ = synthetic_bench(supply_pulses, 1.0)
    k = -corner.vdd * compare._integral(t1, v1["i(vo0)"] - v["i(vo0)"], a, b)   # tail energy per ampere
    tail = ratio * e_fig / (k * (1 - ratio))
    t, v, w, ramp = synthetic_bench(supply_pulses, tail)
    return compare.figures(cell, corner, t, v, [["A"]], compare.walk(1), [0.01], ramp, w)


# (what the supply of event 0 draws besides the tail, what it is)
SETTLE_CASES = {"drawing": ([(0.05e-9, 0.15e-9, 50e-6)], "a supply drawing 6 fJ"),
                "about_zero": ([(0.05e-9, 0.10e-9, 40e-6), (0.10e-9, 0.15e-9, -40e-6)],
                               "a supply giving back what it draws (kl_nand2_1's B rise at A = 1)")}


@pytest.mark.parametrize("case", sorted(SETTLE_CASES))
def test_energy_settling_limit(case, record_property):
    """The supply of a window's last fifth beyond static: at 0.99 of SETTLE_E of the event's energy figure
    (supply and input charge) it passes, at 1.01 it fails, drawing or giving back; an event whose supply
    alone nets about zero (its input charge all of its figure) is held to its figure, not to that zero."""
    pulses, what = SETTLE_CASES[case]
    for r in (0.99, -0.99):
        res = settle_figures(pulses, r * compare.SETTLE_E)
        assert res[0.01]["ours"]["energy"] > 0
    for r in (1.01, -1.01):
        with pytest.raises(tools.KitError) as e:
            settle_figures(pulses, r * compare.SETTLE_E)
        assert "supply not settled" in e.value.msg and "event 0 (0->1)" in e.value.msg, e.value.msg
        record_property("caught", f"compare: {what}, window tail {r * compare.SETTLE_E * 100:+.3f} % of the "
                                  f"event's energy -> energy settling: {e.value.msg.split(': ', 1)[1]}")


# ---------------------------------------------------------------- (d) bad input

def run_py(code):
    r = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=dict(os.environ), capture_output=True, text=True)
    return r.returncode, r.stderr.strip().splitlines()


def test_unknown_kit_cell_one_line(run_dir):
    """A reference to a cell the kit does not have: one error line, exit 2, nothing written."""
    net = extracted("kl_inv_1", run_dir)
    out = run_dir / "bench"
    rc, err = run_py("from kataloop import compare, spec\n"
                     f"c = spec.load_cell('kl_badref', cells_dir={str(CASES / 'cells')!r})\n"
                     f"compare.measure(c, {str(net)!r}, 4.84, {str(out)!r})")
    assert rc == 2
    assert err == ["kataloop: error: unknown kit cell 'sg13g2_nosuch_1': not in "
                   f"{tools.pdk() / 'libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl'}"], err
    assert not out.exists()
    rc, err = run_py("from kataloop import compare; compare.kit_netlist('sg13g2_nosuch_1')")
    assert rc == 2 and len(err) == 1 and "unknown kit cell 'sg13g2_nosuch_1'" in err[0], err
    assert not (paths.BUILD / "kit" / "sg13g2_nosuch_1").exists()
