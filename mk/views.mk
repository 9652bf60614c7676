# The views as data (kataloop/views.py): every timing table of both corners rises with load; the slow /
# typical delay ratio of every arc and table point lies in the range the kit's sg13g2_stdcell shows between
# the same corners; pin names, directions and functions agree between cells/<cell>/cell.yaml, both Liberty
# files, the LEF, the Verilog and the CDL/SPICE netlists (kataloop/netlist.py).  Reads $(KL_VIEWS).
#   make views-check     every problem one line; exit 1 on any
KL_VIEWS ?= views

.PHONY: views-check
views-check: setup
	$(PY) -m kataloop.views
