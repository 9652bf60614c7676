* kl_badwide -- inverter. Widths {w..} come from cell.yaml sizes (um).
.subckt kl_badwide A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w={wn}
MP0 Y A VDD VDD sg13_lv_pmos w={wp}
.ends
