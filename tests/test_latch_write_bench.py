"""Tests of benches/latch_write.py, run as signoff runs it."""
import re
from pathlib import Path

import pytest

import benchkit
from benchkit import devices
from dhs import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
BENCH = ROOT / "benches/latch_write.py"
CDL = ROOT / "cells/dhs_latch_dice/dhs_latch_dice.cdl"
NO_CUTOFF = CASES / "dhs_latch_dice_no_cutoff.spice"
IDEAL = CASES / "latch_write_ideal.spice"

bench = benchkit.load(BENCH, "latch_write_bench")


def schematic(path):
    return benchkit.schematic(CDL, path)


def run_bench(tmp_path, netlist, corner="tt", **changes):
    return benchkit.run_bench(BENCH, tmp_path, netlist, corner, **changes)


def ideal(tmp_path, **params):
    """The ideal stand-in with its parameters replaced (delays in ps)."""
    text = IDEAL.read_text()
    for name, value in params.items():
        value = f"{value}p" if name.startswith("dq") else str(value)
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    path = tmp_path / "ideal.spice"
    path.write_text(text)
    return path


# ---- Simulations

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_schematic_takes_both_values(tmp_path, corner):
    found = benchkit.numbers(run_bench(tmp_path, schematic(tmp_path / "dhs_latch_dice.spice"), corner))
    print(f"latch_write schematic at {corner}: {found}")
    assert found["missed_writes"] == 0
    assert 50 < found["d_to_q_w1_ps"] < 1000
    assert 50 < found["d_to_q_w0_ps"] < 1000


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_latch_without_cutoff_misses_the_write_of_1(tmp_path, corner):
    done = run_bench(tmp_path, NO_CUTOFF, corner)
    found = benchkit.numbers(done)
    assert found["missed_writes"] == 1
    assert "d_to_q_w1_ps" not in found and "d_to_q_w0_ps" in found
    assert re.search(rf"^latch_write {corner}: write 1 over a stored 0: .* not written$", done.stderr, re.M)


def test_no_cutoff_case_is_the_latch_without_mn0c_and_mn2c(tmp_path):
    old = devices(NO_CUTOFF.read_text())
    latch = devices(schematic(tmp_path / "dhs_latch_dice.spice").read_text())
    assert latch.keys() - old.keys() == {"XMN0C", "XMN2C"} and old.keys() <= latch.keys()
    assert old["XMN0"][0][:3] == ("X0", "X1", "VSS") and latch["XMN0"][0][:3] == ("X0", "X1", "N0")
    assert old["XMN2"][0][:3] == ("X2", "X3", "VSS") and latch["XMN2"][0][:3] == ("X2", "X3", "N2")
    assert {name: pins for name, (pins, _) in old.items() if name not in ("XMN0", "XMN2")} == \
        {name: pins for name, (pins, _) in latch.items() if name in old and name not in ("XMN0", "XMN2")}


# ---- D to Q against the stand-in's exact delays: the later output of each edge

def test_rise_from_q0_and_fall_from_q1(tmp_path):
    print("latch_write: Q0 rises after 200 ps and falls after 100 ps, Q1 after 120 and 250 ps")
    found = benchkit.numbers(run_bench(tmp_path, ideal(tmp_path)))
    assert found["missed_writes"] == 0
    assert found["d_to_q_w1_ps"] == pytest.approx(200, abs=3)
    assert found["d_to_q_w0_ps"] == pytest.approx(250, abs=3)


def test_rise_from_q1_and_fall_from_q0(tmp_path):
    print("latch_write: Q1 rises after 200 ps and falls after 100 ps, Q0 after 120 and 250 ps")
    netlist = ideal(tmp_path, dq0a=120, dq0b=250, and0=0, dq1a=100, dq1b=200, and1=1)
    found = benchkit.numbers(run_bench(tmp_path, netlist))
    assert found["d_to_q_w1_ps"] == pytest.approx(200, abs=3)
    assert found["d_to_q_w0_ps"] == pytest.approx(250, abs=3)


# ---- Limits: the 80 % level and the 20 ns window

@pytest.mark.parametrize("top, missed", [(0.79, 2), (0.81, 0)])
def test_level_just_past_the_limit(tmp_path, top, missed):
    done = run_bench(tmp_path, ideal(tmp_path, top=top))
    assert benchkit.numbers(done)["missed_writes"] == missed


@pytest.mark.parametrize("late, missed", [(19600, 0), (19800, 1)])
def test_write_just_inside_and_past_the_window(tmp_path, late, missed):
    # Q0 rises after its longer line; D crosses half way about 0.25 ns into the run of 20 ns
    found = benchkit.numbers(run_bench(tmp_path, ideal(tmp_path, dq0b=late)))
    assert found["missed_writes"] == missed
    if missed:
        assert "d_to_q_w1_ps" not in found
    else:
        assert found["d_to_q_w1_ps"] == pytest.approx(late, abs=3)


# ---- Missing and garbled inputs

@pytest.mark.parametrize("change, message", benchkit.MISSING_INPUTS)
def test_missing_or_garbled_input_fails(tmp_path, change, message):
    benchkit.refused(run_bench(tmp_path, schematic(tmp_path / "dhs_latch_dice.spice"), **change), message)


def test_missing_kit_fails(tmp_path):
    netlist = schematic(tmp_path / "dhs_latch_dice.spice")
    benchkit.refused(run_bench(tmp_path, netlist, PDK_ROOT=str(tmp_path / "nokit")), "nokit")


def test_wrong_ports_fail(tmp_path):
    netlist = benchkit.with_ports(schematic(tmp_path / "dhs_latch_dice.spice"), "D G0 G0_N G1 G1_N Q0 Q1 VDD VSS",
                                  "D G0 G0_N G1 G1_N Q1 Q0 VDD VSS", tmp_path / "ports.spice")
    benchkit.refused(run_bench(tmp_path, netlist), "ports")


def test_broken_netlist_fails(tmp_path):
    text = schematic(tmp_path / "dhs_latch_dice.spice").read_text()
    broken = tmp_path / "broken.spice"
    broken.write_text(text.replace("XMN0C N0 G0_N VSS VSS", "XMN0C N0 G0_N"))
    benchkit.refused(run_bench(tmp_path, broken), "ngspice")


# ---- Waveform file

def waves_text(**series):
    """A wrdata file, one sample a ns: in each case D moves at 0.5 ns, the nodes at 0.5 ns and the
    outputs at 1.5 ns, to the written value; series["w1_q0"] and the like replace a column."""
    vdd, count = 1.2, 21
    header, columns = ["time"], [[i * 1e-9 for i in range(count)]]
    for case in bench.CASES:
        old, new = bench.held(case.stored), bench.held(case.written)
        for node, column in bench.columns(case).items():
            moves = 2 if node.startswith("q") else 1
            before, after = (case.stored, case.written) if node == "d" else (old[node], new[node])
            header.append(column)
            columns.append(series.get(f"{case.name}_{node}")
                           or [vdd * (before if i < moves else after) for i in range(count)])
    return " ".join(header) + "\n" + "".join(" ".join(f"{v:.6e}" for v in row) + "\n" for row in zip(*columns))


def test_output_that_never_crosses_fails(tmp_path):
    # Q0 sits at the new level from the start: it ends written but gives no crossing after D
    path = tmp_path / "w.dat"
    path.write_text(waves_text(w1_q0=[1.2] * 21))
    waves = bench.Waves(path, [c for case in bench.CASES for c in bench.columns(case).values()])
    with pytest.raises(spice.SpiceError, match="q0 ends at its new level without crossing"):
        bench.figures(waves, 1.2, "tt")


def run_with_file(tmp_path, monkeypatch, write):
    """The bench's measure with ngspice replaced by write(folder), which leaves the waveform file."""
    env = benchkit.signoff_env(tmp_path, schematic(tmp_path / "dhs_latch_dice.spice"))
    for name, value in env.items():
        monkeypatch.setenv(name, value)

    def runner(folder, deck, name):
        write(Path(folder))
        return ""
    return spice.bench_main("latch_write", lambda: bench.measure(runner))


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.replace("time", "tim", 1),
    lambda text: text.replace("v(q1_w0)", "v(q1_wx)"),
    lambda text: text.replace("1.200000e+00", "1.2e+", 1),
    lambda text: text.replace("1.200000e+00", "nan", 1),
    lambda text: "".join(line.rsplit(" ", 1)[0] + "\n" for line in text.splitlines()),
])
def test_garbled_waveform_fails(tmp_path, monkeypatch, capsys, garble):
    text = waves_text()
    code = run_with_file(tmp_path, monkeypatch, lambda folder: (folder / "latch_write.dat").write_text(garble(text)))
    assert code == 1
    assert capsys.readouterr().out == ""


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    code = run_with_file(tmp_path, monkeypatch, lambda folder: None)
    assert code == 1
    assert "latch_write.dat" in capsys.readouterr().err


def test_readable_waveform_is_judged(tmp_path, monkeypatch, capsys):
    # The same file ungarbled: both cases written, D to Q from D's crossing at 0.5 ns to the outputs' at 1.5 ns
    text = waves_text()
    code = run_with_file(tmp_path, monkeypatch, lambda folder: (folder / "latch_write.dat").write_text(text))
    out = capsys.readouterr().out
    assert code == 0, out
    assert "missed_writes = 0" in out
    assert re.search(r"^d_to_q_w1_ps = 1000$", out, re.M) and re.search(r"^d_to_q_w0_ps = 1000$", out, re.M)


def test_output_left_short_is_a_missed_write(tmp_path):
    # Q1 of the write of 0 stops at 0.21 x VDD: that case is missed, the other is written
    path = tmp_path / "w.dat"
    path.write_text(waves_text(w0_q1=[1.2, 1.2] + [0.21 * 1.2] * 19))
    waves = bench.Waves(path, [c for case in bench.CASES for c in bench.columns(case).values()])
    found = bench.figures(waves, 1.2, "tt")
    assert found["missed_writes"] == 1 and "d_to_q_w0_ps" not in found
    assert found["d_to_q_w1_ps"] == pytest.approx(1000)
