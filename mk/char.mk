# Simulation, characterisation, Liberty and Verilog views (kataloop/sim.py, dc.py, char.py, liberty.py, verilog.py).
# Every run is ngspice on the cells' Magic extractions ($(KL_BUILD)/cells/<cell>/<cell>.pex.spice, `make pex`).
#   make function   functional check of every logic cell over all input states, typ and slow
#   make dc         DC test of every cell without logic (tie level and resistance, decap capacitance,
#                   no current in fills, row ends and taps), typ and slow (kataloop/dc.py)
#   make liberty    re-characterise both corners and rewrite the committed $(KL_VIEWS)/*.lib
#   make verilog    rewrite the committed $(KL_VIEWS)/kataloop_sg13g2.v from the typical Liberty
#   make char       regenerate both corners and the Verilog into $(KL_BUILD)/views/ and compare them
#                   with the committed views (Liberty: every figure within 1 % or 0.5 ps; Verilog: equal)
#   make char-fine  the reference (kataloop.char --fine: fixed 1/4 ps steps, slow) of kl_dxor2_1 at both
#                   corners into tests/cases/char_fine/, with the sha256 of the extraction it came from;
#                   tests/test_char_speed.py holds the committed Liberty to it (re-run after a re-layout)
#   make char-bench CPU-s per arc and corner of both modes on kl_dxor2_1 (fine at typ only) and the whole
#                   library's characterisation time (a benchmark, not a test)
# liberty and char use the fast mode: one ngspice run per arc and way (a dual-rail input: its partner held,
# and moving against it), the simulator's own step control
# (kataloop/char.py, "fast benches").
# KL_JOBS (default: the cores, from the Makefile) ngspice runs at once; KL_BUILD (default build) and KL_VIEWS (default views)
# move the build and the views that are compared against.
KL_BUILD ?= build
KL_VIEWS ?= views
export KL_JOBS
KL_LIB_TYP  := $(KL_VIEWS)/kataloop_sg13g2_typ_1p20V_25C.lib
KL_LIB_SLOW := $(KL_VIEWS)/kataloop_sg13g2_slow_1p08V_125C.lib
KL_VERILOG  := $(KL_VIEWS)/kataloop_sg13g2.v
KL_REGEN    := $(KL_BUILD)/views
KL_FINE_DIR := tests/cases/char_fine
KL_FINE_CELLS ?= kl_dxor2_1

.PHONY: function dc liberty verilog char char-fine char-bench
function: pex
	$(PY) -m kataloop.sim

dc: pex
	$(PY) -m kataloop.dc

liberty: pex
	$(PY) -m kataloop.char --corner typ --out $(KL_VIEWS)
	$(PY) -m kataloop.char --corner slow --out $(KL_VIEWS)

verilog: setup
	$(PY) -m kataloop.verilog --lib $(KL_LIB_TYP) --out $(KL_VERILOG)

char: pex
	$(PY) -m kataloop.char --corner typ --out $(KL_REGEN)
	$(PY) -m kataloop.char --corner slow --out $(KL_REGEN)
	$(PY) -m kataloop.liberty $(KL_LIB_TYP) $(KL_REGEN)/$(notdir $(KL_LIB_TYP))
	$(PY) -m kataloop.liberty $(KL_LIB_SLOW) $(KL_REGEN)/$(notdir $(KL_LIB_SLOW))
	$(PY) -m kataloop.verilog --lib $(KL_LIB_TYP) --out $(KL_REGEN)/$(notdir $(KL_VERILOG))
	cmp $(KL_REGEN)/$(notdir $(KL_VERILOG)) $(KL_VERILOG) || { echo "kataloop: error: $(KL_VERILOG) differs from the one regenerated (make verilog)"; exit 1; }

char-fine: pex
	$(PY) -m kataloop.char --corner typ --fixture $(KL_FINE_DIR) --run-root $(KL_BUILD)/char-fine/typ $(KL_FINE_CELLS)
	$(PY) -m kataloop.char --corner slow --fixture $(KL_FINE_DIR) --run-root $(KL_BUILD)/char-fine/slow $(KL_FINE_CELLS)

char-bench: pex
	$(PY) -m kataloop.char --bench --corner typ kl_dxor2_1
