"""Endtap supply leakage bench"""
from __future__ import annotations

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dhs.spice import bench_env, bench_file, bench_main, bench_vdd, printed, run  # noqa: E402

CELL = "dhs_endtap"


def measure() -> float:
    folder, header, netlist = bench_env("SIGNOFF_DIR"), bench_file("SIGNOFF_HEADER"), bench_file("SIGNOFF_NETLIST")
    vdd = bench_vdd()
    # i(Vdd) is the current into the source's + node from outside, so leakage out of VDD is -i(Vdd).
    deck = f"""* {CELL} supply leakage at {os.environ.get('SIGNOFF_CORNER', '?')}, VDD = {vdd} V
.include "{header}"
.include "{netlist}"
Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut vdd vss {CELL}
.control
op
let leak_nA = -i(vdd) * 1e9
print leak_nA
.endc
.end
"""
    return figure(run(folder, deck, "endtap"))


def figure(text: str) -> float:
    """The leakage in nA from ngspice's output; -0.0 (no current at all) prints as 0."""
    return printed(text, "leak_na") + 0.0


if __name__ == "__main__":
    sys.exit(bench_main("endtap", lambda: {"supply_leak_nA": measure()}))
