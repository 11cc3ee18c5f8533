"""Technology loader"""
from __future__ import annotations

import json
import os
import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_YAML = ROOT / "tech" / "sg13g2.yaml"
DBU = 0.001  # um per database unit in every layout we write


class TechError(Exception):
    """A technology file that cannot be trusted: the message names the layer, rule or file."""


def um(value: float) -> int:
    """Micrometres to database units, refusing values off the 1 nm database grid."""
    n = round(value / DBU)
    if abs(n * DBU - value) > 1e-9:
        raise TechError(f"{value} um is not a whole number of database units")
    return n


def read_lyp(path: Path) -> dict[str, tuple[int, int]]:
    """name.purpose -> (layer, datatype) from a KLayout layer-properties file."""
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as exc:
        raise TechError(f"layer properties {path}: cannot be read: {exc}") from exc
    if root.tag != "layer-properties":
        raise TechError(f"layer properties {path}: root element is {root.tag!r}, not layer-properties")
    layers: dict[str, tuple[int, int]] = {}
    for prop in root.iter("properties"):
        name, source = prop.findtext("name"), prop.findtext("source")
        if name is None and source is None:
            continue  # a group node
        m = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source or "")
        if not name or not m:
            raise TechError(f"layer properties {path}: entry {name!r} has no layer/datatype source ({source!r})")
        num = (int(m.group(1)), int(m.group(2)))
        if name in layers and layers[name] != num:
            raise TechError(f"layer properties {path}: {name} listed twice, as {layers[name]} and {num}")
        layers[name] = num
    if not layers:
        raise TechError(f"layer properties {path}: no layers found")
    return layers


# The stream map names purposes by its own types. A line's types say which of our purposes it is:
# drawing is the line carrying NET (metals) or VIA (vias); pin is a PIN line without NET or VIA
# (the map lists PIN on the drawing line too, which is why "Metal1 pin" alone is ambiguous, D3);
# NAME lines give the label layer of a metal's pins.
def read_map(path: Path) -> dict[str, tuple[int, int]]:
    """name.purpose -> (layer, datatype) for the lines of a stream map that name one of our purposes."""
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise TechError(f"stream map {path}: cannot be read: {exc}") from exc
    out: dict[str, tuple[int, int]] = {}

    def put(key: str, num: tuple[int, int], lineno: int) -> None:
        if key in out and out[key] != num:
            raise TechError(f"stream map {path}:{lineno}: {key} listed twice, as {out[key]} and {num}")
        out[key] = num

    for lineno, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        parts = text.split()
        if len(parts) != 4 or not parts[2].isdigit() or not parts[3].isdigit():
            raise TechError(f"stream map {path}:{lineno}: cannot parse {line!r}")
        name, types, num = parts[0], set(parts[1].split(",")), (int(parts[2]), int(parts[3]))
        if name == "NAME":
            m = re.fullmatch(r"(\w+)/PIN", parts[1])
            if m:
                put(f"{m.group(1)}.text", num, lineno)
            elif parts[1] == "COMP":
                put("TEXT.drawing", num, lineno)
            continue
        if name == "DIEAREA":
            put("prBoundary.boundary", num, lineno)
            continue
        if "NET" in types or "VIA" in types:
            put(f"{name}.drawing", num, lineno)
        elif "PIN" in types and name.startswith(("Metal", "TopMetal")):
            put(f"{name}.pin", num, lineno)
        if "FILL" in types:
            put(f"{name}.filler", num, lineno)
    if not out:
        raise TechError(f"stream map {path}: no layers found")
    return out


def _rule_key(rule: str) -> list[str]:
    """Keys under which the deck's value file may hold a rule: M2.c is Mn_c there, V2.a is Vn_a."""
    key = rule.replace(".", "_")
    keys = [key]
    m = re.fullmatch(r"M([2-5])_(\w+)", key)
    if m:
        keys.append(f"Mn_{m.group(2)}")
    m = re.fullmatch(r"V([2-4])_(\w+)", key)
    if m:
        keys.append(f"Vn_{m.group(2)}")
    return keys


@dataclass
class Tech:
    kit: str
    kit_dir: Path
    resolution: float
    layers: dict[str, tuple[int, int]]          # every name.purpose the YAML lists
    groups: dict[str, list[str]]                 # metal_layers, via_layers, ... as name.purpose lists
    rules: dict[str, float]
    config: dict = field(repr=False, default_factory=dict)

    def layer(self, name: str) -> tuple[int, int]:
        """(layer, datatype) of a name.purpose the technology file lists."""
        try:
            return self.layers[name]
        except KeyError:
            raise TechError(f"layer {name} is not in the technology file") from None

    def rule(self, name: str) -> float:
        """A rule value by the kit's rule name (Cnt.a, M2.c), from the deck's own value file."""
        for key in _rule_key(name):
            if key in self.rules:
                return float(self.rules[key])
        raise TechError(f"rule {name} is not in the kit's DRC value file")

    def rule_dbu(self, name: str) -> int:
        return um(self.rule(name))

    def value_dbu(self, ref) -> int:
        """A number in um, or a rule name, in database units."""
        return um(float(ref)) if isinstance(ref, (int, float)) else self.rule_dbu(ref)


def load(yaml_path: Path | str = DEFAULT_YAML, pdk_root: str | None = None) -> Tech:
    yaml_path = Path(yaml_path)
    try:
        cfg = yaml.safe_load(yaml_path.read_text())
    except (OSError, yaml.YAMLError) as exc:
        raise TechError(f"technology file {yaml_path}: cannot be read: {exc}") from exc
    if not isinstance(cfg, dict):
        raise TechError(f"technology file {yaml_path}: not a mapping")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TechError("PDK_ROOT is not set")
    kit = cfg.get("kit")
    kit_dir = Path(pdk_root) / str(kit)
    if not kit or not kit_dir.is_dir():
        raise TechError(f"kit {kit!r} is not under {pdk_root}")
    files = cfg.get("files") or {}
    for key in ("layer_properties", "stream_map", "drc_values"):
        if key not in files:
            raise TechError(f"technology file {yaml_path}: files.{key} is missing")
    lyp = read_lyp(kit_dir / files["layer_properties"])
    smap = read_map(kit_dir / files["stream_map"])
    try:
        rules = json.loads((kit_dir / files["drc_values"]).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as exc:
        raise TechError(f"DRC value file {files['drc_values']}: cannot be read: {exc}") from exc

    group_keys = ("metal_layers", "via_layers", "pin_layers", "label_layers", "device_layers")
    groups: dict[str, list[str]] = {}
    layers: dict[str, tuple[int, int]] = {}

    def take(pair, where: str) -> str:
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(p, str) for p in pair)):
            raise TechError(f"technology file {yaml_path}: {where}: expected [layer, purpose], got {pair!r}")
        name = f"{pair[0]}.{pair[1]}"
        if name not in lyp:
            raise TechError(f"layer {name} ({where}) is not in the kit's layer properties")
        if name in smap and smap[name] != lyp[name]:
            raise TechError(f"layer {name}: layer properties give {lyp[name]}, stream map gives {smap[name]}")
        layers[name] = lyp[name]
        return name

    for key in group_keys:
        entries = cfg.get(key)
        if not isinstance(entries, list) or not entries:
            raise TechError(f"technology file {yaml_path}: {key} is missing or empty")
        groups[key] = [take(p, key) for p in entries]
    for key in ("text_layer", "prboundary_layer"):
        groups[key] = [take(cfg.get(key), key)]
    if groups["prboundary_layer"][0] != "prBoundary.boundary":
        raise TechError("prboundary_layer must be prBoundary.boundary, as the kit's cells draw it")
    res = cfg.get("physical_resolution")
    if not isinstance(res, (int, float)) or abs(res - float(rules.get("grid", -1))) > 1e-12:
        raise TechError(f"physical_resolution {res!r} differs from the kit's grid {rules.get('grid')!r}")
    return Tech(kit=kit, kit_dir=kit_dir, resolution=float(res), layers=layers, groups=groups,
                rules=rules, config=cfg)
