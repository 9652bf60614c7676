* a fill cell without its width in sites (malformed)
.subckt kl_badsites VDD VSS
.ends
