# The ORFS platform of the library (kataloop/platform.py): a folder a user points PLATFORM_DIR at,
# written from the committed views and the built cells' GDS into $(KL_BUILD)/platform/kataloop_sg13g2.
# It stands alone: no link, no absolute path of this machine, no KL_* variable (checked as it is written).
#   make platform
KL_BUILD ?= build
KL_VIEWS ?= views
PLATFORM_OUT := $(KL_BUILD)/platform/kataloop_sg13g2

.PHONY: platform
platform: $(PLATFORM_OUT)/MANIFEST
$(PLATFORM_OUT)/MANIFEST: kataloop/platform.py $(wildcard block/platform/* cells/*/cell.yaml cells/*/schematic.sp) \
                          $(wildcard $(KL_VIEWS)/kataloop_sg13g2*) template/kl_template.yaml \
                          $(wildcard $(KL_BUILD)/cells/*/*.gds) | setup
	KL_BUILD=$(abspath $(KL_BUILD)) KL_VIEWS=$(abspath $(KL_VIEWS)) $(PY) -m kataloop.platform --out $(abspath $(PLATFORM_OUT))
