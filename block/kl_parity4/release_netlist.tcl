# POST_FLOORPLAN_TCL of kl_parity4 (both variants): lift the dont_touch of keep_netlist.tcl for the PDN
# step (its global_connect skips dont_touch instances); PRE_GLOBAL_PLACE_TCL sets it again.
unset_dont_touch [get_cells *]
