"""Extraction: Magic (extract all; ext2spice lvs; cthresh 0; rthresh 0) writes
build/cells/<cell>/<cell>.pex.spice with devices and coupling capacitances.  Its ports are the
cell's pins (VDD and VSS included) in Magic's order; the cell is extracted beside one kl_tap so
every pMOS bulk is VDD and every nMOS bulk VSS (see kataloop.pex)."""
import pytest

from kataloop import paths, pex, spec

CELLS = spec.names()


@pytest.mark.parametrize("name", CELLS)
def test_extraction(name, run_dir):
    """Extracted again in the test's own folder, the netlist is byte for byte the build's (the stages
    after pex and the fixtures that carry its sha256 rely on that)."""
    path, seconds = pex.extract(name, run_dir, dest=run_dir / f"{name}.pex.spice")
    assert path.read_bytes() == paths.pex(name).read_bytes(), f"{name}: extraction differs from {paths.pex(name)}"
    ports, devices, caps = pex.parse(path.read_text())
    cell = spec.load_cell(name)
    print(f"{name}: ports {ports}, {len(devices)} devices, {len(caps)} capacitors, {seconds:.1f} s")
    assert sorted(ports) == sorted(cell.pins)
    assert pex.check(name, path.read_text()) == []
    assert len(devices) == sum(d.nf for d in cell.devices)           # one per finger
    for d in devices:
        assert d["b"] == ("VDD" if d["model"].endswith("pmos") else "VSS")
    if cell.kind == "logic":
        signal = set(cell.inputs + cell.outputs)
        coupling = [c for c in caps if c[0] in signal and c[1] in signal]
        assert coupling, "no coupling capacitance between signal nets"
        assert all(float(v.rstrip("f")) > 0 for _, _, v in caps)


def test_check_refuses_a_floating_bulk():
    text = (".subckt kl_inv_1 VSS VDD Y A\n"
            "X0 VDD A Y w_0_300# sg13_lv_pmos w=0.98u l=0.13u\n"
            "X1 VSS A Y sub sg13_lv_nmos w=0.64u l=0.13u\n.ends\n")
    problems = pex.check("kl_inv_1", text)
    assert any("w_0_300#" in p for p in problems) and any("sub" in p for p in problems)


def test_check_refuses_a_floating_conductor():
    text = (".subckt kl_inv_1 A Y VDD VSS\n"
            "X0 VDD A Y VDD sg13_lv_pmos w=0.86u l=0.13u\n"
            "X1 VSS A Y VSS sg13_lv_nmos w=0.56u l=0.13u\n"
            "C0 m2_393_232# A 0.00854f\nC1 m2_393_232# VSS 0.04393f $ **FLOATING\nC2 A Y 0.1f\n.ends\n")
    problems = pex.check("kl_inv_1", text)
    assert problems == ["floating conductor(s) m2_393_232#: on no device and no pin"]


def test_tidy_is_one_text_for_any_order_magic_writes():
    """Magic writes the capacitors, and the two nodes of each, in a different order from run to run;
    tidy makes one text of them (and drops the ones rounded to 0)."""
    head = ".subckt kl_inv_1 A Y VDD VSS\nX0 VDD A Y VDD sg13_lv_pmos w=0.86u l=0.13u\n"
    one = head + "C0 A Y 0.1f\nC1 Y VSS 0.2f\nC2 A VSS 0f\nC3 A VDD 0.3f\n.ends\n"
    two = head + "C7 VDD A 0.3f\nC8 Y A 0.1f\nC9 VSS Y 0.2f\n.ends\n"
    assert pex.tidy(one) == pex.tidy(two)
    assert "C0 A VDD 0.3f\nC1 A Y 0.1f\nC2 VSS Y 0.2f\n" in pex.tidy(two)
