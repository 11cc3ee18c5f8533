"""Wide-line spacing tests"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dhs import tech as techmod                        # noqa: E402
from dhs import wide_space                             # noqa: E402
from dhs.wide_space import WideSpaceError, runs        # noqa: E402

M1E = (220, 300, 1000)          # M1.e, M1.e_w, M1.e_cr in nm


def region(*boxes) -> db.Region:
    out = db.Region()
    for b in boxes:
        out.insert(db.Box(*b))
    return out


RAIL = (0, 0, 3000, 540)


def comb(teeth: int, bar: int) -> list[tuple]:
    """A dummy over the VSS rail: three 0.16 um straps from `teeth` joined by a 1.18 um bar from
    `bar`."""
    return [(0, teeth, 160, 1440), (510, teeth, 670, 1440), (1020, teeth, 1180, 1440),
            (0, bar, 1180, 1440)]


def test_joining_metal_0195_off_the_rail_breaks_m1e():
    found = runs(region(RAIL, *comb(720, 735)), *M1E)
    print(found)
    assert len(found) == 1
    assert found[0].run == pytest.approx(1.18) and found[0].gap == pytest.approx(0.18)
    assert found[0].y == pytest.approx((540 + 735) / 2000, abs=0.001)


def test_joining_metal_022_off_the_rail_keeps_m1e():
    assert runs(region(RAIL, *comb(720, 760)), *M1E) == []


@pytest.mark.parametrize("first, second", [(720, 735), (735, 720)])
def test_least_gap_in_both_orders(first, second):
    # A line whose left half is nearer the rail, then its right half
    found = runs(region(RAIL, (0, first, 600, 1000), (600, second, 1200, 1000)), *M1E)
    assert [(r.run, r.gap) for r in found] == [(pytest.approx(1.2), pytest.approx(0.18))]


@pytest.mark.parametrize("length, count", [(1000, 0), (1005, 1)])
def test_run_just_past_the_limit(length, count):
    assert len(runs(region(RAIL, (0, 755, length, 915)), *M1E)) == count


@pytest.mark.parametrize("bottom, count", [(760, 0), (755, 1)])
def test_space_just_under_the_limit(bottom, count):
    assert len(runs(region(RAIL, (0, bottom, 2000, bottom + 160)), *M1E)) == count


@pytest.mark.parametrize("width, count", [(300, 0), (310, 1)])
def test_width_just_past_the_limit(width, count):
    # Two lines 0.20 um apart over 2 um; only a line wider than M1.e_w makes it a fault
    assert len(runs(region((0, 0, 2000, width), (0, width + 200, 2000, width + 500)), *M1E)) == count


def test_narrow_lines_apart_are_not_joined():
    # Three 0.16 um straps 0.18 um off the rail: runs of 0.16 um each
    assert runs(region(RAIL, (0, 720, 160, 1440), (510, 720, 670, 1440), (1020, 720, 1180, 1440)),
                *M1E) == []


def write_gds(path: Path, layer: tuple[int, int], boxes, cells=("top",)) -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for b in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.Box(*b))
    layout.write(str(path))
    return path


def test_metal2_keeps_its_own_rule(tmp_path):
    # Mn.e: 0.24 um beside a line wider than 0.39 um over more than 1.0 um
    metal2 = techmod.load().layer("Metal2.drawing")
    near = write_gds(tmp_path / "near.gds", metal2, [(0, 0, 2000, 400), (0, 630, 2000, 830)])
    apart = write_gds(tmp_path / "apart.gds", metal2, [(0, 0, 2000, 400), (0, 640, 2000, 840)])
    lines = wide_space.check(near)
    print(lines)
    assert len(lines) == 1 and lines[0].startswith("top M2.e: 1 of 'space 0.24 um beside a Metal2 line")
    assert wide_space.check(apart) == []


def test_a_gds_breaking_m1e_fails(tmp_path, capsys):
    metal1 = techmod.load().layer("Metal1.drawing")
    gds = write_gds(tmp_path / "comb.gds", metal1, [RAIL, *comb(720, 735)])
    assert wide_space.main([str(gds)]) == 1
    assert "top M1.e: 1 of" in capsys.readouterr().out


def test_missing_layout_fails(tmp_path, capsys):
    assert wide_space.main([str(tmp_path / "none.gds")]) == 2
    assert "no such layout" in capsys.readouterr().err


def test_garbled_layout_fails(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert wide_space.main([str(gds)]) == 2
    assert "cannot be read" in capsys.readouterr().err


def test_two_top_cells_fail(tmp_path):
    metal1 = techmod.load().layer("Metal1.drawing")
    gds = write_gds(tmp_path / "two.gds", metal1, [RAIL], cells=("a", "b"))
    with pytest.raises(WideSpaceError, match="2 top cells"):
        wide_space.check(gds)


def test_narrow_lines_ending_on_a_wide_one_are_not_beside_it():
    # Two 0.16 um straps 0.18 um apart over 1.46 um, both joined to the rail: neither is wide, and
    # their gap ends on the rail
    assert runs(region(RAIL, (500, 540, 660, 2000), (840, 540, 1000, 2000)), *M1E) == []


@pytest.mark.parametrize("leg, count", [(900, 0), (1010, 2)])
def test_runs_along_x_and_y_are_measured_apart(leg, count):
    # A narrow L 0.20 um inside a wide L (the rail and a wide bar up its left side)
    found = runs(region(RAIL, (0, 0, 540, 3000), (740, 740, 740 + leg, 900), (740, 740, 900, 740 + leg)), *M1E)
    print(found)
    assert len(found) == count
    assert all(r.run == pytest.approx(leg / 1000) and r.gap == pytest.approx(0.2) for r in found)
