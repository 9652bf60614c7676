* kl_nand2_1 -- 2-input NAND: Y = !(A&B).  Two nMOS in series (A next to Y), two pMOS in parallel.
* Widths {w..} come from cell.yaml sizes (um).
.subckt kl_nand2_1 A B Y VDD VSS
MN0 Y  A x   VSS sg13_lv_nmos w={wn}
MN1 x  B VSS VSS sg13_lv_nmos w={wn}
MP0 Y  A VDD VDD sg13_lv_pmos w={wp}
MP1 Y  B VDD VDD sg13_lv_pmos w={wp}
.ends
