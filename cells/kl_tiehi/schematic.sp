* kl_tiehi -- tie-high: the diode-connected nMOS MN0 holds g at VSS (it sinks what leaks
* into g), so the pMOS MP0 is on and ties HI to VDD.  No gate is strapped to a rail.
.subckt kl_tiehi HI VDD VSS
MN0 g g VSS VSS sg13_lv_nmos w={wn_d}
MP0 HI g VDD VDD sg13_lv_pmos w={wp}
.ends
