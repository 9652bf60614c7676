# kl_parity4 mapped onto the kit's sg13g2_stdcell: proves the flow machinery (platform copy outside
# $FLOW_HOME, floorplan, PDN, DRC and LVS of the merged GDS).  Run through kataloop.block.
export DESIGN_NAME = kl_parity4
export DESIGN_NICKNAME = kl_parity4_kit
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(KL_PLATFORM_DIR)

export VERILOG_FILES = $(KL_BLOCK_DIR)/design/kl_parity4_kit.v
export SYNTH_NETLIST_FILES = $(KL_BLOCK_DIR)/design/kl_parity4_kit.v
# the SDC kataloop.blockspec writes from block/design/kl_parity4.spec.yaml into the run folder
export SDC_FILE = $(KL_SDC)

export DIE_AREA = $(KL_DIE_AREA)
export CORE_AREA = $(KL_CORE_AREA)

# Fill cells only: decap cells break rule M1.b (env notes).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# Kept as written, as the kl variant (block/design/keep_netlist.tcl): the buffers and inverters stay.
export PRE_FLOORPLAN_TCL = $(KL_BLOCK_DIR)/design/keep_netlist.tcl
export POST_FLOORPLAN_TCL = $(KL_BLOCK_DIR)/design/release_netlist.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_LAST_GASP = 1
