"""Technology loader tests"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dhs import tech as techmod   # noqa: E402
from dhs.tech import TechError    # noqa: E402


def config() -> dict:
    return yaml.safe_load(techmod.DEFAULT_YAML.read_text())


def write_yaml(tmp_path: Path, cfg: dict) -> Path:
    path = tmp_path / "sg13g2.yaml"
    path.write_text(yaml.safe_dump(cfg, sort_keys=False))
    return path


def kit_lyp() -> Path:
    return techmod.load().kit_dir / config()["files"]["layer_properties"]


def load_with_lyp(tmp_path: Path, text: str):
    """Load the technology with a layer-properties file of the given text in place of the kit's."""
    lyp = tmp_path / "sg13g2.lyp"
    lyp.write_text(text)
    cfg = config()
    # Give the copy by absolute path, because the loader joins this name to the kit folder.
    cfg["files"]["layer_properties"] = str(lyp.resolve())
    return techmod.load(write_yaml(tmp_path, cfg))


def set_source(text: str, name: str, source: str) -> str:
    """The layer-properties text with the <source> of entry `name` replaced."""
    new, n = re.subn(rf"(<name>{re.escape(name)}</name>\s*<source>)[^<]*(</source>)",
                     rf"\g<1>{source}\g<2>", text)
    assert n == 1, f"{name} is not listed once in the kit's layer properties"
    return new


def test_metal1_pin_is_the_kits_pin_purpose():
    t = techmod.load()
    assert t.layer("Metal1.pin") == (8, 2)          # the kit's pin purpose, not the drawing 8/0
    assert t.layer("Metal1.drawing") == (8, 0)


def test_numbers_come_from_the_layer_properties(tmp_path):
    # Activ is not in the stream map, so only the .lyp can give its number
    t = load_with_lyp(tmp_path, set_source(kit_lyp().read_text(), "Activ.drawing", "1/7"))
    assert t.layer("Activ.drawing") == (1, 7)


def test_unknown_layer_refused_by_name(tmp_path):
    cfg = config()
    cfg["metal_layers"].append(["Metal9", "drawing"])
    with pytest.raises(TechError, match=r"Metal9\.drawing"):
        techmod.load(write_yaml(tmp_path, cfg))


def test_lyp_cut_off_mid_file_refused(tmp_path):
    text = kit_lyp().read_text()
    with pytest.raises(TechError, match="layer properties .*cannot be read"):
        load_with_lyp(tmp_path, text[: len(text) // 2])


def test_lyp_bad_source_refused(tmp_path):
    text = set_source(kit_lyp().read_text(), "GatPoly.drawing", "five")
    with pytest.raises(TechError, match=r"GatPoly\.drawing.*no layer/datatype source"):
        load_with_lyp(tmp_path, text)


def test_lyp_missing_refused(tmp_path):
    cfg = config()
    cfg["files"]["layer_properties"] = str(tmp_path / "absent.lyp")
    with pytest.raises(TechError, match="absent.lyp"):
        techmod.load(write_yaml(tmp_path, cfg))


def test_unknown_kit_refused(tmp_path):
    cfg = config()
    cfg["kit"] = "nokit"
    with pytest.raises(TechError, match="nokit"):
        techmod.load(write_yaml(tmp_path, cfg))


def test_pdk_root_unset_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TechError, match="PDK_ROOT"):
        techmod.load()


def test_layer_listed_twice_with_different_numbers_refused(tmp_path):
    extra = "<properties><name>GatPoly.drawing</name><source>5/9</source></properties>\n"
    text = kit_lyp().read_text().replace("</layer-properties>", extra + "</layer-properties>")
    with pytest.raises(TechError, match=r"GatPoly\.drawing listed twice"):
        load_with_lyp(tmp_path, text)


@pytest.mark.parametrize("name, source", [("Metal1.pin", "8/0"), ("Metal2.drawing", "10/2")])
def test_lyp_and_stream_map_disagree_refused(tmp_path, name, source):
    text = set_source(kit_lyp().read_text(), name, source)
    with pytest.raises(TechError, match=rf"{re.escape(name)}: layer properties give .* stream map gives"):
        load_with_lyp(tmp_path, text)


def test_rule_missing_from_kit_refused():
    t = techmod.load()
    assert t.rule("V1.a") == pytest.approx(0.19)
    with pytest.raises(TechError, match=r"V1\.zz"):
        t.rule("V1.zz")


def test_via_template_with_unknown_rule_refused(tmp_path):
    from dhs import grid
    cfg = config()
    cfg["via_templates"]["via1"]["size"] = "V1.zz"
    with pytest.raises(TechError, match=r"V1\.zz"):
        grid.load_grids(techmod.load(write_yaml(tmp_path, cfg)))


@pytest.mark.parametrize("res", [0.004, 0.006, 0.01, None, "0.005"])
def test_resolution_other_than_kit_grid_refused(tmp_path, res):
    cfg = config()
    cfg["physical_resolution"] = res
    with pytest.raises(TechError, match="physical_resolution .* kit's grid"):
        techmod.load(write_yaml(tmp_path, cfg))
