# Not done yet

The one list of what is not done: every row, cell and fault of the brief (../shared/brief/MISSION.md)
not yet built, and every figure not yet met (measured value, target).  `.ci/run` prints it; no
release is tagged while it holds a row.  `tests/test_unmet.py` keeps the first table honest against
`tests/cases/brief_items.yaml`: an item of the brief that is not built must have its row here (by its
key), and a row whose item is built must go.

## Not built

| key | item of the brief | what exists | what is missing | issue |
|---|---|---|---|---|
| kl_isel_1 | the isel dual-rail select | nothing of the cell; "A Functional Unit with Small Variety of Highly Reliable Cells and Its Evaluation", section 2.3, figure 2(B), gives its equations | the cell (spec, schematic, layout) through every gate | 9 |
| kl_dxor4_1 | the extended 8-in/2-out EOR | kl_dxor2_1, the EOR it is made of | the cell through every gate | 11 |
| kl_dpsel_1 | the final pair selector | nothing of the cell | the cell through every gate | 10 |
| kl_dcmp_1 | the 1-bit comparator giving GT/LE and GE/LT | nothing of the cell | the cell through every gate | 10 |
| cmp16_proof | the 16-bit comparator tree with its error-check chain, by Yosys and OpenROAD on this library and on sg13g2_stdcell alone: area, worst delay, power | kl_parity4, a hand-netlisted dual-rail block routed on both libraries | the comparator (needs isel, the 1-bit comparator, the extended EOR) and its side-by-side report | 8, 9, 10, 11 |
| cmp64_target | the 64-bit comparator from a make target | nothing | the make target | after cmp16_proof |
| invalid_pair_test | gate-level test that (X,Y,S1,S1b,S2,S2b)=(0,1,0,0,0,1) makes isel give (1,0) and the parallel EOR flag it | nothing | the test on the library's Verilog models and on the extractions | 9 |
| fault_isel_swap | planted fault: isel's select and data pins swapped, caught | nothing | the fault and the test that catches it | 9 |
| fault_tg_open | planted fault: both devices of one transmission gate opened, caught | nothing | the fault and the test that catches it | 9 |
| antenna_diode | an antenna diode cell, the one role of an ORFS platform (tie, buffer, fill, decap, tap, row end, diode) without a cell | the platform runs the flow's antenna check and repair; no routed block here has had an antenna violation, so none needed a diode | the cell (a diode pin on N+ Activ in the substrate) through every gate, and `DIODE_CELL` in the platform | none yet |
| sequential_cells | sequential cells with their Liberty arcs | nothing | the cells (a later release) | none yet |
| adder_cells | adders and carry cells | nothing | the cells (a later release) | none yet |

## Figures not met

The first column names a cell and a target of its cell.yaml (`targets`: ours / kit reference at most, at
every corner and load of the `make compare` bench); `tests/test_unmet.py` holds these rows to the worst
ratio in the committed `reports/compare.md`.  A `sites` row: the cell's width in sites past its limit
(its diffusion-sharing bound plus template `bound.max_sites_over`, at most cell.yaml `max_sites`),
held to the committed `reports/bound.md`.

| what | measured | target | since |
|---|---|---|---|
| kl_buf_4 tpd | 1.011x sg13g2_buf_4 (slow, 10 fF: 145.5 against 143.9 ps; its input stage is at the kit cell's input widths, the bound the spec sets; its output stage kl_buf_1's, 0.81 / 1.23 um since issue 16) | <= 1x | issue 6 |
| kl_dxor2_1 tpd | 1.241x sg13g2_xor2_1 / sg13g2_xnor2_1 (slow, 10 fF: 280.8 against 226.2 ps; 1.285x before issue 16's sizing run, 2.105x before issue 6) | <= 1x | issue 6 |
| kl_dxor2_1 area | 1.278x sg13g2_xor2_1 + sg13g2_xnor2_1 (37.09 against 29.03 um2: 24 transistors in 23 sites; see the sites row) | <= 0.8x | issue 6 |
| kl_dxor2_1 energy | 1.040x sg13g2_xor2_1 + sg13g2_xnor2_1 (slow, 10 fF: 28.4 against 27.3 fJ per event, input charge included) | <= 1x | issue 6 |
| kl_dxor2_1 sites | 23 sites, 11.04 um (its diffusion-sharing bound is 17 sites, 7.905 um; `make bound`, `reports/bound.md`): the negotiated router routed none of its narrower placements; the exact router proved no Metal1-only routing at 14 and 16 columns and left wider ones with Metal2 undecided (README, in-cell routing) | <= 18 sites | issue 16 |

## Layout items not met

Items of the cell specification that the layout does not yet meet, beside the figures above (issue 16).
`tests/test_unmet.py` holds the `sites` row of the table above to `reports/bound.md`; these rows are
read, not tested.

| what | measured | target | since |
|---|---|---|---|
| kl_dxor2_1 Metal2 and pin access | 8 Metal2 and 22 Via1 polygons inside the cell (`reports/bound.md`); its pins keep a straight Metal2 escape, but off the block's Metal2 tracks (negotiated router, cell.yaml `pin_escape`) | Metal2 only where Metal1 cannot close a net, never across a pin's straight vertical access on the block's Metal2 tracks; pins on the tracks | issue 16 |
