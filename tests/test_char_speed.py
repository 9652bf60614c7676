"""Fast characterisation at the reference's accuracy: every figure of kl_dxor2_1 in the committed Liberty
(the fast mode's, which test_regenerated_liberty_matches_committed proves reproducible) lies within 0.5 %
or 0.3 ps (time figures; energies and capacitances: 0.5 % or 5 aJ / 1 aF near zero) of the fine reference
committed by `make char-fine` (tests/cases/char_fine/), at both corners.  The fixture carries the sha256
of the extraction it was made from; after a re-layout it is stale and says so.  The comparison itself is
tried at and just past its limits.  Speed is measured by `make char-bench`, not here."""
import json
from pathlib import Path

import pytest

from kataloop import char, liberty, paths, pex, sim
from kataloop.template import load

CELL = "kl_dxor2_1"
CORNERS = sim.corners()
FIXTURES = Path(__file__).parent / "cases" / "char_fine"


def committed(corner):
    p = paths.VIEWS / f"{load().library}_{sim.Corner(corner).liberty}.lib"
    assert p.exists(), f"{p} is not committed (make liberty)"
    return p


def fixture(corner, run_dir, folder=FIXTURES):
    p = char.fixture_path(folder, CELL, corner)
    assert p.exists(), f"{p} is not committed (make char-fine)"
    fx = json.loads(p.read_text())
    if not paths.pex(CELL).exists():
        pex.extract(CELL, run_dir / "pex" / CELL)
    sha = char.netlist_sha256(CELL)
    if fx["netlist_sha256"] != sha:
        pytest.fail(f"{p.name} was made from another extraction of {CELL} (sha256 {fx['netlist_sha256'][:12]}, "
                    f"now {sha[:12]}): re-run make char-fine", pytrace=False)
    assert (fx["cell"], fx["corner"], fx["mode"]) == (CELL, corner, "fine")
    return fx


@pytest.mark.parametrize("corner", CORNERS)
def test_fast_liberty_within_fine_reference(corner, run_dir):
    fx = fixture(corner, run_dir)
    figs = char.fixture_figures(fx)
    got = char.liberty_figures(liberty.parse(committed(corner)), fx)
    probs, worst = char.fine_deviations(figs, got)
    for kind, (r, k, f, v) in sorted(worst.items()):
        print(f"{CELL} {corner}: largest {kind} deviation {k}: fine {f:.6g}, fast {v:.6g} ({r:.2f} of the tolerance)")
    for p in probs[:60]:
        print(p)
    assert len(figs) > 2 * 6 * 49 and set(worst) == {"time", "power", "cap"}
    assert probs == [], f"{len(probs)} of {len(figs)} figures beyond 0.5 % / 0.3 ps of the fine reference"


def test_stale_fixture_says_rerun(run_dir):
    """A fixture whose fingerprint is not the extraction's fails with one line naming make char-fine."""
    good = char.fixture_path(FIXTURES, CELL, "typ")
    fx = json.loads(good.read_text())
    fx["netlist_sha256"] = "0" * 64
    bad_dir = run_dir / "char_fine"
    bad_dir.mkdir(exist_ok=True)
    char.fixture_path(bad_dir, CELL, "typ").write_text(json.dumps(fx))
    with pytest.raises(pytest.fail.Exception) as e:
        fixture("typ", run_dir, bad_dir)
    assert "re-run make char-fine" in str(e.value) and "\n" not in str(e.value)


def _one(fine, got, kind):
    return char.fine_deviations({"x": (fine, kind)}, {"x": got})[0]


@pytest.mark.parametrize("kind,fine", [("time", 0.2), ("power", 0.004), ("cap", 0.002)])
def test_limit_relative(kind, fine):
    """A figure moved 0.6 % fails, 0.4 % passes (up and down)."""
    for s in (1, -1):
        assert _one(fine, fine * (1 + s * 0.006), kind)
        assert not _one(fine, fine * (1 + s * 0.004), kind)


def test_limit_small_delay():
    """A small delay (0.5 % of it is below 0.3 ps) moved 0.31 ps fails, 0.29 ps passes."""
    d = 0.02
    for s in (1, -1):
        assert _one(d, d + s * 0.00031, "time")
        assert not _one(d, d + s * 0.00029, "time")


def test_limit_near_zero_energy():
    """Energies near zero compare at 5 aJ: 0.1 fJ moved 6 aJ fails, 4 aJ passes."""
    assert _one(1e-4, 1e-4 + 6e-6, "power") and not _one(1e-4, 1e-4 + 4e-6, "power")


def test_moved_liberty_figure_is_caught(run_dir):
    """One figure of the committed Liberty moved 0.6 % off the fine one: exactly that place is reported."""
    fx = fixture("typ", run_dir)
    figs = char.fixture_figures(fx)
    got = {k: v for k, (v, _) in figs.items()}
    place = next(k for k in figs if "cell_rise[3][3]" in k)
    got[place] *= 1.006
    probs, _ = char.fine_deviations(figs, got)
    assert len(probs) == 1 and probs[0].startswith(place)
