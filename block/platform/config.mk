# ihp-sg13g2 platform overlay for kataloop_sg13g2 (copied next to the kit platform's files by
# kataloop.block; paths to our views come from the environment it sets: KL_*).
export PROCESS = ihp-sg13g2

# Tech LEF: the kit's, unchanged (its Metal1 pitch 0.42 and Metal2 pitch 0.48 are the template's
# tracks; the 0.28 um rails and their via stacks pass the kit's DRC).  Our LEF (SITE kl_site and
# the cells) is read after it.
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(KL_LEF)
# The Liberty of each analysis corner (CORNERS, TYP_LIB_FILES, SLOW_LIB_FILES) comes from the environment,
# which kataloop.block sets from the block's spec (block/design/kl_parity4.spec.yaml); the typical one is
# the flow's own.
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(KL_GDS)
export CDL_FILE = $(KL_CDL)

# No logic cell is excluded.  The physical-only cells (kl_tap, kl_endcap, fills, decaps) carry
# dont_use in their Liberty, so the resizer never picks them.
export DONT_USE_CELLS =
# Row ends and taps: tapcell.tcl (kl_endcap at both ends of every row, then kl_tap).  Decaps: decap.tcl
# before the fillers (one per gap, the template's decap policy); the fillers close every other site.
export FILL_CELLS = kl_fill_8 kl_fill_4 kl_fill_2 kl_fill_1
export PRE_FILLCELL_TCL ?= $(PLATFORM_DIR)/decap.tcl

# Tie and buffer cells.  The block's netlist is hand-instantiated (SYNTH_NETLIST_FILES: ORFS copies
# it and skips Yosys); its design config keeps tie repair, buffering and CTS off (block/kl/config.mk).
export TIEHI_CELL_AND_PORT = kl_tiehi HI
export TIELO_CELL_AND_PORT = kl_tielo LO
export MIN_BUF_CELL_AND_PORTS = kl_buf_1 A X
# Yosys/ABC's model of what drives the inputs.
export ABC_DRIVER_CELL = kl_buf_1
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch.v
export CLKGATE_MAP_FILE = $(PLATFORM_DIR)/cells_clkgate.v
export ABC_LOAD_IN_FF = 6.0

export PLACE_SITE = kl_site
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PLACE_DENSITY ?= 0.50

export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
export KLAYOUT_DRC_FILE ?= $(PLATFORM_DIR)/drc/sg13g2_minimal.lydrc
