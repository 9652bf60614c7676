"""An unknown kit: with PDK=nokit (make variable or environment), or a PDK_ROOT that holds no
ihp-sg13g2 (an empty folder), every entry point -- each make target the Makefile and mk/*.mk
declare, and each `python -m kataloop.<module>` -- stops with one line naming the kit and a
non-zero exit, and writes nothing.  Each runs in a copy of the repository (no .venv, no build/)
whose every file and folder is compared before and after; none gets far enough to run a tool."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from kataloop.template import ROOT

KIT = "ihp-sg13g2"
# the entry points the brief names; every .PHONY target is tried, these must be among them
NAMED = {"library", "test", "setup", "layout", "drc", "lvs", "pex", "function", "dc", "liberty", "verilog",
         "char", "lef", "lef-check", "size", "compare", "block", "block-kit", "kitxor", "damage"}
NO_KIT_NEEDED = {"clean", "FORCE"}          # clean only removes the build folder


def make_targets():
    names = set()
    for f in [ROOT / "Makefile", *sorted((ROOT / "mk").glob("*.mk"))]:
        for m in re.finditer(r"^\.PHONY:(.*)$", f.read_text(), re.M):
            names.update(m.group(1).split())
    return sorted(names - NO_KIT_NEEDED)


def modules():
    return sorted(p.stem for p in (ROOT / "kataloop").glob("*.py") if 'if __name__ == "__main__":' in p.read_text())


# how the kit is made unknown: make arguments, environment, and the words the one line must hold
MODES = {
    "PDK=nokit-make-variable": (["PDK=nokit"], {}, ["nokit"]),
    "PDK=nokit-environment": ([], {"PDK": "nokit"}, ["nokit"]),
    "empty-PDK_ROOT-environment": ([], {"PDK": KIT, "PDK_ROOT": "{empty}"}, [KIT, "{empty}"]),
    "empty-PDK_ROOT-make-variable": (["PDK_ROOT={empty}"], {"PDK": KIT}, [KIT, "{empty}"]),
}
PY_MODES = ("PDK=nokit-environment", "empty-PDK_ROOT-environment")


@pytest.fixture(scope="module")
def repo_copy(tmp_path_factory):
    """The repository's sources without .git, .venv, build/ and caches, and an empty folder for PDK_ROOT."""
    base = tmp_path_factory.mktemp("nokit")
    dst = base / "repo"
    shutil.copytree(ROOT, dst, symlinks=True,
                    ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", ".pytest_cache"))
    empty = base / "emptykitroot"
    empty.mkdir()
    return dst, empty


def snapshot(*roots):
    """Every file, folder and link under the roots, with its size and modification time."""
    out = {}
    for root in roots:
        for dirpath, dirnames, filenames in os.walk(root):
            for n in dirnames + filenames:
                p = os.path.join(dirpath, n)
                st = os.lstat(p)
                out[p] = (st.st_mode, st.st_size, st.st_mtime_ns)
    return out


def clean_env(extra, empty):
    """The environment of a fresh shell on this machine: no make context from a calling make, the
    copy's own build and views folders."""
    env = {k: v for k, v in os.environ.items()
           if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "KL_BUILD", "KL_VIEWS", "PDK")}
    env.update({k: v.replace("{empty}", str(empty)) for k, v in extra.items()})
    env["PYTHONDONTWRITEBYTECODE"] = "1"      # the interpreter's own cache is not the project's writing
    return env


def check_stopped(cmd, cwd, env, words, copy, empty):
    before = snapshot(copy, empty)
    r = subprocess.run(cmd, cwd=cwd, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    lines = [l for l in (r.stdout + r.stderr).splitlines() if l.strip()]
    after = snapshot(copy, empty)
    assert r.returncode != 0, f"{' '.join(cmd)} exited 0:\n{r.stdout}{r.stderr}"
    assert len(lines) == 1, f"{' '.join(cmd)}: {len(lines)} lines, not one:\n" + "\n".join(lines[:20])
    line = lines[0]
    assert "kataloop: error:" in line and all(w in line for w in words), line
    changed = sorted(set(before) ^ set(after)) + sorted(p for p in before if p in after and before[p] != after[p])
    assert not changed, f"{' '.join(cmd)} wrote: {changed[:10]}"
    return line


def test_every_named_entry_point_is_tried():
    assert NAMED <= set(make_targets()), NAMED - set(make_targets())
    assert {"block", "char", "drc", "layout", "lef", "pex", "sim"} <= set(modules())


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("target", make_targets())
def test_make_stops_on_unknown_kit(target, mode, repo_copy, record_property):
    copy, empty = repo_copy
    args, env, words = MODES[mode]
    words = [w.replace("{empty}", str(empty)) for w in words]
    line = check_stopped(["make", "--no-print-directory", target] + [a.replace("{empty}", str(empty)) for a in args],
                         copy, clean_env(env, empty), words, copy, empty)
    if target == "library":
        record_property("caught", f"unknown kit ({mode}) -> make {target}: {line}")


@pytest.mark.parametrize("mode", PY_MODES)
@pytest.mark.parametrize("module", modules())
def test_module_stops_on_unknown_kit(module, mode, repo_copy, record_property):
    copy, empty = repo_copy
    _, env, words = MODES[mode]
    words = [w.replace("{empty}", str(empty)) for w in words]
    line = check_stopped([sys.executable, "-m", f"kataloop.{module}"], copy, clean_env(env, empty), words, copy, empty)
    if module == "block":
        record_property("caught", f"unknown kit ({mode}) -> python -m kataloop.{module}: {line}")


def test_clean_needs_no_kit(repo_copy):
    """make clean removes the build folder whatever the kit (it reads and runs nothing of the kit's)."""
    copy, empty = repo_copy
    r = subprocess.run(["make", "--no-print-directory", "-n", "clean", "PDK=nokit"], cwd=copy,
                       env=clean_env({}, empty), capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout.strip() == "rm -rf build", r.stdout + r.stderr
