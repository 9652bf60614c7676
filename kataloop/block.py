"""The routed block: kl_parity4 placed and routed by OpenROAD-flow-scripts, then DRC and LVS
with the kit's own run_drc.py / run_lvs.py.

Two variants share the machinery:
  kl   -- the block on our library (kataloop_sg13g2), platform overlay in build/block/kl/platform
  kit  -- the same block mapped onto the kit's sg13g2_stdcell (proves the flow; build/block/kit)

    python -m kataloop.block flow  --variant kl     # platform overlay + ORFS + CDL + summary
    python -m kataloop.block drc   --variant kl     # run_drc.py --no_density on the final GDS
    python -m kataloop.block lvs   --variant kl     # run_lvs.py --run_mode=deep, pass from the log
    python -m kataloop.block sta   --variant kl     # the timing gate: OpenSTA on the final netlist and SPEF

The SDC and the analysis corners come from the block's spec (block/design/kl_parity4.spec.yaml,
kataloop.blockspec); after the flow, what the run used is read back and compared with the spec, and
a difference stops `make block` (no summary is written).

The platform is copied out of $FLOW_HOME (small files copied, the big lef/lib/gds folders linked)
and changed there: never inside $FLOW_HOME.
"""
import argparse
import json
import os
import re
import shutil
import sys
import time
from pathlib import Path

from . import blockspec
from . import drc as kl_drc
from . import paths, spec, tools
from .netlist import cdl as cell_cdl
from .template import ROOT, load

BLOCK_SRC = ROOT / "block"
DESIGN = "kl_parity4"
LIB_NAME = "kataloop_sg13g2"
OR_SEED = 42


# ------------------------------------------------------------------ geometry of the floorplan
class Plan:
    """Rows, floorplan and power numbers of one variant.  Core origin on a multiple of the
    Metal2 pitch in x and of the Metal1 pitch in y, so the tracks keep the same offsets from
    every cell origin."""

    def __init__(self, variant):
        t = load()
        if variant == "kl":
            self.site_w, self.row_h = t.site.width, t.site.height
            self.rail_w = t.rails.width
            self.rows, self.sites = 6, 80            # 38.4 um rows: wider than the tap spacing, two taps a row
        else:                       # the kit's CoreSite, 0.48 x 3.78, 0.44 um rails
            self.site_w, self.row_h = 0.48, 3.78
            self.rail_w = 0.44
            self.rows, self.sites = 6, 60
        self.core_x0 = 10 * 0.48                      # 4.80
        self.core_y0 = round(2 * self.row_h, 3)       # on the row grid (the floorplan snaps it), 16 x 0.42
        self.core_w = round(self.sites * self.site_w, 3)
        self.core_h = round(self.rows * self.row_h, 3)
        self.die_w = round(2 * self.core_x0 + self.core_w, 3)
        self.die_h = round(2 * self.core_y0 + self.core_h, 3)
        self.rail_pitch = round(2 * self.row_h, 3)    # VDD and VSS rails: one pair every two rows
        self.stripe_pitch = round(4 * self.row_h, 3)  # TopMetal1 stripes: a multiple of the row height
        self.stripe_offset = round(2 * self.row_h, 3)
        self.stripe_w = 1.80

    def die_area(self):
        return f"0 0 {self.die_w:.3f} {self.die_h:.3f}"

    def core_area(self):
        return (f"{self.core_x0:.3f} {self.core_y0:.3f} "
                f"{self.core_x0 + self.core_w:.3f} {self.core_y0 + self.core_h:.3f}")


def _fmt(x):
    return f"{x:.3f}"


def make_tracks_tcl(plan):
    t = load().tracks
    nm = lambda v: int(round(v * 1000))                                   # noqa: E731
    m1_pitch = nm(t.metal1_y[1]) - nm(t.metal1_y[0])
    m1_y_off = (nm(plan.core_y0) + nm(t.metal1_y[0])) % m1_pitch / 1000
    m2_pitch = nm(t.metal2_x_pitch)
    m2_x_off = (nm(plan.core_x0) + nm(t.metal2_x_offset)) % m2_pitch / 1000
    m1_pitch, m2_pitch = m1_pitch / 1000, m2_pitch / 1000
    lines = [
        "# kataloop_sg13g2 tracks (written by kataloop.block; offsets are from the die origin,",
        f"# the core origin {_fmt(plan.core_x0)} {_fmt(plan.core_y0)} keeps them at the template's offsets from each cell).",
        f"make_tracks Metal1 -x_offset {_fmt(m2_x_off)} -x_pitch {_fmt(m2_pitch)} -y_offset {_fmt(m1_y_off)} -y_pitch {_fmt(m1_pitch)}",
        f"make_tracks Metal2 -x_offset {_fmt(m2_x_off)} -x_pitch {_fmt(m2_pitch)} -y_offset {_fmt(m1_y_off)} -y_pitch {_fmt(m1_pitch)}",
        "# upper layers as the kit's platform",
    ]
    kit_tracks = Path(flow_home()) / "platforms" / "ihp-sg13g2" / "make_tracks.tcl"
    for line in kit_tracks.read_text().splitlines():
        if line.startswith("make_tracks") and line.split()[1] not in ("Metal1", "Metal2"):
            lines.append(line)
    return "\n".join(lines) + "\n"


def pdn_tcl(plan):
    return (BLOCK_SRC / "platform" / "pdn.tcl.in").read_text().format(
        rail_w=_fmt(plan.rail_w), rail_pitch=_fmt(plan.rail_pitch), stripe_w=_fmt(plan.stripe_w),
        stripe_pitch=_fmt(plan.stripe_pitch), stripe_offset=_fmt(plan.stripe_offset))


def tapcell_tcl():
    t = load()
    return (BLOCK_SRC / "platform" / "tapcell.tcl.in").read_text().format(
        tap_cell=t.tap.cell, endcap_cell=t.rowend.cell, distance=_fmt(t.tap.max_spacing))


def decap_tcl():
    return (BLOCK_SRC / "platform" / "decap.tcl.in").read_text().format(cells=" ".join(load().decap.cells))


# ------------------------------------------------------------------ files and folders
def flow_home():
    fh = os.environ.get("FLOW_HOME", "")
    if not fh or not (Path(fh) / "Makefile").exists():
        tools.fail(f"OpenROAD-flow-scripts not found: FLOW_HOME={fh!r}")
    return Path(fh)


def run_root(variant):
    return paths.BUILD / "block" / variant


def make_target(variant):
    return "make block" if variant == "kl" else f"make block-{variant}"


def views_dir():
    """The committed views (KL_VIEWS moves them, see kataloop.paths)."""
    return paths.VIEWS


def cell_names():
    return spec.names()


def lib_dir(variant):
    """Where the variant's Liberty files are: our views, or the ORFS platform's lib/."""
    return views_dir() if variant == "kl" else flow_home() / "platforms" / "ihp-sg13g2" / "lib"


def lib_files(variant="kl"):
    """{corner: Liberty} of the block's analysis corners (the spec's)."""
    return blockspec.liberty(blockspec.load(), variant, lib_dir(variant))


def sdc_file(variant):
    """The SDC the flow reads, written from the spec into the run folder."""
    return run_root(variant) / f"{DESIGN}.sdc"


def our_inputs():
    """The views and cells the kl variant needs; one clear error if any is missing."""
    need = [views_dir() / f"{LIB_NAME}.lef", *lib_files().values()]
    need += [paths.BUILD / "cells" / c / f"{c}.gds" for c in cell_names()]
    missing = [str(p) for p in need if not p.exists()]
    if missing:
        tools.fail("block needs these first (make lef / liberty / cells): " + ", ".join(missing))
    return need


def make_platform(variant, dest):
    """Copy the kit platform's small files to dest, link its big folders, and change the copy."""
    src = flow_home() / "platforms" / "ihp-sg13g2"
    if not src.is_dir():
        tools.fail(f"no ihp-sg13g2 platform in {src.parent}")
    dest = Path(dest)
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    for p in sorted(src.iterdir()):
        if p.is_dir():
            (dest / p.name).symlink_to(p)
        else:
            shutil.copy2(p, dest / p.name)
    # the .lyt names its map file relatively: make it absolute (the copy is outside $FLOW_HOME)
    lyt = dest / "sg13g2.lyt"
    lyt.write_text(lyt.read_text().replace("<map-file>sg13g2.map</map-file>",
                                           f"<map-file>{dest / 'sg13g2.map'}</map-file>"))
    plan = Plan(variant)
    tools.write_atomic(dest / "pdn.tcl", pdn_tcl(plan))
    if variant == "kl":
        tools.write_atomic(dest / "make_tracks.tcl", make_tracks_tcl(plan))
        tools.write_atomic(dest / "tapcell.tcl", tapcell_tcl())
        tools.write_atomic(dest / "decap.tcl", decap_tcl())
        tools.write_atomic(dest / "config.mk", (BLOCK_SRC / "platform" / "config.mk").read_text())
        cdl = "".join(cell_cdl(spec.load_cell(c)) for c in cell_names())
        tools.write_atomic(dest / "kataloop_sg13g2.cdl", cdl)
    return plan


def flow_env(variant, plan, root):
    bspec = blockspec.load()
    e = {
        "KL_BLOCK_DIR": str(BLOCK_SRC),
        "KL_PLATFORM_DIR": str(root / "platform"),
        "KL_DIE_AREA": plan.die_area(),
        "KL_CORE_AREA": plan.core_area(),
        "NUM_CORES": os.environ.get("NUM_CORES", "2"),
        "OR_SEED": str(OR_SEED),
        "WORK_HOME": str(root / "flow"),
        "TMPDIR": "/tmp",
        "PYTHON_EXE": os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"),
        "KL_SDC": str(sdc_file(variant)),
    }
    # the analysis corners: CORNERS and <CORNER>_LIB_FILES, from the spec
    e.update(blockspec.flow_env(bspec, variant, lib_dir(variant)))
    if variant == "kl":
        e.update({
            "KL_LEF": str(views_dir() / f"{LIB_NAME}.lef"),
            "KL_GDS": " ".join(str(paths.BUILD / "cells" / c / f"{c}.gds") for c in cell_names()),
            "KL_CDL": str(root / "platform" / "kataloop_sg13g2.cdl"),
        })
    return e


def results_dir(variant):
    return blockspec.run_dirs(run_root(variant), nickname(variant))[0]


def nickname(variant):
    return f"{DESIGN}_{variant}"


def masters_cdl(variant):
    if variant == "kl":
        return run_root(variant) / "platform" / "kataloop_sg13g2.cdl"
    return flow_home() / "platforms" / "ihp-sg13g2" / "cdl" / "sg13g2_stdcell.cdl"


# ------------------------------------------------------------------ stages
def flow(variant):
    root = run_root(variant)
    root.mkdir(parents=True, exist_ok=True)
    # an earlier summary goes first, so that a run that stops here never leaves one behind
    if (root / "summary.json").exists():
        (root / "summary.json").unlink()
    tools.pdk()
    tools.need("openroad")
    tools.need("yosys")
    tools.need("klayout")
    flow_home()
    if variant == "kl":
        our_inputs()
    bspec = blockspec.load()
    for sub in ("flow", "final.cdl", "drc", "lvs", "lvs_damaged", "sta", "spec.json"):
        p = root / sub
        if p.is_dir():
            shutil.rmtree(p)
        elif p.exists():
            p.unlink()
    plan = make_platform(variant, root / "platform")
    tools.write_atomic(sdc_file(variant), blockspec.sdc(bspec))
    env = flow_env(variant, plan, root)
    config = BLOCK_SRC / variant / "config.mk"
    t0 = time.monotonic()
    rc, out = tools.run(["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={config}", "finish"],
                        cwd=root, env=env, log=root / "flow.log")
    wall = time.monotonic() - t0
    gds = results_dir(variant) / "6_final.gds"
    if rc != 0 or not gds.exists():
        tail = "; ".join(l for l in out.splitlines()[-200:] if "rror" in l)[-600:]
        tools.fail(f"flow failed for {variant} (rc={rc}, see {root / 'flow.log'}): {tail}")
    # what the run used, against the spec: a difference stops here, before the summary
    bad = check_spec(variant)
    if bad:
        tools.fail(f"the {variant} run differs from {blockspec.SPEC_FILE.name} ({len(bad)}; see "
                   f"{root / 'spec.json'}): " + "; ".join(bad[:3]))
    write_cdl_and_summary(variant, env, {"flow_wall_s": round(wall, 1), "num_cores": int(env["NUM_CORES"]),
                                         "or_seed": OR_SEED})
    return gds


def check_spec(variant, root=None):
    """The run's SDC, corners and RC against the spec: the lines that differ (also in spec.json)."""
    root = Path(root or run_root(variant))
    bspec = blockspec.load()
    u = blockspec.used(root, nickname(variant))
    bad = blockspec.compare(bspec, u, variant, root, lib_dir(variant))
    tools.write_atomic(root / "spec.json", json.dumps({"differences": bad, "used": u}, indent=1, default=str) + "\n")
    return bad


def sta(variant, sdc_text=None, run_dir=None):
    """The block's timing gate on the routed result (OpenSTA, final netlist and SPEF, every analysis
    corner of the spec).  sdc_text: another SDC (the limit cases of tests/test_block.py).  Returns
    (result, failures); the result also goes to <run_dir>/result.json."""
    bspec = blockspec.load()
    res_dir = results_dir(variant)
    if not (res_dir / "6_final.spef").exists():
        tools.fail(f"no routed block SPEF in {res_dir}: run `{make_target(variant)}` first")
    run_dir = Path(run_dir or run_root(variant) / "sta")
    res = blockspec.timing(bspec, variant, res_dir, lib_dir(variant), sdc_text or blockspec.sdc(bspec), run_dir)
    bad = blockspec.timing_failures(res)
    tools.write_atomic(run_dir / "result.json", json.dumps({"result": res, "failures": bad}, indent=1) + "\n")
    return res, bad


REPORT_TCL = """\
read_db {odb}
{read_libs}
read_sdc {sdc}
# the parasitics the flow extracted (OpenRCX, the platform's rules): delay and power with wires
read_spef {spef}
set f [open {out}.tmp w]
write_cdl -include_fillers -masters {{{masters}}} {cdl}
set area 0.0
set logic_area 0.0
set ncells 0
foreach inst [[ord::get_db_block] getInsts] {{
  set m [$inst getMaster]
  set a [expr {{[$m getWidth] * [$m getHeight] / 1.0e6}}]
  set area [expr {{$area + $a}}]
  if {{[$m getType] ni {{CORE_SPACER CORE_WELLTAP ENDCAP_PRE ENDCAP_POST ENDCAP}}}} {{ set logic_area [expr {{$logic_area + $a}}] }}
  incr ncells
}}
# rows: each row's instances left to right.  Row ends: rows whose first and last instances are
# ENDCAP cells, and how many of those end cells have a cell with signal pins as their neighbour.
# Taps: the largest distance from a row's inner end (an endcap's inner edge, else the row end) to the
# nearest tap centre, and between taps
set tap_end 0.0
set tap_between 0.0
set tap_rows 0
set end_rows 0
set logic_at_ends 0
foreach row [[ord::get_db_block] getRows] {{
  set b [$row getBBox]
  set here {{}}
  foreach inst [[ord::get_db_block] getInsts] {{
    set ib [$inst getBBox]
    if {{[$ib yMin] == [$b yMin] && [$ib xMin] >= [$b xMin] && [$ib xMax] <= [$b xMax]}} {{
      lappend here [list [$ib xMin] [$ib xMax] [[$inst getMaster] getType] [llength [$inst getITerms]]]
    }}
  }}
  set here [lsort -integer -index 0 $here]
  set lo [$b xMin]
  set hi [$b xMax]
  if {{[llength $here] >= 2 && [string match ENDCAP* [lindex $here 0 2]] && [string match ENDCAP* [lindex $here end 2]]}} {{
    incr end_rows
    set lo [lindex $here 0 1]
    set hi [lindex $here end 0]
    foreach k {{1 end-1}} {{
      if {{[lindex $here $k 2] in {{CORE CORE_TIEHIGH CORE_TIELOW}}}} {{ incr logic_at_ends }}
    }}
  }}
  set xs {{}}
  foreach i $here {{
    if {{[lindex $i 2] eq "CORE_WELLTAP"}} {{ lappend xs [expr {{([lindex $i 0] + [lindex $i 1]) / 2.0}}] }}
  }}
  if {{[llength $xs] == 0}} {{ continue }}
  incr tap_rows
  set xs [lsort -real $xs]
  set tap_end [expr {{max($tap_end, [lindex $xs 0] - $lo, $hi - [lindex $xs end])}}]
  for {{set i 1}} {{$i < [llength $xs]}} {{incr i}} {{
    set tap_between [expr {{max($tap_between, [lindex $xs $i] - [lindex $xs [expr {{$i - 1}}]])}}]
  }}
}}
set nrows [llength [[ord::get_db_block] getRows]]
set cnt [dict create]
foreach inst [[ord::get_db_block] getInsts] {{ dict incr cnt [[$inst getMaster] getName] }}
set die [[ord::get_db_block] getDieArea]
# the block's delay: arrival - input delay = period - output delay - worst slack - input delay
set period [get_property [get_clocks {clock}] period]
set slack [get_property [lindex [find_timing_paths -path_delay max -sort_by_slack] 0] slack]
set worst [expr {{$period - $slack - {io_delay}}}]
set pw [sta::design_power [sta::cmd_scene]]
# the flow of the kl variant repairs no antenna (no diode cell): count what the router left
set antenna_nets [check_antennas]
puts $f "\\{{"
puts $f "  \\"die_um2\\": [expr {{[$die dx] * [$die dy] / 1.0e6}}],"
puts $f "  \\"cell_area_um2\\": $area,"
puts $f "  \\"logic_area_um2\\": $logic_area,"
puts $f "  \\"rows\\": $nrows,"
puts $f "  \\"rows_with_taps\\": $tap_rows,"
puts $f "  \\"rows_with_endcaps\\": $end_rows,"
puts $f "  \\"logic_beside_endcaps\\": $logic_at_ends,"
# over the rows that have taps; null when no row has one (the kit's cells carry their own ties)
if {{$tap_rows == 0}} {{
  puts $f "  \\"tap_end_um\\": null,"
  puts $f "  \\"tap_between_um\\": null,"
}} else {{
  puts $f "  \\"tap_end_um\\": [expr {{$tap_end / 1000.0}}],"
  puts $f "  \\"tap_between_um\\": [expr {{$tap_between / 1000.0}}],"
}}
puts $f "  \\"instances\\": $ncells,"
puts $f "  \\"masters\\": \\{{[join [lmap {{k v}} [lsort -stride 2 -index 0 $cnt] {{format {{"%s": %d}} $k $v}}] {{, }}]\\}},"
puts $f "  \\"antenna_violations\\": $antenna_nets,"
puts $f "  \\"worst_delay_ns\\": $worst,"
puts $f "  \\"power_w\\": [lindex $pw 3]"
puts $f "\\}}"
close $f
file rename -force {out}.tmp {out}
"""


def write_cdl_and_summary(variant, env, extra=None):
    root = run_root(variant)
    res = results_dir(variant)
    bspec = blockspec.load()
    libs = [lib_files(variant)["typ"]]          # the summary's figures: the typical corner
    tcl = REPORT_TCL.format(odb=res / "6_final.odb", read_libs="\n".join(f"read_liberty {l}" for l in libs),
                            clock=bspec["clock"]["name"],
                            io_delay=bspec["input_delay_ns"] + bspec["output_delay_ns"],
                            sdc=res / "6_final.sdc", out=root / "summary.json", masters=masters_cdl(variant),
                            cdl=root / "final.cdl", spef=res / "6_final.spef")
    (root / "report.tcl").write_text(tcl + "exit\n")
    rc, out = tools.run(["openroad", "-no_init", "-no_splash", "-exit", str(root / "report.tcl")],
                        cwd=root, log=root / "report.log")
    if rc != 0 or not (root / "summary.json").exists():
        tools.fail(f"report/write_cdl failed (see {root / 'report.log'})")
    summary = json.loads((root / "summary.json").read_text())
    summary.update(extra or {})
    tools.write_atomic(root / "summary.json", json.dumps(summary, indent=1) + "\n")


def pins_to_drawing_gds(src, dst, flatten_prefix=None):
    """The flow's GDS may carry pins on datatype 16 only (env notes; this platform's map already
    writes x/2): the kit's decks read pins as datatype 2 and text as 25, so x/16 shapes are copied
    to x/2.  With flatten_prefix, instances of cells whose name starts with it are flattened into
    the top (for LVS of tapless cells, see lvs())."""
    import klayout.db as db
    lay = db.Layout()
    lay.read(str(src))
    if flatten_prefix:
        # the cells' own pin labels would name (and make ports of) the top's internal nets:
        # only the block's labels stay
        for c in lay.each_cell():
            if c.name.startswith(flatten_prefix) and c.name != DESIGN:
                for li in lay.layer_indexes():
                    if lay.get_info(li).datatype == 25:
                        c.shapes(li).clear()
        top = lay.cell(DESIGN)
        for inst in list(top.each_inst()):
            if inst.cell.name.startswith(flatten_prefix) and inst.cell.name != DESIGN:
                inst.flatten()
        lay.cleanup()
    for li in list(lay.layer_indexes()):
        info = lay.get_info(li)
        if info.datatype == 16:
            dst_li = lay.layer(info.layer, 2)
            for c in lay.each_cell():
                c.shapes(dst_li).insert(c.shapes(li))
    lay.write(str(dst))


def drc(variant):
    root = run_root(variant)
    gds = results_dir(variant) / "6_final.gds"
    if not gds.exists():
        tools.fail(f"no routed block GDS {gds}: run `{make_target(variant)}` first")
    d = root / "drc"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    g = d / f"{DESIGN}.gds"
    pins_to_drawing_gds(gds, g)
    res = kl_drc.run(g, DESIGN, d, threads=int(os.environ.get("NUM_CORES", "2")))
    result = {"rc": 0 if res.clean else 1, "errors": sum(res.counts.values()), "by_rule": res.counts,
              "wall_s": round(res.seconds, 1)}
    tools.write_atomic(d / "result.json", json.dumps(result, indent=1, sort_keys=True) + "\n")
    return result


def lvs(variant, damage=None):
    """run_lvs.py on the routed block.  damage: a function applied to the block's CDL text (a
    damaged copy, compared in lvs_damaged/, which must then fail)."""
    root = run_root(variant)
    gds = results_dir(variant) / "6_final.gds"
    cdl = root / "final.cdl"
    if not gds.exists() or not cdl.exists():
        tools.fail(f"no routed block GDS/CDL under {root}: run `{make_target(variant)}` first")
    d = root / ("lvs_damaged" if damage else "lvs")
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    g = d / f"{DESIGN}.gds"
    # Our cells are tapless: alone, a cell's NWell and substrate float, so it cannot match its
    # schematic cell by cell (as in kataloop.lvs).  Its instances are flattened into the top and
    # the deck flattens the schematic subcircuits the layout no longer has; the comparison is then
    # device by device with the bulks tied through kl_tap.  The kit's cells carry their own taps.
    pins_to_drawing_gds(gds, g, flatten_prefix="kl_" if variant == "kl" else None)
    n = d / f"{DESIGN}.cdl"
    # write_cdl names the masters but does not include them: the cells' CDL goes first
    block_cdl = cdl.read_text()
    if damage:
        damaged = damage(block_cdl)
        if damaged == block_cdl:
            tools.fail("LVS damage changed nothing in the block CDL")
        block_cdl = damaged
    n.write_text(masters_cdl(variant).read_text() + "\n" + block_cdl)
    run_lvs = tools.pdk() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    t0 = time.monotonic()
    rc, out = tools.run([tools.python_exe(), str(run_lvs), f"--layout={g}", f"--netlist={n}",
                         f"--topcell={DESIGN}", f"--run_dir={d}", "--run_mode=deep"], cwd=d, log=d / "lvs.log")
    wall = time.monotonic() - t0
    deck_log = d / f"{DESIGN}.log"
    ok = lvs_passed(out + (deck_log.read_text() if deck_log.exists() else ""))
    tools.write_atomic(d / "result.json",
                       json.dumps({"rc": rc, "match": ok, "wall_s": round(wall, 1)}, indent=1) + "\n")
    return ok


def lvs_passed(log_text):
    """run_lvs.py exits 0 on a mismatch: decide from its log.  Pass needs both its match line and
    its PASS outcome, and no "don't match" anywhere."""
    if re.search(r"Netlists don.t match|netlists do not match", log_text, re.I):
        return False
    return ("Congratulations! Netlists match." in log_text
            and re.search(r"Outcome\s*\|\s*Comparison mode: PASS", log_text) is not None)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="kataloop.block")
    ap.add_argument("stage", choices=["platform", "flow", "drc", "lvs", "sta"])
    ap.add_argument("--variant", choices=["kl", "kit"], default="kl")
    a = ap.parse_args(argv)
    if a.stage == "platform":
        make_platform(a.variant, run_root(a.variant) / "platform")
        print(run_root(a.variant) / "platform")
    elif a.stage == "flow":
        flow(a.variant)
        print((run_root(a.variant) / "summary.json").read_text(), end="")
    elif a.stage == "drc":
        r = drc(a.variant)
        print(f"block DRC ({a.variant}): {r['errors']} errors {r['by_rule'] or ''}")
        if r["errors"] or r["rc"] not in (0,):
            sys.exit(1)
    elif a.stage == "lvs":
        ok = lvs(a.variant)
        print(f"block LVS ({a.variant}): {'match' if ok else 'MISMATCH'} (see {run_root(a.variant) / 'lvs' / 'lvs.log'})")
        if not ok:
            sys.exit(1)
    elif a.stage == "sta":
        res, bad = sta(a.variant)
        setup = ", ".join(f"{c} {s:.4f} ns" for c, (s, _, _) in res["setup"].items())
        print(f"block timing ({a.variant}): setup slack {setup}; " + "; ".join(
            f"{k} slack {res[k][0]:.4g} of {res[k][1]:.4g}" for k in ("max_slew", "max_capacitance", "max_fanout")))
        for line in bad:
            print(f"kataloop: error: block timing ({a.variant}): {line}", file=sys.stderr)
        if bad:
            sys.exit(1)


if __name__ == "__main__":
    tools.entry(main)
