# Kit comparison (kataloop/compare.py): each logic cell beside its kit reference(s) (cell.yaml reference)
# on one bench, one ngspice run per cell and corner, on the Magic extractions of both (the kit cells cut
# from the kit GDS and extracted alone into $(KL_BUILD)/kit/<cell>/).  Bench conditions: template compare.
#   make compare              every cell with a reference; rewrites the committed reports/compare.md and
#                             writes $(KL_BUILD)/compare/compare.json (every figure)
#   make compare CELLS=...    some cells, reported in $(KL_BUILD)/compare/compare.md (the committed report
#                             is left alone)
#   make compare-step         the time-step check: each bench at the step and at half of it
# KL_JOBS cells at once (one thread per ngspice run).
export KL_JOBS
CELLS ?=

.PHONY: compare compare-step
compare: pex
	$(PY) -m kataloop.compare $(CELLS)

compare-step: pex
	$(PY) -m kataloop.compare --step-check $(CELLS)
