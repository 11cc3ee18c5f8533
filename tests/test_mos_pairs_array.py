"""Template array tests"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells/dhs_mos_pairs"))

import dhs_mos_pairs as array  # noqa: E402
from dhs import primitives     # noqa: E402
from dhs.grid import GridError, junction  # noqa: E402


@pytest.fixture(scope="module", params=["nmos", "pmos"])
def kind(request):
    return request.param


@pytest.fixture(scope="module")
def walk(kind):
    return array.walk(kind)


def test_every_accepted_pair_stands_side_by_side(kind, walk):
    wanted = set(array.pairs(kind))
    found = set(zip(walk, walk[1:]))
    print(f"{kind}: {len(wanted)} pairs in {len(walk)} templates")
    assert wanted <= found


def test_every_neighbour_in_the_walk_meets(kind, walk):
    for a, b in zip(walk, walk[1:]):
        junction(str(a), array.edges(a)[1], str(b), array.edges(b)[0])
    assert walk[0][0] == walk[-1][0] == "mos_boundary"


def test_every_template_variant_is_in_the_walk(kind, walk):
    names = {(v[0], tuple((k, val) for k, val in v[1] if k not in ("kind", "w"))) for v in walk}
    for name, params in array.CORES:
        assert (name, tuple(sorted(params.items()))) in names


def test_a_refused_pair_stays_out(kind):
    # An NMOS finger whose gate contact lies over its right column cannot stand left of a shared side
    a = array.variant(kind, 0.3, ("mos_nf1", {"gate": "right"}))
    b = array.variant(kind, 0.3, ("mos_nf1", {"left": "shared", "gate": "right"}))
    with pytest.raises(GridError):
        junction(str(a), array.edges(a)[1], str(b), array.edges(b)[0])
    assert (a, b) not in set(array.pairs(kind))


def test_schematic_devices_follow_the_templates(kind, walk):
    devs = array.row_devices(kind, walk, "t")
    per_template = {"mos_nf1": 1, "mos_nf2": 2, "mos_nf2_split": 2, "mos_stack": 2, "mos_dummy": 2}
    assert len(devs) == sum(per_template.get(v[0], 0) for v in walk)
    # Two fingers on one shared column: the sharing finger takes the owner's net
    row = [array.variant(kind, 0.3, ("mos_boundary", {"end": "left"})),
           array.variant(kind, 0.3, ("mos_nf1", {"gate": "left"})),
           array.variant(kind, 0.3, ("mos_nf1", {"left": "shared", "gate": "right"})),
           array.variant(kind, 0.3, ("mos_nf1", {"right": "shared", "gate": "left"})),
           array.variant(kind, 0.3, ("mos_nf1", {"gate": "right"})),
           array.variant(kind, 0.3, ("mos_boundary", {"end": "right"}))]
    (g1, a1, b1, _), (g2, a2, b2, _), (g3, a3, b3, _), (g4, a4, b4, _) = array.row_devices(kind, row, "t")
    assert b1 == a2 and b3 == a4 and b2 == a3          # three shared or abutted contact columns
    assert len({g1, g2, g3, g4}) == 4
