"""Tests of benches/latch_a1.py, run as signoff runs it."""
import re
from pathlib import Path

import pytest

import benchkit
from benchkit import devices, figures, output, replace
from dhs import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
BENCH = ROOT / "benches/latch_a1.py"
CDL = ROOT / "cells/dhs_latch_dice/dhs_latch_dice.cdl"
WEAK_RING = CASES / "dhs_latch_dice_weak_ring.spice"
RING = {f"XM{kind}{i}" for kind in "NP" for i in range(4)}

bench = benchkit.load(BENCH, "latch_a1_bench")


def schematic(path):
    return benchkit.schematic(CDL, path)


def run_bench(tmp_path, netlist, corner="tt", **changes):
    return benchkit.run_bench(BENCH, tmp_path, netlist, corner, **changes)


def settled(vdd, single_value=None, both_value=None):
    """End voltages of every case: single-copy cases at single_value (default: held), both at both_value (default: written)."""
    values = {}
    for case in bench.CASES:
        if len(case.copies) == 1:
            stored = case.stored if single_value is None else single_value
        else:
            stored = 1 - case.stored if both_value is None else both_value
        values[case.name] = {node: level * vdd for node, level in bench.held(stored).items()}
    return values


# ---- Simulations

def test_schematic_holds_and_writes(tmp_path):
    done = run_bench(tmp_path, schematic(tmp_path / "dhs_latch_dice.spice"))
    assert figures(done) == {"single_copy_changes": 0, "both_copy_writes": 2}


def test_weak_ring_counts_every_change(tmp_path):
    # The weak ring leaves the accessed node on its new side in both directions, while Q0 and Q1 stay put.
    done = run_bench(tmp_path, WEAK_RING)
    assert figures(done)["single_copy_changes"] == 4
    for case in ("g0_s0", "g0_s1", "g1_s0", "g1_s1"):
        assert re.search(rf"{case} .* changed$", done.stderr, re.M), done.stderr


def test_weak_ring_is_the_latch_with_a_long_ring(tmp_path):
    weak = devices(WEAK_RING.read_text())
    latch = devices(schematic(tmp_path / "dhs_latch_dice.spice").read_text())
    assert {name: pins for name, (pins, _) in weak.items()} == {name: pins for name, (pins, _) in latch.items()}
    for name, (_, length) in weak.items():
        assert (length == "l=10.00u") == (name in RING), name


def test_broken_netlist_fails(tmp_path):
    text = schematic(tmp_path / "dhs_latch_dice.spice").read_text()
    broken = tmp_path / "broken.spice"
    broken.write_text(text.replace("XMN0 X0 X1 N0 VSS", "XMN0 X0 X1"))
    done = run_bench(tmp_path, broken)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "ngspice" in done.stderr


# ---- Missing and garbled inputs

@pytest.mark.parametrize("change, message", benchkit.MISSING_INPUTS)
def test_missing_or_garbled_input_fails(tmp_path, change, message):
    done = run_bench(tmp_path, schematic(tmp_path / "dhs_latch_dice.spice"), **change)
    assert done.returncode == 1
    assert done.stdout == ""
    assert message in done.stderr


@pytest.mark.parametrize("ports", [
    "D G0 G0_N G1 G1_N Q1 Q0 VDD VSS",
    "D G0 G0_N G1 G1_N Q0 Q1 VDD",
])
def test_wrong_ports_fail(tmp_path, ports):
    netlist = benchkit.with_ports(schematic(tmp_path / "dhs_latch_dice.spice"), "D G0 G0_N G1 G1_N Q0 Q1 VDD VSS",
                                  ports, tmp_path / "ports.spice")
    with pytest.raises(spice.SpiceError, match="ports"):
        bench.check_ports(netlist)


def test_wrapped_ports_are_read(tmp_path):
    netlist = tmp_path / "wrapped.spice"
    netlist.write_text(".subckt dhs_latch_dice D G0 G0_N G1\n+ G1_N Q0 Q1 VDD VSS\n.ends\n")
    bench.check_ports(netlist)


# ---- Output parser

def test_parser_reads_every_line():
    values = settled(1.2)
    assert bench.readings(output(values)) == values


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("g1_s0_x2", "g1_s0_xx"),
    lambda text: "".join(text.splitlines(keepends=True)[:-1]),
    lambda text: replace(text, "both_s1_q0", "1.2e+"),
    lambda text: replace(text, "g0_s1_x3", "nan"),
    lambda text: text + "g0_s0_x0            =  0.000000e+00\n",
    lambda text: replace(text, "g0_s0_q1", "0.0 V"),
    lambda text: replace(text, "g1_s1_x1", "inf"),
    lambda text: "",
])
def test_garbled_output_fails(garble):
    text = garble(output(settled(1.2)))
    with pytest.raises(spice.SpiceError):
        bench.readings(text)


# ---- Judgement

@pytest.mark.parametrize("share, expected", [
    (0.0, 0), (0.19, 0), (0.21, None), (0.5, None), (0.79, None), (0.81, 1), (1.0, 1),
])
def test_level_just_past_each_limit(share, expected):
    assert bench.level(share * 1.08, 1.08) == expected


@pytest.mark.parametrize("stored", [0, 1])
def test_change_and_write_in_both_directions(stored):
    vdd = 1.2
    kept = {node: level * vdd for node, level in bench.held(stored).items()}
    flipped = {node: level * vdd for node, level in bench.held(1 - stored).items()}
    assert not bench.changed(kept, vdd, stored) and not bench.wrote(kept, vdd, stored)
    assert bench.changed(flipped, vdd, stored) and bench.wrote(flipped, vdd, stored)
    for node in bench.NODES:
        # One node or output on its new side
        mixed = dict(kept, **{node: flipped[node]})
        assert bench.changed(mixed, vdd, stored), node
        assert not bench.wrote(dict(flipped, **{node: kept[node]}), vdd, stored), node

        # One node left inside the band, just past either limit
        for share in (0.21, 0.79):
            assert bench.changed(dict(kept, **{node: share * vdd}), vdd, stored), (node, share)
            assert not bench.wrote(dict(flipped, **{node: share * vdd}), vdd, stored), (node, share)


def test_counts_follow_the_cases():
    vdd = 1.2
    assert bench.figures(settled(vdd), vdd, "tt") == {"single_copy_changes": 0, "both_copy_writes": 2}
    for stored in (0, 1):
        # Every single-copy case ends at the same value: the two holding it count as kept
        assert bench.figures(settled(vdd, single_value=stored), vdd, "tt")["single_copy_changes"] == 2
        # Both-copy cases left at one value: only the one written to it counts
        assert bench.figures(settled(vdd, both_value=stored), vdd, "tt")["both_copy_writes"] == 1
    for case in bench.CASES[:4]:
        values = settled(vdd)
        values[case.name]["x3"] = 0.5 * vdd
        assert bench.figures(values, vdd, "tt")["single_copy_changes"] == 1, case.name
