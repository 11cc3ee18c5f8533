"""Clock driver bench"""
import re
import subprocess
import sys

import pytest

from dhs import spice
from benchkit import ROOT, load

clkdrv = load(ROOT / "benches/clkdrv.py", "clkdrv")
IDEAL = ROOT / "tests/cases/clkdrv_ideal.sp"


def ideal_run(tmp_path, **delays):
    """The ideal-phase deck with its delay parameters (ps) replaced, run into tmp_path."""
    text = IDEAL.read_text()
    for name, ps in delays.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={ps}p", text, count=1)
        assert count == 1, name
    spice.run(tmp_path, text, "ideal")
    return clkdrv.measure(clkdrv.read(tmp_path / clkdrv.WAVES), 1.2)


# Gaps through ideal delay lines
def test_gap_just_inside_and_just_past_the_limit(tmp_path):
    print("clkdrv: CK0_N 24 ps and CK1_N 26 ps behind their phases")
    figures = ideal_run(tmp_path, dck0=1, dckn0=25, dck1=1, dckn1=27)
    for key in ("gap_ck0_rise_ps", "gap_ck0_fall_ps"):
        assert figures[key] == pytest.approx(24, abs=1)
    for key in ("gap_ck1_rise_ps", "gap_ck1_fall_ps"):
        assert figures[key] == pytest.approx(26, abs=1)
    assert figures["crossing_skew_ps"] == pytest.approx(26, abs=1)
    assert figures["copy_skew_ps"] == pytest.approx(2, abs=1)


def test_worst_gap_in_both_orders(tmp_path):
    print("clkdrv: the 26 ps gap on copy 0, the 24 ps gap on copy 1")
    figures = ideal_run(tmp_path, dck0=1, dckn0=27, dck1=1, dckn1=25)
    assert figures["crossing_skew_ps"] == pytest.approx(26, abs=1)
    assert figures["gap_ck0_rise_ps"] == pytest.approx(26, abs=1)


def test_gap_keeps_its_sign(tmp_path):
    print("clkdrv: CK0 24 ps behind CK0_N, a negative gap")
    figures = ideal_run(tmp_path, dck0=25, dckn0=1, dck1=1, dckn1=2)
    assert figures["gap_ck0_rise_ps"] == pytest.approx(-24, abs=1)
    assert figures["gap_ck0_fall_ps"] == pytest.approx(-24, abs=1)
    assert figures["crossing_skew_ps"] == pytest.approx(24, abs=1)


# Charge and peak against a hand count: 1 mA for 100 ps is 100 fC, 0.5 mA for 100 ps is 50 fC
def test_charge_and_peak_by_hand(tmp_path):
    figures = ideal_run(tmp_path)
    assert figures["charge_rise_fc"] == pytest.approx(100, rel=0.01)
    assert figures["charge_fall_fc"] == pytest.approx(50, rel=0.01)
    assert figures["peak_rise_ma"] == pytest.approx(1.0, rel=0.01)
    assert figures["peak_fall_ma"] == pytest.approx(0.5, rel=0.01)


# Unequal values in both orders
def test_larger_edge_charge_is_kept():
    time = [i * 1e-11 for i in range(1101)]
    clk = [1.2 if (t % 5e-9) > 1e-9 and (t % 5e-9) < 3.5e-9 else 0.0 for t in time]

    def phase(t, delay, inverted):
        high = clk[min(range(len(time)), key=lambda i: abs(time[i] - (t - delay)))] if t > delay else 0.0
        return 1.2 - high if inverted else high

    waves = {"time": time, "v(clk)": clk}
    for net, inverted in (("ck0", False), ("ck0_n", True), ("ck1", False), ("ck1_n", True)):
        waves[f"v({net})"] = [phase(t, 3e-10, inverted) for t in time]
    for first, second in ((1e-3, 2e-3), (2e-3, 1e-3)):
        waves["idrv"] = [(first if 3.5e-9 < t < 3.6e-9 else second if 8.5e-9 < t < 8.6e-9 else 0.0) for t in time]
        figures = clkdrv.measure(waves, 1.2)
        assert figures["peak_fall_ma"] == pytest.approx(2.0)
        assert figures["charge_fall_fc"] == pytest.approx(200, rel=0.15)


# Missing or garbled input
def test_missing_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        clkdrv.read(tmp_path / "none.txt")


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "clkdrv.txt"
    names = " ".join(("time",) + clkdrv.COLUMNS)
    path.write_text(f"{names}\n" + " ".join(["0"] * 7) + "\n" + "1e-12 0 0 x 0 0 0\n")
    with pytest.raises(spice.SpiceError, match="line 3 holds no numbers"):
        clkdrv.read(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "clkdrv.txt"
    path.write_text("time v(clk) v(ck0)\n0 0 0\n1e-12 0 0\n")
    with pytest.raises(spice.SpiceError, match=r"no vector v\(ck0_n\)"):
        clkdrv.read(path)


def test_phase_that_never_moves_fails(tmp_path):
    figures_input = tmp_path / "clkdrv.txt"
    spice_text = IDEAL.read_text().replace("T3 b1 0 ck1_n 0", "T3 vdrv 0 ck1_n 0")
    spice.run(tmp_path, spice_text, "stuck")
    with pytest.raises(spice.SpiceError, match="crossing of CK1_N after the CLK edge"):
        clkdrv.measure(clkdrv.read(figures_input), 1.2)


def test_bench_without_run_folder_fails(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, str(ROOT / "benches/clkdrv.py")], env=env, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert "cannot read the waveform file" in done.stderr
