"""The routed blocks: OpenROAD-flow-scripts places and routes each design of block/ on our library,
through a copy of the platform folder `make platform` writes (a folder that must stand alone), and the
same design on the kit's sg13g2_stdcell through a copy of the kit's own platform; the merged GDS passes
the kit's run_drc.py --no_density with zero errors and run_lvs.py matches (the platform's signoff.py),
and a damaged schematic does not match.

  kl_parity4  dual-rail, written as cell instances: every written instance survives synthesis and the flow as written
  kl_mag16    RTL, synthesised by the flow onto the library (NAND/NOR, ties by hilomap), ports buffered,
              the floorplan at 65 % counting row ends and taps; no switch turns off buffering or repair
  kl_mul8     RTL as kl_mag16: an 8 x 8 unsigned multiplier, some 1200 cells after synthesis, every cell of the library
              allowed (no DONT_USE_CELLS)

Each design's spec is a file (block/<design>/<design>.spec.yaml): each variant's test reads the SDC,
floorplan and flow settings its run used (every SDC a stage read, the Liberty each corner read, the RC
script and its numbers, the OpenRCX rules, the utilisation after the tap step) and compares them with the
spec; each value, changed on a copy of the run's files, is caught, and the utilisation passes at its
tolerance and fails just past it on both sides.  The timing gate (OpenSTA on the final netlist and SPEF,
every corner of the spec) passes at the limit -- a period equal to the worst path, a max transition,
capacitance or fanout equal to the largest of any pin -- and fails one step past it.

The routed netlist is simulated (iverilog, on the library's Verilog models) against the design's function
-- the RTL itself for kl_mag16 and kl_mul8, the parity for kl_parity4's valid inputs -- and a gate input tied to 0 in a
copy is caught; the summary's logic area and worst path agree with a second reading (the LEF's sizes times
the netlist's cells, the timing gate's own OpenSTA run) within 0.1 % and 1 ps, and just past either fails.

Each (design, variant) is one test (flow, spec, timing, DRC, LVS, report in order) so that pytest-xdist
never runs two flows on the same folder.  The flow runs through make, which reuses a result newer than its
sources.  A missing kit or tool fails the test with one line (the kit: 'nokit: ...'); nothing is skipped."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kataloop import block, blockspec, paths, platform
from kataloop.template import ROOT, load

TOOLS = ("make", "openroad", "yosys", "klayout", "iverilog", "vvp")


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


def make(target, *args):
    env = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", "2"))
    r = subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", target, *args], env=env,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    print(r.stdout[-4000:], r.stderr[-4000:])
    assert r.returncode == 0, f"make {target} failed:\n{(r.stdout + r.stderr)[-2000:]}"


def period(design):
    return blockspec.load(design)["clock"]["period_ns"]


def make_block(design, target):
    make(target, f"BLOCK={design}")


def run_variant(design, variant, run_dir, record_property):
    need_flow()
    prefix = "block" if variant == "kl" else "block-kit"
    make_block(design, prefix)
    root = block.run_root(design, variant)
    summary = json.loads((root / "summary.json").read_text())
    print(json.dumps(summary, indent=1))
    # what the run used is the spec, and every value changed on a copy of its files is caught
    assert block.check_spec(design, variant) == [], f"the {design} {variant} run differs from the spec"
    planted_spec_changes(design, variant, run_dir / "run_copy", record_property)
    # the timing gate on the routed result, and its limits
    make_block(design, f"{prefix}-sta")
    timing_limits(design, variant, run_dir / "sta", record_property)
    make_block(design, f"{prefix}-drc")
    drc = json.loads((root / "drc" / "result.json").read_text())
    assert drc["errors"] == 0, f"block DRC: {drc}"
    make_block(design, f"{prefix}-lvs")
    lvs = json.loads((root / "lvs" / "result.json").read_text())
    assert lvs["match"], f"block LVS does not match (see {root / 'lvs'})"
    # damage: a buffer's input tied to VSS in the block's schematic must not match
    what, damage = buffer_input_to_vss(design, variant)
    r = block.signoff(design, variant, "lvs", damage=damage)
    assert not r["match"], f"block LVS missed a damaged schematic: {what}"
    record_property("caught", f"block {design} {variant}: {what} -> block LVS (run_lvs.py): netlists don't match")
    # the same figures for both variants, and the report with the verdicts
    assert summary["antenna_violations"] == 0
    assert 0 < summary["worst_delay_ns"] < period(design) and summary["power_w"] > 0
    assert 0 < summary["logic_area_um2"] <= summary["cell_area_um2"] <= summary["die_um2"]
    make_block(design, "block-report")
    report = block.report_file(design).read_text()
    col = ["kataloop_sg13g2", "sg13g2_stdcell"][variant == "kit"]
    assert col in report and "| DRC (run_drc.py --no_density) |" in report
    record_property("block", f"{design} on {col}: utilisation {summary['floorplan_utilization']:.1f} % after the tap "
                    f"step; logic area {summary['logic_area_um2']:.1f} um2; worst path {summary['worst_delay_ns']:.3f} ns "
                    f"(typ); power {summary['power_w'] * 1e6:.2f} uW; DRC {drc['errors']} errors; LVS match")
    return summary


def buffer_input_to_vss(design, variant):
    """(what, damage): the first port buffer of the block's CDL with its input net replaced by VSS."""
    masters = block.masters_cdl(design, variant).read_text()
    buf = "kl_buf_1" if variant == "kl" else "sg13g2_buf_1"
    ports = re.search(rf"^\.SUBCKT {buf} (.*)$", masters, re.M | re.I).group(1).split()
    k = ports.index("A")

    def damage(cdl):
        out, done = [], False
        for line in cdl.splitlines(keepends=True):
            w = line.split()
            if not done and w and w[0].startswith("X") and w[-1] == buf:
                w[1 + k] = "VSS"
                line, done = " ".join(w) + "\n", True
            out.append(line)
        return "".join(out)
    return f"the input of the first {buf} tied to VSS in the schematic", damage


# ------------------------------------------------------------------ the spec, changed on a copy of the run
def run_copy(design, variant, dest):
    """The run's SDCs, final netlist, stage logs, floorplan measure, RC script and OpenRCX rules under
    dest, the logs' paths into the run moved to dest.  Returns {key: file} of the files the plants change."""
    root, nick = block.run_root(design, variant), block.nickname(design, variant)
    (res, logs), (cres, clogs) = blockspec.run_dirs(root, nick, variant), blockspec.run_dirs(dest, nick, variant)
    if dest.exists():
        shutil.rmtree(dest)
    for d in (cres, clogs, dest / "platform"):
        d.mkdir(parents=True)
    for f in [*res.glob("*.sdc"), res / "6_final.v"]:
        shutil.copy2(f, cres / f.name)
    for f in logs.glob("*.log"):
        (clogs / f.name).write_text(f.read_text(errors="replace").replace(str(root), str(dest)))
    shutil.copy2(root / "floorplan.json", dest / "floorplan.json")
    spec = blockspec.load(design)
    rc = spec["rc_corners"]["platform"]
    for name in (rc["set_rc"], rc["rcx_rules"]):
        shutil.copy2(block.platform_dir(design, variant) / name, dest / "platform" / name)
    return {"sdc": cres / "6_final.sdc", "place_sdc": cres / "3_place.sdc", "log": clogs / "6_report.log",
            "rc": dest / "platform" / rc["set_rc"], "rcx": dest / "platform" / rc["rcx_rules"],
            "floorplan": dest / "floorplan.json"}


def check_copy(design, variant, dest):
    """The spec check on a copy of the run (its logs name the copy's platform files and Liberty)."""
    bspec = blockspec.load(design)
    u = blockspec.used(dest, block.nickname(design, variant), variant)
    return blockspec.compare(bspec, u, variant, dest, dest / "platform" / "lib", dest / "platform")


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


def floorplan_plants(spec, fp_used):
    """The floorplan at and just past the spec's limits: (what, change of floorplan.json, passes)."""
    fp = spec["floorplan"]

    def setting(**kw):
        return lambda text: json.dumps(dict(json.loads(text), **kw))
    if "core_utilization" in fp:
        u, tol = fp["core_utilization"], fp["utilization_tol"]
        return [(f"utilisation {v:.3f} %", setting(utilization=v), ok)
                for v, ok in ((u + tol, True), (u - tol, True), (u + tol + 0.001, False), (u - tol - 0.001, False))]
    return [("one row more", setting(rows=fp_used["rows"] + 1), False),
            ("one site narrower", setting(core_w_um=round(fp_used["core_w_um"] - blockspec.SITE_W, 3)), False)]


def spec_plants(design, variant, ports, dest):
    """(what was planted, file key, change, words the check's line must hold) on the run's copy in dest."""
    spec = blockspec.load(design)
    libs = {c: str(p) for c, p in blockspec.liberty(spec, variant, dest / "platform" / "lib").items()}
    i0, i1, o0 = ports["inputs"][0], ports["inputs"][-1], ports["outputs"][0]
    q = re.escape
    period = f"{spec['clock']['period_ns']:.4f}"
    plants = [
        (f"clock period {period} -> +1 ps", "sdc", sub(rf"-period {q(period)}", f"-period {float(period) + 0.001:.4f}"), "clocks"),
        ("clock period changed in a stage's SDC (3_place.sdc)", "place_sdc",
         sub(rf"-period {q(period)}", f"-period {float(period) - 0.001:.4f}"), "3_place.sdc: clocks"),
        (f"input delay of {i0} 0 -> 0.001 ns", "sdc", sub(rf"^set_input_delay 0\.0000 (.*\{{{q(i0)}\}}\])$", r"set_input_delay 0.0010 \1"),
         f"input delay (ns) of {i0} "),
        (f"output delay of {o0} 0 -> 0.001 ns", "sdc", sub(rf"^set_output_delay 0\.0000 (.*\{{{q(o0)}\}}\])$", r"set_output_delay 0.0010 \1"),
         f"output delay (ns) of {o0} "),
        (f"input transition of {i0} 0.1 -> 0.101 ns", "sdc", sub(rf"^set_input_transition 0\.1000 (.*\{{{q(i0)}\}}\])$",
                                                                  r"set_input_transition 0.1010 \1"), f"input transition (ns) of {i0} "),
        (f"input transition of {i1} removed", "sdc", sub(rf"^set_input_transition .*\{{{q(i1)}\}}\]\n", ""),
         f"input transition (ns) of {i1} is not set"),
        (f"output load of {o0} 0.005 -> 0.0051 pF", "sdc", sub(rf"^set_load -pin_load 0\.0050 (.*\{{{q(o0)}\}}\])$",
                                                                r"set_load -pin_load 0.0051 \1"), f"output load (pF) of {o0} "),
        ("timing derate early 1.0 -> 0.99", "sdc", append("set_timing_derate -early 0.9900"), "timing derate -early"),
        ("timing derate late 1.0 -> 1.01", "sdc", append("set_timing_derate -late 1.0100"), "timing derate -late"),
        ("max transition 0.6 -> 0.601 ns", "sdc", sub(r"^set_max_transition 0\.6000", "set_max_transition 0.6010"),
         "max transition (ns) 0.601"),
        ("max capacitance 0.06 -> 0.0601 pF", "sdc", sub(r"^set_max_capacitance 0\.0600", "set_max_capacitance 0.0601"),
         "max capacitance (pF) 0.0601"),
        ("max fanout 8 -> 9", "sdc", sub(r"^set_max_fanout 8\.0000", "set_max_fanout 9.0000"), "max fanout 9"),
        ("a false path added to the SDC", "sdc", append(f"set_false_path -from [get_ports {{{i0}}}]"),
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
    for what, change, passes in floorplan_plants(spec, None if "core_utilization" in spec["floorplan"] else
                                                 json.loads((block.run_root(design, variant) / "floorplan.json").read_text())):
        plants.append((f"floorplan: {what}", "floorplan", change, None if passes else "floorplan: "))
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


def planted_spec_changes(design, variant, dest, record_property):
    files = run_copy(design, variant, dest)
    assert check_copy(design, variant, dest) == [], "the copy of the run differs from the spec"
    ports = blockspec.verilog_ports(files["sdc"].with_name("6_final.v").read_text())
    for what, key, change, words in spec_plants(design, variant, ports, dest):
        good = files[key].read_text()
        files[key].write_text(change(good))
        try:
            bad = check_copy(design, variant, dest)
        finally:
            files[key].write_text(good)
        if words is None:                       # a case at the limit: it passes
            assert bad == [], f"{design} {variant}: '{what}' (at the limit) fails the spec check: {bad}"
            continue
        hits = [b for b in bad if words in b]
        assert hits, f"{design} {variant}: planted '{what}' not caught (looked for {words!r}): {bad}"
        record_property("caught", f"block {design} {variant} spec: {what} -> block spec check: {hits[0]}")


# ------------------------------------------------------------------ the timing gate at its limits
def timing_limits(design, variant, run_dir, record_property):
    """The gate on the spec as it is, then each limit: at it passes, one step past fails."""
    res = json.loads((block.run_root(design, variant) / "sta" / "result.json").read_text())
    assert res["failures"] == [], res
    spec = blockspec.load(design)
    r = res["result"]
    worst = min(r["setup"], key=lambda c: r["setup"][c][0])           # the corner of the worst slack
    limit_period = r["arrival_ns"][worst] + spec["output_delay_ns"]
    print(f"block {design} {variant}: worst path {r['arrival_ns'][worst]:.4f} ns at {worst}; largest transition "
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
            _, bad = block.sta(design, variant, sdc_text=blockspec.sdc(s), run_dir=run_dir / f"{key}_{'at' if passes else 'past'}")
            if passes:
                assert bad == [], f"{design} {variant}: {key} = {value} (at the limit) fails the timing gate: {bad}"
            else:
                hits = [b for b in bad if words in b]
                assert hits, f"{design} {variant}: {key} = {value} (past the limit) passes the timing gate: {bad}"
                record_property("caught", f"block {design} {variant}: {what} -> block timing gate (OpenSTA): {hits[0]}")


def test_spec_values_fit_the_sdc(tmp_path):
    """A spec value with more decimals than write_sdc keeps stops with one line."""
    good = blockspec.spec_file("kl_parity4").read_text()
    text = good.replace("output_load_pf: 0.005 ", "output_load_pf: 0.00512 ")
    assert text != good
    (tmp_path / "s.yaml").write_text(text)
    r = subprocess.run([sys.executable, "-c", f"from kataloop import blockspec; blockspec.load({str(tmp_path / 's.yaml')!r})"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 2 and r.stderr.strip().splitlines() == [
        f"kataloop: error: block spec {tmp_path / 's.yaml'}: output_load_pf 0.00512 has more than the 4 decimals write_sdc keeps"]


# ------------------------------------------------------------------ the designs
INSTANCE_RE = re.compile(r"^\s*(?:\(\*[^*]*\*\)\s*)?((?:kl|sg13g2)_\w+)\s+\\?(\S+)\s*\(", re.M)


def instances(path):
    """{instance: cell} of a Verilog netlist (cells of our library or the kit's)."""
    return {m.group(2): m.group(1) for m in INSTANCE_RE.finditer(Path(path).read_text())}


def kept_as_written(design, variant):
    """Every instance of the hand netlist is in the synthesised and in the final netlist, as written."""
    src = "kl_parity4.v" if variant == "kl" else "kl_parity4_kit.v"
    hand = instances(BLOCK_DIR / design / src)
    res = block.results_dir(design, variant)
    for stage in ("1_2_yosys.v", "6_final.v"):
        got = instances(res / stage)
        lost = {i: c for i, c in hand.items() if got.get(i) != c}
        assert not lost, f"{design} {variant}: {stage} lost or changed the written instances {lost}"
    return hand


BLOCK_DIR = ROOT / "block"
MAPPED = {"kl_nand2_1", "kl_nor2_1"}           # cells only synthesis brings in (kl_mag16, kl_mul8)
RTL_BLOCKS = ("kl_mag16", "kl_mul8")           # synthesised by the flow, nothing of it switched off
# switches that would turn off buffering, repair or tie insertion, or skip synthesis
SWITCHES_OFF = re.compile(r"^\s*export\s+(SKIP_\w+|DONT_BUFFER_PORTS|REMOVE_ABC_BUFFERS|SYNTH_NETLIST_FILES|"
                          r"GPL_TIMING_DRIVEN|TNS_END_PERCENT|PRE_RESIZE_TCL|PRE_CTS_TCL)\b.*$", re.M)


def switched_off(*texts):
    return [m.group(0).strip() for t in texts for m in SWITCHES_OFF.finditer(t)]


# a cell kept out of synthesis or repair: the RTL blocks allow every cell of the library
DONT_USE = re.compile(r"^\s*export\s+DONT_USE_CELLS\b.*$", re.M)


def kept_out(*texts):
    return [m.group(0).strip() for t in texts for m in DONT_USE.finditer(t)]


@pytest.mark.parametrize("design", RTL_BLOCKS)
def test_rtl_block_switches_nothing_off(design, record_property):
    """The RTL block's configs and the platform's switch off no buffering, repair, tie insertion or
    synthesis, and the block's configs keep no cell out (DONT_USE_CELLS); each such switch added to a
    copy is caught."""
    texts = [(BLOCK_DIR / design / "config_kl.mk").read_text(), (BLOCK_DIR / "platform" / "config.mk").read_text()]
    assert switched_off(*texts) == []
    assert "export DONT_USE_CELLS ?=\n" in texts[1]                   # the platform's list is empty
    configs = [(BLOCK_DIR / design / f"config_{v}.mk").read_text() for v in block.VARIANTS]
    assert kept_out(*configs) == []
    for line in ("export SKIP_CTS_REPAIR_TIMING = 1", "export DONT_BUFFER_PORTS = 1", "export REMOVE_ABC_BUFFERS = 1",
                 "export SKIP_REPAIR_TIE_FANOUT = 1", "export SYNTH_NETLIST_FILES = x.v", "export GPL_TIMING_DRIVEN = 0",
                 "export PRE_RESIZE_TCL = no_buffer.tcl", "export SKIP_ANTENNA_REPAIR = 1"):
        hits = switched_off(texts[0] + line + "\n", texts[1])
        assert hits == [line], line
        record_property("caught", f"block {design} config: '{line}' added -> the switched-off check: {hits[0]}")
    line = "export DONT_USE_CELLS = kl_buf_2"
    hits = kept_out(configs[0] + line + "\n")
    assert hits == [line]
    record_property("caught", f"block {design} config: '{line}' added -> the every-cell-allowed check: {hits[0]}")


def test_blocks_use_every_cell():
    """kl_parity4 instantiates every cell but those only synthesis brings in (MAPPED, which kl_mag16's
    test requires), and the platform adds the physical ones: together the blocks route every cell."""
    hand = set(instances(BLOCK_DIR / "kl_parity4" / "kl_parity4.v").values())
    from kataloop import spec
    physical = {c for c in spec.names() if spec.load_cell(c).kind in ("tap", "endcap", "fill", "decap")}
    assert hand | physical | MAPPED == set(spec.names()), set(spec.names()) - (hand | physical | MAPPED)


def check_rows_and_taps(s):
    t = load()
    m = s["masters"]
    assert s["rows_with_taps"] == s["rows"] > 0
    assert s["rows_with_endcaps"] == s["rows"] and m[t.rowend.cell] == 2 * s["rows"]
    assert s["tap_between_um"] <= t.tap.max_spacing and s["tap_end_um"] <= t.tap.max_spacing / 2
    assert s["logic_beside_endcaps"] >= 0


def check_platform_copy(design):
    """The kl run read a copy of the platform, which stands alone."""
    p = block.platform_dir(design, "kl")
    assert not p.is_symlink() and p.resolve() != platform.default_dest().resolve()
    assert platform.standalone_problems(p) == []
    assert (p / "MANIFEST").read_text() == (platform.default_dest() / "MANIFEST").read_text()


# ------------------------------------------------------------------ the routed netlist simulated against its function
TESTBENCH = """\
`timescale 1ns/1ps
module tb;
  reg [{nin}:0] x;
  wire [{nout}:0] got, want;
  {dut} dut ({dut_ports});
  {ref} golden ({ref_ports});
  integer i, bad, seed;
  reg [31:0] r;
  initial begin
    bad = 0; seed = 1;
    for (i = 0; i < {n}; i = i + 1) begin
      r = $random(seed);
      x = {vector};
      #20;
      if (got !== want) begin
        bad = bad + 1;
        if (bad <= 3) $display("MISMATCH in=%h got=%b want=%b", x, got, want);
      end
    end
    $display("VECTORS %0d MISMATCHES %0d", {n}, bad);
    $finish;
  end
endmodule
"""
# per design: the reference (the RTL, or the function a hand netlist is for), the input vector, the ports
SIM = {
    "kl_mag16": {
        "ref": lambda: (BLOCK_DIR / "kl_mag16" / "kl_mag16.v").read_text().replace("module kl_mag16 ", "module kl_mag16_ref "),
        "nin": 31, "nout": 6, "n": 3000,
        # random pairs, equal pairs and pairs one bit apart
        "vector": "(i % 3 == 0) ? {r[15:0], r[15:0]} : (i % 3 == 1) ? r : {r[15:0] ^ (16'h1 << (i % 16)), r[15:0]}",
        "ports": ".a(x[31:16]), .b(x[15:0]), .gt(%(o)s[6]), .eq(%(o)s[5]), .lt(%(o)s[4]), .id(%(o)s[3:0])",
    },
    "kl_mul8": {
        "ref": lambda: (BLOCK_DIR / "kl_mul8" / "kl_mul8.v").read_text().replace("module kl_mul8 ", "module kl_mul8_ref "),
        "nin": 15, "nout": 19, "n": 4000,
        # random pairs, pairs with one operand all ones (the longest carries) and pairs with both top bits set
        "vector": "(i % 4 == 0) ? {r[7:0], 8'hff} : (i % 4 == 1) ? {8'hff, r[7:0]} : (i % 4 == 2) ? (r[15:0] | 16'h8080) : r[15:0]",
        "ports": ".a(x[15:8]), .b(x[7:0]), .p(%(o)s[19:4]), .id(%(o)s[3:0])",
    },
    "kl_parity4": {
        "ref": lambda: ("module kl_parity4_ref (input a0, a0n, a1, a1n, a2, a2n, a3, a3n, output p, pn);\n"
                        "  assign p = a0 ^ a1 ^ a2 ^ a3;\n  assign pn = ~p;\nendmodule\n"),
        "nin": 3, "nout": 1, "n": 64,
        "vector": "i[3:0]",               # every valid input (each pair a, ~a), four times
        "ports": None,
    },
}


def simulate(design, variant, run_dir, netlist_text=None):
    """iverilog: the routed netlist (6_final.v) on the library's Verilog models against the reference,
    every vector; returns (vectors, mismatches, the first mismatch lines)."""
    sim = SIM[design]
    models = (block.platform_dir(design, variant) / "verilog" / "kataloop_sg13g2.v" if variant == "kl" else
              block.flow_home() / "platforms" / "ihp-sg13g2" / "verilog" / "sg13g2_stdcell.v")
    run_dir.mkdir(parents=True, exist_ok=True)
    net = run_dir / "netlist.v"
    net.write_text(netlist_text or (block.results_dir(design, variant) / "6_final.v").read_text())
    (run_dir / "ref.v").write_text(sim["ref"]())
    if design == "kl_parity4":
        pairs = ", ".join(f".a{k}(x[{k}]), .a{k}n(~x[{k}])" for k in range(4))
        dut_ports, ref_ports = (f"{pairs}, .p({o}[1]), .pn({o}[0])" for o in ("got", "want"))
    else:
        dut_ports, ref_ports = (sim["ports"] % {"o": o} for o in ("got", "want"))
    (run_dir / "tb.v").write_text(TESTBENCH.format(nin=sim["nin"], nout=sim["nout"], n=sim["n"], vector=sim["vector"],
                                                   dut=design, ref=f"{design}_ref", dut_ports=dut_ports, ref_ports=ref_ports))
    r = subprocess.run(["iverilog", "-g2012", "-o", str(run_dir / "sim.vvp"), str(run_dir / "tb.v"), str(net),
                        str(run_dir / "ref.v"), str(models)], capture_output=True, text=True, cwd=run_dir)
    assert r.returncode == 0, f"iverilog failed: {r.stderr[-1500:]}"
    r = subprocess.run(["vvp", "-n", str(run_dir / "sim.vvp")], capture_output=True, text=True, cwd=run_dir)
    m = re.search(r"VECTORS (\d+) MISMATCHES (\d+)", r.stdout)
    assert m, f"the simulation gave no verdict: {r.stdout[-800:]} {r.stderr[-800:]}"
    return int(m.group(1)), int(m.group(2)), [l for l in r.stdout.splitlines() if l.startswith("MISMATCH")]


def check_function(design, variant, run_dir, record_property):
    """The routed netlist does its function on every vector; a gate input tied to 0 in a copy is caught."""
    n, bad, lines = simulate(design, variant, run_dir / "sim")
    assert n > 0 and bad == 0, f"{design} {variant}: the routed netlist differs from its function: {lines}"
    text = (block.results_dir(design, variant) / "6_final.v").read_text()
    gate = next((g for g in re.finditer(r"^\s*(kl|sg13g2)_(nand2|nor2|dxor2|buf)_1\s+\S+\s*\(([^;]*)\);", text, re.M | re.S)
                 if re.search(r"\.A\(\w+\)", g.group(3))), None)
    assert gate, "no gate with an input A in the netlist to damage"
    pin = re.search(r"\.A\((\w+)\)", gate.group(3))
    at = gate.start(3) + pin.start(1)
    damaged = text[:at] + "1'b0" + text[gate.start(3) + pin.end(1):]
    n, bad, lines = simulate(design, variant, run_dir / "sim_damaged", damaged)
    what = f"input A of the first {gate.group(1)}_{gate.group(2)}_1 tied to 0 in the routed netlist"
    assert bad > 0, f"{design} {variant}: {what}: not caught by {n} vectors"
    record_property("caught", f"block {design} {variant}: {what} -> gate-level simulation against the function: "
                    f"{bad} of {n} vectors wrong ({lines[0]})")


AREA_TOL = 1e-3         # relative, logic area
DELAY_TOL = 0.001       # ns, worst path


def figure_problems(design, variant, summary):
    """The summary's figures against a second reading: the logic area from the LEF's sizes and the final
    netlist's cells, the worst path from the timing gate's own OpenSTA run (typical corner)."""
    sizes = block.cell_areas(design, variant)
    area = sum(sizes[c] for c in instances(block.results_dir(design, variant) / "6_final.v").values())
    sta = json.loads((block.run_root(design, variant) / "sta" / "result.json").read_text())["result"]
    bad = []
    if abs(area - summary["logic_area_um2"]) > AREA_TOL * area:
        bad.append(f"logic area {summary['logic_area_um2']} um2, the netlist's cells make {area:.3f}")
    if abs(sta["arrival_ns"]["typ"] - summary["worst_delay_ns"]) > DELAY_TOL:
        bad.append(f"worst path {summary['worst_delay_ns']} ns, the timing gate's is {sta['arrival_ns']['typ']}")
    return bad


def check_figures(design, variant, summary, record_property):
    """The figures agree; each off by just past its tolerance (either way) is caught, just within passes."""
    assert figure_problems(design, variant, summary) == []
    for key, tol, rel in (("logic_area_um2", AREA_TOL, True), ("worst_delay_ns", DELAY_TOL, False)):
        for sign in (1, -1):
            for k, passes in ((0.9, True), (1.1, False)):
                s = dict(summary)
                s[key] = summary[key] * (1 + sign * k * tol) if rel else summary[key] + sign * k * tol
                bad = figure_problems(design, variant, s)
                assert (bad == []) == passes, (key, sign, k, bad)
                if not passes and sign == 1:
                    record_property("caught", f"block {design} {variant}: {key} {1.1 * tol:g}{' x' if rel else ' ns'} "
                                    f"over -> second reading of the figures: {bad[0]}")


def test_block_kl_parity4_on_kataloop(run_dir, record_property):
    s = run_variant("kl_parity4", "kl", run_dir, record_property)
    check_function("kl_parity4", "kl", run_dir, record_property)
    check_figures("kl_parity4", "kl", s, record_property)
    check_platform_copy("kl_parity4")
    hand = kept_as_written("kl_parity4", "kl")
    m = s["masters"]
    from kataloop import spec
    assert set(m) | MAPPED == set(spec.names()), f"cells the block does not use: {set(spec.names()) - set(m) - MAPPED}"
    assert sum(1 for c in hand.values() if c == "kl_dxor2_1") == m["kl_dxor2_1"] == 4
    check_rows_and_taps(s)


def check_rtl_block_on_kataloop(design, run_dir, record_property):
    """An RTL block on our library: the flow, spec, timing gate, DRC, LVS, function and figures, then what
    synthesis and the flow made of it."""
    s = run_variant(design, "kl", run_dir, record_property)
    check_function(design, "kl", run_dir, record_property)
    check_figures(design, "kl", s, record_property)
    check_platform_copy(design)
    m = s["masters"]
    t = load()
    # synthesis mapped the RTL onto the library (ties from hilomap), placement buffered the ports
    assert MAPPED <= set(m) and {"kl_tiehi", "kl_tielo"} <= set(m), m
    assert all(k.startswith("kl_") for k in m) and any(k.startswith("kl_buf_") for k in m), m
    assert {t.tap.cell, t.rowend.cell} <= set(m) and set(t.decap.cells) & set(m), m
    logs = block.logs_dir(design, "kl")
    assert "Perform port buffering..." in (logs / "3_3_place_gp.log").read_text()
    assert "Repair tie lo fanout..." in (logs / "2_1_floorplan.log").read_text()
    fp = (logs / "2_1_floorplan.log").read_text()
    assert "kataloop: CORE_UTILIZATION 65 counting row ends and taps" in fp, "the platform's floorplan hook did not run"
    check_rows_and_taps(s)
    return s


def test_block_kl_mag16_on_kataloop(run_dir, record_property):
    check_rtl_block_on_kataloop("kl_mag16", run_dir, record_property)


def test_block_kl_mul8_on_kataloop(run_dir, record_property):
    """The arithmetic block: some 1200 cells after synthesis at 65 %, every cell of the library allowed."""
    check_rtl_block_on_kataloop("kl_mul8", run_dir, record_property)
    # kl_buf_2 in the routed block: its in-cell Metal2 once made detailed routing stall at its instances, and
    # the spec's period is tight enough that the flow's timing repair puts it in; without one, this test
    # would no longer show that kl_buf_2 routes in a block (then tighten the period in kl_mul8.spec.yaml)
    cells = instances(block.results_dir("kl_mul8", "kl") / "6_final.v").values()
    n = sum(1 for c in cells if c == "kl_buf_2")
    assert n >= 1, "no kl_buf_2 in kl_mul8's final netlist: the block no longer routes kl_buf_2"
    record_property("block", f"kl_mul8 on kataloop_sg13g2: {n} kl_buf_2 in the final netlist, routed, DRC 0, LVS match")


def test_block_kl_parity4_on_kit(run_dir, record_property):
    s = run_variant("kl_parity4", "kit", run_dir, record_property)
    check_function("kl_parity4", "kit", run_dir, record_property)
    check_figures("kl_parity4", "kit", s, record_property)
    kept_as_written("kl_parity4", "kit")
    assert all(k.startswith("sg13g2_") for k in s["masters"]), s["masters"]
    assert s["rows_with_taps"] == 0                                     # the kit's cells tie their own wells


def test_block_kl_mag16_on_kit(run_dir, record_property):
    s = run_variant("kl_mag16", "kit", run_dir, record_property)
    check_function("kl_mag16", "kit", run_dir, record_property)
    check_figures("kl_mag16", "kit", s, record_property)
    assert all(k.startswith("sg13g2_") for k in s["masters"]), s["masters"]


def test_block_kl_mul8_on_kit(run_dir, record_property):
    s = run_variant("kl_mul8", "kit", run_dir, record_property)
    check_function("kl_mul8", "kit", run_dir, record_property)
    check_figures("kl_mul8", "kit", s, record_property)
    assert all(k.startswith("sg13g2_") for k in s["masters"]), s["masters"]


def test_lvs_decided_from_log_text():
    good = ("INFO : Congratulations! Netlists match.\n"
            "| Outcome          | Comparison mode: PASS (netlists match).   |\n")
    assert block.lvs_passed(good)
    assert not block.lvs_passed("ERROR : Netlists don't match\n| Outcome | Comparison mode: FAIL |\n")
    assert not block.lvs_passed("Selected IGNORE_TOP_PORTS_MISMATCH option:\n")     # no verdict at all
    assert not block.lvs_passed(good + "ERROR : Netlists don't match\n")


def test_platform_files(run_dir):
    """The platform `make platform` writes: the template's tracks, grid, taps and decaps; the views."""
    need_flow()
    p, _ = platform.build(run_dir / "kataloop_sg13g2")
    assert not str(p.resolve()).startswith(str(block.flow_home().resolve()))
    t = load()
    # tracks: Metal1 every 0.42 on the cells' tracks, Metal2 every 0.48 at 0.24 from each site edge, from
    # the first row's origin
    tracks = (p / "make_tracks.tcl").read_text()
    assert "[kl_track_offset [lindex $kl_origin 0] 0.240 0.480]" in tracks
    assert "[kl_track_offset [lindex $kl_origin 1] 0.420 0.420]" in tracks
    assert "make_tracks Metal1 -x_offset $kl_m2_x -x_pitch 0.480 -y_offset $kl_m1_y -y_pitch 0.420" in tracks
    # rails of the template's width, a VDD/VSS pair every two rows; stripes on a multiple of the row
    pdn = (p / "pdn.tcl").read_text()
    assert f"-layer {{Metal1}} -width {{{t.rails.width:.3f}}} -pitch {{{2 * t.site.height:.3f}}} -offset {{0}} -followpins" in pdn
    config = (p / "config.mk").read_text()
    for line in ("PLACE_SITE = kl_site", "FILL_CELLS ?= kl_fill_8 kl_fill_4 kl_fill_2 kl_fill_1",
                 "TIEHI_CELL_AND_PORT = kl_tiehi HI", "TIELO_CELL_AND_PORT = kl_tielo LO",
                 "ABC_DRIVER_CELL = kl_buf_1", "TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl",
                 "PRE_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/floorplan.tcl", "PRE_FILLCELL_TCL ?= $(PLATFORM_DIR)/decap.tcl",
                 "LIB_FILES ?= $(TYP_LIB_FILES)", "GDS_FILES ?= $(PLATFORM_DIR)/gds/kataloop_sg13g2.gds",
                 "GDS_LAYER_MAP = $(PLATFORM_DIR)/sg13g2.map"):
        assert line in config, line
    tap = (p / "tapcell.tcl").read_text()
    assert f"findMaster {t.tap.cell}" in tap and f"{t.tap.max_spacing:.3f}" in tap
    assert f"place_endcaps -left_edge {t.rowend.cell} -right_edge {t.rowend.cell}" in tap
    assert "foreach name {" + " ".join(t.decap.cells) + "}" in (p / "decap.tcl").read_text()
    cdl = (p / "cdl" / "kataloop_sg13g2.cdl").read_text()
    from kataloop import spec
    for c in spec.names():
        assert f".SUBCKT {c} " in cdl
    for corner, name in platform.liberty_files().items():
        assert (p / "lib" / name).read_bytes() == (paths.VIEWS / name).read_bytes()
    assert (p / "lef" / "kataloop_sg13g2.lef").read_bytes() == (paths.VIEWS / "kataloop_sg13g2.lef").read_bytes()
    # the .lyt keeps the kit's relative map file name; the flow gets the map from GDS_LAYER_MAP
    assert "<map-file>sg13g2.map</map-file>" in (p / "sg13g2.lyt").read_text() and (p / "sg13g2.map").exists()
    # the kit's own platform folder is untouched
    assert "CoreSite" in (block.flow_home() / "platforms" / "ihp-sg13g2" / "config.mk").read_text()


def test_platform_stands_alone(run_dir, record_property):
    """The platform names nothing outside itself; each way of breaking that, planted in a copy, is caught."""
    need_flow()
    p, _ = platform.build(run_dir / "kataloop_sg13g2")
    assert platform.standalone_problems(p) == []
    # written again from the same views and cells: the same bytes, and the folder is left as it was
    mtime = (p / "MANIFEST").stat().st_mtime_ns
    assert platform.build(p) == (p, False) and (p / "MANIFEST").stat().st_mtime_ns == mtime
    machine = str(ROOT)
    plants = [
        ("an absolute path of this machine in config.mk", lambda q: (q / "config.mk").write_text(
            (q / "config.mk").read_text() + f"export X = {machine}/views/x.lib\n"), "a path of the machine"),
        ("a project variable in config.mk", lambda q: (q / "config.mk").write_text(
            (q / "config.mk").read_text() + "export SC_LEF = $(KL_LEF)\n"), "a variable of the project's"),
        ("a project variable in a Tcl hook", lambda q: (q / "tapcell.tcl").write_text(
            (q / "tapcell.tcl").read_text() + "source $::env(KL_BLOCK_DIR)/x.tcl\n"), "a variable of the project's"),
        ("a symbolic link for a folder", lambda q: (shutil.rmtree(q / "drc"), (q / "drc").symlink_to(
            block.flow_home() / "platforms" / "ihp-sg13g2" / "drc")), "a symbolic link"),
        ("config.mk names a file the folder lacks", lambda q: (q / "setRC.tcl").unlink(), "not in the folder"),
        ("the slow corner's Liberty missing", lambda q: (q / "lib" / platform.liberty_files()["slow"]).unlink(),
         "no Liberty of corner slow"),
    ]
    for what, plant, words in plants:
        q = platform.copy(p, run_dir / "copy")
        assert platform.standalone_problems(q) == []
        plant(q)
        bad = platform.standalone_problems(q)
        hits = [b for b in bad if words in b]
        assert hits, f"planted {what} not caught: {bad}"
        record_property("caught", f"platform: {what} -> platform stand-alone check: {hits[0]}")


def test_platform_needs_the_cells(tmp_path):
    """Without the built cells the platform stops with one line, and writes nothing."""
    env = dict(os.environ, KL_BUILD=str(tmp_path / "build"), PDK="ihp-sg13g2")
    r = subprocess.run([sys.executable, "-m", "kataloop.platform", "--out", str(tmp_path / "p")], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1, r.stderr
    assert "make library" in r.stderr and not (tmp_path / "p").exists()
