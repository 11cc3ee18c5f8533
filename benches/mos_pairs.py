"""Template array drive bench"""
from __future__ import annotations

import re
import sys
from collections import deque
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dhs import spice  # noqa: E402
from dhs.spice import SpiceError, bench_env, bench_file, bench_main, bench_vdd, run  # noqa: E402

CELL = "dhs_mos_pairs"
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SUPPLIES = {"VDD", "VSS"}
LEAST_CURRENT = 1e-7    # A; nets that carry less are not compared


def devices(lines: list[str]) -> list[tuple[str, str, str, str, str]]:
    """(kind, drain, gate, source, bulk) of every MOS line of a subcircuit body; any other element
    line but a capacitor or a resistor is an error."""
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "CcRr":
            continue
        models = [i for i, word in enumerate(words) if word.lower() in MODELS]
        if words[0][0] not in "MmXx" or models != [5]:
            raise SpiceError(f"{CELL}: cannot read the line '{line.strip()[:80]}'")
        d, g, s, b = (w.upper() for w in words[1:5])
        found.append((MODELS[words[5].lower()], d, g, s, b))
    if not found:
        raise SpiceError(f"{CELL}: no MOS device in the subcircuit")
    return found


def levels(devs, vdd: float) -> dict[str, float]:
    """A voltage for every net but the supplies: the source/drain nets of each row alternately at
    0 and vdd along its devices, every gate that is no source/drain net on."""
    graph = {}
    for _, d, _, s, _ in devs:
        if d != s:
            graph.setdefault(d, set()).add(s)
            graph.setdefault(s, set()).add(d)
    side = {}
    for first in sorted(graph):
        if first in side or first in SUPPLIES:
            continue
        side[first] = 0
        queue = deque([first])
        while queue:
            net = queue.popleft()
            for other in sorted(graph[net]):
                if other in SUPPLIES:
                    raise SpiceError(f"{CELL}: {net} meets supply {other} through a device")
                if other not in side:
                    side[other] = 1 - side[net]
                    queue.append(other)
                elif side[other] == side[net]:
                    raise SpiceError(f"{CELL}: {net} and {other} cannot take opposite levels")
    out = {net: vdd * k for net, k in side.items()}
    for kind, d, g, s, _ in devs:
        if g not in out and g not in SUPPLIES:
            out[g] = vdd if kind == "nmos" else 0.0
    return out


def deck(header: Path, body: list[str], nets: dict[str, float], vdd: float, title: str) -> str:
    lines = [f"* {title}", f'.include "{header}"', ""] + body + ["", f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0"]
    lines += [f"Vn{k} {net} 0 {volts:g}" for k, (net, volts) in enumerate(sorted(nets.items()))]
    lines += ["", ".control", "op", "print all", ".endc", ".end", ""]
    return "\n".join(lines)


def currents(text: str, count: int) -> list[float]:
    found = re.findall(r"^vn(\d+)#branch\s*=\s*(\S+)\s*$", text, re.I | re.M)
    values = {int(k): float(v) for k, v in found}
    if sorted(values) != list(range(count)) or len(found) != count:
        raise SpiceError(f"{CELL}: expected {count} net currents in ngspice's output, read {len(found)}")
    return [values[k] for k in range(count)]


def net_currents(folder: Path, header: Path, text: str, vdd: float, name: str) -> dict[str, float]:
    """Current into every net but the supplies, from its source, with the array biased by levels()."""
    body = spice.subcircuit(text, CELL)
    devs = devices(body)
    nets = levels(devs, vdd)
    values = currents(run(folder, deck(header, body, nets, vdd, f"{CELL} {name}"), name), len(nets))
    return dict(zip(sorted(nets), values))


def compare(extracted: list[float], schematic: list[float]) -> dict[str, float]:
    """Net currents of the two arrays matched by rank: Magic names the extracted nets by place, and
    a device's current is the same whichever of its sides is at 0 V, so the two arrays give the same
    sorted currents when their devices are the same. Least and greatest ratio over the nets that
    carry current, and how many more such nets one array has than the other."""
    ext = sorted((abs(i) for i in extracted if abs(i) >= LEAST_CURRENT), reverse=True)
    sch = sorted((abs(i) for i in schematic if abs(i) >= LEAST_CURRENT), reverse=True)
    if not sch or not ext:
        raise SpiceError(f"{CELL}: no net of the {'schematic' if not sch else 'extracted array'} "
                         f"carries {LEAST_CURRENT:g} A")
    ratios = [a / b for a, b in zip(ext, sch)]
    return {"drive_ratio_min": min(ratios), "drive_ratio_max": max(ratios), "nets_compared": len(ratios),
            "nets_missing": abs(len(ext) - len(sch))}


def measure(schematic: Path) -> dict[str, float]:
    folder = Path(bench_env("SIGNOFF_DIR"))
    header, netlist = bench_file("SIGNOFF_HEADER"), bench_file("SIGNOFF_NETLIST")
    vdd = bench_vdd()
    print(f"mos_pairs {bench_env('SIGNOFF_CORNER')}: extracted and schematic array, one operating point each",
          file=sys.stderr)
    try:
        cdl = spice.schematic_text(schematic.read_text())
    except OSError as error:
        raise SpiceError(f"{CELL}: cannot read the schematic {schematic}: {error}") from None
    extracted = net_currents(folder / "extracted", header, netlist.read_text(), vdd, "extracted")
    drawn = net_currents(folder / "schematic", header, cdl, vdd, "schematic")
    return compare(list(extracted.values()), list(drawn.values()))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: benches/mos_pairs.py SCHEMATIC.cdl")
    sys.exit(bench_main("mos_pairs", lambda: measure(Path(sys.argv[1]))))
