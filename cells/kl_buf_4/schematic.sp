* kl_buf_4 -- buffer: an input inverter of nf_in finger(s) (A -> xb) and an output inverter of 4 finger(s) (xb -> X).
.subckt kl_buf_4 A X VDD VSS
MN0 xb A VSS VSS sg13_lv_nmos w={wn_in} nf={nf_in}
MP0 xb A VDD VDD sg13_lv_pmos w={wp_in} nf={nf_in}
MN1 X xb VSS VSS sg13_lv_nmos w={wn_out} nf=4
MP1 X xb VDD VDD sg13_lv_pmos w={wp_out} nf=4
.ends
