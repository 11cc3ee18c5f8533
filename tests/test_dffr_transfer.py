"""Tests of benches/dffr_transfer.py without ngspice."""
import pytest

import benchkit
from dhs import spice

study = benchkit.load(benchkit.ROOT / "benches/dffr_transfer.py", "dffr_transfer")


def test_scales_only_the_eight_writers():
    text = study.scaled(study.CDL.read_text(), 0.5)
    widths = {line.split()[0]: line.split("w=")[1].split()[0] for line in text.splitlines() if line.startswith("X")}
    assert widths["XMC0NC"] == "300.00n" and widths["XMC1PD"] == "250.00n"
    assert widths["XMS0N"] == "300.00n" and widths["XMA0N"] == "700.00n"
    assert not any(line.startswith("M") for line in text.splitlines())


def test_keeps_widths_on_the_grid():
    text = study.scaled(study.CDL.read_text(), 0.33)
    assert "XMC0NC S0 CK0 CN0 VSS sg13_lv_nmos m=1 w=200.00n" in text
    assert "w=165.00n" in text


def test_refuses_a_cdl_without_its_writers():
    cdl = "\n".join(line for line in study.CDL.read_text().splitlines() if not line.startswith("MC1"))
    with pytest.raises(spice.SpiceError, match="found 4"):
        study.scaled(cdl, 1.0)


def test_scales_an_extracted_netlist():
    text = ("X5 s2 CK1 cn1 VSS sg13_lv_nmos ad=1p w=0.6u l=0.13u\nX6 cp0 m1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u\n"
            "X7 cp1 CK1_N s2 VDD sg13_lv_pmos w=0.5u l=0.13u\nX8 VDD m3 cp1 VDD sg13_lv_pmos w=0.5u l=0.13u\n"
            "X9 s0 CK0_N cp0 VDD sg13_lv_pmos w=0.5u l=0.13u\nX39 cn0 CK0 s0 VSS sg13_lv_nmos w=0.6u l=0.13u\n"
            "X40 VSS m1 cn0 VSS sg13_lv_nmos w=0.6u l=0.13u\nX41 cn1 m3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u\n"
            "X10 VSS s2 s1 VSS sg13_lv_nmos w=0.3u l=0.13u\n")
    out = study.scaled(text, 0.5)
    assert "X5 s2 CK1 cn1 VSS sg13_lv_nmos ad=1p w=300.00n l=0.13u" in out
    assert "X10 VSS s2 s1 VSS sg13_lv_nmos w=0.3u l=0.13u" in out


def test_refuses_garbled_output():
    runs = study.cases()
    with pytest.raises(spice.SpiceError):
        study.writes("p1000_s0_m0 = 1.2\n", 1.2, runs)
