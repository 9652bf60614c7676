* kl_fill_4 -- rails and wells only; no devices.
.subckt kl_fill_4 VDD VSS
.ends
