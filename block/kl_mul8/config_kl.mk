# kl_mul8 (RTL) on kataloop_sg13g2, through the library's platform as a user runs it: Yosys maps the
# RTL onto the library (ties by hilomap, kl_buf_1 as ABC's driver), every cell of the library allowed (no
# DONT_USE_CELLS), the floorplan is 65 % utilised counting row ends and taps (the platform's
# floorplan.tcl), placement and CTS repair with kl_buf_* and kl_inv_*, routing repairs antennas, decaps
# and fillers close the rows.  Nothing of the flow is switched off.  kataloop.block sets PLATFORM_DIR (a
# copy of the folder `make platform` writes), SDC_FILE (written from kl_mul8.spec.yaml), CORE_UTILIZATION
# (65, the spec's), the analysis corners, WORK_HOME, NUM_CORES and OR_SEED.
export DESIGN_NAME = kl_mul8
export DESIGN_NICKNAME = kl_mul8_kl
export PLATFORM = kataloop_sg13g2
export VERILOG_FILES = $(dir $(DESIGN_CONFIG))kl_mul8.v
