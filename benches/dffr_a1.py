"""Flip-flop clock and reset copy bench"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dhs import spice  # noqa: E402
from dhs.spice import bench_main, case_deck, copy_source, end_values, level, run  # noqa: E402

CELL = "dhs_dffr_dice"
PORTS = ("D", "CK0", "CK0_N", "CK1", "CK1_N", "RESET0_B", "RESET1_B", "Q", "VDD", "VSS")
MASTER = ("m0", "m1", "m2", "m3")
SLAVE = ("s0", "s1", "s2", "s3")
NODES = MASTER + SLAVE + ("q",)

# Pulse widths, in ns
SHORT = 0.15
LONG = 1.0
START, EDGE, STOP, STEP = spice.PULSE_START, spice.PULSE_EDGE, spice.RUN_STOP, spice.RUN_STEP


@dataclass(frozen=True)
class Case:
    name: str
    clocks: tuple[int, ...]
    resets: tuple[int, ...]
    width: float
    stored: int
    data: int
    clock_high: bool = False

    @property
    def single(self) -> bool:
        return len(self.clocks) + len(self.resets) == 1

    def describe(self) -> str:
        pulses = [f"CK{k}" for k in self.clocks] + [f"RESET{k}_B" for k in self.resets]
        action = "low" if self.resets else "high"
        clock = ", clock high" if self.clock_high else ""
        return (f"{self.name} ({' and '.join(pulses)} {action} for {self.width:g} ns{clock}, "
                f"holding {self.stored}, D = {self.data})")


def clock_case(copies: tuple[int, ...], width: float, stored: int) -> Case:
    label = "ck_both" if len(copies) == 2 else f"ck{copies[0]}"
    return Case(f"{label}_{width * 1000:g}ps_s{stored}", copies, (), width, stored, 1 - stored)


def reset_case(copies: tuple[int, ...], stored: int, data: int, clock_high: bool = False) -> Case:
    label = "rst_both" if len(copies) == 2 else f"rst{copies[0]}"
    return Case(f"{label}{'_ck1' if clock_high else ''}_s{stored}", (), copies, LONG, stored, data, clock_high)


CASES = (tuple(clock_case((k,), width, s) for k in (0, 1) for width in (SHORT, LONG) for s in (0, 1))
         + tuple(reset_case((k,), s, 1 - s) for k in (0, 1) for s in (0, 1))
         + tuple(clock_case((0, 1), LONG, s) for s in (0, 1))
         + (reset_case((0, 1), 1, 1), reset_case((0, 1), 1, 1, clock_high=True)))


def held(stored: int, data: int) -> dict[str, int]:
    """Levels while the clock is low: the slave holds stored and the master follows D, inverted.
    With the clock high the master holds the stored value, which is held(stored, stored)."""
    return {"m0": 1 - data, "m1": data, "m2": 1 - data, "m3": data,
            "s0": 1 - stored, "s1": stored, "s2": 1 - stored, "s3": stored, "q": stored}


def changed(values: dict[str, float], vdd: float, stored: int) -> bool:
    return any(level(values[node], vdd) != want for node, want in held(stored, 1 - stored).items())


def wrote(values: dict[str, float], vdd: float, stored: int) -> bool:
    return all(level(values[node], vdd) == want for node, want in held(1 - stored, 1 - stored).items())


def cleared(values: dict[str, float], vdd: float) -> bool:
    want = held(0, 0)
    return all(level(values[node], vdd) == want[node] for node in SLAVE + ("q",))


def check_ports(netlist: Path) -> None:
    spice.check_ports(netlist, CELL, PORTS)


def source(case: Case, vdd: float, pulsed: bool, active_low: bool) -> str:
    return copy_source(vdd, pulsed, active_low, START, case.width, EDGE, STOP)


def case_lines(case: Case, vdd: float) -> list[str]:
    name = case.name
    lines = [f"* {case.describe()}",
             f"Vvdd_{name} vdd_{name} 0 {vdd:g}",
             f"Vvss_{name} vss_{name} 0 0",
             f"Vd_{name} d_{name} 0 {case.data * vdd:g}"]
    for k in (0, 1):
        clocked, reset = k in case.clocks, k in case.resets
        high = case.clock_high
        lines += [f"Vck{k}_{name} ck{k}_{name} 0 {source(case, vdd, clocked, high)}",
                  f"Vck{k}n_{name} ck{k}n_{name} 0 {source(case, vdd, clocked, not high)}",
                  f"Vrst{k}b_{name} rst{k}b_{name} 0 {source(case, vdd, reset, True)}"]
    lines.append(f"X{name} d_{name} ck0_{name} ck0n_{name} ck1_{name} ck1n_{name} rst0b_{name} rst1b_{name} "
                 f"q_{name} vdd_{name} vss_{name} {CELL}")
    start = held(case.stored, case.data)
    lines.append(".ic " + " ".join(f"v(x{name}.{node})={start[node] * vdd:g}" for node in MASTER + SLAVE))
    return lines


def deck(corner: str, header: Path, netlist: Path, vdd: float, runs: tuple[Case, ...] = CASES) -> str:
    cases = [(case.name, case_lines(case, vdd),
              {node: f"x{case.name}.{node}" if node != "q" else f"q_{case.name}" for node in NODES})
             for case in runs]
    return case_deck(f"* {CELL} clock and reset copies at {corner}, VDD = {vdd:g} V", header, netlist, cases,
                     STEP, STOP)


def readings(text: str) -> dict[str, dict[str, float]]:
    """Case -> node -> volts at the end, from ngspice's output; a missing, doubled or unreadable line raises."""
    return end_values(text, [case.name for case in CASES], NODES)


def figures(values: dict[str, dict[str, float]], vdd: float, corner: str) -> dict[str, int]:
    counts = {"single_copy_changes": 0, "both_copy_writes": 0, "both_reset_clears": 0}
    for case in CASES:
        result = values[case.name]
        if case.single:
            hit = changed(result, vdd, case.stored)
            counts["single_copy_changes"] += hit
            verdict = "changed" if hit else "kept"
        elif case.clocks:
            hit = wrote(result, vdd, case.stored)
            counts["both_copy_writes"] += hit
            verdict = "written" if hit else "not written"
        else:
            hit = cleared(result, vdd)
            counts["both_reset_clears"] += hit
            verdict = "cleared" if hit else "not cleared"
        volts = " ".join(f"{node}={result[node]:.3f}" for node in NODES)
        print(f"dffr_a1 {corner}: {case.describe()}: {volts} V, {verdict}", file=sys.stderr)
    return counts


def measure() -> dict[str, int]:
    # Pass run at call time, so that a test can stand in for ngspice
    return spice.measure_deck("dffr_a1", check_ports, deck, readings, figures, run)


if __name__ == "__main__":
    sys.exit(bench_main("dffr_a1", measure))
