# kata-loop: kataloop_sg13g2

```
PDK=ihp-sg13g2 make library     # set up, then build the library from source: layouts, extraction, Liberty, LEF, Verilog, the ORFS platform
PDK=ihp-sg13g2 make test        # set up, then run every sign-off check (what .ci/run calls)
```

Both commands do all the set-up on a fresh machine of this workplace's `chip` kind: they make a
virtual environment `.venv` on top of `$PYTHON_EXE` (default `/opt/eda/bin/python3`, which brings
klayout, NumPy and PyYAML) and install `requirements.txt` into it.  The tools they call are the
machine's: Magic, ngspice, KLayout, Yosys, OpenROAD / OpenROAD-flow-scripts (`$FLOW_HOME`, default `/opt/orfs/flow`) and the
IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).  The library is for `ihp-sg13g2` alone: `PDK`
(environment or make variable) names it or is unset; the two commands above name it, since a shell of
this workplace may set `PDK` to another kit of the machine.  Another name (`PDK=nokit`), or a `PDK_ROOT`
without `ihp-sg13g2`, stops every make target and every `python -m kataloop.<module>` before
anything is written, with one line naming the kit (`tests/test_nokit.py`); `.ci/run` sets `PDK`.

A standard-cell library for IHP SG13G2 (130 nm, 1.2 V `sg13_lv_nmos` / `sg13_lv_pmos`), denser
than the kit's `sg13g2_stdcell`: rows of 3.36 um (8 Metal1 tracks of 0.42) instead of 3.78 um.
Every cell is generated from its own netlist and sizes (`cells/<name>/`); no shape is drawn outside the generator and no kit
cell is copied.

## The cells

Every cell is 3.36 um high; area in um2 (the kit's cell of the same role, 3.78 um high, in brackets).

| cell | kind | what | width (um) | area |
|---|---|---|---|---|
| `kl_inv_1`, `kl_inv_2`, `kl_inv_4` | logic | inverters; drive N is N fingers, each sized by `make size` (nMOS / pMOS 0.71 / 1.23, 0.76 / 1.23, 0.76 / 1.23 um per finger) | 1.44, 1.92, 2.88 | 4.84, 6.45, 9.68 (5.44, 7.26, 10.89) |
| `kl_buf_1`, `kl_buf_2`, `kl_buf_4` | logic | buffers: an input inverter (sized by `make size` within the kit cell's input widths; two fingers in `kl_buf_4`) and an output inverter of N fingers of `kl_buf_1`'s output stage (0.81 / 1.23 um) | 1.92, 2.40, 3.84 | 6.45, 8.06, 12.90 (7.26, 9.07, 14.52) |
| `kl_nand2_1`, `kl_nor2_1` | logic | 2-input NAND (series nMOS, parallel pMOS) and NOR (parallel nMOS, series pMOS), the gates Yosys/ABC map onto; sized by `make size` (nMOS / pMOS 0.89 / 1.06 and 0.51 / 1.23 um; the NOR2's nMOS no narrower than 0.51, below which its slow/typ delay ratio leaves the kit's range) | 1.92, 1.92 | 6.45, 6.45 (7.26, 7.26) |
| `kl_tiehi`, `kl_tielo` | tie | the output through a transistor whose gate a diode-connected device holds at the other rail | 1.44 | 4.84 (7.26) |
| `kl_dxor2_1` | logic | dual-rail EOR of "A Functional Unit with Small Variety of Highly Reliable Cells and Its Evaluation", section 2.3, figure 2(A), 24 transistors: inputs A/AN, B/BN, outputs Z = A&!B \| AN&!BN, ZN = A&!BN \| AN&!B (A xor B and its complement on valid pairs); an invalid input pair always gives an invalid output pair | 11.04 | 37.09 (29.03 for sg13g2_xor2_1 + sg13g2_xnor2_1) |
| `kl_decap_4`, `kl_decap_8` | decap | MOS capacitors between the rails (nMOS gate on VDD, pMOS gate on VSS, L = 1.0 and 1.25 um) | 1.92, 3.84 | 6.45, 12.90 (7.26, 12.70) |
| `kl_fill_1`, `_2`, `_4`, `_8` | fill | rails, NWell and pSD only | 0.48 x N | |
| `kl_tap` | tap | NWell tie to VDD, substrate tie to VSS (logic cells are tapless) | 1.44 | 4.84 |
| `kl_endcap` | endcap | the row end: rails, NWell and pSD, one site, at both ends of every row | 0.48 | 1.61 |

DC figures of the cells without logic (`make dc`, on the extraction): `kl_tiehi` gives 1.2000 V at
tt and 1.0800 V at ss (the rail) through 2.46 kOhm (tt) and 3.41 kOhm (ss); `kl_tielo` 0.0000 V
through 1.45 and 2.18 kOhm; `kl_decap_4` 18.2 fF and `kl_decap_8` 45.2 fF between VDD and VSS at tt
(17.3 and 43.1 fF at ss), leaking 0.38 and 0.94 nA at tt.

`kl_dxor2_1` is the transmission-gate form: A and AN select through local inverters (Ab, ANb), B and
BN pass four transmission gates unbuffered, pull-ups on the selects form t1..t4 = A ? B : 1,
AN ? BN : 1, A ? BN : 1, AN ? B : 1, and two NAND2 give Z and ZN.  Every t node is driven by exactly
one of VDD or one input, so the cell is static for all 16 input states, the invalid pairs included
(`cells/kl_dxor2_1/schematic.sp`).  Dropping the earlier B/BN input inverters (28 transistors) took
its worst delay from 2.1x to 1.4x the kit's xor2/xnor2 at the same area (`reports/compare.md`).

Drive N pulls N times the _1: from the Liberty tables, the delay slope over load of each drive N lies
within 20 % of 1/N of the _1's at both corners (a test holds it).

Multi-finger devices: a schematic device with `nf=N` is N fingers of `w` each.  In logic cells each
finger is one of Magic's generated devices and the placer shares and orders their diffusions; gate
lines of one net through both bands in neighbouring columns are joined by a poly bar across the gap
between the bands and take one gate contact, so the widest fingers (nMOS 0.89, pMOS 1.23 um, set by
the NWell and pSD edges) leave room for the wiring.  The decaps take Magic's multi-finger device
(`nf`) whole.  CDL carries them as `w` per finger and `m=N`, which the kit's LVS reads as W times M.
`nf` may name a size (`nf={nf_in}`), so the sizing loop can move finger counts too.

## Rows: ends, taps, decaps and fills

- Row ends (template `rowend`): `kl_endcap` at both ends of every row, both orientations, flipped
  rows too; the block's tapcell script places them (OpenROAD `place_endcaps`, LEF CLASS ENDCAP PRE).
  Without them, a cell in the first or last site of a row has its P+ Activ 0.105 um from the end of
  the row's NWell and pSD, and the kit's DRC reports NW.c and pSD.c: the abutment array's control
  row shows it on every run.
- Taps (template `tap`): logic cells are tapless; `kl_tap` every 36 um at most in each row.
- Decaps (template `decap`): after routing, every gap of a row takes one decap at its left end (the
  widest that fills at most half the gap); fillers close the rest.  Decaps leak through their gates,
  so a gap gets one, not as many as fit.
- LEF classes as flows expect them: CORE, CORE TIEHIGH / TIELOW, CORE SPACER (fills and decaps),
  CORE WELLTAP (`kl_tap`), ENDCAP PRE (`kl_endcap`).

## Where a cell's story is

- `template/kl_template.yaml`: every shared number (site `kl_site` 0.48 x 3.36, rails, tracks,
  NWell and pSD edges, device bands, row ends, decap and tap policy, router settings, corners).
- `cells/<name>/cell.yaml` (kind, pins, function, sizes, the DC test's limits; for a logic cell its kit
  `reference`, its `targets` beside it and its `sizing` weights, bounds and start) and
  `cells/<name>/schematic.sp` (the circuit):
  the only part of a cell that is not generated.  CDL (M-prefixed, for KLayout LVS) and SPICE (X-prefixed)
  are made from the schematic by `kataloop/netlist.py`.
- `views/`: the committed LEF, Liberty (typical `mos_tt` 1.20 V 25 C and slow `mos_ss` 1.08 V
  125 C) and Verilog, all written by the project's own runs.
- `tests/`: one file per stage; `tests/cases/` holds the inputs the project writes for them
  (malformed cell specs, `kl_badwide` whose fingers leave no room for a layout, the brief's items for the UNMET.md test); `tests/fixtures/` is for files
  taken from elsewhere (none yet).
- `UNMET.md`: what is not done, by the brief's items (each keyed in `tests/cases/brief_items.yaml`)
  and by figures not met.
- `reports/compare.md`: each logic cell beside its kit reference (`make compare`), on the cells as
  committed; `reports/size/<cell>.md`: the sizing loop's path for each logic cell (`make size`).
- `block/platform/`: the sources of the ORFS platform (`make platform`); `block/<design>/`: each routed
  block's Verilog, spec and flow configs.
- `build/` (never committed): GDS, extractions, check runs, the platform folder, the routed blocks.

## The stages (one module each, one make target each)

| target | module | what |
|---|---|---|
| `layout` | `devices.py`, `place.py`, `route.py`, `satroute.py`, `layout.py` | Magic's device generators (`sg13g2::sg13_lv_nmos/pmos`, driven from Python) make the transistors; an annealer places them in columns; a router wires them on a grid whose every element carries its real rectangles, so the kit's rules hold by construction: the exact router (`satroute.py`, CP-SAT) for cells of up to 16 fingers, Metal1 alone first and Metal2 only where CP-SAT proves Metal1 cannot close the nets, pins on the block's Metal2 tracks; the negotiated-congestion router (`route.py`) for larger cells; klayout.db writes the GDS (without time stamps: the same cell gives the same bytes).  Cells are laid out at once (`KL_JOBS` processes), a line per cell in order (width, the tries its placement took, its layout CPU-s); a cell that cannot be laid out stops the run with one line (the cell, its width or the widths tried, the conflicts) and leaves no GDS or extraction of it, so DRC, LVS and extraction refuse it rather than read a stale layout.  `layout.make(cell, run_dir)` lays out a `spec.Cell` loaded with any sizes (the sizing loop's candidates) |
| `drc` | `drc.py`, `arrays.py` | the kit's `run_drc.py --no_density` on each cell between two `kl_tap`, and on an abutment array (flipped rows, mirrored cells, every cell beside every other, taps at the stated spacing, every row between row ends, and row-end rows with every cell at both ends in both mirrorings and both row orientations) |
| `lvs` | `lvs.py` | the kit's `run_lvs.py --run_mode=deep`; the verdict is read from the log (the script exits 0 on a mismatch) |
| `pex` | `pex.py` | Magic extraction with coupling capacitances, the cell beside a `kl_tap` |
| `function` | `sim.py` | ngspice on the extraction, every input state, both corners, outputs settled beyond 10 %/90 % of VDD |
| `dc` | `dc.py` | the cells without logic, on the extraction, both corners: tie output level and resistance to its rail, decap capacitance and leakage, no current in fills, row ends and taps (limits in each `cell.yaml`) |
| `liberty`, `char`, `char-fine`, `char-bench` | `char.py`, `liberty.py` | 7x7 NLDM delay, transition and internal power, leakage, pin capacitance, one ngspice run per arc (and per way of a dual-rail input) under the simulator's step control (about 7 CPU-s per arc, way and corner); `char` regenerates and compares with `views/`; `char-fine` keeps the fixed-step reference of `kl_dxor2_1` that `tests/test_char_speed.py` holds the views to; `char-bench` times both modes |
| `lef`, `lef-check` | `lef.py` | LEF with `kl_site`, pins from the labelled pin shapes, OBS for the rest |
| `verilog` | `verilog.py` | Verilog models whose delays come from the typical Liberty |
| `compare` | `compare.py` | each logic cell beside its kit reference(s) (`cell.yaml` `reference`; the kit cells cut from the kit GDS and extracted alone with Magic as ours are) on one bench, one ngspice run per cell and corner: worst tpd and 20-80 % transition, energy per event and area, ours / kit, in the committed `reports/compare.md` (bench conditions: template `compare`) |
| `size` | `size.py` | the sizing loop: from each logic cell's `sizing.start`, widths (and finger counts, where a spec bounds them) are moved against cost = w_delay x delay + w_energy x energy + w_area x area, each term the cell over its kit reference on the `compare` bench (delay and energy: the worst ratio over typ/slow and both loads); every candidate is laid out, extracted and simulated in a folder of its own (`KL_JOBS` at once); strides of two bound steps, then single steps, all sizes together and seeded paired moves; a line per accepted step; the result goes into `cell.yaml` `sizes` and `reports/size/<cell>.md`, then `make library` |
| `verify` | `verify.py` | an independent check of the committed Liberty files on a bench of its own (no measuring code of `char.py`): for every cell and corner, function (a DC point per input state), area against the layout, leakage per state, arcs and timing_sense, the four delay/transition and two internal-energy tables at their index corners and centre, pin capacitance; each figure against the worst of the ways an arc is used (a dual-rail input's partner held, or moving the other way at once), within 2 % / 0.5 ps (time), 3 % / 0.05 fJ (energy), 2 % (capacitance), 1 % (leakage); one ngspice run per table point holding a copy per arc and way, about 150 CPU-s for the library |
| `kitxor`, `damage` | `kitxor.py`, `damage.py` | no cell equals a kit cell (XOR of Activ, GatPoly, Metal1); damaged copies of every cell are caught (a spacing cut below M1.b, Act.b or NW.b, a node's only contact removed, two pins swapped, an inner node cut) |
| `platform` | `platform.py`, `block/platform/` | the library as an OpenROAD-flow-scripts platform folder, `build/platform/kataloop_sg13g2` (see below), written from the committed views and the built GDS; it stands alone (no link, no absolute path of the machine that wrote it, no `KL_*` variable; every file `config.mk` names is in it), checked as it is written |
| `block`, `block-kit`, `block-report` | `block.py`, `blockspec.py`, `block/<design>/` | OpenROAD-flow-scripts on a design of `block/` (`BLOCK=kl_mag16`: a 16-bit magnitude comparator in RTL, synthesised onto the library; `BLOCK=kl_mul8`: an 8 x 8 unsigned multiplier in RTL, some 1200 cells after synthesis, every cell of the library allowed, at a 4.0 ns period at which the flow's timing repair brings in `kl_buf_2` (its test requires one at least); `BLOCK=kl_parity4`, the default: a dual-rail parity written as cell instances so that it uses every instantiable cell) on this library through a copy of the platform, and on `sg13g2_stdcell` through a copy of the kit's platform; the flow prints its stages as they run; `block-drc` / `block-lvs` run the platform's `signoff.py` (the kit's `run_drc.py --no_density` and `run_lvs.py`); `block-report` writes `build/block/<design>/report.md`, both libraries side by side (utilisation, area by cell, worst path, power, DRC and LVS verdicts).  The SDC, the floorplan and the analysis corners (typ and slow Liberty, the platform's RC) are written from `block/<design>/<design>.spec.yaml` (`blockspec.py`); the flow stops when what its run used differs from it; `block-sta` / `block-kit-sta`: OpenSTA on the final netlist and SPEF, setup and max transition, capacitance and fanout slack >= 0 at each corner |
| `views-check` | `views.py` | the views as data: every timing table of both corners rises with load at every slew; the slow/typical delay ratio of every arc and table point lies in the range the kit's `sg13g2_stdcell` shows between the same corners (least and largest over every point of its combinational cell_rise/cell_fall tables: 1.261 to 1.934); pin names, directions, functions and power pins agree between `cell.yaml`, both Liberty files, the LEF, the Verilog and the CDL/SPICE netlists (the netlists' functions by a switch-level evaluation of their transistors) |
| `fingerprint`, `fingerprint-check` | `fingerprint.py` | per cell and layer (Activ, GatPoly, Cont, nSD, pSD, NWell, Metal1, Via1, Metal2; numbers from the kit's `sg13g2.lyp`) the merged layer's polygon count, area, bounding box and a digest of its shapes, in the committed `views/kataloop_sg13g2.fingerprint.yaml`; the tests compare the rebuilt GDS with it, so a layout change that keeps DRC and LVS clean is still seen and committed on purpose |
| `bound` | `bound.py` | each logic and tie cell's diffusion-sharing bound under the slot model (per row, fingers plus the fewest trails covering its diffusion multigraph, less one, columns; the larger row sets the cell, rounded up to whole sites) beside the width its GDS reaches and its Via1 and Metal2 polygons, in the committed `reports/bound.md`; limits as data: template `bound.max_sites_over` and a `cell.yaml` `max_sites`, each cell marked met / not met |

`make library` runs layout, pex, liberty, verilog, lef and fingerprint and rewrites `views/`; `make test`
builds the layouts and extractions it needs into `build/` and runs the tests in `tests/`
(pytest-xdist, one run folder per worker; idle workers take tests from busy ones, `--dist worksteal`, so the long DRC and damage tests do not queue behind each other).  `KL_BUILD` moves the build folder.

## Using the library in OpenROAD-flow-scripts

`PDK=ihp-sg13g2 make library platform` writes `build/platform/kataloop_sg13g2`, a platform folder a
design points at (`export PLATFORM = kataloop_sg13g2`, `export PLATFORM_DIR = <the folder>`); copy it
anywhere.  Its `README.md` lists its files.  What it gives a flow: our LEF beside the kit's tech LEF, the
Liberty of both corners (`CORNERS = typ slow` times both), one GDS of all cells, their CDL and Verilog;
hilomap onto `kl_tiehi` / `kl_tielo`, `kl_buf_1` as ABC's driver and the smallest buffer; a floorplan hook
that makes `CORE_UTILIZATION` count the row ends and taps (whole rows of the fewest sites); tracks on the
cells' own; `kl_endcap` at both row ends and `kl_tap` every 36 um at most; Metal1 rails with TopMetal1
stripes; decaps and fillers after routing; and `signoff.py`, the kit's DRC and LVS on the routed block.
Nothing of the flow is switched off: `block/kl_mag16/config_kl.mk` is all a design needs (RTL, name,
platform, utilisation).  The library has no flip-flop yet, so designs are combinational; the dual-rail
cells have two outputs, which synthesis never maps: instantiate them (`block/kl_parity4`).

## Choices stated once

- Tap policy: logic cells are tapless; `kl_tap` carries the ties.  The kit's LU.a/LU.b allow 20 um
  from any diffusion to its tie, so a tap every 36 um in each row (template `tap.max_spacing`)
  keeps every device within 18 um plus the tap's half-width of a tie.
- Dual-rail arcs (`kataloop/char.py`): an input with a `dual_rail` partner is characterised twice,
  the partner held at 0 (spacer to data) and the partner ramping the other way at the same time (data
  to data), and each table figure and pin capacitance is the worse (larger) of the two.  Its `when` and
  `sdf_cond` name only the side inputs that hold through both, not the partner.  The pair move's energy
  is that of the whole move (both outputs switch), so it is an upper bound on each output's arc.
- MOS models are simulated with `pre_layout=0`: the extracted netlists carry their own parasitic
  capacitances (see `kataloop/sim.py`).
- KLayout 0.30.8 sometimes dies with a signal while tearing down a deep-mode DRC (seen on a routed
  block with 4 threads); `run_drc.py` then stops between decks, so such a run is run again, twice at
  most in all (`kataloop/drc.py`).  A run that ends is never retried.
- In-cell routing, two methods, chosen by the count of fingers (template `router.exact.max_fingers`, 16):
  - The exact router (`kataloop/satroute.py`) takes the negotiated router's grid of elements, each
    with its real rectangles and its conflicts, and solves it whole with CP-SAT (OR-Tools, from PyPI):
    each element used by at most one net, no two elements in conflict used by two nets, each net one
    tree (a flow from its first terminal to each other one), one contact option per gate, one pin
    site per pin.  Metal1 alone is tried first; only when CP-SAT proves that no Metal1 routing exists
    is Metal2 allowed.  Pin sites sit on the block's Metal2 tracks (template `tracks.metal2_x_*`) and
    keep the block's Via1, its Metal2 pad and a straight Metal2 access up or down to the cell edge free
    of the cell's own Metal2.  CP-SAT runs with one worker, a fixed seed and a deterministic-time
    budget (its own count of work, `router.exact.budget`), once for any routing and once more for the
    shortest from it, so a cell always routes the same way; an undecided run is a failure, never a
    pass.  Why an exact method: the eight simple cells and both ties are small enough (2 to 12
    fingers) for CP-SAT to decide within its budget, and on them it finds Metal1-only routings that the
    negotiated router missed (it had put Metal2 into `kl_buf_2`, the obstruction the block router
    stumbled on, and, with the rail contacts below, into `kl_buf_1` as well).  Each took 1.9 (`kl_tielo`) to 66.7 (`kl_buf_4`) CPU-s in `make library` at eee7b64.
  - Rail diffusions keep only the contacts in the outer half of their narrowest finger (at least the
    outermost one), so their straps leave the inner half of the band to the wiring: with all of them,
    `kl_buf_2` had no Metal1 route.
  - `kl_dxor2_1` (24 fingers) stays on the negotiated router (`kataloop/route.py`, PathFinder), which
    places its pins last, into wiring already free of conflicts, each keeping a straight Metal2 escape
    to the top or bottom edge (its `pin_escape`), off the block's track grid; it uses Metal2 (the
    n-to-p crossings of a transmission-gate cell do not fit in Metal1 at 3.36 um).  On this cell the
    exact router did not help: on one placement at the diffusion-sharing bound (14 columns, and with 2, 4
    and 8 empty columns added; the gates of one net share their poly wherever the circuit lets a column's two
    fingers share a gate), CP-SAT proved that Metal1 alone cannot route it at 14 and 16 columns, proved
    it unroutable at 18 columns with Metal2 along its rows and the pins on the tracks, and left it
    undecided at 16, 18 and 22 columns with vertical Metal2 as well, within 30 to 100 units of its work
    budget (three to seven minutes each; one-off runs outside the make targets, not in CI).  Its
    width stays where the negotiated router puts
    it (`reports/bound.md`; a row in `UNMET.md`).
- Every gate is tested at its limit: a case at the limit passes and one just past it, each way,
  fails (a "caught" line each): the Liberty regeneration (a figure 0.5 % off passes, 1.5 % fails; a
  delay under 50 ps 0.4 ps off passes, 0.6 ps fails), the re-simulation tolerance (5 % / 2 ps), the
  LEF check and `make lef-check` (one database unit), the function test's 10 % / 90 % levels and 1 %
  settling, the kit's DRC, and the tap policy.  For the DRC, `kataloop/drclimits.py` draws
  `tests/cases/drc_limits.yaml` (spacings of Metal1, Metal2, Activ, GatPoly and Cont, enclosures of
  Cont and Via1, LU.a / LU.b) at the kit's value, read from its rule tables, and one 0.005 um step
  past it, one GDS and one DRC run per kind, each marker given to its case by where it lies.  The
  kit's deck checks latch-up at its own 20 um, not the tap policy's 36 um (in a row of `kl_tap`,
  fills and `kl_inv_1`, LU.a binds first: P+ Activ 19.725 um from the NWell tie passes, 20.205 um
  fails), so a row one site past 36 um is clean in the kit's DRC and the policy's own check
  (`arrays.tap_problems`) holds that limit.
- What is not done is listed in `UNMET.md` (items of the brief not built, figures not met), which
  `.ci/run` prints.
