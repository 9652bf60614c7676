* kl_tielo -- tie-low: the diode-connected pMOS MP0 holds g at VDD, so the nMOS MN0 is on and
* ties LO to VSS.  No gate is strapped to a rail.
.subckt kl_tielo LO VDD VSS
MP0 g g VDD VDD sg13_lv_pmos w={wp_d}
MN0 LO g VSS VSS sg13_lv_nmos w={wn}
.ends
