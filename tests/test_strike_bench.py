"""Tests of benches/strike.py, run as signoff runs it."""
import math
import re
import tomllib
from pathlib import Path

import pytest

import benchkit
from benchkit import numbers, output, replace, signoff_env
from dhs import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
BENCH = ROOT / "benches/strike.py"
LATCH_CDL = ROOT / "cells/dhs_latch_dice/dhs_latch_dice.cdl"
DFFR_CDL = ROOT / "cells/dhs_dffr_dice/dhs_dffr_dice.cdl"
WEAK_RING = CASES / "dhs_latch_dice_weak_ring.spice"
LATCH_PORTS = "D G0 G0_N G1 G1_N Q0 Q1 VDD VSS"
VDD = 1.2

strike = benchkit.load(BENCH, "strike_bench")
Case = strike.Case
LATCH, DFFR, KIT = strike.LATCH, strike.DFFR, strike.KIT

# Level of each storage node while its latch stores 0, written out from the schematics: the latch's
# X0 and X2 hold the stored value; the flop's M0 and S0 are written with !D and Q = !S2; in the kit's
# flop net4 = !net6 holds the master's value and net5 the slave's.
AT_ZERO = {"x0": 0, "x1": 1, "x2": 0, "x3": 1,
           "m0": 1, "m1": 0, "m2": 1, "m3": 0, "s0": 1, "s1": 0, "s2": 1, "s3": 0,
           "net6": 1, "net4": 0, "net5": 0, "net2": 1}
MASTER = {"m0", "m1", "m2", "m3", "net6", "net4"}
# Stack nodes by diffusion, from the CDLs: an n diffusion is struck downwards, a p diffusion upwards
N_STACK, P_STACK = {"n0", "n2", "g0", "g2", "f0", "f2"}, {"h0", "h2"}
SLAVE = {"s0", "s1", "s2", "s3", "net5", "net2"}

# A stand-in for the kit's flop, whose netlist exists only under build/: its ports and the nets that
# the bench strikes and reads, for the checks before any run; only a fake ngspice runs it.
KIT_STAND_IN = """* sg13g2_dfrbp_1 stand-in: ports and nets only
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
R0 net6 net4 1k
R1 net5 net2 1k
R2 Q net1 1k
.ends
"""


def schematic(path, cdl=LATCH_CDL):
    return benchkit.schematic(cdl, path)


def run_bench(tmp_path, netlist, cell="dhs_latch_dice", corner="tt", **changes):
    return benchkit.run_bench(BENCH, tmp_path, netlist, corner, args=(cell,), **changes)


def flipped_pairs(done):
    """The pairs whose strike upsets the cell, read from the bench's upset lines."""
    found = re.findall(r"^strike_\w+ \w+: pair (\S+?),.*: upset", done.stderr, re.M)
    return {frozenset(pair.split("+")) for pair in found}


def fails(done):
    """The bench exited 1 with nothing on stdout."""
    assert done.returncode == 1, done.stderr
    assert done.stdout == ""
    return True


def level_at_strike(node, phase, stored):
    """A struck storage node's level at the strike, from AT_ZERO: the master follows D = !stored
    while the slave holds (low); the slave holds !stored before the rising edge. A stack node is
    struck as if it stood at the level its diffusion pulls from."""
    if node in N_STACK | P_STACK:
        return int(node in N_STACK)
    value = stored
    if node in MASTER and phase == "low" or node in SLAVE and phase == "rise":
        value = 1 - stored
    return AT_ZERO[node] ^ value


def area(points):
    """Trapezoid area of (time, value) points."""
    return sum((t1 - t0) * (a + b) / 2 for (t0, a), (t1, b) in zip(points, points[1:]))


def deck_charge(text):
    """fC carried by the inside of a PWL(...) of a deck: times in s, currents in A."""
    words = [float(word) for word in text.split()]
    return area(list(zip(words[::2], words[1::2]))) * 1e15


def settled(cell, vdd=VDD):
    """End voltages of every run of cell that keeps its state."""
    values = {}
    for case in strike.cases(cell):
        _, (_, want) = strike.before_after(cell, case)
        values[case.name] = {node: want[node] * vdd for node in cell.watched}
    return values


def fake_ngspice(cell, critical, decks=None, vdd=VDD):
    """A runner in place of ngspice. It reads each run's charge from the deck's PWL pulses, and the run
    ends flipped (every watched node at its other level) when that charge reaches critical(case) fC,
    else where it must. decks, if given, collects the names of the decks run."""
    known = {case.name: case for case in strike.cases(cell)}

    def runner(folder, deck, name):
        if decks is not None:
            decks.append(name)
        charges = {match[1]: deck_charge(match[2])
                   for match in re.finditer(r"^I\d+_(\S+) \S+ \S+ PWL\((.*)\)$", deck, re.M)}
        values = {}
        for case_name, charge in charges.items():
            case = known[case_name]
            _, (_, want) = strike.before_after(cell, case)
            flipped = charge >= critical(case)
            values[case_name] = {node: (1 - want[node] if flipped else want[node]) * vdd for node in cell.watched}
        return output(values)
    return runner


def critical_of(charges):
    """critical(case) from case name -> fC; every other run never flips."""
    return lambda case: charges.get(case.name, math.inf)


def signoff(monkeypatch, tmp_path, netlist, pairs=None):
    """signoff's variables in this process, and the pair list from tmp_path if pairs is given."""
    for name, value in signoff_env(tmp_path, netlist).items():
        monkeypatch.setenv(name, value)
    if pairs is not None:
        path = tmp_path / "cell.pairs"
        path.write_text(pairs)
        monkeypatch.setattr(strike, "pairs_file", lambda cell: path)


def netlist_for(cell, tmp_path):
    if cell is LATCH:
        return schematic(tmp_path / "dhs_latch_dice.spice")
    if cell is DFFR:
        return schematic(tmp_path / "dhs_dffr_dice.spice", DFFR_CDL)
    path = tmp_path / "sg13g2_dfrbp_1.spice"
    path.write_text(KIT_STAND_IN)
    return path


# ---- Simulations

def test_weak_ring_flips_at_low_charge(tmp_path):
    # Measured at tt: every single strike flips the weak ring at 1000 fC (8 runs), and so does every
    # pair strike of two ring nodes (12 runs) and 16 of the 18 with N0 or N2 (not N0+N2); the least
    # bracket is 12.0 to 12.6 fC (x0 and x2 stored 1, x1 and x3 stored 0), the others stop at 13.3 to
    # 31.6 fC, so the figure is 12.3 fC.
    done = run_bench(tmp_path, WEAK_RING)
    found = numbers(done)
    assert found["single_upsets"] == 8
    assert 10 < found["qcrit_single_min_fC"] < 15
    assert found["pair_upsets"] == 28
    assert found["sensitive_pairs"] == 14
    listed = strike.read_pairs(strike.pairs_file(LATCH), LATCH.listable)
    assert found["unlisted_pairs"] == len(flipped_pairs(done) - listed)
    assert found["other_upsets"] == 0

    # Seven bisection rounds, and the figure lies in the least bracket printed
    assert re.findall(r": (bisect\d)_1, ", done.stderr) == [f"bisect{i}" for i in range(1, 8)]
    brackets = [(float(low), float(high)) for low, high in
                re.findall(r"^strike_latch tt: single .*: critical charge (\S+) to (\S+) fC$", done.stderr, re.M)]
    assert len(brackets) == 8
    low, high = min(brackets, key=lambda bracket: bracket[1])
    assert low <= found["qcrit_single_min_fC"] <= high


def test_schematic_holds_every_single_strike(tmp_path):
    # Measured at tt: no single or output strike flips the latch at 1000 fC; 8 of the 12 pair strikes of
    # two ring nodes do, every one of the 6 pairs in at least one stored value, and 5 of the 18 with N0
    # or N2, each with the latch holding 1: N0 with X2 or X3, N2 with X0 or X1, and N0 with N2.
    # Nothing is bisected.
    done = run_bench(tmp_path, schematic(tmp_path / "dhs_latch_dice.spice"))
    found = numbers(done)
    listed = strike.read_pairs(strike.pairs_file(LATCH), LATCH.listable)
    assert found == {"single_upsets": 0, "qcrit_single_min_fC": 1000, "pair_upsets": 13, "sensitive_pairs": 11,
                     "unlisted_pairs": len(flipped_pairs(done) - listed), "other_upsets": 0}
    stacked = set(re.findall(r"^strike_latch tt: pair (\S*n\d\S*), .*stored (\d), 1000 fC: upset", done.stderr, re.M))
    assert stacked == {("x2+n0", "1"), ("x3+n0", "1"), ("x0+n2", "1"), ("x1+n2", "1"), ("n0+n2", "1")}
    assert "bisect" not in done.stderr


@pytest.mark.parametrize("charge", [10.0, 1000.0])
@pytest.mark.parametrize("start", [strike.STRIKE_AT, strike.EDGE_AT - strike.EDGE_LEAD])
def test_ngspice_delivers_the_asked_charge(tmp_path, charge, start):
    # The pulse into a 1 kOhm, 1 pF load through a 0 V ammeter, run with the bench's time step and length
    deck = "\n".join([
        f"* strike pulse of {charge:g} fC at {start:g} ns",
        f"Ipulse 0 node {strike.pwl(strike.pulse_points(charge, start))}",
        "Vammeter node load 0",
        "Rload load 0 1k",
        "Cload load 0 1p",
        ".control",
        f"tran {strike.STEP:g}n {strike.STOP:g}n 0 {strike.STEP:g}n",
        f"meas tran charge integ i(vammeter) from=0 to={strike.STOP:g}n",
        "print charge",
        ".endc", ".end", ""])
    text = spice.run(tmp_path / "pulse", deck, "pulse")
    assert spice.printed(text, "charge") * 1e15 == pytest.approx(charge, rel=0.02)


# ---- Missing and garbled inputs

@pytest.mark.parametrize("change, message", benchkit.MISSING_INPUTS)
def test_missing_or_garbled_input_fails(tmp_path, change, message):
    done = run_bench(tmp_path, schematic(tmp_path / "dhs_latch_dice.spice"), **change)
    assert fails(done)
    assert message in done.stderr


@pytest.mark.parametrize("ports", [
    "D G0 G0_N G1 G1_N Q1 Q0 VDD VSS",
    "D G0 G0_N G1 G1_N Q0 Q1 VDD",
])
def test_wrong_ports_fail(tmp_path, ports):
    netlist = benchkit.with_ports(schematic(tmp_path / "dhs_latch_dice.spice"), LATCH_PORTS, ports,
                                  tmp_path / "ports.spice")
    done = run_bench(tmp_path, netlist)
    assert fails(done)
    assert "ports" in done.stderr


def test_netlist_of_another_cell_fails(tmp_path):
    done = run_bench(tmp_path, schematic(tmp_path / "dhs_latch_dice.spice"), cell="dhs_dffr_dice")
    assert fails(done)
    assert "expected one .subckt dhs_dffr_dice" in done.stderr


def without_net(path, net):
    """The latch schematic at path with net renamed on every device line."""
    text = schematic(path).read_text()
    path.write_text("".join(re.sub(rf"\b{net}\b", "XGONE", line) if line.startswith("X") else line
                            for line in text.splitlines(keepends=True)))
    return path


@pytest.mark.parametrize("net", ["X3", "X2"])
def test_netlist_without_a_storage_net_fails(tmp_path, net):
    # X2 stays named in the schematic's comment "copy 1 reaches X2"
    done = run_bench(tmp_path, without_net(tmp_path / "no_net.spice", net))
    assert fails(done)
    assert f"has no net {net.lower()}" in done.stderr
    assert "ceiling" not in done.stderr


def test_device_names_are_no_nets(tmp_path):
    # As Magic names devices: X0 to X3 are devices here, while the storage net x3 is gone
    netlist = tmp_path / "devices.spice"
    netlist.write_text(f".subckt dhs_latch_dice {LATCH_PORTS}\n"
                       "X0 x0 x1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n"
                       "X1 x1 x2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n"
                       "X2 x2 xq VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n"
                       "X3 xq x0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n"
                       "X4 Q0 x1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
                       "X5 Q1 xq VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
                       "X6 n0 G0_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n"
                       "X7 n2 G1_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n"
                       ".ends\n")
    with pytest.raises(spice.SpiceError, match="no net x3$"):
        strike.check_nodes(netlist, LATCH)


def test_check_nodes_reads_wrapped_lines(tmp_path):
    netlist = tmp_path / "wrapped.spice"
    netlist.write_text(f".subckt dhs_latch_dice {LATCH_PORTS}\n"
                       "XMN0 x0 x1\n+ VSS VSS sg13_lv_nmos\nXMN1 x1 x2 VSS VSS sg13_lv_nmos\n"
                       "XMN2 x2\n+ x3 VSS VSS sg13_lv_nmos\nXQ0 q0 q1 VSS VSS sg13_lv_nmos\n"
                       "XMN0C n0 G0_N VSS VSS sg13_lv_nmos\nXMN2C n2 G1_N VSS VSS sg13_lv_nmos\n.ends\n")
    strike.check_nodes(netlist, LATCH)
    netlist.write_text(netlist.read_text().replace("XMN2 x2\n+ x3", "XMN2 x2\n+ x9"))
    with pytest.raises(spice.SpiceError, match="no net x3"):
        strike.check_nodes(netlist, LATCH)


@pytest.mark.parametrize("argv", [
    [],
    ["dhs_latch"],
    ["DHS_LATCH_DICE"],
    ["dhs_latch_dice", "dhs_dffr_dice"],
])
def test_bad_argument_is_a_usage_error(tmp_path, argv):
    done = benchkit.run_bench(BENCH, tmp_path, schematic(tmp_path / "dhs_latch_dice.spice"), args=argv)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "usage: strike.py CELL" in done.stderr


# ---- ngspice's output

LATCH_GARBLES = [
    lambda text: text.replace("s_x0_op_v1_x2 ", "s_x0_op_v1_xx "),
    lambda text: "".join(text.splitlines(keepends=True)[:-1]),
    lambda text: text + text.splitlines(keepends=True)[0],
    lambda text: replace(text, "s_x2_op_v1_x3", "nan"),
    lambda text: replace(text, "p_x1_x3_op_v0_q1", "inf"),
    lambda text: replace(text, "p_x0_x2_op_v1_x1", "1.2e+"),
    lambda text: replace(text, "o_q0_op_v0_d_x0", "1.2V"),
    lambda text: replace(text, "o_q1_op_v1_u_q0", "0.0 V"),
    lambda text: "",
]


@pytest.mark.parametrize("garble", [None] + LATCH_GARBLES)
def test_garbled_output_prints_no_figure(tmp_path, monkeypatch, capsys, garble):
    # Replace ngspice by its printed output, so that the bench's own entry point reads it.
    signoff(monkeypatch, tmp_path, schematic(tmp_path / "dhs_latch_dice.spice"))
    text = output(settled(LATCH))
    code = spice.bench_main("strike_latch", lambda: strike.measure(
        LATCH, runner=lambda folder, deck, name: garble(text) if garble else text))
    printed = capsys.readouterr().out
    if garble is None:
        assert code == 0
        assert printed == ("single_upsets = 0\nqcrit_single_min_fC = 1000\npair_upsets = 0\nsensitive_pairs = 0\n"
                           "unlisted_pairs = 0\nother_upsets = 0\n")
    else:
        assert code == 1
        assert printed == ""


def test_end_values_read_every_watched_node():
    values = settled(LATCH)
    assert spice.end_values(output(values), list(values), LATCH.watched) == values


# ---- The pair list

def flips_pairs(*names):
    return fake_ngspice(LATCH, critical_of({name: 500.0 for name in names}))


def test_pair_missing_from_the_list_is_counted(tmp_path, monkeypatch, capsys):
    # x0+x2 flips in both stored values, x1+x3 in one; the list holds x0 x2 only
    signoff(monkeypatch, tmp_path, schematic(tmp_path / "dhs_latch_dice.spice"),
            "# pairs of dhs_latch_dice\n\nx2 x0   # drawn apart\n")
    runner = flips_pairs("p_x0_x2_op_v0", "p_x0_x2_op_v1", "p_x1_x3_op_v1")
    found = strike.measure(LATCH, runner)
    assert found == {"single_upsets": 0, "qcrit_single_min_fC": 1000, "pair_upsets": 3, "sensitive_pairs": 2,
                     "unlisted_pairs": 1, "other_upsets": 0}
    assert "pair x1 x3 flips and is not in cell.pairs" in capsys.readouterr().err


def test_list_holding_every_flipping_pair_counts_none(tmp_path, monkeypatch):
    signoff(monkeypatch, tmp_path, schematic(tmp_path / "dhs_latch_dice.spice"), "x0 x2\nx3 x1\nx0 x1\n")
    runner = flips_pairs("p_x0_x2_op_v0", "p_x0_x2_op_v1", "p_x1_x3_op_v1")
    found = strike.measure(LATCH, runner)
    assert (found["pair_upsets"], found["sensitive_pairs"], found["unlisted_pairs"]) == (3, 2, 0)


def test_unlisted_takes_pairs_in_either_order():
    results = {case: False for case in strike.cases(LATCH)}
    for case in results:
        if case.kind == "pair" and case.nodes in (("x0", "x2"), ("x1", "x3")):
            results[case] = True
    both = {frozenset(("x0", "x2")), frozenset(("x1", "x3"))}
    assert strike.sensitive(results) == both
    assert strike.unlisted(results, set()) == both
    assert strike.unlisted(results, {frozenset(("x2", "x0"))}) == {frozenset(("x1", "x3"))}
    assert strike.unlisted(results, both | {frozenset(("x0", "x1"))}) == set()
    assert strike.figures(LATCH, results, {}, {frozenset(("x0", "x2"))})["unlisted_pairs"] == 1
    assert strike.figures(LATCH, results, {}, both)["unlisted_pairs"] == 0


def test_pair_list_reads_comments_and_blank_lines(tmp_path):
    path = tmp_path / "cell.pairs"
    path.write_text("# DICE pairs\n\n  x0 x2  # far apart\nx3\tx1\n#x0 x1\n")
    assert strike.read_pairs(path, LATCH.nodes) == {frozenset(("x0", "x2")), frozenset(("x1", "x3"))}


@pytest.mark.parametrize("cell", [LATCH, DFFR])
def test_committed_pair_lists_are_read(cell):
    listed = strike.read_pairs(strike.pairs_file(cell), cell.listable)
    assert {frozenset(pair) for pair in cell.latch_pairs() + list(cell.copy_pairs)} <= listed


def test_copy_nets_are_listed_never_counted(tmp_path):
    path = tmp_path / "cell.pairs"
    path.write_text("x0 x2\nq0 q1\n")
    with pytest.raises(spice.SpiceError, match="expected two nodes"):
        strike.read_pairs(path, LATCH.nodes)
    listed = strike.read_pairs(path, LATCH.listable)
    results = {Case("pair", ("x0", "x2"), 0, "opaque"): True, Case("pair", ("x1", "x3"), 0, "opaque"): True}
    assert strike.unlisted(results, listed) == {frozenset(("x1", "x3"))}


@pytest.mark.parametrize("text", [
    None,
    "x0 x1 x2\n",
    "x0\n",
    "x0 y9\n",
    "m0 m1\n",
    "x1 x1\n",
    "x0 x2\nx0 x2 # fine\nx1 x3 x0\n",
])
def test_missing_or_garbled_pair_list_fails(tmp_path, monkeypatch, capsys, text):
    signoff(monkeypatch, tmp_path, schematic(tmp_path / "dhs_latch_dice.spice"), "")
    if text is None:
        monkeypatch.setattr(strike, "pairs_file", lambda cell: tmp_path / "no_such.pairs")
    else:
        strike.pairs_file(LATCH).write_text(text)
    decks = []
    code = spice.bench_main("strike_latch", lambda: strike.measure(LATCH, fake_ngspice(LATCH, critical_of({}), decks)))
    assert code == 1
    assert capsys.readouterr().out == ""
    assert decks == []


# ---- Figures

def test_least_is_the_same_in_both_orders():
    assert strike.least([12.3, 40.0]) == strike.least([40.0, 12.3]) == 12.3
    assert strike.least(iter([999.0, 1.5, 31.6])) == 1.5
    assert strike.least([]) == strike.least(iter(())) == strike.CEILING == 1000


SINGLE_A = Case("single", ("x0",), 1, "opaque")
SINGLE_B = Case("single", ("x3",), 0, "opaque")


@pytest.mark.parametrize("first, second", [(SINGLE_A, SINGLE_B), (SINGLE_B, SINGLE_A)])
@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_least_bracket(first, second, order):
    results = {case: case in (first, second) for case in strike.cases(LATCH)}
    brackets = dict([(first, (12.0, 12.6)), (second, (13.3, 31.6))][::order])
    found = strike.figures(LATCH, results, brackets, set())
    assert found["single_upsets"] == 2
    assert found["qcrit_single_min_fC"] == pytest.approx(math.sqrt(12.0 * 12.6))


@pytest.mark.parametrize("cell, least_names", [
    (LATCH, ["qcrit_single_min_fC"]),
    (DFFR, ["qcrit_single_min_fC", "qcrit_pair_min_fC"]),
    (KIT, ["qcrit_min_fC"]),
])
def test_nothing_flipped_gives_the_ceiling(cell, least_names):
    found = strike.figures(cell, {case: False for case in strike.cases(cell)}, {}, set())
    for name in least_names:
        assert found[name] == 1000
    assert all(value == 0 for name, value in found.items() if name not in least_names)


def test_pair_brackets_stay_out_of_the_single_figure():
    single, pair = Case("single", ("s1",), 1, "low"), Case("pair", ("m1", "s1"), 0, "high")
    results = {case: case in (single, pair) for case in strike.cases(DFFR)}
    found = strike.figures(DFFR, results, {single: (40.0, 42.0), pair: (5.0, 5.2)}, set())
    assert found["qcrit_single_min_fC"] == pytest.approx(math.sqrt(40.0 * 42.0))
    assert found["qcrit_pair_min_fC"] == pytest.approx(math.sqrt(5.0 * 5.2))


@pytest.mark.parametrize("cell, names", [
    (LATCH, ["single_upsets", "qcrit_single_min_fC", "pair_upsets", "sensitive_pairs", "unlisted_pairs",
             "other_upsets"]),
    (DFFR, ["single_upsets", "qcrit_single_min_fC", "pair_upsets", "sensitive_pairs", "unlisted_pairs",
            "other_upsets", "qcrit_pair_min_fC", "edge_strike_upsets"]),
    (KIT, ["single_upsets", "qcrit_min_fC"]),
])
def test_figure_names_match_the_limits(cell, names):
    assert list(strike.figures(cell, {}, {}, set())) == names
    # Every strike_latch.*, strike_dffr.* or strike_kit.* figure that signoff's files read is printed
    read = {spec["figure"].split(".", 1)[1] for path in sorted((ROOT / "signoff").glob("*.toml"))
            for spec in tomllib.loads(path.read_text()).get("spec", [])
            if spec.get("figure", "").startswith(cell.bench + ".")}
    assert read and read <= set(names)


def test_flop_measure_counts_and_bisects_each_kind(tmp_path, monkeypatch):
    # One slave node, one pair and one edge strike flip; only the single and the pair are bisected
    signoff(monkeypatch, tmp_path, netlist_for(DFFR, tmp_path), "m1 s1\n")
    decks = []
    runner = fake_ngspice(DFFR, critical_of({"s_s1_lo_v1": 40.0, "p_m1_s1_hi_v0": 200.0, "e_m0_er_v1": 500.0}), decks)
    found = strike.measure(DFFR, runner)
    assert 40.0 / 1.056 < found["qcrit_single_min_fC"] < 40.0 * 1.056
    assert 200.0 / 1.056 < found["qcrit_pair_min_fC"] < 200.0 * 1.056
    assert {name: value for name, value in found.items() if not name.startswith("qcrit")} == {
        "single_upsets": 1, "pair_upsets": 1, "sensitive_pairs": 1, "unlisted_pairs": 0, "other_upsets": 0,
        "edge_strike_upsets": 1}
    ceiling = math.ceil(len(strike.cases(DFFR)) / strike.CHUNK)
    assert decks == ([f"ceiling_{i}" for i in range(1, ceiling + 1)] + [f"bisect{i}_1" for i in range(1, 8)]
                     + [f"pair_bisect{i}_1" for i in range(1, 8)])


def test_kit_flop_measure_reads_no_pair_list(tmp_path, monkeypatch):
    signoff(monkeypatch, tmp_path, netlist_for(KIT, tmp_path))
    monkeypatch.setattr(strike, "pairs_file", lambda cell: tmp_path / "no_such.pairs")
    found = strike.measure(KIT, fake_ngspice(KIT, critical_of({"s_net6_hi_v0": 10.5})))
    assert found["single_upsets"] == 1
    assert 10.5 / 1.056 < found["qcrit_min_fC"] < 10.5 * 1.056


# ---- Bisection

def threshold_round(critical, rounds=None):
    """simulate_round for bisect: a run flips iff its charge reaches critical[case name]."""
    def simulate_round(runs, tag):
        if rounds is not None:
            rounds.append((tag, len(runs)))
        return {run: run.charge >= critical[run.name] for run in runs}
    return simulate_round


@pytest.mark.parametrize("q0", [1.01, 12.0, 900.0, 999.0])
def test_bisection_brackets_the_critical_charge(q0):
    rounds = []
    brackets = strike.bisect([SINGLE_A], threshold_round({SINGLE_A.name: q0}, rounds))
    low, high = brackets[SINGLE_A]
    assert strike.FLOOR <= low < q0 <= high <= strike.CEILING
    assert high / low <= 1.056
    assert [tag for tag, _ in rounds] == [f"bisect{i}" for i in range(1, 8)]


# The latch's ceiling runs, in decks of strike.CHUNK
CEILING_DECKS = [f"ceiling_{k}" for k in range(1, -(-len(strike.cases(LATCH)) // strike.CHUNK) + 1)]


def test_run_flipping_just_above_the_ceiling_is_never_bisected(tmp_path, monkeypatch):
    signoff(monkeypatch, tmp_path, schematic(tmp_path / "dhs_latch_dice.spice"), "")
    decks = []
    found = strike.measure(LATCH, fake_ngspice(LATCH, critical_of({"s_x0_op_v1": 1000.5}), decks))
    assert (found["single_upsets"], found["qcrit_single_min_fC"]) == (0, 1000)
    assert decks == CEILING_DECKS


def test_run_flipping_just_below_the_ceiling_is_bisected(tmp_path, monkeypatch):
    signoff(monkeypatch, tmp_path, schematic(tmp_path / "dhs_latch_dice.spice"), "")
    decks = []
    found = strike.measure(LATCH, fake_ngspice(LATCH, critical_of({"s_x0_op_v1": 999.0}), decks))
    assert found["single_upsets"] == 1
    assert 1000 / 1.056 < found["qcrit_single_min_fC"] < 1000
    assert decks == CEILING_DECKS + [f"bisect{i}_1" for i in range(1, 8)]


@pytest.mark.parametrize("charges", [(12.0, 14.0), (14.0, 12.0), (12.0, 900.0), (900.0, 12.0)])
@pytest.mark.parametrize("order", [1, -1])
def test_pruning_keeps_the_least_bracket_exact(charges, order):
    critical = dict(zip((SINGLE_A.name, SINGLE_B.name), charges))
    rounds = []
    both = strike.bisect([SINGLE_A, SINGLE_B][::order], threshold_round(critical, rounds))
    alone = {case: strike.bisect([case], threshold_round(critical))[case] for case in (SINGLE_A, SINGLE_B)}
    lower, higher = sorted((SINGLE_A, SINGLE_B), key=lambda case: critical[case.name])
    assert both[lower] == alone[lower]
    assert strike.least(strike.middle(bracket) for bracket in both.values()) == strike.middle(alone[lower])

    # The other run was left off once its bracket could no longer hold the least critical charge
    low, high = both[higher]
    assert low < critical[higher.name] <= high
    assert low >= alone[lower][1]
    assert sum(count for _, count in rounds) < 2 * strike.STEPS


@pytest.mark.parametrize("charges", [(12.0, 14.0), (900.0, 12.0)])
def test_without_pruning_every_run_is_bisected_to_the_end(charges):
    critical = dict(zip((SINGLE_A.name, SINGLE_B.name), charges))
    rounds = []
    both = strike.bisect([SINGLE_A, SINGLE_B], threshold_round(critical, rounds), prune=False)
    assert rounds == [(f"bisect{i}", 2) for i in range(1, 8)]
    for case in (SINGLE_A, SINGLE_B):
        assert both[case] == strike.bisect([case], threshold_round(critical))[case]
        low, high = both[case]
        assert low < critical[case.name] <= high and high / low <= 1.056


# ---- The pulse

def double_exponential(t_ps):
    """The pulse, written out apart from strike.shape: rise 2 ps, fall 50 ps."""
    return math.exp(-t_ps / 50.0) - math.exp(-t_ps / 2.0)


@pytest.mark.parametrize("charge", [1.0, 10.0, 12.3, 1000.0])
def test_pulse_area_is_the_asked_charge(charge):
    points = strike.pulse_points(charge, strike.STRIKE_AT)
    assert area(points) == pytest.approx(charge * 1e-15, rel=1e-12)
    assert points[0] == pytest.approx((strike.STRIKE_AT * 1e-9, 0.0))
    assert points[-1][1] == 0
    assert all(current > 0 for _, current in points[1:-1])
    # The deck's text carries it too, to its six digits
    assert deck_charge(strike.pwl(points)[4:-1]) == pytest.approx(charge, rel=1e-5)


def test_pulse_is_the_double_exponential():
    assert (strike.RISE, strike.FALL) == (2.0, 50.0)
    knots = strike.KNOTS
    values = [double_exponential(t) for t in knots[:-1]] + [0.0]
    # The PWL through the knots holds the analytic area, (FALL - RISE) in ps per unit of peak scale
    assert area(list(zip(knots, values))) == pytest.approx(50.0 - 2.0, rel=0.01)
    # and the pulse is that shape, scaled
    points = strike.pulse_points(10.0, 0.0)
    scale = points[5][1] / values[5]
    for (t, current), value in zip(points[:-1], values[:-1]):
        assert current == pytest.approx(scale * value, rel=1e-9, abs=1e-18), t
    # cut where it is gone
    assert double_exponential(knots[-1]) < 1e-5 * max(values)


# ---- Strikes: sense, edges, judgement

def struck_cases():
    return [(cell, case) for cell in (LATCH, DFFR, KIT) for case in strike.cases(cell) if case.kind != "other"]


def test_pull_follows_each_node_level():
    checked = set()
    for cell, case in struck_cases():
        want = tuple(level_at_strike(node, case.phase, case.stored) for node in case.nodes)
        assert strike.pulls(cell, case) == want, (cell.name, case.name)
        checked |= {(cell.name, case.kind, case.phase, case.stored, pull) for pull in want}
    # Every kind, phase and stored value met both senses
    kinds = {(name, kind, phase, stored) for name, kind, phase, stored, _ in checked}
    assert all((*key, pull) in checked for key in kinds for pull in (0, 1))


def test_other_strikes_pull_both_ways():
    for cell in (LATCH, DFFR):
        others = [case for case in strike.cases(cell) if case.kind == "other"]
        assert {(case.nodes, case.phase, case.stored, strike.pulls(cell, case)) for case in others} == {
            ((node,), phase, stored, (pull,)) for node in cell.others for phase in cell.phases
            for stored in (0, 1) for pull in (0, 1)}


def test_stack_pairs_take_each_latch_with_its_stack_nodes():
    # The flop's master holds while CK is high with G0, G2 (n) and H0, H2 (p) in its stacks, the
    # slave while CK is low with F0 and F2 (n); the latch with N0 and N2 (n)
    pools = {(DFFR.name, "high"): {"m0", "m1", "m2", "m3", "g0", "g2", "h0", "h2"},
             (DFFR.name, "low"): {"s0", "s1", "s2", "s3", "f0", "f2"},
             (LATCH.name, "opaque"): {"x0", "x1", "x2", "x3", "n0", "n2"}}
    for cell in (LATCH, DFFR):
        stacked = [case for case in strike.cases(cell) if case.kind == "pair" and case.pull]
        want = set()
        for (owner, phase), pool in pools.items():
            if owner == cell.name:
                rings = pool - N_STACK - P_STACK
                want |= {(frozenset((a, b)), phase, stored) for a in pool for b in pool
                         if a < b and not {a, b} <= rings for stored in (0, 1)}
        got = [(frozenset(case.nodes), case.phase, case.stored) for case in stacked]
        assert len(got) == len(set(got)) and set(got) == want, cell.name
        for case in stacked:
            want_pull = tuple(level_at_strike(node, case.phase, case.stored) for node in case.nodes)
            assert strike.pulls(cell, case) == case.pull == want_pull, case.name
    # 22 master and 9 slave pairs with a stack node, each for both stored values
    assert len([case for case in strike.cases(DFFR) if case.kind == "pair" and case.pull]) == 2 * (22 + 9)


def test_stack_pair_names_and_texts_say_each_pull():
    case = next(case for case in strike.cases(DFFR) if case.kind == "pair" and set(case.nodes) == {"g0", "m2"}
                and case.stored == 0)
    assert case.name == "p_m2_g0_hi_v0_dd"
    assert case.describe() == "pair m2+g0, pulled down and pulled down, high, stored 0, 1000 fC"
    case = next(case for case in strike.cases(DFFR) if case.kind == "pair" and set(case.nodes) == {"h0", "m1"}
                and case.stored == 1)
    assert case.pull == (1, 0)


def test_stack_pair_flipping_is_counted_and_listable(tmp_path, monkeypatch, capsys):
    # G0+M2 flips with Q = 0 and H0+H2 with Q = 1; the list holds h0 h2 only
    signoff(monkeypatch, tmp_path, netlist_for(DFFR, tmp_path), "h2 h0\n")
    runner = fake_ngspice(DFFR, critical_of({"p_m2_g0_hi_v0_dd": 600.0, "p_h0_h2_hi_v1_uu": 600.0}))
    found = strike.measure(DFFR, runner)
    assert (found["pair_upsets"], found["sensitive_pairs"], found["unlisted_pairs"]) == (2, 2, 1)
    assert "pair g0 m2 flips and is not in" in capsys.readouterr().err


def test_latch_levels_by_hand():
    # The one place where the stored value is spelled out: x0 and x2 hold it, the outputs show it
    for stored in (0, 1):
        case = Case("single", ("x0",), stored, "opaque")
        (_, start), (_, end) = strike.before_after(LATCH, case)
        want = {"x0": stored, "x1": 1 - stored, "x2": stored, "x3": 1 - stored, "q0": stored, "q1": stored}
        assert start == end == want
        assert strike.pulls(LATCH, case) == (stored,)


def test_case_lines_strike_in_the_sense_of_each_level():
    lines = strike.case_lines(LATCH, Case("pair", ("x0", "x1"), 1, "opaque"), VDD)
    strikes = [line.split(" PWL(")[0] for line in lines if line.startswith("I")]
    assert strikes == ["I0_p_x0_x1_op_v1 xp_x0_x1_op_v1.x0 vss_p_x0_x1_op_v1",
                       "I1_p_x0_x1_op_v1 vdd_p_x0_x1_op_v1 xp_x0_x1_op_v1.x1"]

    for cell, case in struck_cases() + [(LATCH, Case("other", ("q0",), 0, "opaque", (1,))),
                                        (DFFR, Case("other", ("g0",), 1, "low", (0,)))]:
        name = case.name
        strikes = [line for line in strike.case_lines(cell, case, VDD) if line.startswith("I")]
        assert len(strikes) == len(case.nodes)
        for index, node in enumerate(case.nodes):
            net = f"{node}_{name}" if node.upper() in cell.ports else f"x{name}.{node}"
            if case.kind == "other":
                down = case.pull[0]
            else:
                down = level_at_strike(node, case.phase, case.stored)
            ends = f"{net} vss_{name}" if down else f"vdd_{name} {net}"
            assert strikes[index].startswith(f"I{index}_{name} {ends} PWL("), strikes[index]


def sources(cell, case):
    """Port -> source text of one run's V lines."""
    lines = strike.case_lines(cell, case, VDD)
    return {port: next(line.split(" 0 ", 1)[1] for line in lines if line.startswith(f"V{port.lower()}_{case.name} "))
            for port in cell.inputs(0, 0)}


def strike_start(cell, case):
    """Times in s of the first point of each pulse of one run."""
    return [float(line.split("PWL(")[1].split()[0])
            for line in strike.case_lines(cell, case, VDD) if line.startswith("I")]


def test_edge_strikes_come_before_the_closing_edge():
    assert (strike.EDGE_AT, strike.EDGE_LEAD) == (1.0, 0.1)
    edges = [case for case in strike.cases(DFFR) if case.kind == "edge"]
    assert {(case.phase, case.nodes, case.stored) for case in edges} == (
        {("rise", (node,), v) for node in ("m0", "m1", "m2", "m3") for v in (0, 1)}
        | {("fall", (node,), v) for node in ("s0", "s1", "s2", "s3") for v in (0, 1)})
    rise, fall = "PWL(0 0 1n 0 1.02n 1.2)", "PWL(0 1.2 1n 1.2 1.02n 0)"
    for case in edges:
        found = sources(DFFR, case)
        clock, clock_n = (rise, fall) if case.phase == "rise" else (fall, rise)
        assert found == {"D": f"{case.stored * VDD:g}", "CK0": clock, "CK0_N": clock_n, "CK1": clock,
                         "CK1_N": clock_n, "RESET0_B": "1.2", "RESET1_B": "1.2"}, case.name
        assert strike_start(DFFR, case) == pytest.approx([0.9e-9])


def test_level_strikes_keep_every_port_still():
    for cell, case in struck_cases():
        if case.kind == "edge":
            continue
        assert not any("PWL" in text for text in sources(cell, case).values()), case.name
        assert strike_start(cell, case) == pytest.approx([strike.STRIKE_AT * 1e-9] * len(case.nodes))


def near(want, inside):
    """A share of VDD just past the limit of level want: on its side if inside, else just short of it."""
    if want == 0:
        return 0.19 if inside else 0.21
    return 0.81 if inside else 0.79


@pytest.mark.parametrize("vdd", [1.08, 1.32])
@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("cell", [LATCH, DFFR, KIT], ids=lambda cell: cell.name)
def test_upset_just_past_each_level_limit(cell, stored, vdd):
    runs = [case for case in strike.cases(cell) if case.stored == stored and case.kind in ("single", "edge")]
    for case in runs:
        _, (_, want) = strike.before_after(cell, case)
        kept = {node: want[node] * vdd for node in cell.watched}
        assert not strike.upset(cell, case, kept, vdd), case.name
        assert strike.upset(cell, case, {node: (1 - want[node]) * vdd for node in cell.watched}, vdd), case.name
        for node in cell.watched:
            assert not strike.upset(cell, case, dict(kept, **{node: near(want[node], True) * vdd}), vdd), (case.name, node)
            assert strike.upset(cell, case, dict(kept, **{node: near(want[node], False) * vdd}), vdd), (case.name, node)
            assert strike.upset(cell, case, dict(kept, **{node: 0.5 * vdd}), vdd), (case.name, node)


@pytest.mark.parametrize("stored", [0, 1])
def test_edge_runs_must_end_with_the_flop_holding_d(stored):
    # Before a rising edge the slave holds the old value; after it both latches hold D
    for phase in ("rise", "fall"):
        case = Case("edge", ("m0",) if phase == "rise" else ("s0",), stored, phase)
        _, (_, want) = strike.before_after(DFFR, case)
        assert {node: want[node] for node in DFFR.watched} == {
            node: (AT_ZERO[node] ^ stored if node != "q" else stored) for node in DFFR.watched}
