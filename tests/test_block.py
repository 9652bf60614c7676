"""The routed block kl_parity4: OpenROAD-flow-scripts places and routes it on our library (and, to
keep the machinery proven, on the kit's sg13g2_stdcell); the merged GDS passes the kit's
run_drc.py --no_density with zero errors and run_lvs.py --run_mode=deep matches (decided from the
log text), and a rewired schematic does not match.

The block's spec is a file (block/design/kl_parity4.spec.yaml): each variant's test reads the SDC and
flow settings its run used (every SDC a stage read, the Liberty each corner read, the RC script and its
numbers, the OpenRCX rules) and compares them with the spec; each value, changed on a copy of the run's
files, is caught.  The timing gate (OpenSTA on the final netlist and SPEF, every corner of the spec)
passes at the limit -- a period equal to the worst path, a max transition, capacitance or fanout equal to
the largest of any pin -- and fails one step past it.

Each variant is one test (flow, spec, timing, DRC and LVS in order) so that pytest-xdist never runs two
flows on the same folder.  The flow runs through make, which reuses a result newer than its sources.
A missing kit or tool fails the test with one line (the kit: 'nokit: ...'); nothing is skipped."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kataloop import block, blockspec
from kataloop.template import ROOT, load

TOOLS = ("make", "openroad", "yosys", "klayout")


def need_flow():
    """The kit, the tools and OpenROAD-flow-scripts, or one line saying what is missing."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    if not (kit / "libs.tech").is_dir():
        pytest.fail(f"nokit: no ihp-sg13g2 under PDK_ROOT={os.environ.get('PDK_ROOT', '')!r}", pytrace=False)
    missing = [t for t in TOOLS if not shutil.which(t)]
    if missing:
        pytest.fail(f"tool not found on PATH: {' '.join(missing)}", pytrace=False)
    fh = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (fh / "Makefile").exists() \
            or not (fh / "platforms" / "ihp-sg13g2").is_dir():
        pytest.fail(f"OpenROAD-flow-scripts with ihp-sg13g2 not found: FLOW_HOME={os.environ.get('FLOW_HOME', '')!r}",
                    pytrace=False)


def make(target):
    env = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", "2"))
    r = subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", target], env=env,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    print(r.stdout[-4000:], r.stderr[-4000:])
    assert r.returncode == 0, f"make {target} failed:\n{(r.stdout + r.stderr)[-2000:]}"


def period():
    return blockspec.load()["clock"]["period_ns"]


def run_variant(variant, prefix, run_dir, record_property):
    need_flow()
    make(prefix)
    root = block.run_root(variant)
    summary = json.loads((root / "summary.json").read_text())
    print(json.dumps(summary, indent=1))
    # what the run used is the spec, and every value changed on a copy of its files is caught
    assert block.check_spec(variant) == [], f"the {variant} run differs from the spec"
    planted_spec_changes(variant, run_dir / "run_copy", record_property)
    # the timing gate on the routed result, and its limits
    make(f"{prefix}-sta")
    timing_limits(variant, run_dir / "sta", record_property)
    make(f"{prefix}-drc")
    drc = json.loads((root / "drc" / "result.json").read_text())
    assert drc["rc"] == 0 and drc["errors"] == 0, f"block DRC: {drc}"
    make(f"{prefix}-lvs")
    lvs = json.loads((root / "lvs" / "result.json").read_text())
    assert lvs["match"], f"block LVS does not match (see {root / 'lvs'})"
    # damage: the output inverter ip rewired from t to zk in the schematic must not match
    assert not block.lvs(variant, damage=rewire_ip), "block LVS missed a rewired inverter input"
    # the same figures for both variants
    assert summary["antenna_violations"] == 0
    assert 0 < summary["worst_delay_ns"] < period() and summary["power_w"] > 0
    assert 0 < summary["logic_area_um2"] <= summary["cell_area_um2"] <= summary["die_um2"]
    return summary


# ------------------------------------------------------------------ the spec, changed on a copy of the run
def run_copy(variant, dest):
    """The run's SDCs, final netlist, stage logs, RC script and OpenRCX rules under dest, the logs'
    paths into the run moved to dest.  Returns {key: file} of the files the plants change."""
    root, nick = block.run_root(variant), block.nickname(variant)
    (res, logs), (cres, clogs) = blockspec.run_dirs(root, nick), blockspec.run_dirs(dest, nick)
    if dest.exists():
        shutil.rmtree(dest)
    for d in (cres, clogs, dest / "platform"):
        d.mkdir(parents=True)
    for f in [*res.glob("*.sdc"), res / "6_final.v"]:
        shutil.copy2(f, cres / f.name)
    for f in logs.glob("*.log"):
        (clogs / f.name).write_text(f.read_text(errors="replace").replace(str(root), str(dest)))
    spec = blockspec.load()
    rc = spec["rc_corners"]["platform"]
    for name in (rc["set_rc"], rc["rcx_rules"]):
        shutil.copy2(root / "platform" / name, dest / "platform" / name)
    return {"sdc": cres / "6_final.sdc", "place_sdc": cres / "3_place.sdc", "log": clogs / "6_report.log",
            "rc": dest / "platform" / rc["set_rc"], "rcx": dest / "platform" / rc["rcx_rules"]}


def sub(pattern, repl):
    """A plant: the first match of pattern replaced (a plant that matches nothing is an error)."""
    def f(text):
        new, n = re.subn(pattern, repl, text, count=1, flags=re.M)
        assert n == 1, f"plant pattern {pattern!r} matched nothing"
        return new
    return f


def append(line):
    return lambda text: text + line + "\n"


def scale(cmd_re, opt, factor=1.01):
    """A plant on the RC script: the number after opt on the first line matching cmd_re, times factor."""
    def f(text):
        m = re.search(rf"^{cmd_re}.*$", text, re.M)
        assert m, f"no line {cmd_re!r}"
        line = m.group(0)
        w = line.split()
        i = w.index(opt) + 1
        w[i] = repr(float(w[i]) * factor)
        return text.replace(line, " ".join(w), 1)
    return f


def spec_plants(variant):
    """(what was planted, file key, change, words the check's line must hold)."""
    spec = blockspec.load()
    libs = {c: str(p) for c, p in block.lib_files(variant).items()}
    plants = [
        ("clock period 2.0 -> 2.001 ns", "sdc", sub(r"-period 2\.0000", "-period 2.0010"), "clocks"),
        ("clock period changed in a stage's SDC (3_place.sdc)", "place_sdc", sub(r"-period 2\.0000", "-period 1.9990"),
         "3_place.sdc: clocks"),
        ("input delay of a0 0 -> 0.001 ns", "sdc", sub(r"^set_input_delay 0\.0000 (.*\{a0\}\])$", r"set_input_delay 0.0010 \1"),
         "input delay (ns) of a0 "),
        ("output delay of p 0 -> 0.001 ns", "sdc", sub(r"^set_output_delay 0\.0000 (.*\{p\}\])$", r"set_output_delay 0.0010 \1"),
         "output delay (ns) of p "),
        ("input transition of a0 0.1 -> 0.101 ns", "sdc", sub(r"^set_input_transition 0\.1000 (.*\{a0\}\])$",
                                                              r"set_input_transition 0.1010 \1"), "input transition (ns) of a0 "),
        ("input transition of a3n removed", "sdc", sub(r"^set_input_transition .*\{a3n\}\]\n", ""),
         "input transition (ns) of a3n is not set"),
        ("output load of p 0.005 -> 0.0051 pF", "sdc", sub(r"^set_load -pin_load 0\.0050 (.*\{p\}\])$",
                                                            r"set_load -pin_load 0.0051 \1"), "output load (pF) of p "),
        ("timing derate early 1.0 -> 0.99", "sdc", append("set_timing_derate -early 0.9900"), "timing derate -early"),
        ("timing derate late 1.0 -> 1.01", "sdc", append("set_timing_derate -late 1.0100"), "timing derate -late"),
        ("max transition 0.6 -> 0.601 ns", "sdc", sub(r"^set_max_transition 0\.6000", "set_max_transition 0.6010"),
         "max transition (ns) 0.601"),
        ("max capacitance 0.06 -> 0.0601 pF", "sdc", sub(r"^set_max_capacitance 0\.0600", "set_max_capacitance 0.0601"),
         "max capacitance (pF) 0.0601"),
        ("max fanout 8 -> 9", "sdc", sub(r"^set_max_fanout 8\.0000", "set_max_fanout 9.0000"), "max fanout 9"),
        ("a false path added to the SDC", "sdc", append("set_false_path -from [get_ports {a0}]"),
         "a constraint the spec does not hold: set_false_path"),
        ("typ corner read the slow Liberty", "log", sub(rf"^read_liberty -corner typ {re.escape(libs['typ'])}$",
                                                        f"read_liberty -corner typ {libs['slow']}"), "Liberty read per corner"),
        ("slow corner read the typ Liberty", "log", sub(rf"^read_liberty -corner slow {re.escape(libs['slow'])}$",
                                                        f"read_liberty -corner slow {libs['typ']}"), "Liberty read per corner"),
        ("no analysis corners (one Liberty, no -corner)", "log",
         lambda t: sub(rf"^read_liberty -corner slow .*\n", "")(sub(r"^read_liberty -corner typ ", "read_liberty ")(t)),
         "Liberty read per corner {'(no corner)'"),
        ("another RC script after the SDC (LAYER_PARASITICS_FILE)", "log", sub(r"^source (\S+)/setRC\.tcl$", r"source \1/other_rc.tcl"),
         "after the SDC it sourced"),
        ("a platform derate.tcl sourced after the SDC", "log", sub(r"^(read_sdc \S+)$", r"\1\nsource /x/platform/derate.tcl"),
         "derates set outside the SDC"),
        ("Metal2 r for the slow corner only", "rc", append(f"set_layer_rc -corner slow -layer Metal2 -resistance "
                                                            f"{spec['rc_corners']['platform']['layers']['Metal2']['r'] * 1.01!r} "
                                                            f"-capacitance {spec['rc_corners']['platform']['layers']['Metal2']['c']!r}"),
         "setRC.tcl (slow corner): layer Metal2 r"),
        ("OpenRCX rules changed (a line added)", "rcx", append("Metal 1 OVER 0"), "sha256"),
        ("OpenRCX rules of another file", "log", sub(r"Reading extraction model file (\S+)/rcx_patterns\.rules",
                                                    r"Reading extraction model file \1/other.rules"), "OpenRCX read rules"),
        ("OpenRCX model index 0 -> 1", "log", sub(r"ext_model_index 0", "ext_model_index 1"), "OpenRCX model index 1"),
    ]
    rc = spec["rc_corners"]["platform"]
    for layer in rc["layers"]:
        for q, opt in (("r", "-resistance"), ("c", "-capacitance")):
            plants.append((f"{layer} {q} x 1.01", "rc", scale(rf"set_layer_rc -layer {layer} ", opt), f"layer {layer} {q} "))
    for via in rc["vias"]:
        plants.append((f"{via} r x 1.01", "rc", scale(rf"set_layer_rc -via {via} ", "-resistance"), f"via {via} r "))
    for kind in rc["wire"]:
        for q, opt in (("r", "-resistance"), ("c", "-capacitance")):
            plants.append((f"wire {kind} {q} x 1.01", "rc", scale(rf"set_wire_rc -{kind} ", opt), f"wire {kind} {q} "))
    return plants


def planted_spec_changes(variant, dest, record_property):
    files = run_copy(variant, dest)
    assert block.check_spec(variant, root=dest) == [], "the copy of the run differs from the spec"
    for what, key, change, words in spec_plants(variant):
        good = files[key].read_text()
        files[key].write_text(change(good))
        try:
            bad = block.check_spec(variant, root=dest)
        finally:
            files[key].write_text(good)
        hits = [b for b in bad if words in b]
        assert hits, f"{variant}: planted '{what}' not caught (looked for {words!r}): {bad}"
        record_property("caught", f"block {variant} spec: {what} -> block spec check: {hits[0]}")


# ------------------------------------------------------------------ the timing gate at its limits
def timing_limits(variant, run_dir, record_property):
    """The gate on the spec as it is, then each limit: at it passes, one step past fails."""
    res = json.loads((block.run_root(variant) / "sta" / "result.json").read_text())
    assert res["failures"] == [], res
    spec = blockspec.load()
    r = res["result"]
    worst = min(r["setup"], key=lambda c: r["setup"][c][0])           # the corner of the worst slack
    limit_period = r["arrival_ns"][worst] + spec["output_delay_ns"]
    print(f"block {variant}: worst path {r['arrival_ns'][worst]:.4f} ns at {worst}; largest transition "
          f"{r['max_slew'][3]} ns, capacitance {r['max_capacitance'][3]} pF, fanout {r['max_fanout'][3]}")
    # one step past: 1 fs, 0.1 aF (far above the float resolution of OpenSTA's figures), one fanout
    cases = [("clock", "period_ns", limit_period, 1e-6, "setup slack", "period 1 fs under the worst path"),
             (None, "max_transition_ns", r["max_slew"][3], 1e-6, "max_slew", "max transition 1 fs under the largest"),
             (None, "max_capacitance_pf", r["max_capacitance"][3], 1e-7, "max_capacitance",
              "max capacitance 0.1 aF under the largest"),
             (None, "max_fanout", r["max_fanout"][3], 1, "max_fanout", "max fanout one under the largest")]
    for group, key, at, step, words, what in cases:
        for value, passes in ((at, True), (at - step, False)):
            s = json.loads(json.dumps(spec))
            (s[group] if group else s)[key] = value
            _, bad = block.sta(variant, sdc_text=blockspec.sdc(s), run_dir=run_dir / f"{key}_{'at' if passes else 'past'}")
            if passes:
                assert bad == [], f"{variant}: {key} = {value} (at the limit) fails the timing gate: {bad}"
            else:
                hits = [b for b in bad if words in b]
                assert hits, f"{variant}: {key} = {value} (past the limit) passes the timing gate: {bad}"
                record_property("caught", f"block {variant}: {what} -> block timing gate (OpenSTA): {hits[0]}")


def test_spec_values_fit_the_sdc(tmp_path):
    """A spec value with more decimals than write_sdc keeps stops with one line."""
    text = blockspec.SPEC_FILE.read_text().replace("output_load_pf: 0.005 ", "output_load_pf: 0.00512 ")
    assert text != blockspec.SPEC_FILE.read_text()
    (tmp_path / "s.yaml").write_text(text)
    r = subprocess.run([sys.executable, "-c", f"from kataloop import blockspec; blockspec.load({str(tmp_path / 's.yaml')!r})"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 2 and r.stderr.strip().splitlines() == [
        f"kataloop: error: block spec {tmp_path / 's.yaml'}: output_load_pf 0.00512 has more than the 4 decimals write_sdc keeps"]


def rewire_ip(cdl):
    out = []
    for line in cdl.splitlines(keepends=True):
        if line.startswith("Xip "):
            line = " ".join("zk" if t == "t" else t for t in line.split()) + "\n"
        out.append(line)
    return "".join(out)


LOGIC = {"kl_dxor2_1": 4, "kl_buf_1": 2, "kl_inv_1": 2, "kl_inv_2": 1, "kl_inv_4": 1, "kl_buf_2": 1,
         "kl_buf_4": 1, "kl_tiehi": 1, "kl_tielo": 1}          # block/design/kl_parity4.v


def test_block_on_kataloop(run_dir, record_property):
    s = run_variant("kl", "block", run_dir, record_property)
    m = s["masters"]
    assert set(m) == set(block.cell_names()), f"cells the block does not use: {set(block.cell_names()) - set(m)}"
    assert {k: v for k, v in m.items() if k in LOGIC} == LOGIC
    t = load()
    assert s["rows_with_taps"] == s["rows"] > 0
    assert s["rows_with_endcaps"] == s["rows"] and m[t.rowend.cell] == 2 * s["rows"]
    assert s["tap_between_um"] <= t.tap.max_spacing and s["tap_end_um"] <= t.tap.max_spacing / 2


def test_block_on_kit_library(run_dir, record_property):
    s = run_variant("kit", "block-kit", run_dir, record_property)
    m = s["masters"]
    assert all(k.startswith("sg13g2_") for k in m), m
    kit = {k.replace("kl_", "sg13g2_"): v for k, v in LOGIC.items() if k != "kl_dxor2_1"}
    kit["sg13g2_inv_1"] += 2 * LOGIC["kl_dxor2_1"]              # each dxor2: two a22oi_1 and two inv_1
    kit["sg13g2_a22oi_1"] = 2 * LOGIC["kl_dxor2_1"]
    assert {k: v for k, v in m.items() if k in kit} == kit, m
    assert s["rows_with_taps"] == 0                                     # the kit's cells tie their own wells


def test_lvs_decided_from_log_text():
    good = ("INFO : Congratulations! Netlists match.\n"
            "| Outcome          | Comparison mode: PASS (netlists match).   |\n")
    assert block.lvs_passed(good)
    assert not block.lvs_passed("ERROR : Netlists don't match\n| Outcome | Comparison mode: FAIL |\n")
    assert not block.lvs_passed("Selected IGNORE_TOP_PORTS_MISMATCH option:\n")     # no verdict at all
    assert not block.lvs_passed(good + "ERROR : Netlists don't match\n")


def test_platform_overlay_outside_flow_home(run_dir):
    need_flow()
    plan = block.make_platform("kl", run_dir / "platform")
    p = run_dir / "platform"
    assert not str(p.resolve()).startswith(str(block.flow_home().resolve()))
    t = load()
    # tracks: Metal1 every 0.42 on the cells' tracks, Metal2 every 0.48 at 0.24 from each site edge
    tracks = (p / "make_tracks.tcl").read_text()
    assert "make_tracks Metal1 -x_offset 0.240 -x_pitch 0.480 -y_offset 0.000 -y_pitch 0.420" in tracks
    assert "make_tracks Metal2 -x_offset 0.240 -x_pitch 0.480" in tracks
    # rails of the template's width, a VDD/VSS pair every two rows; stripes on a multiple of the row
    pdn = (p / "pdn.tcl").read_text()
    assert f"-layer {{Metal1}} -width {{{t.rails.width:.3f}}} -pitch {{{2 * t.site.height:.3f}}} -offset {{0}} -followpins" in pdn
    assert plan.row_h == t.site.height
    assert abs(plan.stripe_pitch / plan.row_h - round(plan.stripe_pitch / plan.row_h)) < 1e-9
    assert abs(plan.core_y0 / plan.row_h - round(plan.core_y0 / plan.row_h)) < 1e-9
    # the rows are longer than the tap spacing, so the tap script must put two or more in each
    assert plan.core_w > t.tap.max_spacing
    config = (p / "config.mk").read_text()
    for line in ("PLACE_SITE = kl_site", "FILL_CELLS = kl_fill_8 kl_fill_4 kl_fill_2 kl_fill_1",
                 "TIEHI_CELL_AND_PORT = kl_tiehi HI", "TIELO_CELL_AND_PORT = kl_tielo LO",
                 "ABC_DRIVER_CELL = kl_buf_1", "TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl",
                 "PRE_FILLCELL_TCL ?= $(PLATFORM_DIR)/decap.tcl",
                 "LIB_FILES = $(TYP_LIB_FILES)", "GDS_FILES = $(KL_GDS)"):
        assert line in config, line
    tap = (p / "tapcell.tcl").read_text()
    assert f"findMaster {t.tap.cell}" in tap and f"{t.tap.max_spacing:.3f}" in tap
    assert f"place_endcaps -left_edge {t.rowend.cell} -right_edge {t.rowend.cell}" in tap
    decap = (p / "decap.tcl").read_text()
    assert "foreach name {" + " ".join(t.decap.cells) + "}" in decap
    cdl = (p / "kataloop_sg13g2.cdl").read_text()
    for c in block.cell_names():
        assert f".SUBCKT {c} " in cdl
    # the .lyt names its map file by an absolute path inside the copy
    lyt = (p / "sg13g2.lyt").read_text()
    assert f"<map-file>{p / 'sg13g2.map'}</map-file>" in lyt and (p / "sg13g2.map").exists()
    # the kit's own platform folder is untouched by the overlay
    assert "CoreSite" in (block.flow_home() / "platforms" / "ihp-sg13g2" / "config.mk").read_text()
    assert "<map-file>sg13g2.map</map-file>" in (block.flow_home() / "platforms" / "ihp-sg13g2" / "sg13g2.lyt").read_text()
