# PRE_RESIZE_TCL and PRE_CTS_TCL for kl_parity4 on kataloop_sg13g2.  The block is hand-instantiated
# and kept as written, so the resizer's repair_design (buffer insertion for slew/cap/fanout) does not
# run on it; it is combinational (a virtual clock only), so there is no clock tree to build.  Its
# slews and loads are reported by the final STA.
proc repair_design_helper { } {
  puts "kataloop: hand-instantiated block kept as written: repair_design skipped"
}
proc clock_tree_synthesis { args } {
  puts "kataloop: combinational block: clock_tree_synthesis skipped"
}
