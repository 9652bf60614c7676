"""Bad input gets one clear error line and a non-zero exit, and leaves no half-written file in
place of a good one: malformed cell specs (tests/cases/cells) and a broken GDS."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from kataloop.template import ROOT

CASES = Path(__file__).parent / "cases"


def run_py(code, env=None):
    e = dict(os.environ, **(env or {}))
    r = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=e, capture_output=True, text=True)
    return r.returncode, r.stderr.strip().splitlines()


@pytest.mark.parametrize("cell,words", [("kl_badyaml", "not valid YAML"),
                                        ("kl_badmodel", "model sg13_hv_nmos"),
                                        ("kl_badpins", "uses 'B', which is not an input pin"),
                                        ("kl_badtie", "a tie cell has no inputs"),
                                        ("kl_badsites", "needs 'sites'"),
                                        ("kl_baddc", "dc limits are ['c_min_fF', 'i_max_nA']"),
                                        ("kl_badsizing", "sizing weights must give a number"),
                                        ("kl_badbound", "sizing bound wn: [low, high, step] with low <= 0.56"),
                                        ("kl_badrefpin", "maps a pin onto 'Z', which is not a signal pin")])
def test_malformed_cell_spec_one_line(cell, words):
    rc, err = run_py(f"from kataloop import spec; spec.load_cell({cell!r}, cells_dir={str(CASES / 'cells')!r})")
    assert rc == 2
    assert len(err) == 1 and err[0].startswith("kataloop: error:") and words in err[0], err


def test_broken_gds_leaves_the_lef_alone(tmp_path, run_dir):
    """A truncated cell GDS: the LEF writer stops with one line, and the LEF already there stays."""
    build = tmp_path / "build"
    good = ROOT / os.environ.get("KL_BUILD", "build") / "cells"
    for c in sorted(p.name for p in (ROOT / "cells").iterdir()):
        d = build / "cells" / c
        d.mkdir(parents=True)
        data = (good / c / f"{c}.gds").read_bytes()
        (d / f"{c}.gds").write_bytes(data[: len(data) // 3] if c == "kl_inv_1" else data)
    out = run_dir / "lib.lef"
    out.write_text("a good LEF\n")
    rc, err = run_py(f"from kataloop import lef; lef.main(['write', '--out', {str(out)!r}])",
                     env={"KL_BUILD": str(build)})
    assert rc == 2
    assert len(err) == 1 and err[0].startswith("kataloop: error:") and "kl_inv_1" in err[0], err
    assert out.read_text() == "a good LEF\n"
    assert not [p for p in run_dir.iterdir() if p.name != "lib.lef"], "a temporary file was left behind"


def test_missing_tool_one_line():
    """Magic missing from PATH: the device stage says so in one line."""
    rc, err = run_py("from kataloop import devices; devices.make([('sg13_lv_nmos', 0.42, 0.13, 1)], '/tmp/kl_nomagic')",
                     env={"PATH": "/nonexistent"})
    assert rc == 2
    assert err == ["kataloop: error: tool not found on PATH: magic"], err
