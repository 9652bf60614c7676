# Independent check of the Liberty views (kataloop/verify.py): its own ngspice bench on the cells' Magic
# extractions ($(KL_BUILD)/cells/<cell>/<cell>.pex.spice, `make pex`), no measuring code of the
# characteriser.  Every cell, both corners, every Liberty entry type at the corners and centre of each
# table; a table per cell; exit 1 on a figure beyond its tolerance (stated in the module's docstring).
#   make verify             every cell, the committed $(KL_VIEWS)/*.lib
#   make verify CELLS=...   some cells
# Records of the simulated figures: $(KL_BUILD)/verify/<corner>/<cell>/record.json (a rerun with nothing
# changed simulates nothing).  KL_JOBS ngspice runs at once.
export KL_JOBS
CELLS ?=

.PHONY: verify
verify: pex
	$(PY) -m kataloop.verify $(CELLS)
