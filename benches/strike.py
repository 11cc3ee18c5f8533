"""Single-event strike bench"""
from __future__ import annotations

import itertools
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dhs import spice  # noqa: E402
from dhs.spice import SpiceError, bench_main, level, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# Pulse: double exponential, times in ps
RISE, FALL = 2.0, 50.0
# Breakpoints of the pulse, ps after its start; it is cut to zero at the last one (e^-12 of its peak)
KNOTS = (0, 0.5, 1, 1.5, 2, 3, 4, 5, 6, 8, 10, 12.5, 15, 20, 25, 30, 40, 50, 60, 75, 100, 125, 150,
         200, 250, 300, 400, 500, 600)

# Charges in fC: bisection halves the bracket on a log scale, so 7 steps leave a ratio of 1.055
FLOOR, CEILING = 1.0, 1000.0
STEPS = 7
# Runs in one deck: a deck of many more copies runs slower per copy
CHUNK = 16

# Times in ns: level strikes, closing edge of edge strikes, run length and step cap
STRIKE_AT = 0.2
EDGE_AT = 1.0
EDGE_LEAD = 0.1
EDGE = 0.02
STOP = 2.5
STEP = 0.01

PHASE_CODE = {"opaque": "op", "high": "hi", "low": "lo", "rise": "er", "fall": "ef"}

# Pull of a stack node's strike, by its diffusion: an n diffusion is pulled down, a p diffusion pushed up
DOWN, UP = 1, 0


def shape(t_ps: float) -> float:
    """The unscaled double exponential."""
    return math.exp(-t_ps / FALL) - math.exp(-t_ps / RISE)


def pulse_points(charge_fc: float, start_ns: float) -> list[tuple[float, float]]:
    """(time in s, current in A) of the PWL pulse, scaled so that its area is charge_fc exactly."""
    values = [shape(t) for t in KNOTS[:-1]] + [0.0]
    area = sum((b - a) * (u + v) / 2 for a, b, u, v in zip(KNOTS, KNOTS[1:], values, values[1:])) * 1e-12
    scale = charge_fc * 1e-15 / area
    return [(start_ns * 1e-9 + t * 1e-12, scale * v) for t, v in zip(KNOTS, values)]


def pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.6g} {i:.6g}" for t, i in points) + ")"


@dataclass(frozen=True)
class Cell:
    name: str
    bench: str
    ports: tuple[str, ...]
    storage: dict[str, tuple[str, ...]]     # phase in which a latch holds -> its nodes
    watched: tuple[str, ...]                # read at the end of every run
    others: tuple[str, ...]                 # struck too, reported apart
    inputs: Callable[[int, int], dict[str, int]]           # (clock, data) -> port levels
    levels: Callable[[int, int, int], dict[str, int]]      # (master, slave, data) -> node levels
    pairs_struck: bool = True
    pairs_bisected: bool = False
    edges: bool = False
    copy_pairs: tuple[tuple[str, str], ...] = ()   # copy nets listed with the storage pairs, never struck as one
    # phase in which a latch holds -> its stack nodes and their pulls, struck in pairs with its ring nodes
    stacks: dict[str, tuple[tuple[str, int], ...]] = field(default_factory=dict)

    @property
    def listable(self) -> tuple[str, ...]:
        return tuple(dict.fromkeys(self.nodes + self.stack_nodes
                                   + tuple(node for pair in self.copy_pairs for node in pair)))

    @property
    def stack_nodes(self) -> tuple[str, ...]:
        return tuple(node for nodes in self.stacks.values() for node, _ in nodes)

    @property
    def nodes(self) -> tuple[str, ...]:
        return tuple(node for nodes in self.storage.values() for node in nodes)

    @property
    def phases(self) -> tuple[str, ...]:
        return tuple(self.storage)

    def pairs(self) -> list[tuple[str, str]]:
        return list(itertools.combinations(self.nodes, 2))

    def latch_pairs(self) -> list[tuple[str, str]]:
        return [pair for nodes in self.storage.values() for pair in itertools.combinations(nodes, 2)]


def latch_inputs(clock: int, data: int) -> dict[str, int]:
    return {"D": data, "G0": clock, "G0_N": 1 - clock, "G1": clock, "G1_N": 1 - clock}


def latch_levels(master: int, slave: int, data: int) -> dict[str, int]:
    return {"x0": master, "x1": 1 - master, "x2": master, "x3": 1 - master, "q0": master, "q1": master}


def dffr_inputs(clock: int, data: int) -> dict[str, int]:
    return {"D": data, "CK0": clock, "CK0_N": 1 - clock, "CK1": clock, "CK1_N": 1 - clock,
            "RESET0_B": 1, "RESET1_B": 1}


def dffr_levels(master: int, slave: int, data: int) -> dict[str, int]:
    return {"dn0": 1 - data, "dn1": 1 - data,
            "m0": 1 - master, "m1": master, "m2": 1 - master, "m3": master,
            "s0": 1 - slave, "s1": slave, "s2": 1 - slave, "s3": slave, "q": slave}


def kit_inputs(clock: int, data: int) -> dict[str, int]:
    return {"CLK": clock, "D": data, "RESET_B": 1}


def kit_levels(master: int, slave: int, data: int) -> dict[str, int]:
    return {"db": 1 - data, "net6": 1 - master, "net4": master,
            "net5": slave, "net2": 1 - slave, "net1": 1 - slave, "q": slave, "q_n": 1 - slave}


LATCH = Cell("dhs_latch_dice", "strike_latch", ("D", "G0", "G0_N", "G1", "G1_N", "Q0", "Q1", "VDD", "VSS"),
             {"opaque": ("x0", "x1", "x2", "x3")}, ("x0", "x1", "x2", "x3", "q0", "q1"), ("n0", "n2", "q0", "q1"),
             latch_inputs, latch_levels, copy_pairs=(("q0", "q1"),),
             stacks={"opaque": (("n0", DOWN), ("n2", DOWN))})
DFFR = Cell("dhs_dffr_dice", "strike_dffr",
            ("D", "CK0", "CK0_N", "CK1", "CK1_N", "RESET0_B", "RESET1_B", "Q", "VDD", "VSS"),
            {"high": ("m0", "m1", "m2", "m3"), "low": ("s0", "s1", "s2", "s3")},
            ("m0", "m1", "m2", "m3", "s0", "s1", "s2", "s3", "q"),
            ("dn0", "dn1", "g0", "g2", "h0", "h2", "f0", "f2", "cp0", "cn0", "cp1", "cn1", "q"),
            dffr_inputs, dffr_levels, pairs_bisected=True, edges=True,
            stacks={"high": (("g0", DOWN), ("g2", DOWN), ("h0", UP), ("h2", UP)), "low": (("f0", DOWN), ("f2", DOWN))})
# The kit's sg13g2_dfrbp_1: master net6/net4 holds while CLK = 1, slave net5/net2 while CLK = 0
KIT = Cell("sg13g2_dfrbp_1", "strike_kit", ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"),
           {"high": ("net6", "net4"), "low": ("net5", "net2")}, ("net6", "net4", "net5", "net2", "q"), (),
           kit_inputs, kit_levels, pairs_struck=False)
CELLS = {cell.name: cell for cell in (LATCH, DFFR, KIT)}


@dataclass(frozen=True)
class Case:
    kind: str                   # single, pair, other, edge
    nodes: tuple[str, ...]
    stored: int
    phase: str                  # opaque, high, low; rise and fall for edge strikes
    pull: tuple[int, ...] = ()  # other nodes: 1 pulls the node down, 0 pushes it up
    charge: float = CEILING

    @property
    def name(self) -> str:
        pull = "_" + "".join("d" if p else "u" for p in self.pull) if self.pull else ""
        return f"{self.kind[0]}_{'_'.join(self.nodes)}_{PHASE_CODE[self.phase]}_v{self.stored}{pull}"

    def describe(self) -> str:
        pull = ", " + " and ".join("pulled down" if p == DOWN else "pushed up" for p in self.pull) if self.pull else ""
        return f"{self.kind} {'+'.join(self.nodes)}{pull}, {self.phase}, stored {self.stored}, {self.charge:.4g} fC"


def before_after(cell: Cell, case: Case):
    """Port levels and node levels at the strike and at the end; the clock port moves only at an edge."""
    v, d = case.stored, 1 - case.stored
    if case.phase == "opaque":
        start = end = (0, v, v, d)
    elif case.phase == "high":
        start = end = (1, v, v, d)
    elif case.phase == "low":
        start = end = (0, d, v, d)
    elif case.phase == "rise":
        start, end = (0, v, d, v), (1, v, v, v)
    elif case.phase == "fall":
        start, end = (1, v, v, v), (0, v, v, v)
    else:
        raise ValueError(f"unknown phase {case.phase!r}")
    return tuple((cell.inputs(clock, data), cell.levels(master, slave, data)) for clock, master, slave, data in (start, end))


def pulls(cell: Cell, case: Case) -> tuple[int, ...]:
    """Each struck node's pull: a node at 1 is pulled down, one at 0 pushed up."""
    if case.pull:
        return case.pull
    (_, levels), _ = before_after(cell, case)
    return tuple(levels[node] for node in case.nodes)


def cases(cell: Cell) -> list[Case]:
    """Every strike at the ceiling: single storage nodes, pairs, other nodes, edges."""
    found = [Case("single", (node,), v, phase) for phase, nodes in cell.storage.items() for node in nodes
             for v in (0, 1)]
    if cell.pairs_struck:
        found += [Case("pair", pair, v, phase) for pair in cell.pairs() for phase in cell.phases for v in (0, 1)]
        found += stack_pairs(cell)
    found += [Case("other", (node,), v, phase, (pull,)) for node in cell.others for phase in cell.phases
              for v in (0, 1) for pull in (1, 0)]
    if cell.edges:
        found += [Case("edge", (node,), v, phase) for phase, latch in (("rise", "high"), ("fall", "low"))
                  for node in cell.storage[latch] for v in (0, 1)]
    return found


def stack_pairs(cell: Cell) -> list[Case]:
    """Pairs within each holding latch that take in a stack node: a ring node is struck against its
    level, a stack node in the sense of its diffusion."""
    found = []
    for phase, stacked in cell.stacks.items():
        pulls_of = dict(stacked)
        for pair in itertools.combinations(cell.storage[phase] + tuple(pulls_of), 2):
            if not pulls_of.keys() & set(pair):
                continue
            for v in (0, 1):
                (_, levels), _ = before_after(cell, Case("pair", pair, v, phase))
                pull = tuple(pulls_of[node] if node in pulls_of else levels[node] for node in pair)
                found.append(Case("pair", pair, v, phase, pull))
    return found


def probe(cell: Cell, case: str, node: str) -> str:
    return f"{node}_{case}" if node.upper() in cell.ports else f"x{case}.{node}"


def source(volts_from: float, volts_to: float) -> str:
    if volts_from == volts_to:
        return f"{volts_from:g}"
    return f"PWL(0 {volts_from:g} {EDGE_AT:g}n {volts_from:g} {EDGE_AT + EDGE:g}n {volts_to:g})"


def case_lines(cell: Cell, case: Case, vdd: float) -> list[str]:
    name = case.name
    (inputs, levels), (end_inputs, _) = before_after(cell, case)
    lines = [f"* {case.describe()}", f"Vvdd_{name} vdd_{name} 0 {vdd:g}", f"Vvss_{name} vss_{name} 0 0"]
    for port, value in inputs.items():
        lines.append(f"V{port.lower()}_{name} {port.lower()}_{name} 0 {source(value * vdd, end_inputs[port] * vdd)}")
    nets = " ".join(f"{port.lower()}_{name}" for port in cell.ports)
    lines.append(f"X{name} {nets} {cell.name}")

    # Strikes
    start = EDGE_AT - EDGE_LEAD if case.phase in ("rise", "fall") else STRIKE_AT
    for index, (node, down) in enumerate(zip(case.nodes, pulls(cell, case))):
        ends = f"{probe(cell, name, node)} vss_{name}" if down else f"vdd_{name} {probe(cell, name, node)}"
        lines.append(f"I{index}_{name} {ends} {pwl(pulse_points(case.charge, start))}")

    stored = [node for node in cell.nodes if node.upper() not in cell.ports]
    lines.append(".ic " + " ".join(f"v(x{name}.{node})={levels[node] * vdd:g}" for node in stored))
    return lines


def deck(cell: Cell, runs: list[Case], corner: str, header: Path, netlist: Path, vdd: float,
         step: float = STEP) -> str:
    body = [(case.name, case_lines(cell, case, vdd), {node: probe(cell, case.name, node) for node in cell.watched})
            for case in runs]
    return spice.case_deck(f"* {cell.name} strikes at {corner}, VDD = {vdd:g} V", header, netlist, body, step, STOP)


def check_nodes(netlist: Path, cell: Cell) -> None:
    """Every node that the bench strikes or reads must be a net of the cell's subcircuit."""
    try:
        body = spice.subcircuit(netlist.read_text(errors="replace"), cell.name)
    except SpiceError as error:
        raise SpiceError(f"{netlist}: {error}") from None
    nets = set()
    for line in body:
        words = [word.lower() for word in line.split() if "=" not in word]
        # Element lines only: the name first, then nets, then a model or a value
        if words and words[0][0] in "xcrm":
            nets.update(words[1:-1])
    missing = [node for node in dict.fromkeys(cell.watched + cell.nodes + cell.stack_nodes + cell.others)
               if node not in nets]
    if missing:
        raise SpiceError(f"{netlist}: {cell.name} has no net {', '.join(missing)}")


def upset(cell: Cell, case: Case, values: dict[str, float], vdd: float) -> bool:
    """A watched node off its level at the end, or at no level."""
    _, (_, want) = before_after(cell, case)
    return any(level(values[node], vdd) != want[node] for node in cell.watched)


def simulate(cell: Cell, runs: list[Case], corner: str, header: Path, netlist: Path, vdd: float,
             folder: Path, tag: str, runner=None, step: float = STEP) -> dict[Case, bool]:
    """Decks of up to CHUNK runs, one after another; case -> upset."""
    runner = runner or run
    found = {}
    for first in range(0, len(runs), CHUNK):
        chunk = runs[first:first + CHUNK]
        name = f"{tag}_{first // CHUNK + 1}"
        print(f"{cell.bench} {corner}: {name}, {len(chunk)} runs", file=sys.stderr)
        text = runner(Path(folder) / name, deck(cell, chunk, corner, header, netlist, vdd, step), name)
        values = spice.end_values(text, [case.name for case in chunk], cell.watched)
        for case in chunk:
            found[case] = upset(cell, case, values[case.name], vdd)
            if found[case]:
                volts = " ".join(f"{node}={values[case.name][node]:.3f}" for node in cell.watched)
                print(f"{cell.bench} {corner}: {case.describe()}: upset, {volts} V", file=sys.stderr)
    return found


def bisect(runs: list[Case], simulate_round, prune: bool = True) -> dict[Case, tuple[float, float]]:
    """Bracket (low, high] of the critical charge of each run, which must flip at the ceiling, from
    STEPS halvings of (FLOOR, CEILING] on a log scale. With prune, a bracket whose low end passes the
    least high end found is left as it is, because it can no longer hold the least critical charge."""
    bounds = {case: (FLOOR, CEILING) for case in runs}
    for step in range(STEPS):
        best = min(high for _, high in bounds.values()) if prune else CEILING
        trial = {case: replace(case, charge=math.sqrt(low * high)) for case, (low, high) in bounds.items()
                 if low < best or not prune}
        flipped = simulate_round(list(trial.values()), f"bisect{step + 1}")
        for case, probe_case in trial.items():
            low, high = bounds[case]
            bounds[case] = (low, probe_case.charge) if flipped[probe_case] else (probe_case.charge, high)
    return bounds


def middle(bracket: tuple[float, float]) -> float:
    return math.sqrt(bracket[0] * bracket[1])


def least(charges, ceiling: float = CEILING) -> float:
    """The least critical charge; the ceiling where nothing flipped."""
    return min(charges, default=ceiling)


def read_pairs(path: Path, nodes: tuple[str, ...]) -> set[frozenset[str]]:
    """A committed pair list: two nodes a line, '#' starts a comment."""
    if not path.is_file():
        raise SpiceError(f"no pair list {path}")
    found = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] == words[1] or not set(words) <= set(nodes):
            raise SpiceError(f"{path}:{number}: expected two nodes of {', '.join(nodes)}: {line!r}")
        found.add(frozenset(words))
    return found


def sensitive(results: dict[Case, bool]) -> set[frozenset[str]]:
    return {frozenset(case.nodes) for case, hit in results.items() if case.kind == "pair" and hit}


def unlisted(results: dict[Case, bool], listed: set[frozenset[str]]) -> set[frozenset[str]]:
    return sensitive(results) - listed


def pairs_file(cell: Cell) -> Path:
    return ROOT / "cells" / cell.name / f"{cell.name}.pairs"


def strike(cell: Cell, corner: str, header: Path, netlist: Path, vdd: float, folder: Path, runner=None,
           prune: bool = True):
    """Every strike at the ceiling, then the bisections: (case -> upset, case -> charge bracket)."""
    def simulate_round(runs, tag):
        return simulate(cell, runs, corner, header, netlist, vdd, folder, tag, runner)

    results = simulate_round(cases(cell), "ceiling")
    singles = [case for case, hit in results.items() if case.kind == "single" and hit]
    pairs = [case for case, hit in results.items() if case.kind == "pair" and hit and cell.pairs_bisected]
    brackets = bisect(singles, simulate_round, prune) if singles else {}
    if pairs:
        brackets.update(bisect(pairs, lambda runs, tag: simulate_round(runs, "pair_" + tag), prune))
    return results, brackets


def figures(cell: Cell, results: dict[Case, bool], brackets, listed: set[frozenset[str]]) -> dict[str, float]:
    def count(kind):
        return sum(hit for case, hit in results.items() if case.kind == kind)

    def least_of(kind):
        return least(middle(bracket) for case, bracket in brackets.items() if case.kind == kind)

    found = {"single_upsets": count("single")}
    found["qcrit_min_fC" if not cell.pairs_struck else "qcrit_single_min_fC"] = least_of("single")
    if cell.pairs_struck:
        found["pair_upsets"] = count("pair")
        found["sensitive_pairs"] = len(sensitive(results))
        found["unlisted_pairs"] = len(unlisted(results, listed))
        found["other_upsets"] = count("other")
    if cell.pairs_bisected:
        found["qcrit_pair_min_fC"] = least_of("pair")
    if cell.edges:
        found["edge_strike_upsets"] = count("edge")
    return found


def measure(cell: Cell, runner=None) -> dict[str, float]:
    folder = Path(spice.bench_env("SIGNOFF_DIR"))
    corner = spice.bench_env("SIGNOFF_CORNER")
    header, netlist = spice.bench_file("SIGNOFF_HEADER"), spice.bench_file("SIGNOFF_NETLIST")
    vdd = spice.bench_vdd()
    spice.check_ports(netlist, cell.name, cell.ports)
    check_nodes(netlist, cell)
    listed = read_pairs(pairs_file(cell), cell.listable) if cell.pairs_struck else set()

    results, brackets = strike(cell, corner, header, netlist, vdd, folder, runner)
    for case, (low, high) in sorted(brackets.items(), key=lambda item: item[1]):
        print(f"{cell.bench} {corner}: {case.kind} {'+'.join(case.nodes)}, {case.phase}, stored {case.stored}: "
              f"critical charge {low:.1f} to {high:.1f} fC", file=sys.stderr)
    for pair in sorted(map(sorted, unlisted(results, listed))):
        print(f"{cell.bench} {corner}: pair {' '.join(pair)} flips and is not in {pairs_file(cell).name}",
              file=sys.stderr)
    return figures(cell, results, brackets, listed)


def main(argv: list[str]) -> int:
    if len(argv) != 1 or argv[0] not in CELLS:
        print(f"usage: strike.py CELL, one of {', '.join(CELLS)}", file=sys.stderr)
        return 2
    cell = CELLS[argv[0]]
    return bench_main(cell.bench, lambda: measure(cell))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
