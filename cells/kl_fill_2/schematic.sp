* kl_fill_2 -- rails and wells only; no devices.
.subckt kl_fill_2 VDD VSS
.ends
