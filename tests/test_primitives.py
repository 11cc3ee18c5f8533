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
    ("mos_nf2", {}), ("mos_stack", {}), ("mos_dummy", {}), ("mos_tap", {}),
]


@pytest.fixture(scope="module")
def builder():
    tech = techmod.load()
    return gridmod.Builder(tech, gridmod.load_grids(tech), "t_primitives")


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
    ("mos_space", {"n": 3}, "n = 3 X"),
    ("mos_nf1", {"reach": 3}, "reach 3"),
    ("mos_nf3", {}, "mos_nf3: no such primitive"),
    ("mos_nf1", {"kind": "nokit"}, "kind 'nokit'"),
])
def test_parameters_refused(builder, name, params, says):
    with pytest.raises(TemplateError) as err:
        builder.template(name, **dict({"kind": "nmos", "w": 0.3}, **params))
    assert says in str(err.value)
