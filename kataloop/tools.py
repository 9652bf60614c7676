"""Where the kit and the tools are; one clear error when something is missing."""
import contextlib
import fcntl
import os
import shutil
import subprocess
import sys
import threading
from pathlib import Path


class KitError(SystemExit):
    pass


_local = threading.local()


def fail(msg):
    """One clear error line and a non-zero exit (inside quiet(): the line is left to the caller)."""
    if not getattr(_local, "quiet", False):
        print(f"kataloop: error: {msg}", file=sys.stderr)
    err = KitError(2)
    err.msg = msg
    raise err


def quiet(fn, *args):
    """fn(*args) with fail() not printing, for a worker thread: the caller reports the first failure
    (`fail(err.msg)`), so parallel runs that fail together still give one error line."""
    _local.quiet = True
    try:
        return fn(*args)
    finally:
        _local.quiet = False


KIT = "ihp-sg13g2"


def kit_problem():
    """Why the kit cannot be used, in one line naming it, or None.  The library is for ihp-sg13g2
    alone: PDK (environment) may name it or be unset, and it must be under PDK_ROOT."""
    name = os.environ.get("PDK", KIT)
    if name != KIT:
        return f"unknown kit PDK={name!r}: kataloop_sg13g2 is made for {KIT} alone"
    root = os.environ.get("PDK_ROOT", "")
    if not root or not (Path(root) / KIT / "libs.tech").is_dir():
        return f"nokit: no {KIT} under PDK_ROOT={root!r}"
    return None


def check_kit():
    """The first step of every `python -m kataloop.<module>`: an unknown kit stops it before anything
    is read or written."""
    problem = kit_problem()
    if problem:
        fail(problem)


def entry(main):
    """`python -m kataloop.<module>`: an unknown kit stops it before anything is read or written, then
    main(argv) runs and its return value is the exit code (a fail() inside exits 2 with its one line)."""
    check_kit()
    sys.exit(main(sys.argv[1:]))


def read_gds(path, name, dbu=0.001):
    """(klayout.db.Layout, cell `name`) of the GDS at path; a file KLayout cannot read, one without that
    cell or on another database unit stops with one line."""
    import klayout.db as db
    lay = db.Layout()
    try:
        lay.read(str(path))
    except RuntimeError as e:
        fail(f"{path}: cannot read GDS ({str(e).splitlines()[0]})")
    top = lay.cell(name)
    if top is None:
        fail(f"{path}: no cell named {name}")
    if abs(lay.dbu - dbu) > 1e-12:
        fail(f"{path}: database unit {lay.dbu}, expected {dbu}")
    return lay, top


def pdk():
    check_kit()
    return Path(os.environ["PDK_ROOT"]) / KIT


def python_exe():
    exe = os.environ.get("PYTHON_EXE") or sys.executable
    return exe


def need(tool):
    path = shutil.which(tool)
    if not path:
        fail(f"tool not found on PATH: {tool}")
    return path


def run(cmd, cwd=None, env=None, log=None, timeout=None):
    """Run a command; return (returncode, combined output). Output also goes to `log` if given."""
    e = dict(os.environ)
    e.setdefault("OMP_NUM_THREADS", "1")
    if env:
        e.update(env)
    p = subprocess.run(cmd, cwd=cwd, env=e, stdin=subprocess.DEVNULL,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
    if log:
        Path(log).write_text(p.stdout)
    return p.returncode, p.stdout


def magicrc():
    return pdk() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


@contextlib.contextmanager
def locked(path):
    """Hold an exclusive lock on the file at path (made if missing) while the block runs: parallel
    callers (pytest-xdist workers, make jobs) take turns."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        yield


def write_atomic(path, text):
    """Write a file so that a failure never leaves half a file in place of a good one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")   # one per writer
    tmp.write_text(text)
    os.replace(tmp, path)
