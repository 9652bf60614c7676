* kl_inv_4 -- inverter, drive 4: each device is four fingers of kl_inv_1's width (w per finger).
.subckt kl_inv_4 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w={wn} nf=4
MP0 Y A VDD VDD sg13_lv_pmos w={wp} nf=4
.ends
