"""Column count tests"""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("columns", ROOT / "benches/columns.py")
columns = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = columns
spec.loader.exec_module(columns)

LATCH = columns.CELLS[0]

# Hand count of the latch. X0 to X3 are mutually paired and each has a PMOS finger. The facing PMOS rows
# are 0.96 um apart whatever the widths, so two columns four apart are at most 3 x 0.51 + 2 x 0.065 =
# 1.66 um apart in x and 1.92 um in all, and columns five apart at least 2.04 um. The four nodes' PMOS
# columns therefore lie five apart one after another, at columns 1, 6, 11 and 16 at the least, which
# with the boundary columns 0 and 17 makes 18 X. The placement below holds at 18 X. X0 takes column 1
# of both PMOS rows, X1 column 6 and X3 column 16 of the lower rows, and X2 column 11 of the upper rows.
# In the lower half the 0.30 um NMOS and PMOS fingers stand 1.965 um apart in y, so an NMOS node column
# needs two columns from another node's PMOS column, and X1 and X3 have five. The upper NMOS row keeps
# X0 (column 2) and X2 (column 11) nine columns apart, each with its cut-off device on the VSS side of
# its pull-down. The closest nodes are X0 and X1 at 2.17 um.
HAND_WIDTH = 18
HAND = (
    [(4, "Q1 MQ1N VSS MN1 X1"), (15, "VSS MN3 X3")],
    [(1, "X0 MP0 VDD"), (5, "VDD MP1 X1"), (15, "VDD MP3 X3")],
    [(1, "X0 MT0P D"), (4, "Q0 MQ0P VDD"), (10, "VDD MP2 X2 MT1P D"), (14, "VDD MQ1P Q1")],
    [(1, "D MT0N X0 MN0 N0 MN0C VSS MQ0N Q0"), (9, "VSS MN2C N2 MN2 X2 MT1N D")],
)

PAIR_CDL = """.SUBCKT pair A B Y0 Y1 VDD VSS
MN0 Y0 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN1 Y1 B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP0 Y0 A VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP1 Y1 B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
.ENDS
"""


def placement(rows):
    return [[(start, text.split()) for start, text in row] for row in rows]


def latch():
    devices, nets = columns.read_cdl(LATCH.cdl)
    return devices, columns.read_pairs(LATCH.pairs, nets)


def pair_cell(tmp_path, cdl=PAIR_CDL, pairs="y0 y1\n"):
    (tmp_path / "pair.cdl").write_text(cdl)
    (tmp_path / "pair.pairs").write_text(pairs)
    devices, nets = columns.read_cdl(tmp_path / "pair.cdl")
    return devices, columns.read_pairs(tmp_path / "pair.pairs", nets)


def test_row_one_column_short_fails():
    print("latch hand placement: holds at 18 X, fails at 17 X")
    devices, pairs = latch()
    assert columns.check(placement(HAND), HAND_WIDTH, devices, pairs) == []
    problems = columns.check(placement(HAND), HAND_WIDTH - 1, devices, pairs)
    assert problems and all("do not fit" in problem for problem in problems)
    assert any(problem.startswith("lower PMOS") for problem in problems)


@pytest.mark.parametrize("rows, name", [
    ((0, 0), "one NMOS row"),
    ((1, 2), "facing PMOS rows"),
])
def test_pair_one_column_too_close_fails(tmp_path, rows, name):
    print(f"Y0 and Y1 in {name}: four columns apart fails, five apart holds")
    devices, pairs = pair_cell(tmp_path)
    kind = "N" if rows[0] == 0 else "P"
    for apart, holds in ((4, False), (5, True)):
        layout = [[], [], [], []]
        layout[rows[0]].append((1, f"Y0 M{kind}0 {'VSS' if kind == 'N' else 'VDD'}"))
        layout[rows[1]].append((apart, f"{'VSS' if kind == 'N' else 'VDD'} M{kind}1 Y1"))
        other = "P" if kind == "N" else "N"
        layout[columns.ROWS_OF[other.lower()][0]] += [(1, f"Y0 M{other}0 {'VSS' if other == 'N' else 'VDD'}"),
                                                      (5, f"{'VSS' if other == 'N' else 'VDD'} M{other}1 Y1")]
        problems = columns.check(placement(layout), 10, devices, pairs)
        assert (problems == []) == holds, problems
        if not holds:
            assert len(problems) == 1 and problems[0].startswith("Y0 and Y1 are"), problems


def test_least_is_the_same_in_both_orders():
    print("least of two placements, both orders, unequal widths and a tie")
    narrow, wide = (18, placement(HAND)), (19, placement(HAND[:3] + ([(2, "D MT0N X0 MN0 VSS MQ0N Q0"),
                                                                       (11, "VSS MN2 X2 MT1N D")],)))
    assert columns.least([narrow, wide]) == columns.least([wide, narrow]) == narrow
    twin = (18, placement(HAND[:3] + ([(1, "D MT0N X0 MN0 VSS MQ0N Q0"), (11, "VSS MN2 X2 MT1N D")],)))
    assert columns.least([narrow, twin]) == columns.least([twin, narrow])
    with pytest.raises(columns.CountError):
        columns.least([])


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("MN1 Y1 B VSS VSS sg13_lv_nmos", "MN1 Y1 B VSS VSS"), "unknown model m=1 of MN1"),
    (lambda text: text.replace("w=300.00n l=130.00n ng=1\nMP0", "w=300.00n l=130.00n ng=1 garbled\nMP0"), "MN1"),
    (lambda text: text.replace("MN1 Y1 B", "XN1 Y1 B"), "unparsed line"),
    (lambda text: text.replace("sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1\nMP1",
                               "nokit_pmos m=1 w=300.00n l=130.00n ng=1\nMP1"), "unknown model nokit_pmos"),
    (lambda text: text.replace("MN0 Y0 A VSS VSS sg13_lv_nmos m=1 w=300.00n",
                               "MN0 Y0 A VSS VSS sg13_lv_nmos m=1 w=710.00n"), "MN0 has fingers of 710 nm"),
    (lambda text: text.replace("MP1 Y1 B VDD VDD sg13_lv_pmos m=1 w=300.00n",
                               "MP1 Y1 B VDD VDD sg13_lv_pmos m=1 w=980.00n"), "MP1 has fingers of 980 nm"),
    (lambda text: text.replace("MP0 Y0 A VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n",
                               "MP0 Y0 A VDD VDD sg13_lv_pmos m=1 w=300.00n l=500.00n"), "l = 500 nm"),
    (lambda text: text.replace(".ENDS\n", ""), "no complete subcircuit"),
    (lambda text: text.replace("MN1 Y1 B", "MN0 Y1 B"), "MN0 is named twice"),
])
def test_garbled_cdl_fails(tmp_path, change, message):
    print(f"garbled device list: fails naming '{message}'")
    with pytest.raises(columns.CountError, match=message):
        pair_cell(tmp_path, cdl=change(PAIR_CDL))


def test_widest_fingers_pass(tmp_path):
    print("NMOS finger at 0.70 um and two PMOS fingers at 0.97 um: all read")
    cdl = PAIR_CDL.replace("MN0 Y0 A VSS VSS sg13_lv_nmos m=1 w=300.00n", "MN0 Y0 A VSS VSS sg13_lv_nmos m=1 w=700.00n")
    cdl = cdl.replace("MP1 Y1 B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1",
                      "MP1 Y1 B VDD VDD sg13_lv_pmos m=1 w=1.94u l=130.00n ng=2")
    devices, _ = pair_cell(tmp_path, cdl=cdl)
    assert [(d.name, d.width) for d in devices] == [("MN0", 700), ("MN1", 300), ("MP0", 300),
                                                    ("MP1.1", 970), ("MP1.2", 970)]


def test_missing_file_fails(tmp_path):
    print("missing CDL and missing pair list: each fails naming the file")
    with pytest.raises(columns.CountError, match="cannot read .*no_such.cdl"):
        columns.read_cdl(tmp_path / "no_such.cdl")
    with pytest.raises(columns.CountError, match="cannot read .*no_such.pairs"):
        columns.read_pairs(tmp_path / "no_such.pairs", {"Y0", "Y1"})


@pytest.mark.parametrize("pairs, message", [
    ("y0 nokit_net\n", "NOKIT_NET is no net of the cell"),
    ("y0 vss\n", "VSS is a supply"),
    ("y0 y1 y2\n", "two different nets"),
    ("y0 y0\n", "two different nets"),
    ("# nothing\n", "no pairs"),
])
def test_bad_pair_list_fails(tmp_path, pairs, message):
    print(f"pair list '{pairs.strip()}': fails naming '{message}'")
    with pytest.raises(columns.CountError, match=message):
        pair_cell(tmp_path, pairs=pairs)


def test_closest_pair_and_pair_bound_in_both_orders():
    print("closest pair and largest paired set of the hand latch, pairs read forwards and backwards")
    devices, pairs = latch()
    by_name = {d.name: d for d in devices}
    forwards = columns.closest(placement(HAND), by_name, pairs)
    assert forwards == columns.closest(placement(HAND), by_name, pairs[::-1]) == (2170, ("X0", "X1"))
    assert columns.pair_bound(devices, pairs) == columns.pair_bound(devices, pairs[::-1]) == HAND_WIDTH


def test_device_joining_a_pair_fails(tmp_path):
    print("a device between the two nets of a pair: no placement can hold, so the search refuses it")
    devices, pairs = pair_cell(tmp_path, cdl=PAIR_CDL.replace("MN1 Y1 B VSS", "MN1 Y1 B Y0"))
    with pytest.raises(columns.CountError, match="MN1 joins the paired nets"):
        columns.Search(devices, pairs, columns.random.Random(1))


def test_search_repeats_itself():
    print("two latch runs of 2,000 steps from one seed: same width and placement")
    devices, pairs = latch()
    first, second = (columns.anneal(devices, pairs, 2000, columns.random.Random("repeat")) for _ in range(2))
    assert first == second
    assert columns.check(first[1], first[0], devices, pairs) == []


def test_latch_count_meets_the_hand_count():
    print(f"latch count ({LATCH.runs} runs of {LATCH.steps} steps) against the hand count of {HAND_WIDTH} X")
    result = columns.count(LATCH, log=print)
    assert result["width"] == HAND_WIDTH
    assert result["pair_bound"] == HAND_WIDTH
    assert result["device_bound"] == 8
    assert result["gap"] >= columns.SEPARATION
