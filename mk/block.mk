# The routed blocks (kataloop/block.py): a design of block/ (BLOCK, a folder with <design>.spec.yaml)
# through OpenROAD-flow-scripts, then the platform's signoff.py: the kit's run_drc.py --no_density and
# run_lvs.py on the merged GDS.
#   make block / block-drc / block-lvs / block-sta                 our library, through a copy of the
#                                                                  platform (make platform) in
#                                                                  $(KL_BUILD)/block/$(BLOCK)/kl
#   make block-kit / block-kit-drc / block-kit-lvs / block-kit-sta the same design on the kit's
#                                                                  sg13g2_stdcell ($(KL_BUILD)/block/$(BLOCK)/kit)
#   make block-report                                              the short report, both variants side by side
# BLOCK: kl_mag16 or kl_mul8 (RTL, synthesised by the flow) or kl_parity4 (dual-rail, written as cell instances; the default).
# The SDC, the floorplan and the analysis corners come from block/$(BLOCK)/$(BLOCK).spec.yaml
# (kataloop/blockspec.py); the flow target stops when what the run used differs from it.  block-sta is
# the timing gate: OpenSTA on the final netlist and SPEF at every corner of the spec, setup slack and max
# transition, capacitance and fanout slack all >= 0.
# NUM_CORES (default 2) goes to OpenROAD; OR_SEED is fixed in kataloop/block.py.
# This file is read before the others (mk/*.mk in order): its names are its own.
NUM_CORES ?= 2
KL_BUILD  ?= build
KL_VIEWS  ?= views
BLOCK     ?= kl_parity4
export NUM_CORES
BLOCK_RUN   := $(KL_BUILD)/block/$(BLOCK)
BLOCK_DEPS  := kataloop/block.py kataloop/blockspec.py kataloop/platform.py $(wildcard block/$(BLOCK)/*)
# the same folders in make and in Python, whatever the current folder of the recipe
BLOCK_PY    := KL_BUILD=$(abspath $(KL_BUILD)) KL_VIEWS=$(abspath $(KL_VIEWS)) $(PY) -m kataloop.block
BLOCK_PLATFORM := $(KL_BUILD)/platform/kataloop_sg13g2/MANIFEST

.PHONY: block block-drc block-lvs block-sta block-kit block-kit-drc block-kit-lvs block-kit-sta block-report
block: $(BLOCK_RUN)/kl/summary.json
# the platform (mk/platform.mk) is written from the views and the built cells; its rule names what is missing
$(BLOCK_RUN)/kl/summary.json: $(BLOCK_PLATFORM) $(BLOCK_DEPS) | setup
	$(BLOCK_PY) flow --design $(BLOCK) --variant kl
block-drc: $(BLOCK_RUN)/kl/summary.json
	$(BLOCK_PY) drc --design $(BLOCK) --variant kl
block-lvs: $(BLOCK_RUN)/kl/summary.json
	$(BLOCK_PY) lvs --design $(BLOCK) --variant kl
block-sta: $(BLOCK_RUN)/kl/summary.json
	$(BLOCK_PY) sta --design $(BLOCK) --variant kl

block-kit: $(BLOCK_RUN)/kit/summary.json
$(BLOCK_RUN)/kit/summary.json: $(BLOCK_DEPS) | setup
	$(BLOCK_PY) flow --design $(BLOCK) --variant kit
block-kit-drc: $(BLOCK_RUN)/kit/summary.json
	$(BLOCK_PY) drc --design $(BLOCK) --variant kit
block-kit-lvs: $(BLOCK_RUN)/kit/summary.json
	$(BLOCK_PY) lvs --design $(BLOCK) --variant kit
block-kit-sta: $(BLOCK_RUN)/kit/summary.json
	$(BLOCK_PY) sta --design $(BLOCK) --variant kit

block-report: setup
	$(BLOCK_PY) report --design $(BLOCK)
