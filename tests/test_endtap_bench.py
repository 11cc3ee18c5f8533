"""Endtap bench tests"""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from dhs import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
BENCH = ROOT / "benches/endtap.py"


def run_bench(tmp_path, corner, netlist):
    """The bench as a command bench: a header from our corner table stands in for the tool's."""
    vdd, temp = spice.CORNERS[corner]
    header = tmp_path / "header.spice"
    header.write_text(f"* {corner}\n" + spice.corner_header(corner))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(vdd),
               SIGNOFF_TEMP=str(temp))
    (tmp_path / "run").mkdir()
    return subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("corner, expected_nA", [("tt", 1.0), ("ss", 0.9)])
def test_leakage_of_1g2_ohm(tmp_path, corner, expected_nA):
    # 1.2 V / 1.2 GOhm = 1.0 nA; 1.08 V / 1.2 GOhm = 0.9 nA. 1% catches a factor of 2 and a wrong sign.
    done = run_bench(tmp_path, corner, CASES / "endtap_1g2.spice")
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "supply_leak_nA"
    assert float(value) == pytest.approx(expected_nA, rel=0.01)


def test_missing_netlist_fails(tmp_path):
    done = run_bench(tmp_path, "tt", tmp_path / "no_such.spice")
    assert done.returncode != 0
    assert "no_such.spice" in done.stderr
    assert done.stdout == ""


def test_garbled_netlist_fails(tmp_path):
    done = run_bench(tmp_path, "tt", CASES / "endtap_garbled.spice")
    assert done.returncode != 0
    assert done.stdout == ""


def test_unread_output_line_fails():
    spec = importlib.util.spec_from_file_location("endtap_bench", BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    assert bench.figure("leak_na = 1.000000e+00\n") == 1.0
    for text in ("", "leak_na = 1.0e+\n", "leak_na = nan\n", "leak_na = 1\nleak_na = 2\n"):
        with pytest.raises(spice.SpiceError):
            bench.figure(text)
