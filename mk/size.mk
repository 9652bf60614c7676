# The sizing loop (kataloop/size.py): device widths and finger counts of each logic cell iterated against
# cost = w_delay * delay + w_energy * energy + w_area * area, each over the cell's kit reference on the
# kit-comparison bench (kataloop/compare.py).  Weights, bounds, start and reference are in cells/<cell>/cell.yaml,
# the seed and step limit in the template's sizing block.
#   make size                every logic cell with a sizing block
#   make size CELLS=...      some cells
# Every candidate is laid out, extracted and simulated in $(KL_BUILD)/size/<cell>/<sizes>/ (KL_JOBS at once).
# Writes the chosen sizes into cells/<cell>/cell.yaml and the trajectory into reports/size/<cell>.md; then
# `make library` rebuilds the views from them.
.PHONY: size
size: setup
	$(PY) -m kataloop.size $(CELLS)
