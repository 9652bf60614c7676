# Geometry fingerprint (kataloop/fingerprint.py): per cell and layer (Activ, GatPoly, Cont, nSD, pSD, NWell,
# Metal1, Via1, Metal2; numbers from the kit's sg13g2.lyp) the merged layer's polygon count, area, bounding
# box and a digest of its shapes, from $(KL_BUILD)/cells/<cell>/<cell>.gds.
#   make fingerprint         rewrite the committed $(KL_VIEWS)/kataloop_sg13g2.fingerprint.yaml (make library does)
#   make fingerprint-check   the cells' GDS against the committed file; a difference names cell, layer and field
KL_BUILD ?= build
KL_VIEWS ?= views

.PHONY: fingerprint fingerprint-check
fingerprint: setup
	$(PY) -m kataloop.fingerprint write --out $(KL_VIEWS)/kataloop_sg13g2.fingerprint.yaml

fingerprint-check: setup
	$(PY) -m kataloop.fingerprint check --fp $(KL_VIEWS)/kataloop_sg13g2.fingerprint.yaml
