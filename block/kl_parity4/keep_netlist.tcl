# PRE_FLOORPLAN_TCL and PRE_GLOBAL_PLACE_TCL of kl_parity4 (both variants): the netlist is instantiated
# by hand, cell by cell (the dual-rail pairs and the drive of each buffer and inverter are the design),
# so its instances are dont_touch: the floorplan's repair_timing and global placement's remove_buffers
# leave them as written, and the repair steps add buffers around them (the ports' buffers, say) but
# never resize or remove one.  release_netlist.tcl (POST_FLOORPLAN_TCL) lifts it for the PDN step only,
# whose global_connect skips dont_touch instances.
set kl_hand [get_cells *]
set_dont_touch $kl_hand
puts "kataloop: [llength $kl_hand] hand-instantiated cells kept as written"
