"""Flip-flop slave transfer margin"""
from __future__ import annotations

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import dffr_a1 as bench  # noqa: E402
from dhs import spice    # noqa: E402

CDL = ROOT / "cells/dhs_dffr_dice/dhs_dffr_dice.cdl"
# The clocked inverters are the only devices on their stacks' inner nodes
WRITER_NETS = {"cn0", "cn1", "cp0", "cp1"}

# Clocked-inverter width factors and both-copy clock pulses (ns) tried
FACTORS = (1.0, 0.75, 0.5, 0.33)
PULSES = (1.0, 0.7, 0.5, 0.3, 0.15, 0.1)

def scaled(netlist: str, factor: float) -> str:
    """A CDL or extracted netlist of the flop with its clocked-inverter widths scaled, kept on the 5 nm grid."""
    lines, count = [], 0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0][:1] in "MmXx" and WRITER_NETS & {w.lower() for w in words[1:5]}:
            width = re.search(r"\bw=([0-9.]+)(n|u)\b", line)
            if not width:
                raise spice.SpiceError(f"no width on the device line '{line}'")
            nm = float(width.group(1)) * (1000 if width.group(2) == "u" else 1)
            line = line.replace(width.group(0), f"w={5 * round(nm * factor / 5):.2f}n")
            count += 1
        lines.append(line)
    if count != 8:
        raise spice.SpiceError(f"expected 8 clocked-inverter devices in the netlist, found {count}")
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


def main(corner: str, folder: Path, netlist: Path = CDL) -> int:
    vdd = spice.CORNERS[corner][0]
    folder = folder.resolve()
    text = netlist.read_text()
    header = spice.header_file(corner, folder)
    runs = cases()
    print(f"| width factor | {' | '.join(f'{round(p * 1000)} ps' for p in PULSES)} |")
    print(f"|---|{'---|' * len(PULSES)}")
    for factor in FACTORS:
        print(f"dffr_transfer {corner}: clocked inverters at {factor:g} of their width", file=sys.stderr)
        deck_netlist = folder / f"flop_{factor:g}.spice"
        deck_netlist.write_text(scaled(text, factor))
        output = spice.run(folder / f"run_{factor:g}", bench.deck(corner, header, deck_netlist, vdd, runs), "transfer")
        found = writes(output, vdd, runs)
        print(f"| {factor:g} | {' | '.join(found[p] for p in PULSES)} |")
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(f"usage: {sys.argv[0]} CORNER RUN_FOLDER [NETLIST]")
    try:
        sys.exit(main(sys.argv[1], Path(sys.argv[2]), *(Path(a) for a in sys.argv[3:])))
    except (spice.SpiceError, OSError, KeyError) as error:
        sys.exit(f"dffr_transfer: {error}")
