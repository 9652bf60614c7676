"""Damaged copies of every cell (in its DRC / LVS arrangement), each caught by the named check; the
good copy must pass that same check (kataloop.damage; which damage applies to which cell is its
APPLIES table):
  m1_space      a Metal1 gap of the cell cut to 0.17 um (rule 0.18)     -> DRC reports M1.b
  act_space     an Activ gap of the cell cut to 0.20 um (rule 0.21)      -> DRC reports Act.b
  well_gap      a gap of 0.61 um (rule 0.62) cut into a fill's or row end's NWell -> DRC reports NW.b
  lone_contact  the only contact of a gate node removed                  -> LVS mismatch
  swap_pins     the first two signal pins' labels exchanged              -> LVS mismatch
  cut_node      an inner node's Metal1 cut so that the net splits, or, where no inner node has Metal1
                (kl_nand2_1, kl_nor2_1), its shared diffusion cut in two   -> LVS mismatch"""
import pytest

from kataloop import damage, spec

PLAN = damage.plan()


@pytest.mark.parametrize("cell", spec.names())
def test_damages_of_the_cell_are_caught(cell, run_dir, record_property):
    res = damage.run_cell(cell, run_dir)
    assert [k for k, _, _ in res] == PLAN[cell]
    for kind, caught, text in res:
        print(f"{'caught' if caught else 'MISSED'}: {kind}: {text}")
        if caught:
            record_property("caught", f"{kind}: {text}")
    assert all(c for _, c, _ in res), [t for _, c, t in res if not c]


def test_every_damage_kind_is_used_and_every_cell_damaged():
    """The plan covers every damage kind somewhere, every cell with at least one damage, and every
    cell with devices with an LVS damage as well as a DRC one."""
    used = {k for ks in PLAN.values() for k in ks}
    assert used == set(damage.DAMAGES)
    for cell, kinds in PLAN.items():
        assert kinds, cell
        if spec.load_cell(cell).devices:
            assert set(kinds) & set(damage.DRC_RULE) and set(kinds) - set(damage.DRC_RULE), cell
    assert PLAN["kl_dxor2_1"] == ["m1_space", "act_space", "lone_contact", "swap_pins", "cut_node"]
