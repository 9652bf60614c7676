"""LEF view: regenerated == committed, every pin rect on its labelled pin shape (OBS covers the
rest), and a pin rect moved off its shape is caught; at the limits, one database unit off (a pin or
OBS edge in or out, a coordinate in make lef-check's byte comparison) fails.  The writer is also
tested on a small GDS made here by klayout.db (not a cell of the library: only the conventions)."""
import subprocess

import klayout.db as db
import pytest

from kataloop import lef, paths, spec, tools
from kataloop.template import ROOT

LEF = paths.VIEWS / "kataloop_sg13g2.lef"


def committed_lef():
    """The committed views LEF (KL_VIEWS moves the views folder)."""
    assert LEF.exists(), f"{LEF} is not written (make lef)"
    return LEF.read_text()


def need_gds():
    missing = [str(paths.gds(c)) for c in spec.names() if not paths.gds(c).exists()]
    assert not missing, f"cells' GDS missing (make library): {missing}"


def move_pin_rect(text, cell, pin, dx_um):
    """A copy of the LEF with the first RECT of cell/pin moved by dx_um."""
    out, in_macro, in_pin, done = [], False, False, False
    for line in text.splitlines(keepends=True):
        tok = line.split()
        if tok[:1] == ["MACRO"]:
            in_macro = tok[1:2] == [cell]
        elif in_macro and tok[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and tok[:1] == ["RECT"] and not done:
            x1, y1, x2, y2 = (float(v) for v in tok[1:5])
            line = line[:line.index("RECT")] + f"RECT {x1 + dx_um:.3f} {y1:.3f} {x2 + dx_um:.3f} {y2:.3f} ;\n"
            done = True
        elif tok[:2] == ["END", pin]:
            in_pin = False
        out.append(line)
    assert done, f"no RECT of {cell}.{pin} in the LEF"
    return "".join(out)


# ------------------------------------------------------------------ the library's own LEF
def test_lef_regenerates_committed(run_dir):
    need_gds()
    out = lef.write(run_dir / "kataloop_sg13g2.lef")
    assert out.read_text() == committed_lef(), \
        f"{LEF} differs from the LEF regenerated from the GDS ({out}); run make lef and commit"


def test_lef_pins_on_labelled_shapes():
    need_gds()
    problems = lef.check(LEF)
    assert problems == [], "\n".join(problems)


def _signal_or_first_pin(name):
    cell = spec.load_cell(name)
    return (cell.outputs + cell.inputs + list(cell.pins))[0]


@pytest.mark.parametrize("cell", spec.names())
def test_lef_damage_pin_moved_is_caught(run_dir, cell, record_property):
    """Every cell: its first signal pin's first RECT (VDD for a cell without signals) moved 0.05 um."""
    need_gds()
    pin = _signal_or_first_pin(cell)
    damaged = run_dir / "damaged.lef"
    damaged.write_text(move_pin_rect(committed_lef(), cell, pin, 0.05))
    problems = lef.check(damaged)
    print("\n".join(problems))
    assert any(p.startswith(f"{cell}.{pin}: RECT") and "not on a Metal1 pin shape" in p for p in problems)
    record_property("caught", f"LEF pin {cell}.{pin} moved 0.05 um -> LEF check: {problems[0]}")


def test_lef_read_by_openroad(run_dir):
    tools.need("openroad")
    tech = tools.pdk() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    tcl = run_dir / "read.tcl"
    tcl.write_text(f"read_lef {tech}\nread_lef {LEF}\n"
                   "foreach m [[lindex [[ord::get_db] getLibs] end] getMasters] { puts \"M [$m getName] [$m getType]\" }\n"
                   "foreach s [[lindex [[ord::get_db] getLibs] end] getSites] { puts \"S [$s getName]\" }\n")
    rc, out = tools.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=run_dir)
    assert rc == 0, out
    assert "[ERROR" not in out and "[WARNING" not in out, out
    assert "S kl_site" in out
    got = {l.split()[1]: l.split()[2] for l in out.splitlines() if l.startswith("M ")}
    assert got == {n: lef.lef_class(spec.load_cell(n)).replace(" ", "_") for n in spec.names()}
    assert {got[n] for n in got} == {"CORE", "CORE_WELLTAP", "CORE_SPACER", "ENDCAP_PRE", "CORE_TIEHIGH", "CORE_TIELOW"}


# ------------------------------------------------------------------ the writer on a hand-made GDS
ALL = spec.names()             # the hand-made GDS has every cell
SYN_WIDTH = {"kl_tap": 2, "kl_inv_1": 3, "kl_dxor2_1": 14}


def syn_width(cell):
    """Sites of a cell's hand-made stand-in: its own where it states them, else room for its pins."""
    return SYN_WIDTH.get(cell.name) or cell.sites or len(cell.inputs + cell.outputs) + 2


def make_gds(root, unlabelled=False, stray_label=False):
    """One GDS per cell following the layout conventions; signal pins are vertical Metal1 bars."""
    for name in ALL:
        cell = spec.load_cell(name)
        lay = db.Layout()
        lay.dbu = 0.001
        c = lay.create_cell(name)
        w = syn_width(cell) * 480
        L = lay.layer
        c.shapes(L(189, 4)).insert(db.Box(0, 0, w, 3360))
        for net, y in (("VSS", 0), ("VDD", 3360)):
            b = db.Box(0, y - 140, w, y + 140)
            c.shapes(L(8, 0)).insert(b)
            c.shapes(L(8, 2)).insert(b)
            c.shapes(L(8, 25)).insert(db.Text(net, db.Trans(w // 2, y)))
        for i, p in enumerate(p for p in cell.pins if p not in ("VDD", "VSS")):
            x = 240 + 480 * i
            bar = db.Box(x - 90, 840, x + 90, 2100)
            c.shapes(L(8, 0)).insert(bar)
            c.shapes(L(8, 2)).insert(bar)
            c.shapes(L(8, 25)).insert(db.Text(p, db.Trans(x, 1000)))
            if cell.pins[p] == "output":      # drain under a contact wired to the pin
                c.shapes(L(8, 0)).insert(db.Box(x - 90, 2100, x + 90, 2600))
                c.shapes(L(6, 0)).insert(db.Box(x - 80, 2360, x + 80, 2520))
                c.shapes(L(1, 0)).insert(db.Box(x - 200, 2300, x + 300, 2700))
                c.shapes(L(5, 0)).insert(db.Box(x + 150, 2200, x + 280, 2800))
        if name == "kl_dxor2_1":              # internal Metal2 wire -> OBS
            c.shapes(L(8, 0)).insert(db.Box(w - 700, 500, w - 300, 760))
            c.shapes(L(19, 0)).insert(db.Box(w - 595, 535, w - 405, 725))
            c.shapes(L(10, 0)).insert(db.Box(w - 600, 500, w - 400, 2500))
            if unlabelled:
                c.shapes(L(8, 2)).insert(db.Box(w - 700, 500, w - 300, 760))
            if stray_label:
                c.shapes(L(8, 25)).insert(db.Text("Z", db.Trans(w - 500, 2000)))
        d = root / name
        d.mkdir(parents=True, exist_ok=True)
        lay.write(str(d / f"{name}.gds"))
    return lambda n: root / n / f"{n}.gds"


def test_lef_writer_on_hand_gds(run_dir):
    gds_of = make_gds(run_dir / "cells")
    a = lef.write(run_dir / "a.lef", cells=ALL, gds_of=gds_of).read_text()
    b = lef.write(run_dir / "b.lef", cells=ALL, gds_of=gds_of).read_text()
    assert a == b                                   # deterministic
    assert "SITE kl_site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.480 BY 3.360 ;" in a
    assert "CLASS CORE WELLTAP ;" in a and "CLASS CORE SPACER ;" in a
    assert "  PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;" in a
    assert "SIZE 6.720 BY 3.360" in a
    inv = a[a.index("MACRO kl_inv_1"):a.index("END kl_inv_1")]
    # gate area from the schematic: W x L of the devices on A; drain area 0.35 x 0.40 under the contact
    wn, wp = (spec.load_cell("kl_inv_1").sizes[k] for k in ("wn", "wp"))
    assert f"ANTENNAGATEAREA {(wn + wp) * 0.13:.4f} LAYER Metal1" in inv and "ANTENNADIFFAREA 0.1400 LAYER Metal1" in inv
    dx = a[a.index("MACRO kl_dxor2_1"):a.index("END kl_dxor2_1")]
    assert "LAYER Metal2 ;\n      RECT 6.120 0.500 6.320 2.500 ;" in dx
    assert "LAYER Via1 ;" in dx
    assert lef.check(run_dir / "a.lef", gds_of=gds_of, cells=ALL) == []
    (run_dir / "bad.lef").write_text(move_pin_rect(a, "kl_dxor2_1", "B", 0.30))
    problems = lef.check(run_dir / "bad.lef", gds_of=gds_of, cells=ALL)
    assert any(p.startswith("kl_dxor2_1.B: RECT") for p in problems), problems
    # a damaged OBS (one rect dropped) leaves Metal1 uncovered
    (run_dir / "noobs.lef").write_text(a.replace("      RECT 6.020 0.500 6.420 0.760 ;\n", "", 1))
    problems = lef.check(run_dir / "noobs.lef", gds_of=gds_of, cells=ALL)
    assert any("not covered" in p for p in problems), problems


@pytest.mark.parametrize("fault", ["unlabelled", "stray_label"])
def test_lef_writer_refuses_bad_pins(run_dir, fault, capsys):
    gds_of = make_gds(run_dir / "cells", **{fault: True})
    with pytest.raises(tools.KitError):
        lef.write(run_dir / "x.lef", cells=ALL, gds_of=gds_of)
    err = capsys.readouterr().err
    assert err.count("kataloop: error:") == 1 and "kl_dxor2_1" in err


# ------------------------------------------------------------------ the LEF gates at their limits
SIDES = {"left": (0, -1), "bottom": (1, -1), "right": (2, 1), "top": (3, 1)}   # coordinate, outward sign


def edit_rect(text, cell, section, side, dx_um):
    """A copy of the LEF with one edge of the first RECT of cell's `section` ("PIN A" or "OBS") moved
    dx_um outward (negative: inward)."""
    out, in_macro, in_sec, done = [], False, False, False
    for line in text.splitlines(keepends=True):
        tok = line.split()
        if tok[:1] == ["MACRO"]:
            in_macro = tok[1:2] == [cell]
        elif in_macro and " ".join(tok[:2]) == section:
            in_sec = True
        elif in_sec and tok[:1] == ["RECT"] and not done:
            xy = [float(v) for v in tok[1:5]]
            k, sign = SIDES[side]
            xy[k] += sign * dx_um
            line = line[:line.index("RECT")] + "RECT " + " ".join(f"{v:.3f}" for v in xy) + " ;\n"
            done = True
        elif tok[:1] == ["END"]:
            in_sec = False
        out.append(line)
    assert done, f"no RECT in {cell} {section}"
    return "".join(out)


# (section, side, um outward, the problem the LEF check must give): one database unit (0.001 um)
# each way on every side of kl_inv_1's pin A and on the outer sides of its first OBS rect
LEF_LIMITS = [("PIN A", side, s * 0.001, "not on a Metal1 pin shape" if s > 0 else "missing from the LEF PIN")
              for side in SIDES for s in (1, -1)] + \
             [("OBS", side, s * 0.001, "where the GDS has no Metal1" if s > 0 else "not covered by PIN or OBS")
              for side in ("left", "right") for s in (1, -1)]


LEF_LIMIT_IDS = [f"{s.replace(' ', '_')}-{side}{'+' if dx > 0 else '-'}1nm" for s, side, dx, _ in LEF_LIMITS]


@pytest.mark.parametrize("section,side,dx,message", LEF_LIMITS, ids=LEF_LIMIT_IDS)
def test_lef_check_one_dbu_off(section, side, dx, message, run_dir, record_property):
    """lef.check (make lef-check's second half): the committed LEF passes (test_lef_pins_on_labelled_
    shapes); one edge of a pin RECT or an OBS RECT moved by one database unit, out or in, fails."""
    need_gds()
    bad = run_dir / "one_dbu.lef"
    bad.write_text(edit_rect(committed_lef(), "kl_inv_1", section, side, dx))
    problems = lef.check(bad)
    print(problems)
    hit = [p for p in problems if message in p]
    assert hit and all(p.startswith("kl_inv_1") for p in problems), problems
    record_property("caught", f"LEF kl_inv_1 {section} RECT {side} edge moved {dx * 1000:+.0f} nm -> "
                              f"LEF check: {'; '.join(problems)}")


def lef_check_make(views):
    r = subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", "lef-check", f"KL_VIEWS={views}"],
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


@pytest.mark.parametrize("change", ["none", "coordinate+1nm", "coordinate-1nm", "one_byte_more"])
def test_make_lef_check_at_its_limit(change, run_dir, record_property):
    """make lef-check requires byte equality of the committed LEF with the one regenerated from the
    GDS: the committed copy passes; one coordinate one database unit up or down, or one byte more
    (a blank line at the end), fails with one error line."""
    need_gds()
    views = run_dir / "views"
    views.mkdir(exist_ok=True)
    text = committed_lef()
    if change.startswith("coordinate"):
        text = edit_rect(text, "kl_inv_1", "PIN A", "left", 0.001 if change.endswith("+1nm") else -0.001)
    elif change == "one_byte_more":
        text += "\n"
    (views / LEF.name).write_text(text)
    rc, out = lef_check_make(views)
    print(out[-2000:])
    if change == "none":
        assert rc == 0 and "OK" in out
    else:
        errors = [l for l in out.splitlines() if l.startswith("kataloop: error:")]
        assert rc != 0 and len(errors) == 1 and "differs from the one regenerated" in errors[0], out
        record_property("caught", f"LEF with {change.replace('_', ' ')} -> make lef-check: {errors[0]}")
