# POST_FLOORPLAN_TCL for kl_parity4 (both variants): lift the dont_touch of keep_netlist.tcl (the
# PDN step's global_connect skips dont_touch instances).
unset_dont_touch [get_cells *]
