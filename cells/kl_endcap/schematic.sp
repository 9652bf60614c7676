* kl_endcap -- rails, NWell and pSD only; no devices.
.subckt kl_endcap VDD VSS
.ends
