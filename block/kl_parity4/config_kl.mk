# kl_parity4 on kataloop_sg13g2, through the library's platform (PLATFORM_DIR: a copy of the folder
# `make platform` writes).  kataloop.block sets PLATFORM_DIR, SDC_FILE (written from kl_parity4.spec.yaml),
# DIE_AREA / CORE_AREA, the analysis corners, WORK_HOME, NUM_CORES and OR_SEED.
export DESIGN_NAME = kl_parity4
export DESIGN_NICKNAME = kl_parity4_kl
export PLATFORM = kataloop_sg13g2

# The hand netlist goes through Yosys like any RTL: its cells are the library's, so synthesis keeps them
# (ABC maps only generic logic; the dual-rail instances carry keep as well).
export VERILOG_FILES = $(dir $(DESIGN_CONFIG))kl_parity4.v

# The drive of each buffer and inverter is the design (the block uses every cell of the library), so
# the hand-made instances are dont_touch (keep_netlist.tcl; lifted for the PDN step only): the repair
# steps run as usual around them (port buffers, repair_design, repair_timing).
export PRE_FLOORPLAN_TCL = $(dir $(DESIGN_CONFIG))keep_netlist.tcl
export POST_FLOORPLAN_TCL = $(dir $(DESIGN_CONFIG))release_netlist.tcl
export PRE_GLOBAL_PLACE_TCL = $(dir $(DESIGN_CONFIG))keep_netlist.tcl
