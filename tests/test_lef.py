"""LEF writer tests"""
from __future__ import annotations

import importlib.util
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dhs import lef as lefmod     # noqa: E402
from dhs import tech as techmod   # noqa: E402
from dhs.lef import LefError      # noqa: E402

CELL_DIR = ROOT / "cells" / "dhs_endtap"
CDL = CELL_DIR / "dhs_endtap.cdl"


@pytest.fixture(scope="module")
def tech():
    return techmod.load()


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    """dhs_endtap.gds written by the generator's build() now."""
    spec = importlib.util.spec_from_file_location("dhs_endtap_gen", CELL_DIR / "dhs_endtap.py")
    gen = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gen)
    path = tmp_path_factory.mktemp("endtap") / "dhs_endtap.gds"
    gen.build().write(str(path))
    return path


@pytest.fixture(scope="module")
def lef_text(gds, tech, tmp_path_factory):
    return lefmod.write_lef(gds, CDL, tmp_path_factory.mktemp("lef") / "dhs_endtap.lef", tech)


def pin_blocks(text: str) -> dict[str, str]:
    return dict(re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S))


def test_size_and_class(lef_text):
    assert "  SIZE 1.020 BY 7.560 ;" in lef_text.splitlines()
    assert "  CLASS BLOCK ;" in lef_text.splitlines()


def test_supply_pins_on_metal3_only(lef_text):
    pins = pin_blocks(lef_text)
    assert sorted(pins) == ["VDD", "VSS"]
    assert "USE POWER ;" in pins["VDD"] and "USE GROUND ;" in pins["VSS"]
    for name, body in pins.items():
        assert re.findall(r"LAYER (\S+) ;", body) == ["Metal3"], name
        assert "Metal1" not in body, name


@pytest.mark.parametrize("cdl, msg", [
    (".SUBCKT dhs_endtap VDD VSS\n.ENDS\n", "PININFO"),
    ("", "PININFO"),
    (".SUBCKT dhs_endtap VDD VSS\n*.PININFO VDD:B VSS:X\n.ENDS\n", "VSS:X"),
    (".SUBCKT dhs_endtap VDD VSS\n*.PININFO VDD:B\n.ENDS\n", "differ"),
])
def test_cdl_without_good_pininfo_refused(gds, tech, tmp_path, cdl, msg):
    path = tmp_path / "dhs_endtap.cdl"
    path.write_text(cdl)
    with pytest.raises(LefError, match=msg):
        lefmod.write_lef(gds, path, tmp_path / "out.lef", tech)


# Ports more than the labels, and fewer
@pytest.mark.parametrize("ports", ["VDD VSS VNW", "VDD"])
def test_cdl_ports_differ_from_labels_refused(gds, tech, tmp_path, ports):
    path = tmp_path / "dhs_endtap.cdl"
    info = " ".join(f"{p}:B" for p in ports.split())
    path.write_text(f".SUBCKT dhs_endtap {ports}\n*.PININFO {info}\n.ENDS\n")
    with pytest.raises(LefError, match=r"pins \['VDD', 'VSS'\] and the CDL's ports .* differ"):
        lefmod.write_lef(gds, path, tmp_path / "out.lef", tech)


@pytest.mark.parametrize("extra", [["VDD"], []])
def test_pin_shape_without_one_label_refused(gds, tech, tmp_path, extra):
    """A second, different label in the bottom VSS strap; or the strap's label removed."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    texts = top.shapes(layout.layer(*tech.layer("Metal3.text")))
    strap = db.Box(0, 0, 1020, 920)    # the bottom VSS strap, Metal3 [0, 0.92] um
    if extra:
        texts.insert(db.Text(extra[0], db.Trans(300, 300)))
        want = r"\['VDD', 'VSS'\], not one"
    else:
        for t in [t for t in texts.each() if strap.contains(t.text_pos)]:
            texts.erase(t)
        want = r"\[\], not one"
    bad = tmp_path / "dhs_endtap.gds"
    layout.write(str(bad))
    with pytest.raises(LefError, match=want):
        lefmod.write_lef(bad, CDL, tmp_path / "out.lef", tech)


def test_cover_obstructs_the_whole_outline_less_the_pins(gds, tech, tmp_path):
    text = lefmod.write_lef(gds, CDL, tmp_path / "cover.lef", tech, cover=True)
    obs = text.split("  OBS\n")[1].split("  END\n")[0]
    print(obs)
    assert "LAYER Metal1 ;\n      RECT 0.000 0.000 1.020 7.560 ;" in obs
    assert "LAYER Metal2 ;\n      RECT 0.000 0.000 1.020 7.560 ;" in obs
    # Metal3 is the supply straps (pins) and the two gaps between them
    assert re.findall(r"LAYER Metal3 ;\n((?:      RECT .*\n)+)", obs)[0].splitlines() == [
        "      RECT 0.000 0.920 1.020 3.280 ;", "      RECT 0.000 4.280 1.020 6.640 ;"]
    assert pin_blocks(text) == pin_blocks(lefmod.write_lef(gds, CDL, tmp_path / "plain.lef", tech))
