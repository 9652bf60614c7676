* kl_inv_2 -- inverter, drive 2: each device is two fingers of kl_inv_1's width (w per finger).
.subckt kl_inv_2 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w={wn} nf=2
MP0 Y A VDD VDD sg13_lv_pmos w={wp} nf=2
.ends
