"""The OpenROAD-flow-scripts platform of kataloop_sg13g2, as a deliverable: a folder a user points
PLATFORM_DIR at, written from the committed views and the built cells' GDS.

    python -m kataloop.platform [--out DIR]       (make platform; default $(KL_BUILD)/platform/kataloop_sg13g2)

What goes in (block/platform/README.md says it for the user):
  config.mk                      block/platform/config.mk: every path under $(PLATFORM_DIR)
  lef/  lib/  gds/  cdl/  verilog/   our LEF, the Liberty of every characterised corner, one GDS of all
                                 cells, their CDL and Verilog models; the kit's tech LEF beside ours
  floorplan.tcl make_tracks.tcl tapcell.tcl pdn.tcl decap.tcl
                                 written from block/platform/*.tcl.in with the template's numbers
  signoff.py                     the kit's run_drc.py / run_lvs.py on a routed block (block/platform)
  setRC.tcl rcx_patterns.rules fastroute.tcl fill.json sg13g2.lyt sg13g2.map sg13g2.lyp drc/
                                 the kit platform's, copied unchanged from $FLOW_HOME/platforms/ihp-sg13g2

The folder stands alone: no symbolic link, no absolute path of the machine that wrote it, no
variable of this project's (KL_*); every file config.mk names is in it (standalone_problems).  It is
written beside its place and moved there whole, so a failed run leaves the earlier folder as it was;
when every file is the same as the folder's (MANIFEST, sha256 of each), the folder is left as it was,
times too, so that the blocks built on it are not run again.
"""
import argparse
import hashlib
import os
import re
import shutil
from pathlib import Path

from . import paths, spec, tools
from .netlist import cdl as cell_cdl
from .template import ROOT, load

NAME = "kataloop_sg13g2"
SRC = ROOT / "block" / "platform"
# from the kit's ORFS platform ($FLOW_HOME/platforms/ihp-sg13g2), unchanged
KIT_FILES = ("lef/sg13g2_tech.lef", "setRC.tcl", "rcx_patterns.rules", "fastroute.tcl", "fill.json",
             "sg13g2.lyt", "sg13g2.map", "sg13g2.lyp", "drc/sg13g2_minimal.lydrc")
OWN_FILES = ("config.mk", "signoff.py", "README.md")         # from block/platform, unchanged
# the power grid: Metal1 follow-pin rails on the row edges (a VDD/VSS pair every two rows), TopMetal1
# stripes STRIPE_W wide every STRIPE_ROWS rows, the first STRIPE_ROWS / 2 rows in
STRIPE_W = 1.80
STRIPE_ROWS = 4
VAR_RE = re.compile(r"\$[({]\s*KL_|\$::env\(KL_|\$KL_|\bKL_[A-Z_]+\s*[?:]?=")


def default_dest():
    return paths.BUILD / "platform" / NAME


def flow_home():
    fh = os.environ.get("FLOW_HOME", "")
    if not fh or not (Path(fh) / "Makefile").exists():
        tools.fail(f"OpenROAD-flow-scripts not found: FLOW_HOME={fh!r}")
    return Path(fh)


def kit_platform():
    p = flow_home() / "platforms" / "ihp-sg13g2"
    if not p.is_dir():
        tools.fail(f"no ihp-sg13g2 platform in {p.parent}")
    return p


def liberty_files():
    """{corner: Liberty file name} of every characterised corner."""
    t = load()
    return {c: f"{NAME}_{v.liberty}.lib" for c, v in t.corners.items()}


def inputs():
    """The views and cell GDS the platform is written from; one line naming what is missing."""
    need = {"lef": paths.VIEWS / f"{NAME}.lef", "verilog": paths.VIEWS / f"{NAME}.v"}
    need.update({f"lib {c}": paths.VIEWS / f for c, f in liberty_files().items()})
    need.update({f"gds {c}": paths.BUILD / "cells" / c / f"{c}.gds" for c in spec.names()})
    missing = [str(p) for p in need.values() if not p.is_file()]
    if missing:
        tools.fail("the platform needs these first (make library): " + ", ".join(missing))
    return need


# ------------------------------------------------------------------ the generated Tcl
def _f(x):
    return f"{x:.3f}"


def make_tracks_tcl():
    t = load()
    upper = [line for line in (kit_platform() / "make_tracks.tcl").read_text().splitlines()
             if line.startswith("make_tracks") and line.split()[1] not in ("Metal1", "Metal2")]
    m1 = t.tracks.metal1_y
    return (SRC / "make_tracks.tcl.in").read_text().format(
        m1_pitch=_f(m1[1] - m1[0]), m1_offset=_f(m1[0]), m2_pitch=_f(t.tracks.metal2_x_pitch),
        m2_offset=_f(t.tracks.metal2_x_offset), upper="\n".join(upper))


def pdn_tcl():
    t = load()
    h = t.site.height
    return (SRC / "pdn.tcl.in").read_text().format(
        rail_w=_f(t.rails.width), rail_pitch=_f(2 * h), stripe_w=_f(STRIPE_W),
        stripe_pitch=_f(STRIPE_ROWS * h), stripe_offset=_f(STRIPE_ROWS / 2 * h))


def tapcell_tcl():
    t = load()
    return (SRC / "tapcell.tcl.in").read_text().format(
        tap_cell=t.tap.cell, endcap_cell=t.rowend.cell, distance=_f(t.tap.max_spacing))


def floorplan_tcl():
    t = load()
    return (SRC / "floorplan.tcl.in").read_text().format(
        tap_cell=t.tap.cell, endcap_cell=t.rowend.cell, distance=_f(t.tap.max_spacing))


def decap_tcl():
    return (SRC / "decap.tcl.in").read_text().format(cells=" ".join(load().decap.cells))


GENERATED = {"make_tracks.tcl": make_tracks_tcl, "pdn.tcl": pdn_tcl, "tapcell.tcl": tapcell_tcl,
             "floorplan.tcl": floorplan_tcl, "decap.tcl": decap_tcl}


def merged_gds(dest):
    """One GDS of every cell (each cell's own file, read as it is)."""
    import klayout.db as db
    out = db.Layout()
    out.dbu = 0.001
    for name in spec.names():
        _, top = tools.read_gds(paths.BUILD / "cells" / name / f"{name}.gds", name, out.dbu)
        new = out.create_cell(name)
        new.copy_tree(top)
    opts = db.SaveLayoutOptions()
    opts.gds2_write_timestamps = False          # the same cells give the same bytes
    out.write(str(dest), opts)


# ------------------------------------------------------------------ the folder
def machine_paths():
    """Absolute paths of the machine writing the platform, which none of its files may name."""
    ps = {str(ROOT), str(paths.BUILD), str(flow_home()), os.environ.get("PDK_ROOT", ""),
          os.environ.get("HOME", ""), str(Path.home())}
    return sorted((p for p in ps if p and p != "/"), key=len, reverse=True)


def standalone_problems(folder, forbidden=None):
    """What keeps folder from standing alone: one line each (none: it stands alone)."""
    folder = Path(folder)
    forbidden = machine_paths() if forbidden is None else forbidden
    bad = []
    for p in sorted(folder.rglob("*")):
        rel = p.relative_to(folder)
        if p.is_symlink():
            bad.append(f"{rel}: a symbolic link (to {os.readlink(p)})")
            continue
        if not p.is_file() or p.suffix == ".gds":
            continue
        text = p.read_text(errors="replace")
        for f in forbidden:
            if f in text:
                n = text[:text.index(f)].count("\n") + 1
                bad.append(f"{rel}:{n}: names {f}, a path of the machine that wrote it")
        m = VAR_RE.search(text)
        if m:
            bad.append(f"{rel}:{text[:m.start()].count(chr(10)) + 1}: reads a variable of the project's ({m.group(0).strip()})")
    config = folder / "config.mk"
    if config.is_file():
        for m in re.finditer(r"\$\(PLATFORM_DIR\)/([\w./-]+)", config.read_text()):
            if not (folder / m.group(1)).is_file():
                bad.append(f"config.mk names $(PLATFORM_DIR)/{m.group(1)}, which is not in the folder")
    else:
        bad.append("no config.mk")
    for corner, name in liberty_files().items():
        if not (folder / "lib" / name).is_file():
            bad.append(f"no Liberty of corner {corner} (lib/{name})")
    return bad


def build(dest=None):
    dest = Path(dest or default_dest()).resolve()
    tools.pdk()
    kit = kit_platform()
    views = inputs()
    with tools.locked(lock_file(dest)):
        changed = _write(dest, kit, views)
    return dest, changed


def lock_file(dest):
    """The lock a writer of the platform at dest and a copier of it take (make may start two block
    flows at once, each wanting the platform)."""
    return Path(dest).with_name(f".{Path(dest).name}.lock")


def _write(dest, kit, views):
    tmp = dest.with_name(f".{dest.name}.{os.getpid()}.tmp")
    if tmp.exists():
        shutil.rmtree(tmp)
    try:
        for d in ("lef", "lib", "gds", "cdl", "verilog", "drc"):
            (tmp / d).mkdir(parents=True)
        for f in KIT_FILES:
            shutil.copyfile(kit / f, tmp / f)
        for f in OWN_FILES:
            shutil.copyfile(SRC / f, tmp / f)
        shutil.copyfile(views["lef"], tmp / "lef" / f"{NAME}.lef")
        shutil.copyfile(views["verilog"], tmp / "verilog" / f"{NAME}.v")
        for corner, name in liberty_files().items():
            shutil.copyfile(views[f"lib {corner}"], tmp / "lib" / name)
        (tmp / "cdl" / f"{NAME}.cdl").write_text("".join(cell_cdl(spec.load_cell(c)) for c in spec.names()))
        for name, fn in GENERATED.items():
            (tmp / name).write_text(fn())
        merged_gds(tmp / "gds" / f"{NAME}.gds")
        bad = standalone_problems(tmp)
        if bad:
            tools.fail(f"the platform would not stand alone ({len(bad)}): " + "; ".join(bad[:3]))
        manifest = "".join(f"{hashlib.sha256(p.read_bytes()).hexdigest()}  {p.relative_to(tmp)}\n"
                           for p in sorted(tmp.rglob("*")) if p.is_file())
        (tmp / "MANIFEST").write_text(manifest)
        old = dest / "MANIFEST"
        if old.exists() and old.read_text() == manifest:
            return False                        # the same files: the folder (and its times) stays as it was
        if dest.exists():
            shutil.rmtree(dest)
        dest.parent.mkdir(parents=True, exist_ok=True)
        os.replace(tmp, dest)
        return True
    finally:
        if tmp.exists():
            shutil.rmtree(tmp)


def copy(src, dest):
    """The platform copied to dest (a new folder), as a user would: the copy must stand alone too."""
    dest = Path(dest)
    if dest.exists():
        shutil.rmtree(dest)
    with tools.locked(lock_file(src)):
        shutil.copytree(src, dest, symlinks=True)
    return dest


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m kataloop.platform", description="write the ORFS platform folder")
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    dest, changed = build(a.out)
    n = sum(1 for p in dest.rglob("*") if p.is_file())
    print(f"platform {NAME}: {n} files -> {dest}" + ("" if changed else " (unchanged: the same files as before)"))
    return 0


if __name__ == "__main__":
    tools.entry(main)
