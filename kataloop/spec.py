"""Cell specs: cells/<name>/cell.yaml (pins, function, sizes) and cells/<name>/schematic.sp.

The schematic is written from the circuit, not derived from the layout.  Device lines are
    M<name> <d> <g> <s> <b> <model> w={param}|<um> [l={param}|<um>] [nf={param}|<n>]
(w per finger; l defaults to the template's devices.length) and are rendered to CDL (M-prefixed, KLayout LVS) or SPICE (X-prefixed, netgen/ngspice)
by kataloop.netlist.  A malformed spec stops with one clear error line.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import tools
from .template import ROOT, load

CELLS_DIR = ROOT / "cells"
# logic: signal inputs and outputs with a function; tie: outputs with a constant function ("1"/"0");
# tap, fill, endcap, decap: power pins only (sites: their width in sites, for fill, endcap and decap)
KINDS = {"logic", "tie", "tap", "fill", "endcap", "decap"}
SIZED_BY_SITES = {"fill", "endcap", "decap"}
DC_LIMITS = {"tie": {"level_within", "r_max_ohm"}, "decap": {"c_min_fF", "i_max_nA"}}   # cell.yaml dc (kataloop.dc)
DIRECTIONS = {"input", "output", "power", "ground"}


@dataclass(frozen=True)
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float          # per finger, um
    nf: int = 1
    l: float = None   # gate length, um (spec.load_cell sets it: the template's devices.length by default)

    @property
    def is_p(self):
        return self.model.endswith("pmos")


@dataclass
class Cell:
    name: str
    kind: str
    description: str
    pins: dict                       # name -> direction, in order
    function: dict = field(default_factory=dict)
    sizes: dict = field(default_factory=dict)
    dual_rail: dict = field(default_factory=dict)
    sites: int = 0                   # width in sites (fill, endcap, decap); 0: from the layout
    dc: dict = field(default_factory=dict)      # limits of the DC test (tie, decap; kataloop.dc)
    reference: list = field(default_factory=list)   # [{cell: kit cell, pins: {kit pin: our pin}}] (compare, size)
    sizing: dict = field(default_factory=dict)  # {weights: {delay, energy, area}, bounds: {size: [lo, hi, step]}}
    targets: dict = field(default_factory=dict)  # {area|tpd|trans|energy: most ours / reference} (UNMET.md)
    max_sites: int = 0               # the most sites its layout may take (kataloop.bound; 0: no such limit)
    pin_escape: bool = False         # its pin sites keep a straight Metal2 escape free (template router.pin_escape)
    ports: list = field(default_factory=list)   # .subckt port order
    devices: list = field(default_factory=list)
    path: Path = None

    @property
    def inputs(self):
        return [p for p, d in self.pins.items() if d == "input"]

    @property
    def outputs(self):
        return [p for p, d in self.pins.items() if d == "output"]


def names():
    """Every cell of cells/."""
    return sorted(p.name for p in CELLS_DIR.iterdir() if (p / "cell.yaml").exists())


def _err(path, msg):
    tools.fail(f"{path}: {msg}")


def load_cell(name, cells_dir=CELLS_DIR, sizes=None):
    """The cell cells_dir/<name>; sizes: values that replace some of cell.yaml's (a sizing candidate,
    kataloop.size), in the returned Cell only."""
    d = Path(cells_dir) / name
    ypath = d / "cell.yaml"
    if not ypath.exists():
        _err(ypath, "no such cell spec")
    try:
        y = yaml.safe_load(ypath.read_text())
    except yaml.YAMLError as e:
        _err(ypath, f"not valid YAML ({str(e).splitlines()[0]})")
    if not isinstance(y, dict):
        _err(ypath, "expected a mapping")
    for key in ("name", "kind", "pins"):
        if key not in y:
            _err(ypath, f"missing '{key}'")
    if y["name"] != name:
        _err(ypath, f"name '{y['name']}' does not match its folder '{name}'")
    if y["kind"] not in KINDS:
        _err(ypath, f"kind '{y['kind']}' is not one of {sorted(KINDS)}")
    pins = y["pins"]
    if not isinstance(pins, dict) or any(v not in DIRECTIONS for v in pins.values()):
        _err(ypath, f"pins must map names to one of {sorted(DIRECTIONS)}")
    cell = Cell(name=name, kind=y["kind"], description=str(y.get("description", "")).strip(),
                pins=dict(pins), function={k: str(v) for k, v in (y.get("function") or {}).items()},
                sizes=dict(y.get("sizes") or {}), dual_rail=dict(y.get("dual_rail") or {}),
                dc=dict(y.get("dc") or {}), reference=list(y.get("reference") or []),
                sizing=dict(y.get("sizing") or {}), targets=dict(y.get("targets") or {}),
                pin_escape=y.get("pin_escape", False) is True, path=d)
    if sizes:
        unknown = set(sizes) - set(cell.sizes)
        if unknown:
            _err(ypath, f"no size(s) {sorted(unknown)} to set")
        cell.sizes.update(sizes)
    _check_reference(cell, ypath)
    _check_sizing(cell, ypath)
    if "max_sites" in y:
        m = y["max_sites"]
        if cell.kind not in ("logic", "tie") or not isinstance(m, int) or isinstance(m, bool) or m < 1:
            _err(ypath, "max_sites (a logic or tie cell's most sites, kataloop.bound) must be a whole number >= 1")
        cell.max_sites = m
    signal = cell.inputs + cell.outputs
    if cell.kind in ("logic", "tie"):
        if set(cell.function) != set(cell.outputs) or not cell.outputs:
            _err(ypath, "function must give exactly one expression per output pin")
        for out, expr in cell.function.items():
            for tok in re.findall(r"[A-Za-z_]\w*", expr):
                if tok not in cell.inputs:
                    _err(ypath, f"function of {out} uses '{tok}', which is not an input pin")
        if cell.kind == "tie" and (cell.inputs or any(v not in ("0", "1") for v in cell.function.values())):
            _err(ypath, "a tie cell has no inputs and a constant function (\"1\" or \"0\") per output")
    elif signal or cell.function:
        _err(ypath, f"a {cell.kind} cell has power pins only and no function")
    need = DC_LIMITS.get(cell.kind, set())
    if set(cell.dc) != need:
        _err(ypath, f"a {cell.kind} cell's dc limits are {sorted(need) or 'none'}, not {sorted(cell.dc)}")
    if cell.kind in SIZED_BY_SITES:
        cell.sites = y.get("sites")
        if not isinstance(cell.sites, int) or cell.sites < 1:
            _err(ypath, f"a {cell.kind} cell needs 'sites', its width in sites (a whole number)")
    _read_schematic(cell, d / "schematic.sp")
    return cell


WEIGHTS = ("delay", "energy", "area")
TARGETS = ("area", "tpd", "trans", "energy")     # figures of the kit-comparison bench (kataloop.compare)


def _check_reference(cell, ypath):
    """reference: the kit cells a logic cell is measured beside, each with its pins mapped onto ours
    (kit pin -> our pin); every output of ours is some reference's output."""
    if cell.reference and cell.kind != "logic":
        _err(ypath, "only a logic cell has a kit reference")
    outs = set()
    for r in cell.reference:
        if not isinstance(r, dict) or set(r) != {"cell", "pins"} or not isinstance(r["pins"], dict):
            _err(ypath, "each reference is {cell: <kit cell>, pins: {<kit pin>: <our pin>}}")
        for ours in r["pins"].values():
            if ours not in cell.inputs + cell.outputs:
                _err(ypath, f"reference {r['cell']} maps a pin onto '{ours}', which is not a signal pin")
        outs |= {v for v in r["pins"].values() if v in cell.outputs}
    if cell.reference and outs != set(cell.outputs):
        _err(ypath, f"the references give outputs {sorted(outs)}, not {sorted(cell.outputs)}")
    if cell.targets and (not cell.reference or not set(cell.targets) <= set(TARGETS)
                         or any(not isinstance(v, (int, float)) or v <= 0 for v in cell.targets.values())):
        _err(ypath, f"targets map some of {', '.join(TARGETS)} to a ratio > 0 over the reference")


def _check_sizing(cell, ypath):
    """sizing: weights of the cost terms, for each size the loop may move [low, high, step], and the
    sizes the loop starts from (start: the spec's own, so that a rerun retraces the same path)."""
    if not cell.sizing:
        return
    if not cell.reference:
        _err(ypath, "sizing needs a reference (the cost is normalised by it)")
    w = cell.sizing.get("weights")
    if not isinstance(w, dict) or set(w) != set(WEIGHTS) or any(not isinstance(v, (int, float)) or v < 0
                                                               for v in w.values()):
        _err(ypath, f"sizing weights must give a number >= 0 for each of {', '.join(WEIGHTS)}")
    b = cell.sizing.get("bounds")
    if not isinstance(b, dict) or not b:
        _err(ypath, "sizing bounds must map sizes to [low, high, step]")
    for k, v in b.items():
        if k not in cell.sizes:
            _err(ypath, f"sizing bound '{k}' is not one of the sizes")
        if not (isinstance(v, list) and len(v) == 3 and all(isinstance(x, (int, float)) for x in v)
                and v[0] <= cell.sizes[k] <= v[1] and v[2] > 0):
            _err(ypath, f"sizing bound {k}: [low, high, step] with low <= {cell.sizes[k]} <= high and step > 0")
        if k.startswith("nf") and not all(float(x).is_integer() for x in v):
            _err(ypath, f"sizing bound {k}: a finger count moves in whole numbers")
    start = cell.sizing.get("start")
    if not isinstance(start, dict) or set(start) != set(cell.sizes) \
            or any(k in b and not b[k][0] <= v <= b[k][1] for k, v in start.items()):
        _err(ypath, "sizing start must give every size, within its bounds")
    ms = cell.sizing.get("max_steps")
    if ms is not None and (not isinstance(ms, int) or ms < 0):
        _err(ypath, "sizing max_steps must be a whole number >= 0")
    if set(cell.sizing) - {"weights", "bounds", "start", "max_steps"}:
        _err(ypath, f"unknown sizing key(s) {sorted(set(cell.sizing) - {'weights', 'bounds', 'start', 'max_steps'})}")


DEV_RE = re.compile(r"^(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", re.I)


def _read_schematic(cell, path):
    if not path.exists():
        _err(path, "missing schematic")
    tpl = load().devices
    models = {tpl.nmos.model, tpl.pmos.model}
    in_sub = False
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            parts = line.split()
            if len(parts) < 2 or parts[1] != cell.name:
                _err(path, f"line {n}: .subckt must be named {cell.name}")
            cell.ports = parts[2:]
            if set(cell.ports) != set(cell.pins):
                _err(path, f"line {n}: .subckt ports {cell.ports} differ from cell.yaml pins {list(cell.pins)}")
            in_sub = True
        elif low.startswith(".ends"):
            in_sub = False
        elif in_sub:
            m = DEV_RE.match(line)
            if not m:
                _err(path, f"line {n}: not a device line: {line}")
            name, d, g, s, b, model, rest = m.groups()
            if model not in models:
                _err(path, f"line {n}: model {model} is not one of {sorted(models)}")
            params = dict(re.findall(r"(\w+)=(\S+)", rest))
            if "w" not in params:
                _err(path, f"line {n}: device {name} has no w=")
            w = _value(params["w"], cell, path, n)
            l = _value(params["l"], cell, path, n) if "l" in params else float(tpl.length)
            if l < tpl.length - 1e-9:
                _err(path, f"line {n}: {name} l={l} is below the template's {tpl.length} um")
            nf = _value(params["nf"], cell, path, n) if "nf" in params else 1
            if nf != int(nf) or nf < 1:
                _err(path, f"line {n}: {name} nf={nf} is not a whole number of fingers")
            nf = int(nf)
            dev_tpl = tpl.pmos if model.endswith("pmos") else tpl.nmos
            if not (dev_tpl.w_min - 1e-9 <= w <= dev_tpl.w_max + 1e-9):
                _err(path, f"line {n}: {name} w={w} outside the template's {dev_tpl.w_min}..{dev_tpl.w_max} um per finger")
            cell.devices.append(Device(name, d, g, s, b, model, w, nf, l))
        else:
            _err(path, f"line {n}: text outside .subckt")
    if not cell.ports:
        _err(path, "no .subckt line")


def _value(tok, cell, path, n):
    m = re.fullmatch(r"\{(\w+)\}", tok)
    if m:
        if m.group(1) not in cell.sizes:
            _err(path, f"line {n}: size '{m.group(1)}' is not in cell.yaml sizes")
        return float(cell.sizes[m.group(1)])
    try:
        return float(tok.rstrip("uU"))
    except ValueError:
        _err(path, f"line {n}: cannot read width '{tok}'")
