"""The routed block kl_parity4: OpenROAD-flow-scripts places and routes it on our library (and, to
keep the machinery proven, on the kit's sg13g2_stdcell); the merged GDS passes the kit's
run_drc.py --no_density with zero errors and run_lvs.py --run_mode=deep matches (decided from the
log text), and a rewired schematic does not match.

Each variant is one test (flow, DRC and LVS in order) so that pytest-xdist never runs two flows
on the same folder.  The flow runs through make, which reuses a result newer than its sources.
A missing kit or tool fails the test with one line (the kit: 'nokit: ...'); nothing is skipped."""
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kataloop import block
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
    sdc = (ROOT / "block" / "design" / "kl_parity4.sdc").read_text()
    return float(re.search(r"^set clk_period (\S+)", sdc, re.M).group(1))


def run_variant(variant, prefix):
    need_flow()
    make(prefix)
    root = block.run_root(variant)
    summary = json.loads((root / "summary.json").read_text())
    print(json.dumps(summary, indent=1))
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


def rewire_ip(cdl):
    out = []
    for line in cdl.splitlines(keepends=True):
        if line.startswith("Xip "):
            line = " ".join("zk" if t == "t" else t for t in line.split()) + "\n"
        out.append(line)
    return "".join(out)


LOGIC = {"kl_dxor2_1": 4, "kl_buf_1": 2, "kl_inv_1": 2, "kl_inv_2": 1, "kl_inv_4": 1, "kl_buf_2": 1,
         "kl_buf_4": 1, "kl_tiehi": 1, "kl_tielo": 1}          # block/design/kl_parity4.v


def test_block_on_kataloop():
    s = run_variant("kl", "block")
    m = s["masters"]
    assert set(m) == set(block.cell_names()), f"cells the block does not use: {set(block.cell_names()) - set(m)}"
    assert {k: v for k, v in m.items() if k in LOGIC} == LOGIC
    t = load()
    assert s["rows_with_taps"] == s["rows"] > 0
    assert s["rows_with_endcaps"] == s["rows"] and m[t.rowend.cell] == 2 * s["rows"]
    assert s["tap_between_um"] <= t.tap.max_spacing and s["tap_end_um"] <= t.tap.max_spacing / 2


def test_block_on_kit_library():
    s = run_variant("kit", "block-kit")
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
                 "SLOW_LIB_FILES = $(KL_LIB_SLOW)", "GDS_FILES = $(KL_GDS)"):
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
