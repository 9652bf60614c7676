# Diffusion-sharing bound (kataloop/bound.py): each logic and tie cell's narrowest width under the template's
# slot model (per row, fingers + fewest trails - 1 columns; the larger row sets the cell), beside the width
# its layout reaches ($(KL_BUILD)/cells/<cell>/<cell>.gds prBoundary) and its Via1 and Metal2 polygons.
# Limits: template bound.max_sites_over and a cell.yaml max_sites; the report marks each cell met / not met.
#   make bound              rewrite the committed reports/bound.md (needs make layout; a missing GDS stops it)
#   make bound CELLS=...    some cells, reported in $(KL_BUILD)/bound.md (the committed report is left alone)
KL_BUILD ?= build
CELLS ?=

.PHONY: bound
bound: setup
	$(PY) -m kataloop.bound --out $(if $(strip $(CELLS)),$(KL_BUILD)/bound.md,reports/bound.md) $(CELLS)
