# The routed block (kataloop/block.py): kl_parity4 through OpenROAD-flow-scripts on our library,
# then the kit's run_drc.py --no_density and run_lvs.py --run_mode=deep on the merged GDS.
#   make block / block-drc / block-lvs / block-sta                 our library ($(KL_BUILD)/block/kl)
#   make block-kit / block-kit-drc / block-kit-lvs / block-kit-sta the same block on the kit's sg13g2_stdcell
#                                                                  ($(KL_BUILD)/block/kit)
# The SDC and the analysis corners come from block/design/kl_parity4.spec.yaml (kataloop/blockspec.py); the
# flow target stops when what the run used differs from it.  block-sta is the timing gate: OpenSTA on the
# final netlist and SPEF at every corner of the spec, setup slack and max transition, capacitance and
# fanout slack all >= 0.
# NUM_CORES (default 2) goes to OpenROAD; OR_SEED is fixed in kataloop/block.py.  The kl variant reads
# the cells' GDS from $(KL_BUILD)/cells and the LEF and Liberty from $(KL_VIEWS); when one is missing,
# kataloop.block stops with one line naming it.
# This file is read before the others (mk/*.mk in order): its names are its own.
NUM_CORES ?= 2
KL_BUILD  ?= build
KL_VIEWS  ?= views
export NUM_CORES
BLOCK_RUN   := $(KL_BUILD)/block
BLOCK_CELLS := $(patsubst cells/%/cell.yaml,%,$(wildcard cells/*/cell.yaml))
BLOCK_VIEWS := $(KL_VIEWS)/kataloop_sg13g2.lef $(KL_VIEWS)/kataloop_sg13g2_typ_1p20V_25C.lib \
               $(KL_VIEWS)/kataloop_sg13g2_slow_1p08V_125C.lib
BLOCK_GDS   := $(foreach c,$(BLOCK_CELLS),$(KL_BUILD)/cells/$(c)/$(c).gds)
BLOCK_DEPS  := kataloop/block.py kataloop/blockspec.py $(wildcard block/design/* block/platform/*)
# the same folders in make and in Python, whatever the current folder of the recipe
BLOCK_PY    := KL_BUILD=$(abspath $(KL_BUILD)) KL_VIEWS=$(abspath $(KL_VIEWS)) $(PY) -m kataloop.block

# No rule here makes the views or the cells' GDS.  While one is missing, the flow target is always
# out of date (FORCE), so kataloop.block runs, removes any earlier summary and names what is missing:
# a summary left from other inputs never stands in for the block.
BLOCK_MISSING := $(filter-out $(wildcard $(BLOCK_VIEWS) $(BLOCK_GDS)),$(BLOCK_VIEWS) $(BLOCK_GDS))

.PHONY: block block-drc block-lvs block-sta block-kit block-kit-drc block-kit-lvs block-kit-sta FORCE
FORCE:
block: $(BLOCK_RUN)/kl/summary.json
$(BLOCK_RUN)/kl/summary.json: $(wildcard $(BLOCK_VIEWS) $(BLOCK_GDS)) $(BLOCK_DEPS) kataloop/netlist.py \
                              template/kl_template.yaml $(wildcard block/kl/* cells/*/schematic.sp) \
                              $(if $(BLOCK_MISSING),FORCE) | setup
	$(BLOCK_PY) flow --variant kl
block-drc: $(BLOCK_RUN)/kl/summary.json
	$(BLOCK_PY) drc --variant kl
block-lvs: $(BLOCK_RUN)/kl/summary.json
	$(BLOCK_PY) lvs --variant kl
block-sta: $(BLOCK_RUN)/kl/summary.json
	$(BLOCK_PY) sta --variant kl

block-kit: $(BLOCK_RUN)/kit/summary.json
$(BLOCK_RUN)/kit/summary.json: $(BLOCK_DEPS) $(wildcard block/kit/*) | setup
	$(BLOCK_PY) flow --variant kit
block-kit-drc: $(BLOCK_RUN)/kit/summary.json
	$(BLOCK_PY) drc --variant kit
block-kit-lvs: $(BLOCK_RUN)/kit/summary.json
	$(BLOCK_PY) lvs --variant kit
block-kit-sta: $(BLOCK_RUN)/kit/summary.json
	$(BLOCK_PY) sta --variant kit
