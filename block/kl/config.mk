# kl_parity4 on kataloop_sg13g2.  Run through kataloop.block, which sets the KL_* variables,
# WORK_HOME, NUM_CORES (default 2) and OR_SEED.
export DESIGN_NAME = kl_parity4
export DESIGN_NICKNAME = kl_parity4_kl
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(KL_PLATFORM_DIR)

# Hand-instantiated netlist: synthesis would merge the complementary rails.
export VERILOG_FILES = $(KL_BLOCK_DIR)/design/kl_parity4.v
export SYNTH_NETLIST_FILES = $(KL_BLOCK_DIR)/design/kl_parity4.v
# the SDC kataloop.blockspec writes from block/design/kl_parity4.spec.yaml into the run folder
export SDC_FILE = $(KL_SDC)

export DIE_AREA = $(KL_DIE_AREA)
export CORE_AREA = $(KL_CORE_AREA)

# The hand-instantiated block is kept as written: every instance dont_touch through the floorplan (keep_netlist.tcl), and
# no step adds a cell to it (tie fan-out repair, port buffers, repair_design, CTS; the library has no
# diode cell, so no antenna repair).  Row ends, taps, decaps and fillers come from the platform.
export PRE_FLOORPLAN_TCL = $(KL_BLOCK_DIR)/design/keep_netlist.tcl
export POST_FLOORPLAN_TCL = $(KL_BLOCK_DIR)/design/release_netlist.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export SKIP_LAST_GASP = 1
export TNS_END_PERCENT = 0
export PRE_RESIZE_TCL = $(KL_BLOCK_DIR)/kl/no_buffer.tcl
export PRE_CTS_TCL = $(KL_BLOCK_DIR)/kl/no_buffer.tcl
