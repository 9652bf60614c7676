* a decap cell whose DC limits lack the leakage (malformed)
.subckt kl_baddc VDD VSS
.ends
