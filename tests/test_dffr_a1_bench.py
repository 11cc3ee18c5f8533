"""Tests of benches/dffr_a1.py, run as signoff runs it."""
import re
from pathlib import Path

import pytest

import benchkit
from benchkit import devices, figures, output, replace, signoff_env
from dhs import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
BENCH = ROOT / "benches/dffr_a1.py"
CDL = ROOT / "cells/dhs_dffr_dice/dhs_dffr_dice.cdl"
WEAK_RING = CASES / "dhs_dffr_dice_weak_ring.spice"
SLAVE_RING = {f"XMS{i}{kind}" for i in range(4) for kind in "NP"} | {"XMS0F", "XMS2F"}
PORTS = "D CK0 CK0_N CK1 CK1_N RESET0_B RESET1_B Q VDD VSS"

bench = benchkit.load(BENCH, "dffr_a1_bench")


def schematic(path):
    return benchkit.schematic(CDL, path)


def with_ports(path, ports):
    """The schematic at path with its .SUBCKT line naming ports instead."""
    text = schematic(path).read_text()
    text, count = re.subn(rf"^\.SUBCKT dhs_dffr_dice {PORTS}$", f".SUBCKT dhs_dffr_dice {ports}", text, flags=re.M)
    assert count == 1
    path.write_text(text)
    return path










def run_bench(tmp_path, netlist, corner="tt", **changes):
    return benchkit.run_bench(BENCH, tmp_path, netlist, corner, **changes)


def verdicts(done):
    """Case -> verdict from the bench's progress lines."""
    return dict(re.findall(r"^dffr_a1 \w+: (\w+) \(.*, (\w[\w ]*)$", done.stderr, re.M))






def settled(vdd):
    """End voltages of a flop that keeps, writes and clears as it must."""
    values = {}
    for case in bench.CASES:
        if case.single:
            state = bench.held(case.stored, case.data)
        elif case.clocks:
            state = bench.held(1 - case.stored, case.data)
        else:
            state = bench.held(0, case.data)
        values[case.name] = {node: share * vdd for node, share in state.items()}
    return values


# ---- Simulations

def test_schematic_keeps_writes_and_clears(tmp_path):
    done = run_bench(tmp_path, schematic(tmp_path / "dhs_dffr_dice.spice"))
    assert figures(done) == {"single_copy_changes": 0, "both_copy_writes": 2, "both_reset_clears": 2}
    assert len(verdicts(done)) == len(bench.CASES)


def test_weak_ring_counts_every_change(tmp_path):
    # Measured at tt: the 1 ns clock copies and the reset copies that pull a low slave node high leave
    # the slave changed (6 cases), while the 150 ps clock copies and the resets of a high node do not.
    done = run_bench(tmp_path, WEAK_RING)
    assert figures(done)["single_copy_changes"] == 6
    moved = {f"ck{k}_1000ps_s{s}" for k in (0, 1) for s in (0, 1)} | {"rst0_s1", "rst1_s1"}
    found = verdicts(done)
    for case in bench.CASES:
        if case.single:
            assert found[case.name] == ("changed" if case.name in moved else "kept"), case.name

    # Check that Q alone would miss every one of the six changes
    values = bench.readings((tmp_path / "run/dffr_a1.log").read_text())
    unseen = {case.name for case in bench.CASES
              if case.name in moved and bench.level(values[case.name]["q"], 1.2) == case.stored}
    assert unseen == moved


def test_weak_ring_is_the_flop_with_a_long_slave_ring(tmp_path):
    weak = devices(WEAK_RING.read_text())
    flop = devices(schematic(tmp_path / "dhs_dffr_dice.spice").read_text())
    assert {name: pins for name, (pins, _) in weak.items()} == {name: pins for name, (pins, _) in flop.items()}
    for name, (_, length) in weak.items():
        assert length == ("l=2.00u" if name in SLAVE_RING else "l=130.00n"), name


# ---- Missing and garbled inputs

@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_NETLIST": "no_such.spice"}, "no_such.spice"),
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR"),
    ({"SIGNOFF_VDD": None}, "SIGNOFF_VDD"),
    ({"SIGNOFF_VDD": "1.2V"}, "SIGNOFF_VDD"),
    ({"SIGNOFF_VDD": "nan"}, "SIGNOFF_VDD"),
    ({"SIGNOFF_VDD": "-1.2"}, "SIGNOFF_VDD"),
])
def test_missing_or_garbled_input_fails(tmp_path, change, message):
    done = run_bench(tmp_path, schematic(tmp_path / "dhs_dffr_dice.spice"), **change)
    assert done.returncode == 1
    assert done.stdout == ""
    assert message in done.stderr


@pytest.mark.parametrize("ports, message", [
    ("D CK0_N CK0 CK1 CK1_N RESET0_B RESET1_B Q VDD VSS", "ports"),
    ("D CK0 CK0_N CK1 CK1_N RESET1_B RESET0_B Q VDD VSS", "ports"),
    ("D CK0 CK0_N CK1 CK1_N RESET0_B RESET1_B Q VDD", "ports"),
])
def test_wrong_ports_fail(tmp_path, ports, message):
    done = run_bench(tmp_path, with_ports(tmp_path / "ports.spice", ports))
    assert done.returncode == 1
    assert done.stdout == ""
    assert message in done.stderr


@pytest.mark.parametrize("rename", [
    lambda text: text.replace(".SUBCKT dhs_dffr_dice", ".SUBCKT dhs_dffr_other"),
    lambda text: text + text[text.index(".SUBCKT"):],
])
def test_netlist_without_one_subckt_fails(tmp_path, rename):
    netlist = schematic(tmp_path / "dhs_dffr_dice.spice")
    netlist.write_text(rename(netlist.read_text()))
    done = run_bench(tmp_path, netlist)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "expected one .subckt dhs_dffr_dice" in done.stderr


# ---- Output parser

def test_parser_reads_every_line():
    values = settled(1.2)
    assert bench.readings(output(values)) == values


GARBLES = [
    lambda text: text.replace("ck1_150ps_s0_s2", "ck1_150ps_s0_sx"),
    lambda text: "".join(text.splitlines(keepends=True)[:-1]),
    lambda text: text + "rst0_s1_m0            =  0.000000e+00\n",
    lambda text: replace(text, "ck_both_1000ps_s1_q", "1.2e+"),
    lambda text: replace(text, "ck0_150ps_s1_m3", "nan"),
    lambda text: replace(text, "rst_both_s1_s1", "inf"),
    lambda text: replace(text, "rst1_s0_s3", "0.0 V"),
    lambda text: "",
]


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_output_fails(garble):
    with pytest.raises(spice.SpiceError):
        bench.readings(garble(output(settled(1.2))))


@pytest.mark.parametrize("garble", [None] + GARBLES)
def test_garbled_output_prints_no_figure(tmp_path, monkeypatch, capsys, garble):
    # Replace ngspice by its printed output, so that the bench's own entry point reads it.
    for name, value in signoff_env(tmp_path, schematic(tmp_path / "dhs_dffr_dice.spice")).items():
        monkeypatch.setenv(name, value)
    text = output(settled(1.2))
    monkeypatch.setattr(bench, "run", lambda folder, deck, name: garble(text) if garble else text)
    code = spice.bench_main("dffr_a1", bench.measure)
    printed = capsys.readouterr().out
    if garble is None:
        assert code == 0
        assert printed == "single_copy_changes = 0\nboth_copy_writes = 2\nboth_reset_clears = 2\n"
    else:
        assert code == 1
        assert printed == ""


# ---- Judgement

@pytest.mark.parametrize("share, expected", [
    (0.0, 0), (0.19, 0), (0.21, None), (0.5, None), (0.79, None), (0.81, 1), (1.0, 1),
])
def test_level_just_past_each_limit(share, expected):
    assert bench.level(share * 1.08, 1.08) == expected


def near(want, inside):
    """A share of VDD just past the limit of level want: on its side if inside, else just short of it."""
    if want == 0:
        return 0.19 if inside else 0.21
    return 0.81 if inside else 0.79


@pytest.mark.parametrize("stored", [0, 1])
def test_change_write_and_clear_in_both_directions(stored):
    vdd = 1.2
    kept = {node: share * vdd for node, share in bench.held(stored, 1 - stored).items()}
    flipped = {node: share * vdd for node, share in bench.held(1 - stored, 1 - stored).items()}
    assert not bench.changed(kept, vdd, stored) and not bench.wrote(kept, vdd, stored)
    assert bench.changed(flipped, vdd, stored) and bench.wrote(flipped, vdd, stored)
    assert bench.cleared(kept, vdd) == (stored == 0)
    assert bench.cleared(flipped, vdd) == (stored == 1)

    for node in bench.NODES:
        # One node just inside or just short of its level
        old, new = bench.held(stored, 1 - stored)[node], bench.held(1 - stored, 1 - stored)[node]
        assert not bench.changed(dict(kept, **{node: near(old, True) * vdd}), vdd, stored), node
        assert bench.changed(dict(kept, **{node: near(old, False) * vdd}), vdd, stored), node
        assert bench.wrote(dict(flipped, **{node: near(new, True) * vdd}), vdd, stored), node
        assert not bench.wrote(dict(flipped, **{node: near(new, False) * vdd}), vdd, stored), node

        # One node or output on the wrong side
        assert bench.changed(dict(kept, **{node: (1 - old) * vdd}), vdd, stored), node
        assert not bench.wrote(dict(flipped, **{node: (1 - new) * vdd}), vdd, stored), node


@pytest.mark.parametrize("data", [0, 1])
def test_clear_reads_the_slave_only(data):
    vdd = 1.2
    clear = {node: share * vdd for node, share in bench.held(0, data).items()}
    assert bench.cleared(clear, vdd)
    for node in bench.NODES:
        want = bench.held(0, data)[node]
        assert bench.cleared(dict(clear, **{node: near(want, True) * vdd}), vdd), node
        short = bench.cleared(dict(clear, **{node: near(want, False) * vdd}), vdd)
        assert short == (node in bench.MASTER), node


def test_counts_follow_the_cases():
    vdd = 1.2
    assert bench.figures(settled(vdd), vdd, "tt") == {"single_copy_changes": 0, "both_copy_writes": 2,
                                                      "both_reset_clears": 2}
    for case in bench.CASES:
        values = settled(vdd)
        values[case.name]["s3"] = 0.5 * vdd
        counts = bench.figures(values, vdd, "tt")
        if case.single:
            assert counts["single_copy_changes"] == 1, case.name
        elif case.clocks:
            assert counts["both_copy_writes"] == 1, case.name
        else:
            assert counts["both_reset_clears"] == 1, case.name
