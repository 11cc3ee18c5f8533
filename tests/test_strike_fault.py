"""Fault 1, its strike half, on the schematic"""
import re
from pathlib import Path

import benchkit
from benchkit import devices

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/strike.py"
CDL = ROOT / "cells/dhs_latch_dice/dhs_latch_dice.cdl"
CUT = ROOT / "tests/cases/dhs_latch_dice_cut_cross_couple.spice"
PATCH = ROOT / "tests/faults/cut_cross_couple.patch"


def test_cut_is_the_latch_with_one_gate_off_x0(tmp_path):
    cut = devices(CUT.read_text())
    latch = devices(benchkit.schematic(CDL, tmp_path / "dhs_latch_dice.spice").read_text())
    assert cut.keys() == latch.keys()
    changed = {name for name in cut if cut[name] != latch[name]}
    assert changed == {"XMN3"}
    assert cut["XMN3"][0] == ("X3", "X0_CUT", "VSS", "VSS", "SG13_LV_NMOS")
    assert latch["XMN3"][0][1] == "X0"

    # The layout fault cuts the same gate
    assert "gate of MN3" in PATCH.read_text()


def test_single_strike_upsets_the_cut_latch(tmp_path):
    done = benchkit.run_bench(BENCH, tmp_path, CUT, args=["dhs_latch_dice"])
    found = benchkit.numbers(done)
    print(f"cut latch at tt: {found}")
    assert found["single_upsets"] >= 1
    assert found["qcrit_single_min_fC"] < 100
    assert re.search(r"single x3, opaque, stored 1, 1000 fC: upset", done.stderr)
