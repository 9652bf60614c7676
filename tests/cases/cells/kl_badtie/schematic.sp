* a tie cell with an input (malformed)
.subckt kl_badtie A HI VDD VSS
.ends
