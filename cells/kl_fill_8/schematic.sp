* kl_fill_8 -- rails and wells only; no devices.
.subckt kl_fill_8 VDD VSS
.ends
