"""Flip-flop slave transfer margin"""
from __future__ import annotations

import importlib.util
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from dhs import spice  # noqa: E402

CDL = ROOT / "cells/dhs_dffr_dice/dhs_dffr_dice.cdl"
WRITERS = re.compile(r"^MC[01](PD|PC|NC|ND)\s")

# Clocked-inverter width factors and both-copy clock pulses (ns) tried
FACTORS = (1.0, 0.75, 0.5, 0.33)
PULSES = (1.0, 0.3, 0.15, 0.1, 0.07)

_spec = importlib.util.spec_from_file_location("dffr_a1", ROOT / "benches/dffr_a1.py")
bench = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = bench
_spec.loader.exec_module(bench)


def schematic(cdl: str, factor: float) -> str:
    """The CDL as an ngspice netlist, its clocked-inverter widths scaled and kept on the 5 nm grid."""
    lines, scaled = [], 0
    for line in cdl.splitlines():
        if WRITERS.match(line):
            width = re.search(r"\bw=([0-9.]+)n\b", line)
            if not width:
                raise spice.SpiceError(f"no width in nm on the CDL line '{line}'")
            new = 5 * round(float(width.group(1)) * factor / 5)
            line = line.replace(width.group(0), f"w={new:.2f}n")
            scaled += 1
        lines.append(line)
    if scaled != 8:
        raise spice.SpiceError(f"expected 8 clocked-inverter devices in the CDL, found {scaled}")
    return spice.schematic_text("\n".join(lines))


def cases() -> tuple:
    return tuple(bench.Case(f"p{round(pulse * 1000)}_s{stored}", (0, 1), (), pulse, stored, 1 - stored)
                 for pulse in PULSES for stored in (0, 1))


def writes(text: str, vdd: float, runs: tuple) -> dict[float, str]:
    """Pulse -> which directions were written ('01' for both, '-' for none), from ngspice's output."""
    values = spice.end_values(text, [case.name for case in runs], bench.NODES)
    found: dict[float, str] = {}
    for case in runs:
        mark = str(1 - case.stored) if bench.wrote(values[case.name], vdd, case.stored) else ""
        found[case.width] = found.get(case.width, "") + mark
    return {pulse: "".join(sorted(marks)) or "-" for pulse, marks in found.items()}


def main(corner: str, folder: Path) -> int:
    vdd = spice.CORNERS[corner][0]
    folder = folder.resolve()
    cdl = CDL.read_text()
    header = folder / "header.spice"
    folder.mkdir(parents=True, exist_ok=True)
    header.write_text(f"* {corner}\n" + spice.corner_header(corner))
    runs = cases()
    bench.CASES = runs
    print(f"| width factor | {' | '.join(f'{round(p * 1000)} ps' for p in PULSES)} |")
    print(f"|---|{'---|' * len(PULSES)}")
    for factor in FACTORS:
        print(f"dffr_transfer {corner}: clocked inverters at {factor:g} of their width", file=sys.stderr)
        netlist = folder / f"flop_{factor:g}.spice"
        netlist.write_text(schematic(cdl, factor))
        text = spice.run(folder / f"run_{factor:g}", bench.deck(corner, header, netlist, vdd), "transfer")
        found = writes(text, vdd, runs)
        print(f"| {factor:g} | {' | '.join(found[p] for p in PULSES)} |")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(f"usage: {sys.argv[0]} CORNER RUN_FOLDER")
    try:
        sys.exit(main(sys.argv[1], Path(sys.argv[2])))
    except (spice.SpiceError, OSError, KeyError) as error:
        sys.exit(f"dffr_transfer: {error}")
