# PRE_FLOORPLAN_TCL for kl_parity4 (both variants): the netlist is hand-instantiated, cell by cell
# (the dual-rail pairs and the drive of each buffer and inverter are the design), so every instance is
# dont_touch while the floorplan step runs: its remove_buffers and repair_timing leave them as written.
# POST_FLOORPLAN_TCL (release_netlist.tcl) lifts it again: dont_touch instances would get no power
# connection from the PDN step's global_connect, and no later step of this block resizes or buffers.
set_dont_touch [get_cells *]
puts "kataloop: [llength [get_cells *]] hand-instantiated cells kept as written through the floorplan"
