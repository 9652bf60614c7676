# OpenROAD-flow-scripts platform of kataloop_sg13g2 (the IHP SG13G2 process, cells kl_*, SITE kl_site).
# Written by `make platform` (kataloop/platform.py) from the committed views and the built cells' GDS;
# every path here is under $(PLATFORM_DIR), so the folder can be copied anywhere.  A design points at it:
#   export PLATFORM     = kataloop_sg13g2
#   export PLATFORM_DIR = <this folder>
# README.md in this folder says what each file is for.
export PROCESS = ihp-sg13g2

# ---------------------------------------------------------------- technology and library views
# Tech LEF: the kit's, unchanged (its Metal1 pitch 0.42 and Metal2 pitch 0.48 are the cells' tracks).
export TECH_LEF ?= $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF ?= $(PLATFORM_DIR)/lef/kataloop_sg13g2.lef
# Liberty of each characterised corner.  LIB_FILES is the flow's own (typical); a design that times
# more corners sets CORNERS (e.g. "typ slow"), and the flow reads <CORNER>_LIB_FILES for each.
export TYP_LIB_FILES ?= $(PLATFORM_DIR)/lib/kataloop_sg13g2_typ_1p20V_25C.lib
export SLOW_LIB_FILES ?= $(PLATFORM_DIR)/lib/kataloop_sg13g2_slow_1p08V_125C.lib
export LIB_FILES ?= $(TYP_LIB_FILES)
export GDS_FILES ?= $(PLATFORM_DIR)/gds/kataloop_sg13g2.gds
export CDL_FILE ?= $(PLATFORM_DIR)/cdl/kataloop_sg13g2.cdl

# ---------------------------------------------------------------- synthesis
# The physical-only cells (kl_tap, kl_endcap, fills, decaps) carry dont_use in their Liberty.  The
# dual-rail cells (kl_dxor2_1) have two outputs, which ABC never maps: they come into a design only
# by instantiation, and stay as written.
export DONT_USE_CELLS ?=
export TIEHI_CELL_AND_PORT = kl_tiehi HI
export TIELO_CELL_AND_PORT = kl_tielo LO
export MIN_BUF_CELL_AND_PORTS = kl_buf_1 A X
export ABC_DRIVER_CELL = kl_buf_1
export ABC_LOAD_IN_FF = 6.0
# The library has no latch and no clock gate: no LATCH_MAP_FILE, no CLKGATE_MAP_FILE.

# ---------------------------------------------------------------- floorplan
export PLACE_SITE = kl_site
# CORE_UTILIZATION counts the row ends and taps: floorplan.tcl (run before the floorplan) turns it into a
# core area, whole rows and sites, that holds the design's cells and the row ends and taps tapcell.tcl
# will add at that utilisation.  A design with its own PRE_FLOORPLAN_TCL sources this one from it.
export PRE_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/floorplan.tcl
export CORE_ASPECT_RATIO ?= 1.0
export CORE_MARGIN ?= 4.8
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
# Routing tracks on the cells' own: Metal1 every 0.42 um, Metal2 every 0.48 um at 0.24 from each site edge,
# counted from the first row's origin.
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
# Row ends (kl_endcap) at both ends of every row, then taps (kl_tap): the logic cells are tapless.
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# ---------------------------------------------------------------- placement and routing
export PLACE_DENSITY ?= 0.65
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
# Decaps after routing, before the fillers (decap.tcl: one per gap); the fillers close every other site.
export FILL_CELLS ?= kl_fill_8 kl_fill_4 kl_fill_2 kl_fill_1
export PRE_FILLCELL_TCL ?= $(PLATFORM_DIR)/decap.tcl

# ---------------------------------------------------------------- parasitics, GDS, checks
# Wire RC of placement and global routing: setRC.tcl (the flow reads $(PLATFORM_DIR)/setRC.tcl).
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
# The LEF/DEF layer map of the merged GDS (the flow would otherwise look for it under $FLOW_HOME)
export GDS_LAYER_MAP = $(PLATFORM_DIR)/sg13g2.map
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export KLAYOUT_DRC_FILE ?= $(PLATFORM_DIR)/drc/sg13g2_minimal.lydrc
# Sign-off with the kit's own decks: python3 $(PLATFORM_DIR)/signoff.py drc|lvs (see README.md).

export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
