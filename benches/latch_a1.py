"""Latch access-copy bench"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dhs import spice  # noqa: E402
from dhs.spice import bench_main, case_deck, copy_source, end_values, level, run  # noqa: E402

CELL = "dhs_latch_dice"
PORTS = ("D", "G0", "G0_N", "G1", "G1_N", "Q0", "Q1", "VDD", "VSS")
NODES = ("x0", "x1", "x2", "x3", "q0", "q1")

# Gate pulse width, in ns
WIDTH = 1.0
START, EDGE, STOP, STEP = spice.PULSE_START, spice.PULSE_EDGE, spice.RUN_STOP, spice.RUN_STEP


@dataclass(frozen=True)
class Case:
    name: str
    copies: tuple[int, ...]
    stored: int

    def describe(self) -> str:
        gates = " and ".join(f"G{k}" for k in self.copies)
        return f"{self.name} ({gates} raised, holding {self.stored})"


CASES = (tuple(Case(f"g{k}_s{s}", (k,), s) for k in (0, 1) for s in (0, 1))
         + tuple(Case(f"both_s{s}", (0, 1), s) for s in (0, 1)))


def held(stored: int) -> dict[str, int]:
    """Levels of the nodes and outputs while the latch holds a value."""
    return {"x0": stored, "x1": 1 - stored, "x2": stored, "x3": 1 - stored, "q0": stored, "q1": stored}


def changed(values: dict[str, float], vdd: float, stored: int) -> bool:
    return any(level(values[node], vdd) != want for node, want in held(stored).items())


def wrote(values: dict[str, float], vdd: float, stored: int) -> bool:
    return all(level(values[node], vdd) == want for node, want in held(1 - stored).items())


def check_ports(netlist: Path) -> None:
    spice.check_ports(netlist, CELL, PORTS)


def copy_lines(case: Case, vdd: float) -> list[str]:
    name = case.name
    lines = [f"* {case.describe()}",
             f"Vvdd_{name} vdd_{name} 0 {vdd:g}",
             f"Vvss_{name} vss_{name} 0 0",
             f"Vd_{name} d_{name} 0 {(1 - case.stored) * vdd:g}"]
    for k in (0, 1):
        raised = k in case.copies
        lines += [f"Vg{k}_{name} g{k}_{name} 0 {copy_source(vdd, raised, False, START, WIDTH, EDGE, STOP)}",
                  f"Vg{k}n_{name} g{k}n_{name} 0 {copy_source(vdd, raised, True, START, WIDTH, EDGE, STOP)}"]
    lines.append(f"X{name} d_{name} g0_{name} g0n_{name} g1_{name} g1n_{name} "
                 f"q0_{name} q1_{name} vdd_{name} vss_{name} {CELL}")
    start = held(case.stored)
    lines.append(".ic " + " ".join(f"v(x{name}.{node})={start[node] * vdd:g}" for node in NODES[:4]))
    return lines


def deck(corner: str, header: Path, netlist: Path, vdd: float) -> str:
    cases = [(case.name, copy_lines(case, vdd),
              {node: f"x{case.name}.{node}" if node.startswith("x") else f"{node}_{case.name}" for node in NODES})
             for case in CASES]
    return case_deck(f"* {CELL} gate copy writes at {corner}, VDD = {vdd:g} V", header, netlist, cases, STEP, STOP)


def readings(text: str) -> dict[str, dict[str, float]]:
    """Case -> node -> volts at the end, from ngspice's output; a missing, doubled or unreadable line raises."""
    return end_values(text, [case.name for case in CASES], NODES)


def figures(values: dict[str, dict[str, float]], vdd: float, corner: str) -> dict[str, int]:
    single = both = 0
    for case in CASES:
        result = values[case.name]
        if len(case.copies) == 1:
            hit = changed(result, vdd, case.stored)
            single += hit
            verdict = "changed" if hit else "kept"
        else:
            hit = wrote(result, vdd, case.stored)
            both += hit
            verdict = "written" if hit else "not written"
        volts = " ".join(f"{node}={result[node]:.3f}" for node in NODES)
        print(f"latch_a1 {corner}: {case.describe()}: {volts} V, {verdict}", file=sys.stderr)
    return {"single_copy_changes": single, "both_copy_writes": both}


def measure() -> dict[str, int]:
    # Pass run at call time, so that a test can stand in for ngspice
    return spice.measure_deck("latch_a1", check_ports, deck, readings, figures, run)


if __name__ == "__main__":
    sys.exit(bench_main("latch_a1", measure))
