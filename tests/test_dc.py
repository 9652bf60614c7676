"""DC tests of the cells without logic (kataloop.dc), on the Magic extraction at both corners (typ:
mos_tt 1.20 V 25 C; slow: mos_ss 1.08 V 125 C), limits in each cell.yaml `dc`:

  tie cells:   the output with nothing on it sits within 1 % of VDD of its rail, and its resistance to
               that rail (output forced 50 mV off it) is at most r_max_ohm.  Independent of kataloop.dc:
               a 100 kOhm resistor from the output to the other rail must leave it where that resistance
               says (a divider), within 10 %.
  decap cells: the VDD-VSS capacitance (AC, 1 MHz) is at least c_min_fF and the leakage at most
               i_max_nA.  Independent: the charge a 50 mV step of VDD moves, over 50 mV, within 5 %.
  fill, endcap, tap: no devices, VDD draws under 1 pA.
  kl_tap ties: in the extraction of kl_tap | kl_inv_1 the inverter's bulks are VDD and VSS and it draws
               under 1 nA at both input levels; without the tap the extraction is refused.
Each limit has its case just past it: the cell's own resistance, capacitance and leakage against a
limit 1 % tighter must fail (at its own figure it passes); the tie level and the passive current are
tried at their limits and just past them; and damaged netlists (the tie's output device, the decap's
nMOS removed) fail their check.
"""
import pytest

from kataloop import dc, paths, pex, sim, spec, tools

CORNERS = sim.corners()
DC_CELLS = [n for n in spec.names() if spec.load_cell(n).kind in dc.KINDS]
TIES = [n for n in DC_CELLS if spec.load_cell(n).kind == "tie"]
DECAPS = [n for n in DC_CELLS if spec.load_cell(n).kind == "decap"]


def extracted(name, run_dir):
    p = paths.pex(name)
    if not p.exists():
        p, _ = pex.extract(name, run_dir / "pex")
    return p


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", DC_CELLS)
def test_dc(name, corner, run_dir):
    figs = dc.figures(name, corner, extracted(name, run_dir), run_dir)
    print(dc.line(name, corner, figs))
    assert dc.check(name, corner, figs) == []


def _tighter(name, figs):
    """The cell's limits set 1 % past its own figures (each limit alone), and at its figures."""
    cell = spec.load_cell(name)
    if cell.kind == "tie":
        off = abs(figs["level_V"] - figs["rail_V"]) / sim.Corner("typ").vdd
        at = {"level_within": max(off, 1e-12), "r_max_ohm": figs["r_ohm"]}
        past = [{**at, "r_max_ohm": figs["r_ohm"] * 0.99}]
    else:
        at = {"c_min_fF": figs["c_fF"], "i_max_nA": abs(figs["i_nA"])}
        past = [{**at, "c_min_fF": figs["c_fF"] * 1.01}, {**at, "i_max_nA": abs(figs["i_nA"]) * 0.99}]
    return at, past


@pytest.mark.parametrize("name", TIES + DECAPS)
def test_dc_limits_at_and_past(name, run_dir):
    figs = dc.figures(name, "typ", extracted(name, run_dir), run_dir)
    at, past = _tighter(name, figs)
    assert dc.check(name, "typ", figs, at) == []
    for lim in past:
        assert len(dc.check(name, "typ", figs, lim)) == 1, lim


@pytest.mark.parametrize("name", TIES)
def test_tie_level_limit_at_and_past(name):
    """The level limit itself (the simulated level sits on the rail to the last digit): an output
    exactly level_within x VDD off its rail passes, 1 % farther fails."""
    lim = spec.load_cell(name).dc
    vdd = sim.Corner("typ").vdd
    (_, val), = spec.load_cell(name).function.items()
    rail, away = (vdd, -1) if val == "1" else (0.0, 1)
    for k, n in ((1 - 1e-9, 0), (1.01, 1)):             # at the limit (to float rounding), just past
        figs = {"level_V": rail + away * k * lim["level_within"] * vdd, "rail_V": rail, "r_ohm": 0.0}
        assert len(dc.check(name, "typ", figs)) == n, k


@pytest.mark.parametrize("corner", CORNERS)
def test_passive_limits_at_and_past(corner):
    """A cell without devices: 0.99 pA from VDD passes, 1 pA (the limit) and one device fail."""
    fill = next(n for n in DC_CELLS if spec.load_cell(n).kind == "fill")
    assert dc.check(fill, corner, {"devices": 0, "i_A": 0.99e-12}) == []
    assert len(dc.check(fill, corner, {"devices": 0, "i_A": 1.0e-12})) == 1
    assert len(dc.check(fill, corner, {"devices": 0, "i_A": -1.0e-12})) == 1
    assert len(dc.check(fill, corner, {"devices": 1, "i_A": 0.0})) == 1


def _without(net, run_dir, model):
    """A copy of an extraction without its devices of `model` (the damage)."""
    lines = net.read_text().splitlines()
    bad = run_dir / f"damaged_{net.name}"
    bad.write_text("\n".join(l for l in lines if model not in l.split()) + "\n")
    return bad


@pytest.mark.parametrize("name", TIES)
def test_tie_without_its_output_device_fails(name, run_dir, record_property):
    cell = spec.load_cell(name)
    (out, val), = cell.function.items()
    model = "sg13_lv_pmos" if val == "1" else "sg13_lv_nmos"     # the output device's type
    bad = _without(extracted(name, run_dir), run_dir, model)
    probs = dc.check(name, "typ", dc.figures(name, "typ", bad, run_dir / "damaged"))
    print(probs)
    assert probs
    record_property("caught", f"{name} without its output {model} -> DC test: {probs[0]}")


@pytest.mark.parametrize("name", DECAPS)
def test_decap_without_its_nmos_fails(name, run_dir):
    bad = _without(extracted(name, run_dir), run_dir, "sg13_lv_nmos")
    probs = dc.check(name, "typ", dc.figures(name, "typ", bad, run_dir / "damaged"))
    print(probs)
    assert any("capacitance" in p for p in probs)


# ---------------------------------------------------------------- independent benches
R_LOAD = 100e3


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", TIES)
def test_tie_resistance_against_a_divider(name, corner, run_dir):
    """Own deck: the output loaded by 100 kOhm to the other rail; V(out) must be what the divider of
    the reported resistance and the load gives."""
    net = extracted(name, run_dir)
    c = sim.Corner(corner)
    figs = dc.figures(name, corner, net, run_dir / "dc")
    cell = spec.load_cell(name)
    (out, val), = cell.function.items()
    sim.prepare_netlist(net, run_dir / "cell.spice")
    ports = sim.subckt_ports(run_dir / "cell.spice", name)
    other = 0.0 if val == "1" else c.vdd
    deck = "\n".join([f"* {name} loaded", sim.header(c).rstrip(), ".include cell.spice",
                      f"Vd vdd 0 {c.vdd}", f"Vo other 0 {other}",
                      f"X1 {' '.join({'VDD': 'vdd', 'VSS': '0', out: 'o'}[p] for p in ports)} {name}",
                      f"Rl o other {R_LOAD:g}", ".control", "op", "let vo = v(o)", "print vo", ".endc", ".end"]) + "\n"
    meas, _ = sim.run(run_dir, "divider", deck)
    rail = figs["rail_V"]
    want = rail + (other - rail) * figs["r_ohm"] / (figs["r_ohm"] + R_LOAD)
    print(f"{name} {corner}: V(out) {meas['vo']:.4f} V with 100 kOhm to {other} V; "
          f"divider of {figs['r_ohm']:.0f} ohm says {want:.4f} V")
    assert abs(meas["vo"] - rail) == pytest.approx(abs(want - rail), rel=0.10)


@pytest.mark.parametrize("name", DECAPS)
def test_decap_capacitance_against_a_charge_step(name, run_dir):
    """Own deck: VDD steps by 50 mV in 1 ns; the charge it delivers over 50 mV is the capacitance."""
    net = extracted(name, run_dir)
    c = sim.Corner("typ")
    figs = dc.figures(name, "typ", net, run_dir / "dc")
    sim.prepare_netlist(net, run_dir / "cell.spice")
    ports = sim.subckt_ports(run_dir / "cell.spice", name)
    dv = 0.05
    deck = "\n".join([f"* {name} charge step", sim.header(c).rstrip(), ".include cell.spice",
                      f"Vd vdd 0 pwl(0 {c.vdd - dv} 2n {c.vdd - dv} 3n {c.vdd} 10n {c.vdd})",
                      f"X1 {' '.join({'VDD': 'vdd', 'VSS': '0'}[p] for p in ports)} {name}",
                      ".tran 10p 10n", ".meas tran q INTEG i(vd) FROM=2n TO=6n",
                      ".meas tran ileak AVG i(vd) FROM=8n TO=10n", ".end"]) + "\n"
    meas, _ = sim.run(run_dir, "step", deck)
    cap = (abs(meas["q"]) - abs(meas["ileak"]) * 4e-9) / dv * 1e15
    print(f"{name}: {cap:.2f} fF from the charge of a 50 mV step; AC says {figs['c_fF']:.2f} fF")
    assert cap == pytest.approx(figs["c_fF"], rel=0.05)


# ---------------------------------------------------------------- the tap's ties
VDD = 1.20


def test_tap_ties_the_inverter_bulks_and_leaks_under_1nA(run_dir):
    path, _ = pex.extract("kl_inv_1", run_dir / "pex")
    ports, devices, _ = pex.parse(path.read_text())
    assert {d["b"] for d in devices if d["model"].endswith("pmos")} == {"VDD"}
    assert {d["b"] for d in devices if d["model"].endswith("nmos")} == {"VSS"}
    for a, y in ((0.0, VDD), (VDD, 0.0)):
        op = sim.op(path, "kl_inv_1", {"VDD": VDD, "VSS": 0.0, "A": a}, run_dir / f"op_{a}")
        print(f"kl_tap|kl_inv_1 A={a} V: I(VDD) = {op['VDD']:.3e} A, Y = {op['V(Y)']:.4f} V")
        assert abs(op["VDD"]) < 1e-9
        assert abs(op["V(Y)"] - y) < 0.01 * VDD


def test_inverter_without_tap_is_refused(run_dir, capsys):
    with pytest.raises(tools.KitError):
        pex.run("kl_inv_1", paths.gds("kl_inv_1"), run_dir, dest=run_dir / "alone.pex.spice")
    err = capsys.readouterr().err
    print(err)
    assert err.count("kataloop: error:") == 1
    assert ", not VSS" in err and ", not VDD" in err
