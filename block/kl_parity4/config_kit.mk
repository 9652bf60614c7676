# kl_parity4 written as cell instances of the kit's sg13g2_stdcell (kl_parity4_kit.v), through a copy of the kit's
# own ORFS platform: proves the flow machinery beside the kl variant.  kataloop.block sets PLATFORM_DIR,
# SDC_FILE, DIE_AREA / CORE_AREA, PDN_TCL (the kl variant's grid on the kit's rows), the corners, WORK_HOME,
# NUM_CORES and OR_SEED.
export DESIGN_NAME = kl_parity4
export DESIGN_NICKNAME = kl_parity4_kit
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(dir $(DESIGN_CONFIG))kl_parity4_kit.v
# The kit's decap cells break rule M1.b beside its own cells (see the notes): fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_FLOORPLAN_TCL = $(dir $(DESIGN_CONFIG))keep_netlist.tcl
export POST_FLOORPLAN_TCL = $(dir $(DESIGN_CONFIG))release_netlist.tcl
export PRE_GLOBAL_PLACE_TCL = $(dir $(DESIGN_CONFIG))keep_netlist.tcl
