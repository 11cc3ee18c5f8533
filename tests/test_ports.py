"""Ports of the cells across their views."""
import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parents[1] / "cells"
SUPPLIES = ("VDD", "VSS")

# Cell -> its ports in CDL order, and the direction of each signal
PORTS = {
    "dhs_latch_dice": (["D", "G0", "G0_N", "G1", "G1_N", "Q0", "Q1", "VDD", "VSS"],
                       {"D": "input", "G0": "input", "G0_N": "input", "G1": "input", "G1_N": "input",
                        "Q0": "output", "Q1": "output"}),
    "dhs_dffr_dice": (["D", "CK0", "CK0_N", "CK1", "CK1_N", "RESET0_B", "RESET1_B", "Q", "VDD", "VSS"],
                      {"D": "input", "CK0": "input", "CK0_N": "input", "CK1": "input", "CK1_N": "input",
                       "RESET0_B": "input", "RESET1_B": "input", "Q": "output"}),
}

# Cells with a LEF
DRAWN = ("dhs_latch_dice", "dhs_dffr_dice")


def read(cell, suffix):
    path = CELLS / cell / f"{cell}.{suffix}"
    if not path.is_file():
        pytest.fail(f"{path} is missing: every view of {cell} must list its ports")
    return path.read_text()


def cdl_ports(cell):
    text = re.sub(r"\n\+", " ", read(cell, "cdl"))
    found = re.findall(rf"^\.SUBCKT\s+{cell}\s+([^\n]*)", text, re.I | re.M)
    assert len(found) == 1, f"expected one .SUBCKT {cell} line in the CDL, found {len(found)}"
    return found[0].split()


def verilog_ports(cell):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", read(cell, "v"), flags=re.S)
    found = re.findall(rf"\bmodule\s+{cell}\s*\(([^)]*)\)\s*;", text)
    assert len(found) == 1, f"expected one module {cell} in the Verilog, found {len(found)}"
    return [port.strip() for port in found[0].split(",")]


def lef_pins(cell):
    text = read(cell, "lef")
    macros = re.findall(rf"^\s*MACRO\s+(\S+)", text, re.M)
    assert macros == [cell], f"expected MACRO {cell} alone in the LEF, found {macros}"
    return re.findall(r"^\s*PIN\s+(\S+)", text, re.M)


@pytest.mark.parametrize("cell", PORTS)
def test_cdl_ports_in_order(cell):
    assert cdl_ports(cell) == PORTS[cell][0]


@pytest.mark.parametrize("cell", PORTS)
def test_verilog_ports_are_the_cdl_ports(cell):
    assert verilog_ports(cell) == [port for port in cdl_ports(cell) if port not in SUPPLIES]


@pytest.mark.parametrize("cell", PORTS)
def test_verilog_declares_every_port(cell):
    text = read(cell, "v")
    declared = re.findall(r"^\s*(input|output)\s+([^;]*);", text, re.M)
    directions = {name.strip(): kind for kind, names in declared for name in names.split(",")}
    assert directions == PORTS[cell][1]


@pytest.mark.parametrize("cell", DRAWN)
def test_lef_pins_are_the_cdl_ports(cell):
    # The LEF writer sorts its pins, so only the names are compared.
    pins = lef_pins(cell)
    assert len(pins) == len(set(pins)), f"a LEF pin is listed twice: {pins}"
    assert sorted(pins) == sorted(cdl_ports(cell))


def test_a_missing_view_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(__import__(__name__), "CELLS", tmp_path)
    with pytest.raises(pytest.fail.Exception, match="is missing"):
        cdl_ports("dhs_dffr_dice")
