* kl_buf_2 -- buffer: an input inverter (A -> xb) and an output inverter of 2 finger(s) (xb -> X).
.subckt kl_buf_2 A X VDD VSS
MN0 xb A VSS VSS sg13_lv_nmos w={wn_in}
MP0 xb A VDD VDD sg13_lv_pmos w={wp_in}
MN1 X xb VSS VSS sg13_lv_nmos w={wn_out} nf=2
MP1 X xb VDD VDD sg13_lv_pmos w={wp_out} nf=2
.ends
