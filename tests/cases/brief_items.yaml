# Items of the brief (../shared/brief/MISSION.md) and how a test tells that each is built.  Written by
# the project for tests/test_unmet.py: an item not built must have its row in UNMET.md (first column:
# its key); a built item must not.  built_when, one of:
#   cell: NAME         cells/NAME/cell.yaml exists
#   path: FILE         the file exists (relative to the repo root)
#   make_target: T     a rule `T:` in the Makefile or mk/*.mk
#   cell_kind: K       some cell of cells/ has kind K
#   cell_name: REGEX   some cell's name matches REGEX
# Items built already (the template's cells, Liberty and LEF from our runs, the dual-rail EOR) are
# listed too, so that the table covers the brief.
- {key: template_cells, built_when: {cell: kl_inv_1}}
- {key: buffer, built_when: {cell: kl_buf_1}}
- {key: tie, built_when: {cell: kl_tiehi}}
- {key: tap, built_when: {cell: kl_tap}}
- {key: fill, built_when: {cell: kl_fill_1}}
- {key: liberty_lef, built_when: {path: views/kataloop_sg13g2.lef}}
- {key: kl_dxor2_1, built_when: {cell: kl_dxor2_1}}
- {key: kl_isel_1, built_when: {cell: kl_isel_1}}
- {key: kl_dxor4_1, built_when: {cell: kl_dxor4_1}}
- {key: kl_dpsel_1, built_when: {cell: kl_dpsel_1}}
- {key: kl_dcmp_1, built_when: {cell: kl_dcmp_1}}
- {key: sizing_loop, built_when: {make_target: size}}
- {key: kit_compare, built_when: {make_target: compare}}
- {key: cmp16_proof, built_when: {make_target: cmp16}}
- {key: cmp64_target, built_when: {make_target: cmp64}}
- {key: invalid_pair_test, built_when: {path: tests/test_invalid_pair.py}}
- {key: fault_isel_swap, built_when: {path: tests/test_planted_faults.py}}
- {key: fault_tg_open, built_when: {path: tests/test_planted_faults.py}}
- {key: sequential_cells, built_when: {cell_kind: sequential}}
- {key: adder_cells, built_when: {cell_name: "^kl_(fa|ha|add|carry)"}}
# the roles an ORFS platform names (tie, buffer, fill, decap, tap, row end have cells above and in cells/);
# the platform itself, and the antenna diode its repair_antennas would insert
- {key: orfs_platform, built_when: {make_target: platform}}
- {key: antenna_diode, built_when: {cell_name: "^kl_(antenna|diode)"}}
