# kataloop_sg13g2 -- every stage of the library is a target.
#   make library   build everything from source (the main job): layout, extraction, views, the ORFS platform
#   make test      run every sign-off check (what .ci/run calls)
# Stages: layout (mk/layout.mk), drc lvs pex kitxor damage (mk/checks.mk), function dc liberty verilog
# char (mk/char.mk), lef lef-check (mk/lef.mk), platform (mk/platform.mk), block block-kit block-report (mk/block.mk), compare (mk/compare.mk),
# views-check (mk/views.mk), fingerprint fingerprint-check (mk/fingerprint.mk), verify (mk/verify.mk),
# bound (mk/bound.mk).
SHELL      := /bin/bash
PYTHON_EXE ?= /opt/eda/bin/python3
VENV       := .venv
PY         := $(VENV)/bin/python
JOBS       ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
export KL_JOBS ?= $(JOBS)
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export OMP_NUM_THREADS := 1
# The kit: kataloop_sg13g2 is for ihp-sg13g2 alone.  PDK (environment or make variable) names it or is
# unset; any other name, or a PDK_ROOT without ihp-sg13g2, stops every target here, before anything is
# read or written (no .venv, no build/), with one line naming the kit.  `make clean` needs no kit.
export PDK ?= ihp-sg13g2
KIT_ERROR := $(if $(filter-out ihp-sg13g2,$(PDK))$(if $(PDK),,none),unknown kit PDK='$(PDK)': kataloop_sg13g2 is made for ihp-sg13g2 alone,$(if $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech),,nokit: no ihp-sg13g2 under PDK_ROOT='$(PDK_ROOT)'))
ifneq ($(KIT_ERROR),)
ifneq ($(MAKECMDGOALS),clean)
$(error kataloop: error: $(KIT_ERROR))
endif
endif
export KL_BUILD ?= build
export KL_VIEWS ?= views

.PHONY: setup library test clean
setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	@touch $@

include $(sort $(wildcard mk/*.mk))

library: layout
	$(MAKE) liberty verilog lef fingerprint
	$(MAKE) platform

test: layout
	$(MAKE) pex
	$(PY) -m pytest -n $(JOBS) --dist worksteal -p no:cacheprovider --durations=12 tests

clean:
	rm -rf $(KL_BUILD)
