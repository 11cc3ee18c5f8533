"""Grid and builder tests"""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dhs import grid as gridmod         # noqa: E402
from dhs import primitives              # noqa: E402
from dhs import tech as techmod         # noqa: E402
from dhs.grid import Edge, GridError, junction  # noqa: E402

# Placement pitches and the kit's grid step, in database units (1 nm)
X, Y, STEP = 510, 420, 5


@pytest.fixture(scope="module")
def tech():
    return techmod.load()


@pytest.fixture(scope="module")
def grids(tech):
    return gridmod.load_grids(tech)


@pytest.fixture
def builder(tech, grids):
    return gridmod.Builder(tech, grids, "t_cell", primitives.library())


def test_grid_pitches(grids):
    g = grids.placement["placement_basic"]
    assert (g.x, g.y) == (X, Y)


@pytest.mark.parametrize("width, height, bad", [
    (X + STEP, 18 * Y, "0.515 um"),
    (2 * X + STEP, 18 * Y, "1.025 um"),
    (2 * X - STEP, 18 * Y, "1.015 um"),
    (2 * X, Y + STEP, "0.425 um"),
    (2 * X, 18 * Y - STEP, "7.555 um"),
])
def test_outline_off_grid_refused(builder, width, height, bad):
    with pytest.raises(GridError) as err:
        builder.finish(width, height)
    assert "t_cell" in str(err.value) and bad in str(err.value)


@pytest.mark.parametrize("width, height", [(X, Y), (2 * X, 18 * Y)])
def test_outline_on_grid_accepted(builder, width, height):
    builder.finish(width, height)


@pytest.mark.parametrize("x, y, bad", [
    (X + STEP, 0, "x = 0.515 um"),
    (X - STEP, 0, "x = 0.505 um"),
    (0, Y + STEP, "y = 0.425 um"),
    (0, -STEP, "y = -0.005 um"),
])
def test_origin_off_grid_refused(builder, x, y, bad):
    cell = builder.template("tap_boundary", kind="ptap", end="left")
    with pytest.raises(GridError) as err:
        builder.place(cell, x, y)
    assert cell.name in str(err.value) and bad in str(err.value)


def test_origin_on_grid_accepted(builder):
    cell = builder.template("tap_boundary", kind="ptap", end="left")
    builder.place(cell, X, Y)
    builder.place(cell, 0, 18 * Y, mirror=True)
    assert builder.top.child_instances() == 2


# Vertical Metal2 tracks at x = 0.255 + k * 0.51 um, horizontal tracks at y = k * 0.42 um.
@pytest.mark.parametrize("routing, via", [("route_M1_M2_thin", "via1"), ("route_M2_M3", "via2")])
def test_via_at_crossing_accepted(builder, routing, via):
    builder.via(routing, X // 2 + X, 9 * Y)


@pytest.mark.parametrize("routing, via", [("route_M1_M2_thin", "via1"), ("route_M2_M3", "via2")])
@pytest.mark.parametrize("x, y, bad", [
    (X // 2 + STEP, Y, "0.260 um"),
    (X // 2 - STEP, Y, "0.250 um"),
    (X // 2, Y + STEP, "0.425 um"),
    (X // 2, Y - STEP, "0.415 um"),
])
def test_via_off_crossing_refused(builder, routing, via, x, y, bad):
    with pytest.raises(GridError) as err:
        builder.via(routing, x, y)
    msg = str(err.value)
    assert f"via {via} " in msg and bad in msg


def test_via1_pads_have_the_kits_enclosures(grids):
    shapes = grids.routing["route_M1_M2_thin"].via_shapes(X // 2, Y)
    boxes = {layer: box for layer, box in shapes}
    assert len(boxes) == len(shapes) == 3
    cx0, cy0, cx1, cy1 = boxes["Via1.drawing"]
    assert (cx1 - cx0, cy1 - cy0) == (190, 190)                  # V1.a
    assert ((cx0 + cx1) // 2, (cy0 + cy1) // 2) == (X // 2, Y)
    # Metal1 runs horizontally: V1.c1 0.05 um along the track (x), V1.c 0.01 um across it (y)
    mx0, my0, mx1, my1 = boxes["Metal1.drawing"]
    assert (cx0 - mx0, mx1 - cx1) == (50, 50)
    assert (cy0 - my0, my1 - cy1) == (10, 10)
    # Metal2 runs vertically: 0.05 um along the track (y), M2.c 0.005 um across it (x)
    mx0, my0, mx1, my1 = boxes["Metal2.drawing"]
    assert (cx0 - mx0, mx1 - cx1) == (5, 5)
    assert (cy0 - my0, my1 - cy1) == (50, 50)


# Sides of two abutting templates: a contact column, a gate on the side, rules as the kit's
RULES = dict(poly_space=180, metal_space=180, activ_space=70)


def contact(width=300, poly=445, metal=10 ** 6, kind="nmos"):
    return Edge("contact", kind, width, poly, metal, 0, **RULES)


def shared(width=300, poly=-65, metal=10 ** 6, kind="nmos"):
    return Edge("shared", kind, width, poly, metal, 295, **RULES)


@pytest.mark.parametrize("order", ["owner left", "owner right"])
@pytest.mark.parametrize("owner, says", [
    (Edge(), "no nmos contact column"),
    (contact(kind="pmos"), "no nmos contact column"),
    (shared(), "no nmos contact column"),
    (contact(width=310), "belongs to the narrower finger"),
])
def test_shared_side_refused(order, owner, says):
    sides = [("A", owner), ("B", shared())]
    if order == "owner right":
        sides.reverse()
    with pytest.raises(GridError) as err:
        junction(sides[0][0], sides[0][1], sides[1][0], sides[1][1])
    print(order, err.value)
    assert says in str(err.value) and "A" in str(err.value) and "B" in str(err.value)


@pytest.mark.parametrize("order", ["owner left", "owner right"])
def test_shared_side_on_a_narrower_or_equal_owner_accepted(order):
    for owner in (contact(), contact(width=290, poly=365)):
        pair = (owner, shared()) if order == "owner left" else (shared(), owner)
        junction("A", pair[0], "B", pair[1])


def test_wider_diffusion_near_the_owners_gate_refused():
    # The sharing finger's diffusion runs 295 nm into the column; 70 nm (Gat.d) must stay to the owner's GatPoly
    with pytest.raises(GridError, match="from the narrower one's GatPoly"):
        junction("A", contact(width=290, poly=364), "B", shared())
    junction("A", contact(width=290, poly=365), "B", shared())


@pytest.mark.parametrize("what, field", [("GatPoly", "poly"), ("Metal1", "metal")])
def test_gate_contacts_one_nm_too_close_refused(what, field):
    near = {field: 90}
    a, b = contact(**near), contact(**{field: 89})
    with pytest.raises(GridError, match=f"{what} would lie 0.179 um apart"):
        junction("A", a, "B", b)
    with pytest.raises(GridError, match=f"{what} would lie 0.179 um apart"):
        junction("B", b, "A", a)
    junction("A", a, "B", contact(**{field: 90}))
