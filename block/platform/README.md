# kataloop_sg13g2 — OpenROAD-flow-scripts platform

The standard cells of kataloop_sg13g2 (prefix `kl_`, SITE `kl_site`, 3.36 µm rows) on the IHP SG13G2
kit, as a platform folder for OpenROAD-flow-scripts. Point a design at it:

    export PLATFORM     = kataloop_sg13g2
    export PLATFORM_DIR = /where/you/put/this/folder

and run the flow as usual (`make DESIGN_CONFIG=... finish`). Every path in the folder is relative to
`PLATFORM_DIR`; copy it anywhere.

| file | what it is |
|---|---|
| config.mk | what the flow reads: views, tie/buffer/fill cells, floorplan and routing settings |
| lef/ | the kit's tech LEF and the library's LEF (SITE kl_site and the cells) |
| lib/ | Liberty of each characterised corner: typical (mos_tt, 1.20 V, 25 C) and slow (mos_ss, 1.08 V, 125 C) |
| gds/, cdl/, verilog/ | the cells' layout, netlists (for LVS) and Verilog models |
| floorplan.tcl | CORE_UTILIZATION counting the row ends and taps (the logic cells are tapless) |
| make_tracks.tcl | routing tracks on the cells' own (Metal1 0.42 µm, Metal2 0.48 µm) |
| tapcell.tcl | kl_endcap at both ends of every row, kl_tap at most 36 µm apart |
| pdn.tcl | Metal1 follow-pin rails, TopMetal1 stripes |
| decap.tcl | one decap per gap of a row, before the fillers |
| signoff.py | the kit's DRC (run_drc.py) and LVS (run_lvs.py) on a routed block, see below |
| setRC.tcl, rcx_patterns.rules, fastroute.tcl, fill.json, sg13g2.lyt/.map/.lyp, drc/ | the kit platform's, unchanged |
| MANIFEST | sha256 of every file |

Notes for a design:
- Several corners: set `CORNERS = typ slow`; the flow then reads `TYP_LIB_FILES` and `SLOW_LIB_FILES`.
- A design that has its own `PRE_FLOORPLAN_TCL` sources `$(PLATFORM_DIR)/floorplan.tcl` from it to keep
  CORE_UTILIZATION counting the taps.
- The dual-rail cells (kl_dxor2_1) have two outputs, so synthesis never maps onto them: instantiate them.
- The library has no flip-flop, latch or clock gate yet: designs are combinational.

Sign-off (needs the kit under `$PDK_ROOT/ihp-sg13g2` and a Python with the `klayout` module):

    python3 $PLATFORM_DIR/signoff.py drc --gds results/.../6_final.gds --top TOP --run-dir drc
    python3 $PLATFORM_DIR/signoff.py lvs --gds results/.../6_final.gds --cdl TOP.cdl --top TOP --run-dir lvs

`TOP.cdl` is the block's netlist from OpenROAD's `write_cdl` (the cells' subcircuits are added by the
script). Each prints one line, writes `result.json` and exits 0 only when DRC is clean / LVS matches.
