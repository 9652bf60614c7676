"""The block's spec as a file (block/<design>/<design>.spec.yaml): the SDC, the floorplan and the flow's
corners are written from it, and what a run used is read back and compared with it; and the block's
timing gate.

    designs()                         the blocks: each folder of block/ with a <design>.spec.yaml
    load(design)                      a design's spec, checked

    sdc(spec)                         the SDC the flow reads (SDC_FILE)
    flow_env(spec, variant, lib_dir)  CORNERS and <CORNER>_LIB_FILES for the flow
    used(root, nick, variant)         what the run under root used: every SDC a stage read (and
                                      6_final.sdc), the Liberty each stage read per corner, the script
                                      sourced after each SDC (the RC estimates) and its numbers, the
                                      OpenRCX rules and model of the final extraction, the utilisation
                                      after the tap step (floorplan.json, kataloop.block measures it)
    compare(spec, used, ...)          one line per value that differs from the spec (the floorplan: the
                                      utilisation within utilization_tol, or the spec's rows and sites)
    timing(...)                       OpenSTA on the final netlist and SPEF at every analysis corner:
                                      setup slack and max transition / capacitance / fanout slack
    timing_failures(result)           the gate: every slack >= 0

Both variants (kl: kataloop_sg13g2, kit: sg13g2_stdcell) share one spec; a corner's Liberty is named
per variant.  A malformed spec stops with one line (tools.fail)."""
import hashlib
import json
import re
from pathlib import Path

import yaml

from . import tools
from .template import ROOT

BLOCK_DIR = ROOT / "block"
VARIANTS = ("kl", "kit")
SDC_DIGITS = 4                 # write_sdc keeps 4 decimals: the values the later stages read
FLOORPLAN_UTIL = ("core_utilization", "aspect_ratio", "margin_um", "utilization_tol")
SCALARS = {                    # spec key -> what it is, in the lines compare() writes
    "input_delay_ns": "input delay (ns)",
    "output_delay_ns": "output delay (ns)",
    "input_transition_ns": "input transition (ns)",
    "output_load_pf": "output load (pF)",
    "max_transition_ns": "max transition (ns)",
    "max_capacitance_pf": "max capacitance (pF)",
    "max_fanout": "max fanout",
}


# ------------------------------------------------------------------ the spec
def designs():
    return sorted(p.parent.name for p in BLOCK_DIR.glob("*/*.spec.yaml") if p.stem == f"{p.parent.name}.spec")


def spec_file(design):
    return BLOCK_DIR / design / f"{design}.spec.yaml"


def load(design_or_path):
    """The spec of a design (its name) or in a file (a path)."""
    path = Path(design_or_path) if str(design_or_path).endswith(".yaml") else spec_file(design_or_path)
    try:
        s = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        tools.fail(f"block spec {path}: {e}")
    where = f"block spec {path}"

    def num(v, what):
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            tools.fail(f"{where}: {what} must be a number, not {v!r}")
        return float(v)

    need = {"design", "clock", "derate", "corners", "rc_corners", *SCALARS}
    if not isinstance(s, dict) or need - set(s):
        tools.fail(f"{where}: needs {', '.join(sorted(need - set(s or {})))}")
    for k in SCALARS:
        v = num(s[k], k)
        if round(v, SDC_DIGITS) != v:
            tools.fail(f"{where}: {k} {v} has more than the {SDC_DIGITS} decimals write_sdc keeps")
    num(s["clock"].get("period_ns"), "clock period_ns")
    if not isinstance(s["clock"].get("name"), str):
        tools.fail(f"{where}: clock needs a name")
    if set(s["derate"]) != {"early", "late"}:
        tools.fail(f"{where}: derate is {{early: x, late: y}}")
    for k in ("early", "late"):
        num(s["derate"][k], f"derate {k}")
    for c, corner in s["corners"].items():
        if set(corner.get("liberty") or {}) != set(VARIANTS) or corner.get("rc") not in s["rc_corners"]:
            tools.fail(f"{where}: corner {c} needs liberty {{kl, kit}} and an rc of {sorted(s['rc_corners'])}")
    fp = s.get("floorplan")
    if not isinstance(fp, dict) or not (set(fp) == set(VARIANTS) or set(fp) == set(FLOORPLAN_UTIL)):
        tools.fail(f"{where}: floorplan is {{kl: {{rows, sites}}, kit: {{rows, sites}}}} or {{{', '.join(FLOORPLAN_UTIL)}}}")
    for k, v in (fp.items() if set(fp) == set(FLOORPLAN_UTIL) else
                 [(f"{var} {k}", x) for var in VARIANTS for k, x in (fp[var] or {}).items()]):
        num(v, f"floorplan {k}")
    if set(fp) == set(VARIANTS) and any(set(fp[v] or {}) != {"rows", "sites"} for v in VARIANTS):
        tools.fail(f"{where}: floorplan of each variant is {{rows, sites}}")
    if "typ" not in s["corners"]:
        tools.fail(f"{where}: the corners need 'typ' (the flow's own LIB_FILES)")
    for name, rc in s["rc_corners"].items():
        for layer, v in rc["layers"].items():
            num(v.get("r"), f"rc {name} {layer} r"), num(v.get("c"), f"rc {name} {layer} c")
        for via, r in rc["vias"].items():
            num(r, f"rc {name} {via}")
        if set(rc["wire"]) != {"signal", "clock"}:
            tools.fail(f"{where}: rc {name} wire is {{signal, clock}}")
    return s


def liberty(spec, variant, lib_dir):
    """{corner: the Liberty file it reads}."""
    return {c: Path(lib_dir) / v["liberty"][variant] for c, v in spec["corners"].items()}


def sdc(spec):
    """The block's SDC, every number from the spec."""
    c = spec["clock"]
    return "\n".join([
        f"# {spec['design']}: written by kataloop.blockspec from {spec_file(spec['design']).relative_to(ROOT)}; "
        "edit the spec, not this file.",
        "# A virtual clock times the combinational paths, input to output.",
        f"current_design {spec['design']}",
        f"create_clock -name {c['name']} -period {c['period_ns']}",
        f"set_input_delay {spec['input_delay_ns']} -clock {c['name']} [all_inputs]",
        f"set_output_delay {spec['output_delay_ns']} -clock {c['name']} [all_outputs]",
        f"set_input_transition {spec['input_transition_ns']} [all_inputs]",
        f"set_load {spec['output_load_pf']} [all_outputs]",
        f"set_timing_derate -early {spec['derate']['early']}",
        f"set_timing_derate -late {spec['derate']['late']}",
        f"set_max_transition {spec['max_transition_ns']} [current_design]",
        f"set_max_capacitance {spec['max_capacitance_pf']} [current_design]",
        f"set_max_fanout {spec['max_fanout']} [current_design]",
    ]) + "\n"


def flow_env(spec, variant, lib_dir):
    """The flow's analysis corners (ORFS read_liberty.tcl: define_corners $CORNERS, then each
    <CORNER>_LIB_FILES with -corner)."""
    libs = liberty(spec, variant, lib_dir)
    env = {"CORNERS": " ".join(libs)}
    env.update({f"{c.upper()}_LIB_FILES": str(p) for c, p in libs.items()})
    return env


# ------------------------------------------------------------------ what a run used
PLATFORM_NAME = {"kl": "kataloop_sg13g2", "kit": "ihp-sg13g2"}     # each variant's PLATFORM


def run_dirs(root, nick, variant):
    """(results, logs) of an ORFS run whose WORK_HOME is root/flow."""
    base = Path(root) / "flow"
    p = PLATFORM_NAME[variant]
    return base / "results" / p / nick / "base", base / "logs" / p / nick / "base"


def tcl_words(line):
    """A Tcl command's words; [..] and {..} kept whole (outer braces dropped)."""
    words, cur, depth = [], "", 0
    for ch in line.strip():
        if ch in "[{":
            depth += 1
        elif ch in "]}":
            depth -= 1
        if ch.isspace() and depth == 0:
            if cur:
                words.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        words.append(cur)
    return [w[1:-1] if w.startswith("{") and w.endswith("}") else w for w in words]


def objects(word, ports):
    """The ports (or the design) a constraint names: [all_inputs], [get_ports {a b}], [current_design]."""
    w = word.strip("[]").split(None, 1)
    if w[0] == "all_inputs":
        return ("port", tuple(ports["inputs"]))
    if w[0] == "all_outputs":
        return ("port", tuple(ports["outputs"]))
    if w[0] == "get_ports" and len(w) == 2:
        return ("port", tuple(w[1].strip("{}").split()))
    if w[0] == "current_design":
        return ("design", ())
    return ("?", (word,))


def parse_sdc(text, ports):
    """The constraints of one SDC (ours or write_sdc's) as {what: value}; anything else is listed."""
    out = {"design": None, "clocks": {}, "input_delay": {}, "output_delay": {}, "input_transition": {},
           "load": {}, "derate": {"early": 1.0, "late": 1.0}, "design_rules": {}, "unexpected": []}
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip() if not raw.lstrip().startswith("#") else ""
        if not line:
            continue
        w = tcl_words(line)
        cmd, args = w[0], w[1:]
        try:
            if cmd == "current_design" and len(args) == 1:
                out["design"] = args[0]
            elif cmd == "set" and len(args) == 2:
                continue                                              # a Tcl variable: used through its value
            elif cmd == "create_clock":
                opts = dict(zip(args[0::2], args[1::2]))
                if set(opts) != {"-name", "-period"}:
                    raise ValueError
                out["clocks"][opts["-name"]] = float(opts["-period"])
            elif cmd in ("set_input_delay", "set_output_delay"):
                value, rest = float(args[0]), args[1:]
                if "-add_delay" in rest:
                    rest.remove("-add_delay")
                if len(rest) != 3 or rest[0] != "-clock":
                    raise ValueError
                clock = rest[1].strip("[]").replace("get_clocks", "").strip().strip("{}")
                kind, names = objects(rest[2], ports)
                if kind != "port":
                    raise ValueError
                for p in names:
                    out[cmd[4:]].setdefault(p, []).append((value, clock))
            elif cmd == "set_load":
                rest = [a for a in args if a != "-pin_load"]
                kind, names = objects(rest[1], ports)
                if len(rest) != 2 or kind != "port":
                    raise ValueError
                for p in names:
                    out["load"].setdefault(p, []).append(float(rest[0]))
            elif cmd == "set_input_transition":
                kind, names = objects(args[1], ports)
                if len(args) != 2 or kind != "port":
                    raise ValueError
                for p in names:
                    out["input_transition"].setdefault(p, []).append(float(args[0]))
            elif cmd == "set_timing_derate":
                if len(args) != 2 or args[0] not in ("-early", "-late"):
                    raise ValueError
                out["derate"][args[0][1:]] = float(args[1])
            elif cmd in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
                kind, _ = objects(args[1], ports)
                if len(args) != 2 or kind != "design":
                    raise ValueError
                out["design_rules"][cmd[4:]] = float(args[0])
            else:
                raise ValueError
        except (ValueError, IndexError):
            out["unexpected"].append(line)
    return out


def verilog_ports(text):
    """{inputs, outputs} of a netlist's top module, buses bit by bit (a[15] ... a[0], as write_sdc names them)."""
    ports = {"inputs": [], "outputs": []}
    for kind, bus, names in re.findall(r"^\s*(input|output)\s+(\[[^\]]*\])?\s*([^;]+);", text, re.M):
        for n in (n.strip() for n in names.split(",")):
            if bus:
                hi, lo = (int(x) for x in bus.strip("[]").split(":"))
                step = -1 if hi >= lo else 1
                ports[kind + "s"] += [f"{n}[{i}]" for i in range(hi, lo + step, step)]
            else:
                ports[kind + "s"].append(n)
    return ports


def rc_script(text):
    """The numbers of an RC script (ORFS setRC.tcl): {corner or None: {layers, vias, wire}}; lines that
    are not set_layer_rc / set_wire_rc are listed under 'unexpected'."""
    out = {}
    unexpected = []
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        w = line.split()
        flags = [a for a in w[1:] if a in ("-signal", "-clock")]
        opts = dict(zip(*[iter([a for a in w[1:] if a not in ("-signal", "-clock")])] * 2))
        try:
            rc = out.setdefault(opts.pop("-corner", None), {"layers": {}, "vias": {}, "wire": {}})
            if w[0] == "set_layer_rc" and "-layer" in opts and set(opts) == {"-layer", "-resistance", "-capacitance"}:
                rc["layers"][opts["-layer"]] = {"r": float(opts["-resistance"]), "c": float(opts["-capacitance"])}
            elif w[0] == "set_layer_rc" and set(opts) == {"-via", "-resistance"}:
                rc["vias"][opts["-via"]] = float(opts["-resistance"])
            elif w[0] == "set_wire_rc" and len(flags) == 1 and set(opts) == {"-resistance", "-capacitance"}:
                rc["wire"][flags[0][1:]] = {"r": float(opts["-resistance"]), "c": float(opts["-capacitance"])}
            else:
                raise ValueError
        except ValueError:
            unexpected.append(line)
    return {"by_corner": out, "unexpected": unexpected}


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def used(root, nick, variant):
    """What the run under root used, read from its results and stage logs (OpenROAD's, those that read
    an SDC).  Paths are as the logs name them."""
    results, logs = run_dirs(root, nick, variant)
    final_v = results / "6_final.v"
    if not final_v.exists():
        tools.fail(f"no routed block netlist {final_v}: run the flow first")
    ports = verilog_ports(final_v.read_text())
    u = {"ports": ports, "sdc": {}, "liberty": {}, "after_sdc": {}, "derate_scripts": [], "rc": {}, "rcx": {}}
    # the floorplan after the tap step, as kataloop.block measured it (every instance over the core)
    fp = Path(root) / "floorplan.json"
    u["floorplan"] = json.loads(fp.read_text()) if fp.exists() else None
    sdcs = {results / "6_final.sdc"}
    for log in sorted(logs.glob("*.log")):
        text = log.read_text(errors="replace")
        if "\nread_sdc " not in text:
            continue
        libs = {}
        lines = text.splitlines()
        for i, line in enumerate(lines):
            w = line.split()
            if not w:
                continue
            if w[0] == "read_liberty":
                corner = w[w.index("-corner") + 1] if "-corner" in w else "(no corner)"
                libs.setdefault(corner, []).append(w[-1])
            elif w[0] == "read_sdc" and len(w) == 2:
                sdcs.add(Path(w[1]))
                nxt = next((l for l in lines[i + 1:] if l.startswith("source ")), "")
                # what load.tcl sources right after the SDC: the platform's derate.tcl, then the RC
                u["after_sdc"].setdefault(log.name, []).append(nxt.split(None, 1)[1] if nxt else None)
            elif w[0] == "source" and len(w) == 2 and Path(w[1]).name == "derate.tcl":
                u["derate_scripts"].append(f"{log.name}: {w[1]}")
            elif "RCX-0435" in line:
                m = re.search(r"Reading extraction model file (\S+)", line)
                u["rcx"]["rules"] = m.group(1) if m else line
            elif "RCX-0431" in line:
                m = re.search(r"ext_model_index (\d+)", line)
                u["rcx"]["model"] = int(m.group(1)) if m else line
        u["liberty"][log.name] = libs
    for p in sorted(sdcs):
        if not p.exists():
            u["sdc"][p.name] = None
        else:
            u["sdc"][p.name] = parse_sdc(p.read_text(), ports)
    for path in sorted({p for v in u["after_sdc"].values() for p in v if p}):
        if Path(path).exists():
            u["rc"][path] = rc_script(Path(path).read_text())
    if u["rcx"].get("rules") and Path(u["rcx"]["rules"]).exists():
        u["rcx"]["sha256"] = sha256(u["rcx"]["rules"])
    return u


# ------------------------------------------------------------------ the comparison
def _same(a, b):
    return round(float(a), SDC_DIGITS) == round(float(b), SDC_DIGITS)


def _same_rc(a, b):
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b))


def compare_sdc(spec, name, s, ports):
    """Lines for every constraint of one SDC that is not the spec's."""
    bad = []
    clk = spec["clock"]
    if s is None:
        return [f"{name}: not found in results/"]
    if s["design"] != spec["design"]:
        bad.append(f"{name}: current_design {s['design']}, the spec says {spec['design']}")
    if s["clocks"] != {clk["name"]: s["clocks"].get(clk["name"])} or not _same(s["clocks"][clk["name"]], clk["period_ns"]):
        bad.append(f"{name}: clocks {s['clocks']}, the spec says {clk['name']} with period {clk['period_ns']} ns")
    per_port = [("input_delay", "inputs", "input_delay_ns"), ("output_delay", "outputs", "output_delay_ns"),
                ("input_transition", "inputs", "input_transition_ns"), ("load", "outputs", "output_load_pf")]
    for key, side, skey in per_port:
        want = spec[skey]
        for p in ports[side]:
            got = s[key].get(p, [])
            vals = [g[0] if isinstance(g, tuple) else g for g in got]
            clocks = {g[1] for g in got if isinstance(g, tuple)}
            if len(vals) != 1 or not _same(vals[0], want) or clocks - {clk["name"]}:
                bad.append(f"{name}: {SCALARS[skey]} of {p} is {got or 'not set'}, the spec says {want}")
        for p in sorted(set(s[key]) - set(ports[side])):
            bad.append(f"{name}: {SCALARS[skey]} set on {p}, which is not one of the block's {side}")
    for k in ("early", "late"):
        if not _same(s["derate"][k], spec["derate"][k]):
            bad.append(f"{name}: timing derate -{k} {s['derate'][k]}, the spec says {spec['derate'][k]}")
    rules = {"max_transition": "max_transition_ns", "max_capacitance": "max_capacitance_pf", "max_fanout": "max_fanout"}
    for k, skey in rules.items():
        got = s["design_rules"].get(k)
        if got is None or not _same(got, spec[skey]):
            bad.append(f"{name}: {SCALARS[skey]} {got if got is not None else 'not set'}, the spec says {spec[skey]}")
    for line in s["unexpected"]:
        bad.append(f"{name}: a constraint the spec does not hold: {line}")
    return bad


SITE_W = 0.48                  # the site width of both variants (kl_site, CoreSite)


def compare_floorplan(spec, fp, variant):
    """Lines for a floorplan that is not the spec's: the utilisation after the tap step within
    utilization_tol points of core_utilization, or the spec's rows and sites."""
    want = spec["floorplan"]
    if fp is None:
        return ["floorplan: not measured (no floorplan.json)"]
    if "core_utilization" in want:
        if abs(fp["utilization"] - want["core_utilization"]) > want["utilization_tol"]:
            return [f"floorplan: utilisation after the tap step {fp['utilization']:.3f} %, the spec says "
                    f"{want['core_utilization']:g} % within {want['utilization_tol']:g} points"]
        return []
    rows, sites = want[variant]["rows"], want[variant]["sites"]
    if fp["rows"] != rows or abs(fp["core_w_um"] - sites * SITE_W) > 1e-6:
        return [f"floorplan: {fp['rows']} rows, core {fp['core_w_um']} um wide; the spec says {rows:g} rows "
                f"of {sites:g} sites"]
    return []


def compare(spec, u, variant, root, lib_dir, platform_dir=None):
    """Every value the run used that is not the spec's, one line each (empty: the run is the spec)."""
    bad = compare_floorplan(spec, u.get("floorplan"), variant)
    for name, s in u["sdc"].items():
        bad += compare_sdc(spec, name, s, u["ports"])
    want_libs = {c: [str(Path(p).resolve())] for c, p in liberty(spec, variant, lib_dir).items()}
    if not u["liberty"]:
        bad.append("no stage log read an SDC: nothing to compare")
    for log, libs in u["liberty"].items():
        got = {c: [str(Path(p).resolve()) for p in ps] for c, ps in libs.items()}
        if got != want_libs:
            bad.append(f"{log}: Liberty read per corner {libs}, the spec says "
                       f"{ {c: [Path(p).name for p in ps] for c, ps in want_libs.items()} }")
    platform = Path(platform_dir or Path(root) / "platform")
    rc_names = {spec["rc_corners"][spec["corners"][c]["rc"]]["set_rc"] for c in spec["corners"]}
    want_scripts = {str((platform / n).resolve()) for n in rc_names}
    for log, after in u["after_sdc"].items():
        for p in after:
            if p is None or str(Path(p).resolve()) not in want_scripts:
                bad.append(f"{log}: after the SDC it sourced {p}, the spec's RC script is "
                           f"{' or '.join(sorted(want_scripts))}")
    for d in u["derate_scripts"]:
        bad.append(f"derates set outside the SDC: {d}")
    for path, rc in u["rc"].items():
        for line in rc["unexpected"]:
            bad.append(f"{Path(path).name}: a line the spec does not hold: {line}")
        for c, corner in spec["corners"].items():
            want = spec["rc_corners"][corner["rc"]]
            got = {"layers": {}, "vias": {}, "wire": {}}
            for key in (None, c):                     # lines for every corner, then this corner's own
                for part in got:
                    got[part].update(rc["by_corner"].get(key, {}).get(part, {}))
            for part in ("layers", "wire"):
                for name in sorted(set(want[part]) | set(got[part])):
                    for q in ("r", "c"):
                        a, b = got[part].get(name, {}).get(q), want[part].get(name, {}).get(q)
                        if a is None or b is None or not _same_rc(a, b):
                            bad.append(f"{Path(path).name} ({c} corner): {part[:-1] if part == 'layers' else 'wire'} "
                                       f"{name} {q} {a}, the spec says {b}")
            for name in sorted(set(want["vias"]) | set(got["vias"])):
                a, b = got["vias"].get(name), want["vias"].get(name)
                if a is None or b is None or not _same_rc(a, b):
                    bad.append(f"{Path(path).name} ({c} corner): via {name} r {a}, the spec says {b}")
    rcx = {spec["rc_corners"][v["rc"]]["rcx_rules"] for v in spec["corners"].values()}
    for name in rcx:
        want = next(r for r in spec["rc_corners"].values() if r["rcx_rules"] == name)
        got_path = u["rcx"].get("rules")
        if not got_path or Path(got_path).resolve() != (platform / name).resolve():
            bad.append(f"OpenRCX read rules {got_path}, the spec says {platform / name}")
        if u["rcx"].get("sha256") != want["rcx_sha256"]:
            bad.append(f"OpenRCX rules {got_path} have sha256 {u['rcx'].get('sha256')}, the spec says {want['rcx_sha256']}")
        if u["rcx"].get("model") != want["rcx_model"]:
            bad.append(f"OpenRCX model index {u['rcx'].get('model')}, the spec says {want['rcx_model']}")
    return bad


# ------------------------------------------------------------------ the timing gate (OpenSTA)
STA_TCL = """\
define_corners {corners}
{read_libs}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
read_spef {spef}
set f [open {out}.tmp w]
foreach c {{{corners}}} {{
  set p [lindex [find_timing_paths -path_delay max -corner $c -sort_by_slack] 0]
  puts $f "setup $c [$p slack] [$p data_arrival_time] [get_full_name [get_property $p startpoint]] [get_full_name [get_property $p endpoint]]"
}}
foreach k {{slew capacitance fanout}} {{
  puts $f "max_$k [sta::max_${{k}}_check_slack] [sta::max_${{k}}_check_limit] [sta::max_${{k}}_violation_count]"
}}
close $f
# the largest transition, capacitance and fanout of any pin at any corner: with limits below every
# pin's, every pin is listed with its value (10 digits: a float32 read back exactly)
set_max_transition 1e-6 [current_design]
set_max_capacitance 1e-7 [current_design]
set_max_fanout 0 [current_design]
sta::redirect_file_begin {out}.pins
report_check_types -max_slew -max_capacitance -max_fanout -violators -verbose -digits 10
sta::redirect_file_end
file rename -force {out}.tmp {out}
"""


def timing(spec, variant, results, lib_dir, sdc_text, run_dir):
    """OpenSTA on the routed netlist and SPEF, with sdc_text, at every analysis corner.  Returns
    {"setup": {corner: (slack ns, start, end)}, "arrival_ns": {corner: the worst path's arrival},
    "max_slew" | "max_capacitance" | "max_fanout": (worst slack, its limit, pins over their limit,
    the largest value of any pin)}; in ns, pF or fanout."""
    tools.need("sta")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "block.sdc").write_text(sdc_text)
    libs = liberty(spec, variant, lib_dir)
    out = run_dir / "sta.txt"
    if out.exists():
        out.unlink()
    tcl = STA_TCL.format(corners=" ".join(libs), design=spec["design"], netlist=results / "6_final.v",
                         read_libs="\n".join(f"read_liberty -corner {c} {p}" for c, p in libs.items()),
                         sdc=run_dir / "block.sdc", spef=results / "6_final.spef", out=out)
    (run_dir / "sta.tcl").write_text(tcl + "exit\n")
    rc, log = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(run_dir / "sta.tcl")], cwd=run_dir,
                        log=run_dir / "sta.log")
    if rc != 0 or not out.exists():
        tools.fail(f"OpenSTA failed on the block (see {run_dir / 'sta.log'})")
    res = {"setup": {}, "arrival_ns": {}}
    for line in out.read_text().splitlines():
        w = line.split()
        if w[0] == "setup":                                        # OpenSTA's path slack is in seconds
            res["setup"][w[1]] = (float(w[2]) * 1e9, w[4], w[5])
            res["arrival_ns"][w[1]] = float(w[3]) * 1e9
        else:
            res[w[0]] = (float(w[1]), float(w[2]), int(w[3]))
    # the largest value of each kind over the pins (the report's own words: slew, capacitance, fanout)
    pins = Path(f"{out}.pins").read_text()
    for k, word in (("max_slew", "slew"), ("max_capacitance", "capacitance"), ("max_fanout", "fanout")):
        vals = [float(v) for v in re.findall(rf"^{word}\s+(\S+)$", pins, re.M)]
        res[k] = (*res[k], max(vals) if vals else None)
    return res


def timing_failures(res):
    """The gate: setup slack >= 0 at every corner, and no max transition, capacitance or fanout over its
    limit (slack >= 0).  One line per failure."""
    bad = [f"setup slack {s:.6g} ns < 0 at the {c} corner ({a} -> {b})"
           for c, (s, a, b) in res["setup"].items() if s < 0]
    for k in ("max_slew", "max_capacitance", "max_fanout"):
        slack, limit, n, _ = res[k]
        if slack < 0 or n:
            bad.append(f"{k}: {n} pins over the limit {limit:.6g} (worst slack {slack:.6g})")
    return bad
