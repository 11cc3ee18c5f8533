"""Tests of benches/spacing.py"""
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import benchkit
from dhs import spice
from dhs import tech as techmod

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/spacing.py"
LATCH = ROOT / "cells/dhs_latch_dice"

spacing = benchkit.load(BENCH, "spacing_bench")
small = benchkit.load(ROOT / "tests/cases/spacing_small.py", "spacing_small")
CELL = "spacing_small"


@pytest.fixture(scope="module")
def tech():
    return techmod.load()


def small_cell(folder, drains, pairs="a b\n"):
    """GDS, CDL and pair list of a small cell in folder, as the bench finds a cell's files."""
    gds, cdl = small.write(folder, CELL, drains)
    pair_list = folder / f"{CELL}.pairs"
    pair_list.write_text(pairs)
    return gds, cdl, pair_list


def measure(tech, folder, drains, pairs="a b\n"):
    return spacing.measure_cell(CELL, *small_cell(folder, drains, pairs), tech)


def distances(spacings):
    return {(s.first, s.second): s.um for s in spacings}


# ---- geometry

def box(left, bottom, right, top):
    return db.Polygon(db.Box(left, bottom, right, top))


def test_gap_of_overlapping_touching_and_nested_polygons_is_zero():
    assert spacing.polygon_gap(box(0, 0, 100, 100), box(50, 50, 150, 150)) == 0
    assert spacing.polygon_gap(box(0, 0, 100, 100), box(100, 0, 200, 100)) == 0
    assert spacing.polygon_gap(box(0, 0, 100, 100), box(100, 100, 200, 200)) == 0
    assert spacing.polygon_gap(box(0, 0, 300, 300), box(100, 100, 200, 200)) == 0
    assert spacing.polygon_gap(box(100, 100, 200, 200), box(0, 0, 300, 300)) == 0
    # Crossing bars: no corner of either lies inside the other
    assert spacing.polygon_gap(box(0, 100, 300, 200), box(100, 0, 200, 300)) == 0


def test_gap_is_euclidean_corner_to_corner():
    assert spacing.polygon_gap(box(0, 0, 100, 100), box(1300, 1700, 1400, 1800)) == pytest.approx(2000, abs=1e-9)
    assert spacing.polygon_gap(box(1300, 1700, 1400, 1800), box(0, 0, 100, 100)) == pytest.approx(2000, abs=1e-9)
    assert spacing.polygon_gap(box(0, 0, 100, 100), box(400, 50, 500, 60)) == 300
    # A corner of one facing the slanted edge of the other: 100 / sqrt(2) to the edge x + y = 300
    triangle = db.Polygon([db.Point(300, 0), db.Point(300, 300), db.Point(0, 300)])
    assert spacing.polygon_gap(box(0, 0, 100, 100), triangle) == pytest.approx(100 / 2 ** 0.5)


def test_least_gap_is_the_least_over_both_lists():
    near, far = box(300, 0, 400, 100), box(900, 0, 1000, 100)
    assert spacing.least_gap([box(0, 0, 100, 100)], [near, far]) == 200
    assert spacing.least_gap([box(0, 0, 100, 100)], [far, near]) == 200


# ---- small cells

@pytest.mark.parametrize("gap", [1.995, 2.005])
def test_drains_just_inside_and_outside_two_um(tech, tmp_path, gap):
    found = measure(tech, tmp_path, {"A": (0.0, 0.0), "B": (0.5 + gap, 0.0)})
    print(f"A and B drawn {gap} um apart, measured {found[0].um} um")
    assert distances(found) == {("A", "B"): pytest.approx(gap, abs=1e-9)}


def test_diagonal_drains_are_measured_corner_to_corner(tech, tmp_path):
    # B's drain starts 1.2 um right of A's and 1.6 um above it: sqrt(1.2^2 + 1.6^2) = 2.0 um. B's
    # source lies nearer to A's drain (1.2 and 0.97 um, 1.54 um), so a reading of 1.54 takes a source.
    found = measure(tech, tmp_path, {"A": (0.0, 0.0), "B": (1.7, 2.1)})
    assert distances(found) == {("A", "B"): pytest.approx(2.0, abs=1e-9)}


def test_taps_are_not_drains(tech, tmp_path):
    # A's ntap lies 0.5 um left of B's drain and 1.0 um above it (1.118 um); the drains are 2.0 um apart.
    gds, cdl = small.write(tmp_path, CELL, {"A": (0.0, 0.0), "B": (2.5, 0.0)}, taps={"A": (1.5, 1.5)})
    (tmp_path / f"{CELL}.pairs").write_text("a b\n")
    found = spacing.measure_cell(CELL, gds, cdl, tmp_path / f"{CELL}.pairs", tech)
    assert distances(found) == {("A", "B"): pytest.approx(2.0, abs=1e-9)}


@pytest.mark.parametrize("gaps", [(2.2, 2.1), (2.1, 2.2)])
@pytest.mark.parametrize("pairs", ["a b\nb c\na c\n", "c a\nc b\nb a\n"])
def test_least_of_unequal_pairs_in_either_order(tech, tmp_path, gaps, pairs):
    first, second = gaps
    drains = {"A": (0.0, 0.0), "B": (0.5 + first, 0.0), "C": (1.0 + first + second, 0.0)}
    found = measure(tech, tmp_path, drains, pairs)
    by_nets = {frozenset((s.first, s.second)): s.um for s in found}
    assert by_nets == {frozenset("AB"): pytest.approx(first), frozenset("BC"): pytest.approx(second),
                       frozenset("AC"): pytest.approx(first + 0.5 + second)}
    assert spacing.least(found).um == pytest.approx(2.1)


# ---- inputs that must fail

def test_missing_pair_list_fails(tech, tmp_path):
    gds, cdl, pairs = small_cell(tmp_path, {"A": (0.0, 0.0), "B": (2.5, 0.0)})
    pairs.unlink()
    with pytest.raises(spice.SpiceError, match="no pair list"):
        spacing.measure_cell(CELL, gds, cdl, pairs, tech)


@pytest.mark.parametrize("text", ["a b c\n", "a\n", "a a\n", "a b\nb a\n", "# nothing listed\n", ""])
def test_garbled_pair_list_fails(tech, tmp_path, text):
    with pytest.raises(spice.SpiceError, match=f"{CELL}.pairs"):
        measure(tech, tmp_path, {"A": (0.0, 0.0), "B": (2.5, 0.0)}, text)


def test_pair_list_reads_comments_and_case(tmp_path):
    path = tmp_path / "cell.pairs"
    path.write_text("# header\n\nx0 X1   # same latch\n  q0 q1\n")
    assert spacing.read_pairs(path) == [("X0", "X1"), ("Q0", "Q1")]


def test_net_missing_from_the_cell_fails(tech, tmp_path):
    with pytest.raises(spice.SpiceError, match="nets Z of the pair list are not in the schematic"):
        measure(tech, tmp_path, {"A": (0.0, 0.0), "B": (2.5, 0.0)}, "a z\n")


def test_pair_net_only_in_the_schematic_fails(tech, tmp_path):
    # The schematic's Z comes with a device that the layout lacks, so the comparison fails first.
    gds, cdl, pairs = small_cell(tmp_path, {"A": (0.0, 0.0), "B": (2.5, 0.0)}, "a z\n")
    extra = "M9 A G0 Z VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1\n"
    cdl.write_text(cdl.read_text().replace(".ENDS", extra + ".ENDS"))
    with pytest.raises(spice.SpiceError, match="do not compare equal"):
        spacing.measure_cell(CELL, gds, cdl, pairs, tech)


def test_other_finger_width_fails_the_comparison(tech, tmp_path):
    gds, cdl, pairs = small_cell(tmp_path, {"A": (0.0, 0.0), "B": (2.5, 0.0)})
    cdl.write_text(cdl.read_text().replace("w=500.00n", "w=510.00n", 1))
    with pytest.raises(spice.SpiceError, match="do not compare equal"):
        spacing.measure_cell(CELL, gds, cdl, pairs, tech)


def test_net_without_drain_diffusion_fails(tech, tmp_path):
    with pytest.raises(spice.SpiceError, match="net G0 has no drain diffusion"):
        measure(tech, tmp_path, {"A": (0.0, 0.0), "B": (2.5, 0.0)}, "a g0\n")


def test_missing_gds_fails(tech, tmp_path):
    gds, cdl, pairs = small_cell(tmp_path, {"A": (0.0, 0.0), "B": (2.5, 0.0)})
    gds.unlink()
    with pytest.raises(spice.SpiceError, match=re.escape(f"no file {gds}")):
        spacing.measure_cell(CELL, gds, cdl, pairs, tech)


def test_garbled_gds_fails(tech, tmp_path):
    gds, cdl, pairs = small_cell(tmp_path, {"A": (0.0, 0.0), "B": (2.5, 0.0)})
    gds.write_bytes(b"no stream data")
    with pytest.raises(spice.SpiceError, match="KLayout failed"):
        spacing.measure_cell(CELL, gds, cdl, pairs, tech)


# ---- command line

@pytest.fixture
def small_bench(tmp_path, monkeypatch):
    """The bench pointed at one small cell, its files laid out as the project's."""
    small_cell(tmp_path / "cells" / CELL, {"A": (0.0, 0.0), "B": (2.495, 0.0)})
    (tmp_path / "gds").mkdir()
    (tmp_path / "cells" / CELL / f"{CELL}.gds").rename(tmp_path / "gds" / f"{CELL}.gds")
    monkeypatch.setattr(spacing, "CELLS", {CELL: "small"})
    monkeypatch.setattr(spacing, "GDS", tmp_path / "gds")
    monkeypatch.setattr(spacing, "CELL_FOLDER", tmp_path / "cells")
    monkeypatch.setattr(spacing, "REPORT", tmp_path / "spacing-report.md")
    (tmp_path / "run").mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    netlist = tmp_path / "run" / "cells.spice"
    netlist.write_text(small.extracted(CELL, {"A": (0.0, 0.0), "B": (2.495, 0.0)}))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


def test_figures_and_tables(small_bench, capsys):
    assert spacing.main([]) == 0
    assert capsys.readouterr().out == "small_pair_min_um = 1.995\n"
    table = (small_bench / "run/spacing.md").read_text()
    assert table.startswith("<!-- Generated by benches/spacing.py (`python3 benches/spacing.py`)")
    assert "| A and B | 1.995 |" in table
    assert not (small_bench / "spacing-report.md").exists()

    assert spacing.main(["--report"]) == 0
    report = (small_bench / "spacing-report.md").read_text()
    assert report.startswith("<!-- Generated by benches/spacing.py (`make spacing`) on ")
    assert f"at commit {spice.commit(ROOT)}" in report.splitlines()[0]


def test_failure_prints_no_figure(small_bench, capsys):
    (small_bench / "gds" / f"{CELL}.gds").unlink()
    assert spacing.main([]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert f"{CELL}.gds" in err


def test_missing_extracted_netlist_fails(small_bench, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert spacing.main([]) == 1
    assert capsys.readouterr().out == ""
    assert spacing.main(["--netlist", str(small_bench / "none.spice")]) == 1
    assert "none.spice" in capsys.readouterr().err


# ---- agreement with the extracted netlist

DRAINS = {"A": (0.0, 0.0), "B": (2.5, 0.0)}


@pytest.mark.parametrize("scale", [1.0, 1.009, 0.991])
def test_drain_areas_within_one_percent_pass(tech, tmp_path, scale):
    print(f"spacing: extracted drain area of B times {scale}")
    text = small.extracted(CELL, DRAINS, {"B": scale})
    spacings = spacing.measure_cell(CELL, *small_cell(tmp_path, DRAINS), tech, text)
    assert distances(spacings) == {("A", "B"): pytest.approx(2.0, abs=1e-9)}


@pytest.mark.parametrize("scale", [1.011, 0.989, 2.0, 0.5])
def test_drain_area_past_one_percent_fails(tech, tmp_path, scale):
    print(f"spacing: extracted drain area of A times {scale}")
    text = small.extracted(CELL, DRAINS, {"A": scale})
    with pytest.raises(spice.SpiceError, match="net A has"):
        spacing.measure_cell(CELL, *small_cell(tmp_path, DRAINS), tech, text)


def test_net_missing_from_extracted_netlist_fails(tech, tmp_path):
    text = small.extracted(CELL, DRAINS).replace(" B G1 ", " C G1 ")
    with pytest.raises(spice.SpiceError, match="net B has no MOS terminal"):
        spacing.measure_cell(CELL, *small_cell(tmp_path, DRAINS), tech, text)


def test_other_cell_in_extracted_netlist_fails(tech, tmp_path):
    text = small.extracted("other_cell", DRAINS)
    with pytest.raises(spice.SpiceError, match=f"no .subckt {CELL}"):
        spacing.measure_cell(CELL, *small_cell(tmp_path, DRAINS), tech, text)


@pytest.mark.parametrize("garble", [("ad=0.2500p", "ad=wide"), ("ad=0.2500p ", ""), ("as=0.2500p", "as=0.25q")])
def test_garbled_extracted_device_fails(tech, tmp_path, garble):
    text = small.extracted(CELL, DRAINS).replace(*garble, 1)
    with pytest.raises(spice.SpiceError):
        spacing.measure_cell(CELL, *small_cell(tmp_path, DRAINS), tech, text)


def test_terminal_areas_sum_per_net_across_continuation_lines():
    text = ("* two devices\n.SUBCKT pair A B VSS\nX0 A G VSS VSS sg13_lv_nmos ad=0.1p as=0.2p\n"
            "X1 VSS G A VSS sg13_lv_pmos\n+ ad=0.3p as=400f w=1u\nC0 A B 1f\n.ENDS\n")
    areas = spacing.terminal_areas(text, "pair")
    assert areas == pytest.approx({"A": 0.1 + 0.4, "VSS": 0.2 + 0.3})


def test_unknown_argument_fails(capsys):
    assert spacing.main(["--reports"]) != 0
    assert capsys.readouterr().out == ""


# ---- the drawn latch

def test_latch_x0_x2_from_columns(tech, tmp_path):
    """X0 and X2 of the 18 X latch, from its columns (X = 0.51 um).

    X0's drains lie in column 6 and X2's in column 11, in every row. In the lower NMOS row X0's
    stack has its gates on X0's left and X2's stack on X2's right, so X0's diffusion ends at the
    right edge of column 6 (7 X) and X2's starts at the left edge of column 11 (11 X):
    (11 - 7) X = 2.040 um. In the lower PMOS row both gates lie on the right of their drains, which
    gives (11 - 7) X + 0.065 = 2.105 um, and across the ntap band the two nets are farther apart.
    """
    gds = tmp_path / "dhs_latch_dice.gds"
    done = subprocess.run([sys.executable, str(LATCH / "dhs_latch_dice.py"), str(gds)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    found = spacing.measure_cell("dhs_latch_dice", gds, LATCH / "dhs_latch_dice.cdl",
                                 LATCH / "dhs_latch_dice.pairs", tech)
    assert distances(found)[("X0", "X2")] == pytest.approx((11 - 7) * 0.51, abs=0.001)
