* kl_nor2_1 -- 2-input NOR: Y = !(A|B).  Two nMOS in parallel, two pMOS in series (B next to Y).
* Widths {w..} come from cell.yaml sizes (um).
.subckt kl_nor2_1 A B Y VDD VSS
MN0 Y  A VSS VSS sg13_lv_nmos w={wn}
MN1 Y  B VSS VSS sg13_lv_nmos w={wn}
MP0 x  A VDD VDD sg13_lv_pmos w={wp}
MP1 Y  B x   VDD sg13_lv_pmos w={wp}
.ends
