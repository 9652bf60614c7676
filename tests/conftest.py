"""Shared test set-up: the kit must be there (an unknown kit or nokit stops the session with one
line, kataloop.tools.kit_problem), and each xdist worker gets its own run folder."""
from pathlib import Path

import pytest

from kataloop import paths, tools


def pytest_sessionstart(session):
    problem = tools.kit_problem()
    if problem:
        raise pytest.UsageError(problem)


@pytest.fixture(scope="session")
def run_root(worker_id):
    """<build>/test/<worker> (KL_BUILD, default build/): one run folder per pytest-xdist worker."""
    d = paths.BUILD / "test" / worker_id
    d.mkdir(parents=True, exist_ok=True)
    return d


@pytest.fixture
def run_dir(run_root, request):
    d = run_root / request.node.name.replace("[", "_").replace("]", "").replace("/", "_")
    d.mkdir(parents=True, exist_ok=True)
    return d


def sign_off(stats, cells):
    """{cell: ({stage: [params]} passed, [failed test ids])} from the test reports: a test counts for
    a cell when the cell is one of its parameters; the stage is the test file's name."""
    out = {c: ({}, []) for c in cells}
    for outcome in ("passed", "failed"):
        for rep in stats.get(outcome, []):
            if getattr(rep, "when", "call") != "call" or "[" not in rep.nodeid:
                continue
            path, _, params = rep.nodeid.partition("[")
            parts = params.rstrip("]").split("-")
            stage = Path(path.split("::")[0]).stem.removeprefix("test_")
            for c in cells:
                if c in parts:
                    if outcome == "passed":
                        rest = [p for p in parts if p != c]
                        out[c][0].setdefault(stage, []).extend(rest)
                    else:
                        out[c][1].append(rep.nodeid)
    return out


def pytest_terminal_summary(terminalreporter):
    """The damages caught, one line each (tests record them; xdist carries the records over), the routed
    blocks' figures, and each cell's sign-off: the stages whose cell-parametrised tests passed for it (corners in brackets)."""
    for key, title in (("caught", "damage caught"), ("block", "routed blocks")):
        lines = sorted(v for rep in terminalreporter.stats.get("passed", [])
                       for k, v in getattr(rep, "user_properties", []) if k == key)
        if lines:
            terminalreporter.section(title)
            for line in lines:
                terminalreporter.write_line(f"{key}: {line}")
    from kataloop import spec
    table = sign_off(terminalreporter.stats, spec.names())
    if any(p or f for p, f in table.values()):
        terminalreporter.section("cells signed off")
        for c, (passed, failed) in table.items():
            stages = " ".join(f"{s}[{','.join(sorted(set(v)))}]" if v else s for s, v in sorted(passed.items()))
            state = f"FAILED {len(failed)}: {' '.join(failed)}" if failed else "signed off"
            terminalreporter.write_line(f"{c}: {state}: {stages}")
