"""Ports of dhs_latch_dice across its views."""
import re
from pathlib import Path

import pytest

CELL = "dhs_latch_dice"
FOLDER = Path(__file__).resolve().parents[1] / "cells" / CELL
SUPPLIES = ("VDD", "VSS")


def read(suffix):
    path = FOLDER / f"{CELL}.{suffix}"
    if not path.is_file():
        pytest.fail(f"{path} is missing: every view of {CELL} must list its ports")
    return path.read_text()


def cdl_ports():
    text = re.sub(r"\n\+", " ", read("cdl"))
    found = re.findall(rf"^\.SUBCKT\s+{CELL}\s+([^\n]*)", text, re.I | re.M)
    assert len(found) == 1, f"expected one .SUBCKT {CELL} line in the CDL, found {len(found)}"
    return found[0].split()


def verilog_ports():
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", read("v"), flags=re.S)
    found = re.findall(rf"\bmodule\s+{CELL}\s*\(([^)]*)\)\s*;", text)
    assert len(found) == 1, f"expected one module {CELL} in the Verilog, found {len(found)}"
    return [port.strip() for port in found[0].split(",")]


def lef_pins():
    text = read("lef")
    macros = re.findall(rf"^\s*MACRO\s+(\S+)", text, re.M)
    assert macros == [CELL], f"expected MACRO {CELL} alone in the LEF, found {macros}"
    return re.findall(r"^\s*PIN\s+(\S+)", text, re.M)


def test_cdl_ports_in_order():
    assert cdl_ports() == ["D", "G0", "G0_N", "G1", "G1_N", "Q0", "Q1", "VDD", "VSS"]


def test_verilog_ports_are_the_cdl_ports():
    assert verilog_ports() == [port for port in cdl_ports() if port not in SUPPLIES]


def test_verilog_declares_every_port():
    text = read("v")
    declared = re.findall(r"^\s*(input|output)\s+([^;]*);", text, re.M)
    directions = {name.strip(): kind for kind, names in declared for name in names.split(",")}
    assert directions == {"D": "input", "G0": "input", "G0_N": "input", "G1": "input", "G1_N": "input",
                          "Q0": "output", "Q1": "output"}


def test_lef_pins_are_the_cdl_ports():
    # The LEF writer sorts its pins, so only the names are compared.
    pins = lef_pins()
    assert len(pins) == len(set(pins)), f"a LEF pin is listed twice: {pins}"
    assert sorted(pins) == sorted(cdl_ports())
