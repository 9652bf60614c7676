"""Functional check on the extracted netlist: for every logic cell and both corners (typ: mos_tt 1.20 V
25 C; slow: mos_ss 1.08 V 125 C) one ngspice run walks through every input state (2^n, invalid dual-rail
pairs included); each output must match the cell.yaml function with a settled level beyond 10 %/90 % of
VDD (measured at 75 % and at the end of each 2 ns step, 5 fF load).  A netlist with A and AN swapped
must be caught by the same check, and so must an inverter extraction without its pull-down nMOS."""
import re

import pytest

from kataloop import paths, pex, sim, spec

LOGIC = [c for c in spec.names() if spec.load_cell(c).kind == "logic"]


def extracted(name, run_dir):
    """The cell's extraction: kataloop.pex output, made here if the build has none yet."""
    p = paths.pex(name)
    if not p.exists():
        p, _ = pex.extract(name, run_dir / "pex")
    return p


@pytest.mark.parametrize("corner", sim.corners())
@pytest.mark.parametrize("name", LOGIC)
def test_function_on_extraction(name, corner, run_dir):
    net = extracted(name, run_dir)
    rows, failures = sim.function_check(name, corner, str(net), run_dir)
    cell = spec.load_cell(name)
    assert len(rows) == 2 ** len(cell.inputs)
    for r in rows:
        print(name, corner, " ".join(f"{p}={v}" for p, v in r["state"].items()), "->",
              " ".join(f"{o}={r[o][1]:.3f}V" for o in cell.outputs if o in r))
    assert failures == []


def test_function_check_catches_swapped_inputs(run_dir):
    """Damage: the extraction of kl_dxor2_1 with nets A and AN swapped inside the cell."""
    net = extracted("kl_dxor2_1", run_dir)
    text = net.read_text()
    m = re.search(r"(?im)^\.subckt.*$", text)
    lines = text.splitlines()
    out = []
    for line in lines:
        if line.lower().startswith(".subckt") or line.startswith("*"):
            out.append(line)
        else:
            toks = line.split()
            out.append(" ".join({"A": "AN", "AN": "A"}.get(t, t) for t in toks))
    bad = run_dir / "kl_dxor2_1.swapped.spice"
    bad.write_text("\n".join(out) + "\n")
    assert m, "no .subckt line"
    rows, failures = sim.function_check("kl_dxor2_1", "typ", str(bad), run_dir / "swapped")
    print("caught: A/AN swap in kl_dxor2_1 ->", len(failures), "mismatching outputs")
    assert failures


def test_function_check_catches_a_missing_pulldown(run_dir):
    """Damage: the extraction of kl_inv_1 with its nMOS removed; Y cannot fall when A=1."""
    net = extracted("kl_inv_1", run_dir)
    lines = net.read_text().splitlines()
    bad = run_dir / "kl_inv_1.no_nmos.spice"
    bad.write_text("\n".join(l for l in lines if "sg13_lv_nmos" not in l) + "\n")
    assert len(bad.read_text().splitlines()) == len(lines) - 1
    rows, failures = sim.function_check("kl_inv_1", "typ", str(bad), run_dir / "no_nmos")
    print("caught: kl_inv_1 without its nMOS ->", failures)
    assert len(failures) == 1 and "A=1" in failures[0] and "want 0" in failures[0]


# ---------------------------------------------------------------- the settled thresholds at their limits
MV = 0.001
# (case, low output at 75 % and at the end of its step, high output likewise: fractions of VDD and volts
# added, the state that must fail or None).  The stand-in kl_inv_1 drives Y from these levels.
THRESHOLD_CASES = [
    ("at the limits", (0.09, 0), (0.10, 0), (0.91, 0), (0.90, 0), None),
    ("low 1 mV above 10 %", (0.09, MV), (0.10, MV), (0.91, 0), (0.90, 0), "A=1"),
    ("high 1 mV below 90 %", (0.09, 0), (0.10, 0), (0.91, -MV), (0.90, -MV), "A=0"),
    ("low moving 1 % + 1 mV", (0.09, -MV), (0.10, 0), (0.91, 0), (0.90, 0), "A=1"),
    ("high moving 1 % + 1 mV", (0.09, 0), (0.10, 0), (0.91, MV), (0.90, 0), "A=0"),
]


def level_stand_in(path, vdd, lo_mid, lo_end, hi_mid, hi_end):
    """A kl_inv_1 netlist whose Y is an ideal source: the `hi` levels while A is low (the first 2 ns
    step of function_check), the `lo` levels while A is high (the second), each switching from its
    75 % value to its end value between 80 % and 85 % of the step."""
    def v(level):
        frac, dv = level
        return frac * vdd + dv
    step = sim.STEP

    def pts(k, a, b):
        t0 = k * step
        return f"0 {v(a):.9g} {t0 + 0.80 * step:.6g} {v(a):.9g} {t0 + 0.85 * step:.6g} {v(b):.9g}"
    path.write_text(
        ".subckt kl_inv_1 A Y VDD VSS\n"
        f"Vhi hi VSS pwl({pts(0, hi_mid, hi_end)})\n"
        f"Vlo lo VSS pwl({pts(1, lo_mid, lo_end)})\n"
        "B1 Y VSS V = V(A, VSS) > 0.5 * V(VDD, VSS) ? V(lo, VSS) : V(hi, VSS)\n"
        ".ends\n")
    return path


@pytest.mark.parametrize("corner", sim.corners())
@pytest.mark.parametrize("case", THRESHOLD_CASES, ids=[c[0].replace(" ", "_") for c in THRESHOLD_CASES])
def test_function_thresholds_at_their_limits(case, corner, run_dir, record_property):
    """function_check on a stand-in whose output sits exactly at 10 % / 90 % of VDD and moves exactly
    1 % of VDD in the last quarter of the step passes; 1 mV past any of these, for the low and for the
    high output, fails in that state."""
    what, lo_mid, lo_end, hi_mid, hi_end, bad_state = case
    vdd = sim.Corner(corner).vdd
    net = level_stand_in(run_dir / "stand_in.spice", vdd, lo_mid, lo_end, hi_mid, hi_end)
    rows, failures = sim.function_check("kl_inv_1", corner, str(net), run_dir / "sim")
    print(what, corner, [r["Y"] for r in rows], failures)
    assert len(rows) == 2
    if bad_state is None:
        assert failures == []
    else:
        assert len(failures) == 1 and bad_state in failures[0], failures
        record_property("caught", f"output {what} ({corner}) -> function check: {failures[0]}")


def test_level_problem_at_its_limits():
    """sim.level_problem itself, at 1.2 V and 1.08 V: exactly at a limit passes, 1 uV past fails."""
    for vdd in (1.2, 1.08):
        lo, hi, mv = sim.LOW * vdd, sim.HIGH * vdd, sim.SETTLE * vdd
        assert not sim.level_problem(0, lo - mv, lo, vdd) and not sim.level_problem(1, hi + mv, hi, vdd)
        assert sim.level_problem(0, lo, lo + 1e-6, vdd) and sim.level_problem(1, hi, hi - 1e-6, vdd)
        assert sim.level_problem(0, lo - mv - 1e-6, lo, vdd) and sim.level_problem(1, hi + mv + 1e-6, hi, vdd)
