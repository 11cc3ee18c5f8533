"""MOS row primitives"""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dhs import grid as gridmod          # noqa: E402
from dhs import primitives              # noqa: E402
from dhs import tech as techmod          # noqa: E402
from dhs.primitives import TemplateError  # noqa: E402

X, Y = 510, 420

VARIANTS = [
    ("mos_boundary", {"end": "left"}), ("mos_boundary", {"end": "right"}),
    ("mos_local_boundary", {}),
    ("mos_space", {"n": 1}), ("mos_space", {"n": 2}), ("mos_space", {"n": 4}),
    ("mos_nf1", {"gate": "left"}), ("mos_nf1", {"gate": "right"}),
    ("mos_nf1", {"gate": "left", "reach": 2}), ("mos_nf1", {"gate": "right", "reach": 2}),
    ("mos_nf1", {"gate": "centre"}),
    ("mos_nf2", {}), ("mos_nf2_split", {"pads": "outer"}), ("mos_nf2_split", {"pads": "centre"}),
    ("mos_stack", {}), ("mos_dummy", {}), ("mos_tap", {}),
]
SHARED = [("mos_nf1", {"left": "shared", "gate": "right"}), ("mos_nf1", {"left": "shared", "gate": "centre"}),
          ("mos_nf1", {"right": "shared", "gate": "left"}), ("mos_nf1", {"right": "shared", "gate": "centre"})]


@pytest.fixture(scope="module")
def builder():
    tech = techmod.load()
    return gridmod.Builder(tech, gridmod.load_grids(tech), "t_primitives", primitives.library())


def _boxes(cell, index):
    it = cell.begin_shapes_rec(index)
    while not it.at_end():
        yield it.shape().bbox().transformed(it.trans())
        it.next()


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("width", ["least", "most"])
@pytest.mark.parametrize("name, params", VARIANTS)
def test_outline_on_grid_and_activ_in_band(builder, kind, width, name, params):
    least, most = primitives.width_range(kind)
    w = (least if width == "least" else most) / 1000
    cell = builder.template(name, kind=kind, w=w, **params)
    outline_w, outline_h = builder.outline(cell)
    print(f"{name}({kind}, w={w}, {params}): {outline_w} x {outline_h} nm")
    assert outline_w % X == 0 and outline_h == primitives.MOS_HEIGHT_Y * Y
    low, high = primitives.row_band(kind)
    for box in _boxes(cell, builder.layer("Activ.drawing")):
        assert low <= box.bottom and box.top <= high
        assert 0 <= box.left and box.right <= outline_w
    for layer in ("GatPoly.drawing", "Cont.drawing", "Metal1.drawing"):
        for box in _boxes(cell, builder.layer(layer)):
            assert 0 <= box.left and box.right <= outline_w and 0 <= box.bottom and box.top <= outline_h


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_gate_contact_on_a_track(builder, kind):
    for w in (0.3, 0.5, primitives.width_range(kind)[1] / 1000):
        cell = builder.template("mos_nf1", kind=kind, w=w, gate="left")
        activ = list(_boxes(cell, builder.layer("Activ.drawing")))[0]
        pads = [b for b in _boxes(cell, builder.layer("Cont.drawing")) if b.bottom > activ.top]
        assert len(pads) == 1
        assert pads[0].center().y % Y == 0


def test_band_limits():
    assert primitives.row_band("nmos") == (735, 1440)
    assert primitives.row_band("pmos") == (480, 1720)
    assert primitives.width_range("nmos") == (300, 700)
    assert primitives.width_range("pmos") == (300, 970)


@pytest.mark.parametrize("kind, w, says", [
    ("nmos", 0.305, "0.305 um is not on the 0.01 um grid"),
    ("pmos", 0.295, "0.295 um is not on the 0.01 um grid"),
    ("nmos", 0.71, "0.71 um is outside the nmos row's band"),
    ("pmos", 0.98, "0.98 um is outside the pmos row's band"),
    ("nmos", 0.29, "0.29 um is outside the nmos row's band"),
    ("pmos", 0.29, "0.29 um is outside the pmos row's band"),
])
def test_width_refused(builder, kind, w, says):
    with pytest.raises(TemplateError) as err:
        builder.template("mos_nf1", kind=kind, w=w)
    assert "mos_nf1" in str(err.value) and says in str(err.value)


@pytest.mark.parametrize("kind, w", [("nmos", 0.7), ("pmos", 0.97), ("nmos", 0.3), ("pmos", 0.3)])
def test_width_at_the_band_edge_accepted(builder, kind, w):
    builder.template("mos_nf2", kind=kind, w=w)


@pytest.mark.parametrize("name, params, says", [
    ("mos_space", {"n": 3}, "n = 3;"),
    ("mos_nf1", {"reach": 3}, "reach = 3;"),
    ("mos_nf3", {}, "mos_nf3: no such primitive"),
    ("mos_nf1", {"kind": "nokit"}, "kind 'nokit'"),
    ("mos_nf1", {"left": "shared", "right": "shared"}, "cannot share both"),
    ("mos_nf1", {"left": "shared", "reach": 2, "gate": "right"}, "reach 2 takes"),
    ("mos_nf1", {"gate": "centre", "reach": 2}, "reach 2 takes"),
    ("mos_nf1", {"left": "shared", "gate": "left"}, "over its neighbour's column"),
    ("mos_nf1", {"right": "shared", "gate": "right"}, "over its neighbour's column"),
    ("mos_nf1", {"left": "both"}, "left = 'both'"),
    ("mos_nf2_split", {"pads": "inner"}, "pads = 'inner'"),
])
def test_parameters_refused(builder, name, params, says):
    with pytest.raises(TemplateError) as err:
        builder.template(name, **dict({"kind": "nmos", "w": 0.3}, **params))
    assert says in str(err.value)


def _gate_contacts(builder, cell):
    activ = max(b.top for b in _boxes(cell, builder.layer("Activ.drawing")))
    return sorted(b.center().x for b in _boxes(cell, builder.layer("Cont.drawing")) if b.bottom > activ)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("name, params", SHARED)
def test_shared_side_has_its_gate_on_the_side(builder, kind, name, params):
    cell = builder.template(name, kind=kind, w=0.5, **params)
    assert builder.outline(cell)[0] == X
    gates = [b for b in _boxes(cell, builder.layer("GatPoly.drawing")) if b.height() > 500]
    side = 0 if params.get("left") == "shared" else X
    assert [g.center().x for g in gates] == [side]
    activ = list(_boxes(cell, builder.layer("Activ.drawing")))
    beyond = -activ[0].left if side == 0 else activ[0].right - X
    print(f"{params}: diffusion {beyond} nm beyond the shared side, gate contacts at {_gate_contacts(builder, cell)}")
    assert beyond == 65 + 230                                  # Gat.a / 2 + Act.c
    assert len({b.center().x for b in _boxes(cell, builder.layer("Cont.drawing"))} - {side}) == 1


@pytest.mark.parametrize("pads, expect", [("outer", [X // 2, 5 * X // 2]), ("centre", [X, 2 * X])])
def test_split_gates_have_contacts_of_their_own(builder, pads, expect):
    cell = builder.template("mos_nf2_split", kind="nmos", w=0.3, pads=pads)
    assert _gate_contacts(builder, cell) == expect
    poly = db_region(cell, builder.layer("GatPoly.drawing"))
    assert poly.count() == 2                                   # two gates, not joined


def db_region(cell, layer):
    import klayout.db as db
    return db.Region(cell.begin_shapes_rec(layer)).merged()


def _row(tech, parts, kind="nmos"):
    b = gridmod.Builder(tech, gridmod.load_grids(tech), "t_row", primitives.library())
    x = 0
    for name, params in parts:
        cell = b.template(name, kind=kind, w=0.3, **params)
        b.place(cell, x, 0)
        x += b.outline(cell)[0]
    b.check_rows()
    return x


def test_two_fingers_on_one_shared_column_take_three_columns():
    tech = techmod.load()
    width = _row(tech, [("mos_nf1", {"gate": "left"}), ("mos_nf1", {"left": "shared", "gate": "right"})])
    assert width == 3 * X


@pytest.mark.parametrize("parts, says", [
    ([("mos_tap", {}), ("mos_nf1", {"left": "shared", "gate": "right"})], "mos_tap(kind=nmos, w=0.3) at x = 0.000 um beside mos_nf1("),
    ([("mos_nf1", {"right": "shared", "gate": "left"}), ("mos_space", {"n": 1})], "no nmos contact column"),
    ([("mos_nf1", {"gate": "right"}), ("mos_nf1", {"left": "shared", "gate": "right"})], "GatPoly would lie 0.040 um"),
    ([("mos_dummy", {}), ("mos_nf1", {"left": "shared", "gate": "centre"})], "Metal1 would lie 0.045 um"),
    ([("mos_nf1", {"right": "shared", "gate": "left"})], "no template abuts it"),
])
def test_row_with_a_side_that_cannot_meet_refused(parts, says):
    with pytest.raises(gridmod.GridError) as err:
        _row(techmod.load(), parts)
    print(err.value)
    assert says in str(err.value)


def test_shared_column_of_a_pmos_beside_an_nmos_refused():
    tech = techmod.load()
    b = gridmod.Builder(tech, gridmod.load_grids(tech), "t_row", primitives.library())
    b.place(b.template("mos_nf1", kind="nmos", w=0.3, gate="left"), 0, 0)
    b.place(b.template("mos_nf1", kind="pmos", w=0.3, left="shared", gate="right"), 2 * X, 0)
    with pytest.raises(gridmod.GridError, match="no template abuts it"):
        b.check_rows()


def test_framework_has_no_function_local_import_of_its_own():
    import ast
    for path in sorted((ROOT / "dhs").glob("*.py")):
        tree = ast.parse(path.read_text())
        for node in ast.walk(tree):
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
                for inner in ast.walk(node):
                    if isinstance(inner, ast.ImportFrom) and (inner.module or "").startswith("dhs"):
                        raise AssertionError(f"{path.name}:{inner.lineno}: {ast.unparse(inner)}")
                    if isinstance(inner, ast.Import) and any(a.name.startswith("dhs") for a in inner.names):
                        raise AssertionError(f"{path.name}:{inner.lineno}: {ast.unparse(inner)}")


def test_rail_edges():
    assert primitives.rail_edge("nmos") == 540                 # VSS rail [0, 0.54]
    assert primitives.rail_edge("pmos") == 150                 # VDD rail 0.30 centred on its line


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("width", ["least", "most"])
def test_dummy_wide_metal_keeps_m1e_from_the_rail(builder, kind, width):
    w = primitives.width_range(kind)[0 if width == "least" else 1] / 1000
    cell = builder.template("mos_dummy", kind=kind, w=w)
    boxes = list(_boxes(cell, builder.layer("Metal1.drawing")))
    wide = [b for b in boxes if min(b.width(), b.height()) > 300]          # M1.e_w
    narrow = [b for b in boxes if b not in wide]
    print(f"{kind} w={w}: wide Metal1 from {[b.bottom for b in wide]}, straps from {[b.bottom for b in narrow]}")
    assert len(wide) == 1 and wide[0].width() == 1180
    assert wide[0].bottom - primitives.rail_edge(kind) >= 220                # M1.e
    assert all(b.width() == 160 for b in narrow if b.bottom < wide[0].bottom)   # single contact straps
