# kl_mul8 (the same RTL) through a copy of the kit's own ORFS platform on sg13g2_stdcell: the
# side-by-side of the kl variant.  kataloop.block sets PLATFORM_DIR, SDC_FILE, CORE_UTILIZATION (65, the
# spec's), CORE_MARGIN, PRE_FLOORPLAN_TCL and PDN_TCL (the kl platform's floorplan hook and grid, see
# kataloop.block), the corners, WORK_HOME, NUM_CORES and OR_SEED.
export DESIGN_NAME = kl_mul8
export DESIGN_NICKNAME = kl_mul8_kit
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(dir $(DESIGN_CONFIG))kl_mul8.v
# The kit's decap cells break rule M1.b beside its own cells (see the notes): fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
