"""The exact in-cell router (kataloop/satroute.py): on a small grid made here, two nets that must cross
are proven unroutable on Metal1 alone and routed with Metal2 when it is allowed (Metal1 first); a net
that Metal1 can close takes no Metal2; the same problem gives the same shapes twice; a work budget too
small to decide is a failure that says so, never a pass; and a pin site keeps its straight Metal2 access
free of the cell's own Metal2.  On the library: every cell the exact router makes uses no Metal2 where
its Metal1 closes the nets (reports/bound.md gives Via1 and Metal2 per cell)."""
import pytest

from kataloop import place, route, satroute, spec
from kataloop.route import Problem, Shapes, Terminal
from kataloop.template import load

P = 510                      # grid pitch of the test problem (nm), wider than any spacing rule


def cross_problem(pins=()):
    """Net a from the left to the right end of the middle row, net b from the bottom to the top of the
    middle column: on one layer they cannot both close."""
    cols = [P * i for i in range(1, 6)]
    rows = [P * i for i in range(1, 6)]
    mid = rows[2]
    terms = {"a": [Terminal("a", nodes=[(cols[0], mid)]), Terminal("a", nodes=[(cols[-1], mid)])],
             "b": [Terminal("b", nodes=[(cols[2], rows[0])]), Terminal("b", nodes=[(cols[2], rows[-1])])]}
    edge = 6 * P
    return Problem(cols=cols, rows1=rows, rows2=rows, pin_rows=[mid], fixed=Shapes(), terminals=terms,
                   pins=set(pins), bounds={k: (0, edge) for k in ("M1", "M2", "V1", "PO", "CO")},
                   rails=(-1000, edge + 1000), window=2 * P, metal2_vertical=False, height=edge,
                   escape=True, pin_cols=[cols[1], cols[3]])


def layers(shapes):
    return {l: len(v) for l, v in shapes.items.items() if v}


def test_crossing_nets_need_metal2():
    with pytest.raises(route.ProvenUnroutable, match="proven"):
        satroute.solve(cross_problem(), budget=20, metal2=False)
    got = satroute.solve(cross_problem(), budget=20, metal2=True)
    assert layers(got).get("M2") and layers(got).get("V1"), layers(got)


def test_metal1_alone_where_it_closes():
    pb = cross_problem()
    del pb.terminals["b"]
    got = satroute.solve(pb, budget=20, metal2=True)
    assert "M2" not in layers(got) and "V1" not in layers(got), layers(got)


def test_same_problem_same_shapes():
    a = satroute.solve(cross_problem(), budget=20, metal2=True)
    b = satroute.solve(cross_problem(), budget=20, metal2=True)
    assert sorted((l, v) for l, vs in a.items.items() for v in vs) == \
        sorted((l, v) for l, vs in b.items.items() for v in vs)


def test_undecided_is_a_failure():
    with pytest.raises(route.Unroutable, match="undecided") as e:
        satroute.solve(cross_problem(), budget=1e-9, metal2=True)
    assert not isinstance(e.value, route.ProvenUnroutable)      # undecided never counts as a proof


def test_pin_access_kept_free_of_metal2():
    """Net a also needs a pin: its site on a Metal2 track column keeps the Metal2 straight up or down
    from its pad free of the cell's own Metal2 (b's bridge), and no net's Metal2 lies in that column."""
    got = satroute.solve(cross_problem(pins=("a",)), budget=20, metal2=True)
    pb = cross_problem(pins=("a",))
    m2 = [b for b, _ in got.items["M2"]]
    assert m2, "b crosses a on Metal2"
    x, y, way = got.pins["a"]
    assert x in pb.pin_cols and y in pb.pin_rows and way in ("up", "down")
    access = route.Box(x - 100, y, x + 100, pb.height) if way == "up" else route.Box(x - 100, 0, x + 100, y)
    assert not any(route.too_close(b, access, route.SPACE["M2"]) for b in m2), (got.pins, m2)


@pytest.mark.parametrize("name", [n for n in spec.names() if spec.load_cell(n).kind in ("logic", "tie")])
def test_which_router(name):
    """Cells of at most router.exact.max_fingers fingers go to the exact router, the rest to the
    negotiated one (kataloop.layout.build_logic)."""
    n = len(place.expand(spec.load_cell(name).devices))
    assert (n <= load().router.exact.max_fingers) == (name != "kl_dxor2_1"), n
