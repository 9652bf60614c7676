* kl_decap_4 -- MOS capacitors between the rails: the nMOS channel (VSS) under a gate on VDD, the
* pMOS channel (VDD) under a gate on VSS; 1 finger(s) each of length {l}.
.subckt kl_decap_4 VDD VSS
MN0 VSS VDD VSS VSS sg13_lv_nmos w={wn} l={l} nf=1
MP0 VDD VSS VDD VDD sg13_lv_pmos w={wp} l={l} nf=1
.ends
