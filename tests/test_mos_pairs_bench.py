"""Template array bench tests"""
from pathlib import Path

import pytest

from benchkit import MISSING_INPUTS, ROOT, load, run_bench, schematic
from dhs import spice
from dhs.spice import SpiceError

BENCH = ROOT / "benches/mos_pairs.py"
CASES = ROOT / "tests/cases"
SMALL = CASES / "mos_pairs_small.cdl"
bench = load(BENCH, "mos_pairs_bench")


def test_device_lines_read_in_both_forms():
    devs = bench.devices(["XMn1 a g b VSS sg13_lv_nmos w=300n l=130n", "Mp1 c h d VDD sg13_lv_pmos w=1u",
                          "C1 a 0 1f", "* comment"])
    assert devs == [("nmos", "A", "G", "B", "VSS"), ("pmos", "C", "H", "D", "VDD")]


@pytest.mark.parametrize("lines", [["XMn1 a g b sg13_lv_nmos w=300n"], ["Mn1 a g b VSS nokit_nmos w=300n"],
                                   ["Q1 a b c npn13G2"], ["C1 a 0 1f"]])
def test_garbled_or_empty_body_fails(lines):
    with pytest.raises(SpiceError):
        bench.devices(lines)


def test_levels_alternate_along_a_chain_and_turn_every_gate_on():
    devs = [("nmos", "A", "G1", "B", "VSS"), ("nmos", "B", "G2", "C", "VSS"), ("pmos", "P", "H", "Q", "VDD")]
    got = bench.levels(devs, 1.2)
    assert got == {"A": 0.0, "B": 1.2, "C": 0.0, "P": 0.0, "Q": 1.2, "G1": 1.2, "G2": 1.2, "H": 0.0}


@pytest.mark.parametrize("devs, says", [
    ([("nmos", "A", "G", "B", "VSS"), ("nmos", "B", "G", "C", "VSS"), ("nmos", "C", "G", "A", "VSS")], "opposite"),
    ([("nmos", "A", "G", "VSS", "VSS")], "supply"),
])
def test_levels_that_cannot_be_set_fail(devs, says):
    with pytest.raises(SpiceError, match=says):
        bench.levels(devs, 1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_compare_matches_by_rank_and_takes_least_and_greatest_ratio(order):
    schem = [1e-4, -2e-4, 3e-4, 1e-9][::order]
    ext = [-3.3e-4, 0.9e-4, 2e-4, 5e-9][::order]
    got = bench.compare(ext, schem)
    assert got["drive_ratio_min"] == pytest.approx(0.9)
    assert got["drive_ratio_max"] == pytest.approx(1.1)
    assert (got["nets_compared"], got["nets_missing"]) == (3, 0)


def test_compare_counts_a_net_more_on_either_side():
    assert bench.compare([1e-4], [1e-4, 2e-4])["nets_missing"] == 1
    assert bench.compare([1e-4, 2e-4], [1e-4])["nets_missing"] == 1
    with pytest.raises(SpiceError, match="carries"):
        bench.compare([1e-4], [1e-9])
    with pytest.raises(SpiceError, match="carries"):
        bench.compare([1e-9], [1e-4])


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    return spice.header_file("tt", tmp_path_factory.mktemp("header"))


def test_net_current_equals_a_lone_device_in_its_own_deck(tmp_path, header):
    # Second simulation: the lone 0.7 um NMOS (D at 0, E at VDD, gate on) in a deck of its own
    vdd = spice.CORNERS["tt"][0]
    text = spice.schematic_text(SMALL.read_text())
    got = bench.net_currents(tmp_path / "array", header, text, vdd, "array")
    lone = f"""* lone NMOS
.include "{header}"
XM1 d g e 0 sg13_lv_nmos w=700n l=130n
Vd d 0 0
Vg g 0 {vdd}
Ve e 0 {vdd}
.control
op
print i(ve)
.endc
.end
"""
    single = spice.printed(spice.run(tmp_path / "lone", lone, "lone"), "i(ve)")
    print(f"net E: {got['E']:.4e} A in the array, {single:.4e} A alone")
    assert got["E"] == pytest.approx(single, rel=1e-6)
    # Hand figure: about 0.3 to 0.6 mA/um of saturation current at 1.2 V, so 0.2 to 0.45 mA for 0.7 um
    assert 0.2e-3 < -single < 0.45e-3


def test_bench_on_the_same_array_gives_one(tmp_path):
    done = run_bench(BENCH, tmp_path, schematic(SMALL, tmp_path / "small.spice"), args=(str(SMALL),))
    assert done.returncode == 0, done.stderr
    got = dict(line.split(" = ") for line in done.stdout.splitlines())
    print(got)
    assert float(got["drive_ratio_min"]) == pytest.approx(1.0) == float(got["drive_ratio_max"])
    assert got["nets_compared"] == "7" and got["nets_missing"] == "0"


def test_bench_on_a_wider_device_finds_it(tmp_path):
    wide = schematic(CASES / "mos_pairs_small_wide.cdl", tmp_path / "wide.spice")
    done = run_bench(BENCH, tmp_path, wide, args=(str(SMALL),))
    got = dict(line.split(" = ") for line in done.stdout.splitlines())
    print(got)
    assert 1.8 < float(got["drive_ratio_max"]) < 2.3          # twice the width, narrow-width effect aside
    assert float(got["drive_ratio_min"]) == pytest.approx(1.0)


@pytest.mark.parametrize("change, says", MISSING_INPUTS)
def test_missing_or_garbled_input_fails(tmp_path, change, says):
    done = run_bench(BENCH, tmp_path, schematic(SMALL, tmp_path / "small.spice"), args=(str(SMALL),), **change)
    assert done.returncode != 0 and says in done.stderr and not done.stdout


def test_missing_schematic_fails(tmp_path):
    done = run_bench(BENCH, tmp_path, schematic(SMALL, tmp_path / "small.spice"), args=("no_such.cdl",))
    assert done.returncode != 0 and "no_such.cdl" in done.stderr and not done.stdout
