"""The routed blocks: each design of block/ (a folder with <design>.spec.yaml) placed and routed by
OpenROAD-flow-scripts, then signed off with the kit's own run_drc.py and run_lvs.py.

  kl_parity4  a dual-rail parity written as cell instances so that it uses every cell of the library
  kl_mag16    a 16-bit magnitude comparator in RTL, synthesised by the flow
  kl_mul8     an 8 x 8 unsigned multiplier in RTL, synthesised by the flow with every cell allowed

Each design runs in two variants:
  kl   -- on our library, through a copy of the platform folder `make platform` writes (the copy
          stands alone, as a user's would: kataloop.platform)
  kit  -- the same design on the kit's sg13g2_stdcell, through a copy of the kit's own ORFS platform

    python -m kataloop.block flow   --design D --variant V   # ORFS, the spec check, the summary
    python -m kataloop.block drc    --design D --variant V   # the platform's signoff.py drc (run_drc.py --no_density)
    python -m kataloop.block lvs    --design D --variant V   # the platform's signoff.py lvs (run_lvs.py)
    python -m kataloop.block sta    --design D --variant V   # the timing gate: OpenSTA on the final netlist and SPEF
    python -m kataloop.block report --design D               # the block's short report, both variants side by side

The SDC, the floorplan and the analysis corners come from the design's spec (kataloop.blockspec); after
the flow, what the run used is read back and compared with it, and a difference stops the flow target (no
summary is written).  The flow prints its stages as they run; each stage (flow, drc, lvs) rewrites the
block's report (build/block/<design>/report.md).  Runs go to build/block/<design>/<variant>/.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import blockspec, paths, platform, tools
from .template import ROOT, load

BLOCK_SRC = ROOT / "block"
OR_SEED = 42
VARIANTS = ("kl", "kit")
LIB_NAME = platform.NAME
# the kl variant's physical-only cells, whose area the block's logic area leaves out
NOT_LOGIC = ("CORE_SPACER", "CORE_WELLTAP", "ENDCAP_PRE", "ENDCAP_POST", "ENDCAP")


# ------------------------------------------------------------------ floorplan of explicit rows
class Plan:
    """Die and core of a design whose spec gives its rows and sites (floorplan: {variant: {rows, sites}}).
    Core origin on a multiple of the Metal2 pitch in x and on the row grid in y."""

    def __init__(self, variant, rows, sites):
        t = load()
        if variant == "kl":
            self.site_w, self.row_h = t.site.width, t.site.height
        else:                       # the kit's CoreSite, 0.48 x 3.78
            self.site_w, self.row_h = 0.48, KIT_ROW_H
        self.rows, self.sites = int(rows), int(sites)
        self.core_x0 = 10 * 0.48
        self.core_y0 = round(2 * self.row_h, 3)
        self.core_w = round(self.sites * self.site_w, 3)
        self.core_h = round(self.rows * self.row_h, 3)
        self.die_w = round(2 * self.core_x0 + self.core_w, 3)
        self.die_h = round(2 * self.core_y0 + self.core_h, 3)

    def die_area(self):
        return f"0 0 {self.die_w:.3f} {self.die_h:.3f}"

    def core_area(self):
        return (f"{self.core_x0:.3f} {self.core_y0:.3f} "
                f"{self.core_x0 + self.core_w:.3f} {self.core_y0 + self.core_h:.3f}")


KIT_ROW_H, KIT_RAIL_W = 3.78, 0.44        # the kit's CoreSite height and its rails


def kit_pdn_tcl():
    """The kl platform's grid on the kit's rows (their height, the kit's rail width): both variants of a
    block get the same power grid, and the kit platform's own grid (its rings and 40 um of straps) does
    not fit a block this small."""
    h = KIT_ROW_H
    return (BLOCK_SRC / "platform" / "pdn.tcl.in").read_text().format(
        rail_w=f"{KIT_RAIL_W:.3f}", rail_pitch=f"{2 * h:.3f}", stripe_w=f"{platform.STRIPE_W:.3f}",
        stripe_pitch=f"{platform.STRIPE_ROWS * h:.3f}", stripe_offset=f"{platform.STRIPE_ROWS / 2 * h:.3f}")


def plan(design, variant):
    fp = blockspec.load(design)["floorplan"]
    return Plan(variant, **fp[variant]) if variant in fp else None


# ------------------------------------------------------------------ files and folders
def flow_home():
    return platform.flow_home()


def designs():
    return blockspec.designs()


def run_root(design, variant):
    return paths.BUILD / "block" / design / variant


def report_file(design):
    return paths.BUILD / "block" / design / "report.md"


def make_target(design, variant):
    return f"make block{'' if variant == 'kl' else '-' + variant} BLOCK={design}"


def platform_dir(design, variant):
    return run_root(design, variant) / "platform"


def lib_dir(design, variant):
    """Where the variant's Liberty files are: the platform copy's lib/."""
    return platform_dir(design, variant) / "lib"


def lib_files(design, variant):
    """{corner: Liberty} of the block's analysis corners (the spec's)."""
    return blockspec.liberty(blockspec.load(design), variant, lib_dir(design, variant))


def sdc_file(design, variant):
    """The SDC the flow reads, written from the spec into the run folder."""
    return run_root(design, variant) / f"{design}.sdc"


def nickname(design, variant):
    return f"{design}_{variant}"


def results_dir(design, variant):
    return blockspec.run_dirs(run_root(design, variant), nickname(design, variant), variant)[0]


def logs_dir(design, variant):
    return blockspec.run_dirs(run_root(design, variant), nickname(design, variant), variant)[1]


def signoff_script(design, variant):
    """The platform's sign-off hooks: the kl variant runs the copy's own; the kit variant the same file."""
    if variant == "kl":
        return platform_dir(design, variant) / "signoff.py"
    return BLOCK_SRC / "platform" / "signoff.py"


def masters_cdl(design, variant):
    if variant == "kl":
        return platform_dir(design, variant) / "cdl" / f"{LIB_NAME}.cdl"
    return flow_home() / "platforms" / "ihp-sg13g2" / "cdl" / "sg13g2_stdcell.cdl"


def make_platform(design, variant):
    """The variant's platform in the run folder.  kl: a copy of the built platform (make platform),
    which must stand alone there too.  kit: the kit platform's small files copied, its big folders
    linked, and beside them the kl platform's grid on the kit's rows (kl_pdn.tcl) and its floorplan hook
    (kl_floorplan.tcl: the same core sizing from CORE_UTILIZATION, with no taps on the kit's cells)."""
    dest = platform_dir(design, variant)
    if variant == "kl":
        src = platform.default_dest()
        if not (src / "MANIFEST").exists():
            tools.fail(f"no platform in {src}: run `make platform` first")
        platform.copy(src, dest)
        bad = platform.standalone_problems(dest)
        if bad:
            tools.fail(f"the platform copied to {dest} does not stand alone: " + "; ".join(bad[:3]))
        return dest
    src = flow_home() / "platforms" / "ihp-sg13g2"
    if not src.is_dir():
        tools.fail(f"no ihp-sg13g2 platform in {src.parent}")
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    for p in sorted(src.iterdir()):
        if p.is_dir():
            (dest / p.name).symlink_to(p)
        else:
            shutil.copy2(p, dest / p.name)
    tools.write_atomic(dest / "kl_pdn.tcl", kit_pdn_tcl())
    tools.write_atomic(dest / "kl_floorplan.tcl", platform.floorplan_tcl())
    return dest


def flow_env(design, variant, root):
    bspec = blockspec.load(design)
    e = {
        "PLATFORM_DIR": str(platform_dir(design, variant)),
        "SDC_FILE": str(sdc_file(design, variant)),
        "NUM_CORES": os.environ.get("NUM_CORES", "2"),
        "OR_SEED": str(OR_SEED),
        "WORK_HOME": str(root / "flow"),
        "TMPDIR": "/tmp",
        "PYTHON_EXE": os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"),
    }
    fp = bspec["floorplan"]
    pl = plan(design, variant)
    if pl:
        e.update({"DIE_AREA": pl.die_area(), "CORE_AREA": pl.core_area()})
    else:
        e.update({"CORE_UTILIZATION": f"{fp['core_utilization']:g}", "CORE_ASPECT_RATIO": f"{fp['aspect_ratio']:g}",
                  "CORE_MARGIN": f"{fp['margin_um']:g}"})
        if variant == "kit":
            e["PRE_FLOORPLAN_TCL"] = str(platform_dir(design, variant) / "kl_floorplan.tcl")
    if variant == "kit":
        e["PDN_TCL"] = str(platform_dir(design, variant) / "kl_pdn.tcl")
    # the analysis corners: CORNERS and <CORNER>_LIB_FILES, from the spec
    e.update(blockspec.flow_env(bspec, variant, lib_dir(design, variant)))
    return e


# ------------------------------------------------------------------ stages
STAGE_RE = re.compile(r"^Running (\S+)\.tcl, stage (\S+)")


def run_flow(cmd, cwd, env, log):
    """ORFS, its output in log; each stage printed as it starts, with the time since the start."""
    e = dict(os.environ)
    e.setdefault("OMP_NUM_THREADS", "1")
    e.update(env)
    t0 = time.monotonic()
    with open(log, "w") as f:
        p = subprocess.Popen(cmd, cwd=cwd, env=e, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True)
        for line in p.stdout:
            f.write(line)
            m = STAGE_RE.match(line)
            if m:
                print(f"  [{time.monotonic() - t0:6.0f} s] {m.group(2)} ({m.group(1)}.tcl)", flush=True)
        rc = p.wait()
    return rc, time.monotonic() - t0


def flow(design, variant):
    root = run_root(design, variant)
    root.mkdir(parents=True, exist_ok=True)
    # an earlier summary goes first, so that a run that stops here never leaves one behind
    for f in (root / "summary.json", report_file(design)):
        if f.exists():
            f.unlink()
    tools.pdk()
    for t in ("openroad", "yosys", "klayout"):
        tools.need(t)
    flow_home()
    bspec = blockspec.load(design)
    for sub in ("flow", "final.cdl", "drc", "lvs", "lvs_damaged", "sta", "spec.json", "floorplan.json"):
        p = root / sub
        if p.is_dir():
            shutil.rmtree(p)
        elif p.exists():
            p.unlink()
    make_platform(design, variant)
    tools.write_atomic(sdc_file(design, variant), blockspec.sdc(bspec))
    env = flow_env(design, variant, root)
    config = BLOCK_SRC / design / f"config_{variant}.mk"
    print(f"block {design} on {'kataloop_sg13g2' if variant == 'kl' else 'sg13g2_stdcell'}: "
          f"OpenROAD-flow-scripts ({root / 'flow.log'})", flush=True)
    rc, wall = run_flow(["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={config}", "finish"],
                        root, env, root / "flow.log")
    gds = results_dir(design, variant) / "6_final.gds"
    if rc != 0 or not gds.exists():
        lines = (root / "flow.log").read_text(errors="replace").splitlines()
        tail = "; ".join(l for l in lines[-200:] if "rror" in l)[-600:]
        tools.fail(f"flow failed for {design} {variant} (rc={rc}, see {root / 'flow.log'}): {tail}")
    measure_floorplan(design, variant)
    # what the run used, against the spec: a difference stops here, before the summary
    bad = check_spec(design, variant)
    if bad:
        tools.fail(f"the {design} {variant} run differs from {blockspec.spec_file(design).name} ({len(bad)}; "
                   f"see {root / 'spec.json'}): " + "; ".join(bad[:3]))
    write_cdl_and_summary(design, variant, {"flow_wall_s": round(wall, 1), "num_cores": int(env["NUM_CORES"]),
                                            "or_seed": OR_SEED})
    write_report(design)
    return gds


FLOORPLAN_TCL = """\
read_db {odb}
set block [ord::get_db_block]
set area 0.0
foreach inst [$block getInsts] {{
  set m [$inst getMaster]
  set area [expr {{$area + double([$m getWidth]) * [$m getHeight]}}]
}}
set core [$block getCoreArea]
set f [open {out}.tmp w]
puts $f "\\{{\\"utilization\\": [expr {{100.0 * $area / (double([$core dx]) * [$core dy])}}], \\"rows\\": [llength [$block getRows]], \\"core_w_um\\": [expr {{[$core dx] / 1000.0}}], \\"core_h_um\\": [expr {{[$core dy] / 1000.0}}]\\}}"
close $f
file rename -force {out}.tmp {out}
"""


def measure_floorplan(design, variant):
    """The utilisation after the tap step (2_3_floorplan_tapcell.odb): every instance counted, the row
    ends and taps too, over the core area.  Written to floorplan.json (blockspec.used reads it)."""
    root = run_root(design, variant)
    odb = results_dir(design, variant) / "2_3_floorplan_tapcell.odb"
    out = root / "floorplan.json"
    (root / "floorplan.tcl").write_text(FLOORPLAN_TCL.format(odb=odb, out=out) + "exit\n")
    rc, _ = tools.run(["openroad", "-no_init", "-no_splash", "-exit", str(root / "floorplan.tcl")], cwd=root,
                      log=root / "floorplan_measure.log")
    if rc != 0 or not out.exists():
        tools.fail(f"could not measure the floorplan of {design} {variant} (see {root / 'floorplan_measure.log'})")
    return json.loads(out.read_text())


def check_spec(design, variant, root=None):
    """The run's SDC, floorplan, corners and RC against the spec: the lines that differ (also in spec.json)."""
    root = Path(root or run_root(design, variant))
    bspec = blockspec.load(design)
    u = blockspec.used(root, nickname(design, variant), variant)
    bad = blockspec.compare(bspec, u, variant, root, lib_dir(design, variant), platform_dir(design, variant))
    tools.write_atomic(root / "spec.json", json.dumps({"differences": bad, "used": u}, indent=1, default=str) + "\n")
    return bad


def sta(design, variant, sdc_text=None, run_dir=None):
    """The block's timing gate on the routed result (OpenSTA, final netlist and SPEF, every analysis
    corner of the spec).  sdc_text: another SDC (the limit cases of tests/test_block.py).  Returns
    (result, failures); the result also goes to <run_dir>/result.json."""
    bspec = blockspec.load(design)
    res_dir = results_dir(design, variant)
    if not (res_dir / "6_final.spef").exists():
        tools.fail(f"no routed block SPEF in {res_dir}: run `{make_target(design, variant)}` first")
    run_dir = Path(run_dir or run_root(design, variant) / "sta")
    res = blockspec.timing(bspec, variant, res_dir, lib_dir(design, variant), sdc_text or blockspec.sdc(bspec), run_dir)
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
set used_area 0.0
set ncells 0
set area_by {{}}
foreach inst [[ord::get_db_block] getInsts] {{
  set m [$inst getMaster]
  set a [expr {{[$m getWidth] * [$m getHeight] / 1.0e6}}]
  set area [expr {{$area + $a}}]
  if {{[$m getType] ni {{{not_logic}}}}} {{ set logic_area [expr {{$logic_area + $a}}] }}
  if {{[$m getType] ne "CORE_SPACER"}} {{ set used_area [expr {{$used_area + $a}}] }}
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
set core [[ord::get_db_block] getCoreArea]
# the block's delay: arrival - input delay = period - output delay - worst slack - input delay
set period [get_property [get_clocks {clock}] period]
set wpath [lindex [find_timing_paths -path_delay max -sort_by_slack] 0]
set slack [get_property $wpath slack]
set wfrom [get_full_name [get_property $wpath startpoint]]
set wto [get_full_name [get_property $wpath endpoint]]
set worst [expr {{$period - $slack - {io_delay}}}]
set pw [sta::design_power [sta::cmd_scene]]
set antenna_nets [check_antennas]
puts $f "\\{{"
puts $f "  \\"die_um2\\": [expr {{[$die dx] * [$die dy] / 1.0e6}}],"
puts $f "  \\"core_um2\\": [expr {{[$core dx] * [$core dy] / 1.0e6}}],"
puts $f "  \\"cell_area_um2\\": $area,"
puts $f "  \\"logic_area_um2\\": $logic_area,"
# the utilisation at the end: every cell but the fills and decaps (CORE SPACER) over the core
puts $f "  \\"utilization\\": [expr {{100.0 * $used_area / ([$core dx] * [$core dy] / 1.0e6)}}],"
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
puts $f "  \\"worst_path\\": \\"$wfrom -> $wto\\","
puts $f "  \\"power_w\\": [lindex $pw 3]"
puts $f "\\}}"
close $f
file rename -force {out}.tmp {out}
"""


def write_cdl_and_summary(design, variant, extra=None):
    root = run_root(design, variant)
    res = results_dir(design, variant)
    bspec = blockspec.load(design)
    libs = [lib_files(design, variant)["typ"]]          # the summary's figures: the typical corner
    tcl = REPORT_TCL.format(odb=res / "6_final.odb", read_libs="\n".join(f"read_liberty {l}" for l in libs),
                            clock=bspec["clock"]["name"], not_logic=" ".join(NOT_LOGIC),
                            io_delay=bspec["input_delay_ns"] + bspec["output_delay_ns"],
                            sdc=res / "6_final.sdc", out=root / "summary.json",
                            masters=masters_cdl(design, variant), cdl=root / "final.cdl", spef=res / "6_final.spef")
    (root / "report.tcl").write_text(tcl + "exit\n")
    rc, out = tools.run(["openroad", "-no_init", "-no_splash", "-exit", str(root / "report.tcl")],
                        cwd=root, log=root / "report.log")
    if rc != 0 or not (root / "summary.json").exists():
        tools.fail(f"report/write_cdl failed (see {root / 'report.log'})")
    summary = json.loads((root / "summary.json").read_text())
    summary["floorplan_utilization"] = json.loads((root / "floorplan.json").read_text())["utilization"]
    summary.update(extra or {})
    tools.write_atomic(root / "summary.json", json.dumps(summary, indent=1) + "\n")


def signoff(design, variant, check, damage=None):
    """The platform's signoff.py (drc or lvs) on the routed block.  damage: a function applied to the
    block's CDL (a damaged copy, compared in lvs_damaged/, which must then fail).  Returns its result."""
    root = run_root(design, variant)
    gds = results_dir(design, variant) / "6_final.gds"
    if not gds.exists() or (check == "lvs" and not (root / "final.cdl").exists()):
        tools.fail(f"no routed block under {root}: run `{make_target(design, variant)}` first")
    d = root / ("lvs_damaged" if damage else check)
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    cmd = [tools.python_exe(), str(signoff_script(design, variant)), check, f"--gds={gds}", f"--top={design}",
           f"--run-dir={d}", f"--threads={os.environ.get('NUM_CORES', '2')}"]
    if check == "lvs":
        cdl = root / "final.cdl"
        if damage:
            text = cdl.read_text()
            damaged = damage(text)
            if damaged == text:
                tools.fail("LVS damage changed nothing in the block CDL")
            cdl = d / "damaged_block.cdl"
            cdl.write_text(damaged)
        cmd += [f"--cdl={cdl}", f"--cells-cdl={masters_cdl(design, variant)}"]
    rc, out = tools.run(cmd, cwd=d, log=d / "signoff.out")
    if rc not in (0, 1) or not (d / "result.json").exists():
        tools.fail(f"signoff.py {check} failed for {design} {variant} (exit {rc}): {out.strip()[-300:]}")
    print(out.strip())
    return json.loads((d / "result.json").read_text())


def lvs_passed(log_text):
    """run_lvs.py exits 0 on a mismatch: the platform's signoff.py decides from its log."""
    return _signoff_module().lvs_passed(log_text)


def _signoff_module():
    import importlib.util
    spec_ = importlib.util.spec_from_file_location("kl_signoff", BLOCK_SRC / "platform" / "signoff.py")
    mod = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(mod)
    return mod


# ------------------------------------------------------------------ the block's short report
def write_report(design):
    """build/block/<design>/report.md: each variant that has run, side by side: utilisation, area by
    cell, worst path, power, DRC and LVS verdicts (a stage not yet run says so)."""
    cols = {}
    for v in VARIANTS:
        f = run_root(design, v) / "summary.json"
        if f.exists():
            s = json.loads(f.read_text())
            for check in ("drc", "lvs"):
                r = run_root(design, v) / check / "result.json"
                s[check] = json.loads(r.read_text()) if r.exists() else None
            cols[v] = s
    if not cols:
        return None
    name = {"kl": "kataloop_sg13g2", "kit": "sg13g2_stdcell"}

    def verdict(s, check):
        r = s[check]
        if r is None:
            return "not run"
        if check == "drc":
            return "clean (0 errors)" if r["errors"] == 0 else f"{r['errors']} errors {r['by_rule']}"
        return "match" if r["match"] else "MISMATCH"

    rows = [
        ("utilisation after the tap step", lambda s: f"{s['floorplan_utilization']:.1f} %"),
        ("utilisation at the end (fills and decaps left out)", lambda s: f"{s['utilization']:.1f} %"),
        ("core / die", lambda s: f"{s['core_um2']:.0f} / {s['die_um2']:.0f} um2"),
        ("logic area (no taps, row ends, fills, decaps)", lambda s: f"{s['logic_area_um2']:.1f} um2"),
        ("instances", lambda s: str(s["instances"])),
        ("worst path (typ)", lambda s: f"{s['worst_delay_ns']:.3f} ns ({s['worst_path']})"),
        ("power (typ)", lambda s: f"{s['power_w'] * 1e6:.2f} uW"),
        ("antenna violations", lambda s: str(s["antenna_violations"])),
        ("DRC (run_drc.py --no_density)", lambda s: verdict(s, "drc")),
        ("LVS (run_lvs.py)", lambda s: verdict(s, "lvs")),
        ("flow wall time", lambda s: f"{s['flow_wall_s']:.0f} s on {s['num_cores']} cores" if "flow_wall_s" in s else "?"),
    ]
    lines = [f"# {design}", "", "| | " + " | ".join(name[v] for v in cols) + " |", "|---" * (len(cols) + 1) + "|"]
    lines += [f"| {what} | " + " | ".join(fn(s) for s in cols.values()) + " |" for what, fn in rows]
    lines += ["", "Cells by area:", ""]
    for v, s in cols.items():
        sizes = cell_areas(design, v)
        by = sorted(((n * sizes.get(m, 0.0), m, n) for m, n in s["masters"].items()), reverse=True)
        lines.append(f"- {name[v]}: " + ", ".join(f"{m} x{n} ({a:.1f} um2)" for a, m, n in by))
    text = "\n".join(lines) + "\n"
    tools.write_atomic(report_file(design), text)
    return text


def cell_areas(design, variant):
    """{master: area um2} from the variant's LEF (SIZE of each MACRO)."""
    lefs = [platform_dir(design, variant) / "lef" / f"{LIB_NAME}.lef"] if variant == "kl" else \
        [flow_home() / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_stdcell.lef"]
    out = {}
    for lef in lefs:
        for m in re.finditer(r"^MACRO (\S+)(.*?)^END \1", lef.read_text(), re.M | re.S):
            size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", m.group(2))
            if size:
                out[m.group(1)] = float(size.group(1)) * float(size.group(2))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="kataloop.block")
    ap.add_argument("stage", choices=["flow", "drc", "lvs", "sta", "report"])
    ap.add_argument("--design", default="kl_parity4")
    ap.add_argument("--variant", choices=VARIANTS, default="kl")
    a = ap.parse_args(argv)
    if a.design not in designs():
        tools.fail(f"no block design {a.design!r}: the designs are {', '.join(designs())}")
    if a.stage == "flow":
        flow(a.design, a.variant)
        print(report_file(a.design).read_text(), end="")
    elif a.stage in ("drc", "lvs"):
        r = signoff(a.design, a.variant, a.stage)
        write_report(a.design)
        if not (r.get("match") if a.stage == "lvs" else r["errors"] == 0):
            return 1
    elif a.stage == "sta":
        res, bad = sta(a.design, a.variant)
        setup = ", ".join(f"{c} {s:.4f} ns" for c, (s, _, _) in res["setup"].items())
        print(f"block timing ({a.design} {a.variant}): setup slack {setup}; " + "; ".join(
            f"{k} slack {res[k][0]:.4g} of {res[k][1]:.4g}" for k in ("max_slew", "max_capacitance", "max_fanout")))
        for line in bad:
            print(f"kataloop: error: block timing ({a.design} {a.variant}): {line}", file=sys.stderr)
        if bad:
            return 1
    elif a.stage == "report":
        text = write_report(a.design)
        if text is None:
            tools.fail(f"no run of {a.design} yet: run `make block BLOCK={a.design}` first")
        print(text, end="")
    return 0


if __name__ == "__main__":
    tools.entry(main)
