"""First-order critical charge estimate"""
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import strike            # noqa: E402
from dhs import spice    # noqa: E402

NETLIST = ROOT / "build/extracted/sg13g2_dfrbp_1.spice"
CELL = strike.KIT
# The bench's stored value is the slave's (net5), so this is net2 holding 0, pushed up from VDD.
# It has the least critical charge of the slave's four cases at tt and at ss.
CASE = strike.Case("single", ("net2",), 1, "low")
CORNERS = ("tt", "ss")
TAU = strike.FALL * 1e-12

# Capacitance from the AC current at one frequency, at biases k * VDD / BIASES
FREQUENCY = 100e6
BIASES = 12
SWEEP_STEP = 0.005
ROOT_STEPS = 64

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([munpfa]?)", re.I)

FORMULA = """\
Pulse I(t) = (Q / tau) exp(-t / tau) against a constant restoring current I_r, rise time ignored.
The node moves while I(t) > I_r, until t* = tau ln(Q / (tau I_r)), and then stands
dV = (Q - tau I_r - I_r t*) / C away from its level. It flips when dV reaches the trip point of
the inverter that reads it, so Q_crit solves Q - tau I_r (1 + ln(Q / (tau I_r))) = C dV_trip, which is
Q_crit = -tau I_r W_-1(-exp(-1 - C dV_trip / (tau I_r))). No charge up to tau I_r moves the node.
I_r is taken at VDD / 2 over the whole swing, although less holds the node near its level, and a touch
of the trip point counts as a flip, although the partner must still turn before the node is pulled back.
The first raises the estimate and the second lowers it."""


def positive(**values: float) -> None:
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value!r}")


def swing(charge: float, capacitance: float, restoring: float, tau: float = TAU) -> float:
    """Greatest excursion of the node in V, for a pulse of charge in C against a constant restoring current in A."""
    positive(charge=charge, capacitance=capacitance, restoring=restoring, tau=tau)
    floor = tau * restoring
    if charge <= floor:
        return 0.0
    return (charge - floor - floor * math.log(charge / floor)) / capacitance


def flips(charge: float, capacitance: float, restoring: float, threshold: float, tau: float = TAU) -> bool:
    return swing(charge, capacitance, restoring, tau) >= threshold


def critical_charge(capacitance: float, restoring: float, threshold: float, tau: float = TAU) -> float:
    """Least charge in C whose swing reaches threshold (V)."""
    positive(capacitance=capacitance, restoring=restoring, threshold=threshold, tau=tau)
    target = capacitance * threshold / (tau * restoring)

    # Bisect x = Q / (tau I_r) on x - 1 - ln x = target, which rises from 0 at x = 1 and is passed by x = 2 + 2 target
    low, high = 1.0, 2.0 + 2.0 * target
    for _ in range(ROOT_STEPS):
        middle = (low + high) / 2
        if middle - 1 - math.log(middle) < target:
            low = middle
        else:
            high = middle
    return high * tau * restoring


def number(word: str) -> float:
    found = NUMBER.fullmatch(word)
    if not found:
        raise spice.SpiceError(f"cannot read a value from {word!r}")
    value = float(found.group(1)) * SCALE[found.group(2).lower()]
    if not (math.isfinite(value) and value > 0):
        raise spice.SpiceError(f"capacitance {word!r} is not positive")
    return value


def wiring(text: str, cell: str, net: str) -> float:
    """Sum in F of the extracted wiring capacitors (Cw lines) on net."""
    total, count = 0.0, 0
    for line in spice.subcircuit(text, cell):
        words = line.split()
        if not words or not words[0].lower().startswith("cw"):
            continue
        if len(words) != 4:
            raise spice.SpiceError(f"expected 'Cw<n> net net value': {line.strip()!r}")
        value = number(words[3])
        count += 1
        if net.lower() in (words[1].lower(), words[2].lower()):
            total += value
    if not count:
        raise spice.SpiceError(f"{cell} has no wiring capacitor (Cw line), so it is no extracted netlist")
    return total


def partner(case: strike.Case) -> str:
    node, = case.nodes
    others = [other for other in CELL.storage[case.phase] if other != node]
    if len(others) != 1:
        raise spice.SpiceError(f"{node} has no single partner in the {case.phase} latch")
    return others[0]


def head(title: str, corner: str, netlist: Path, vdd: float, inputs: dict[str, int]) -> list[str]:
    return ([f"* {CELL.name} {title} at {corner}", spice.corner_header(corner).rstrip(), f'.include "{netlist}"', "",
             f"Vvdd vdd 0 {vdd:g}", "Vvss vss 0 0"]
            + [f"V{port.lower()} {port.lower()} 0 {value * vdd:g}" for port, value in inputs.items()])


def instance(name: str, inputs: dict[str, int]) -> str:
    nets = {"VDD": "vdd", "VSS": "vss"}
    return f"X{name} " + " ".join(nets.get(port, port.lower() if port in inputs else f"{port.lower()}_{name}")
                                  for port in CELL.ports) + f" {CELL.name}"


def inputs_deck(corner: str, netlist: Path, vdd: float, case: strike.Case = CASE) -> str:
    """Restoring current at VDD / 2 and capacitance at BIASES + 1 biases, the partner held at its level."""
    node, other = case.nodes[0], partner(case)
    (inputs, levels), _ = strike.before_after(CELL, case)
    lines = head(f"{node}: restoring current and capacitance", corner, netlist, vdd, inputs)
    lines += ["", instance("restore", inputs), f"Vrestore xrestore.{node} 0 {vdd / 2:g}",
              f"Vrestore_{other} xrestore.{other} 0 {levels[other] * vdd:g}"]

    # Drive the node with AC at each bias
    for k in range(BIASES + 1):
        lines += ["", instance(f"cap{k}", inputs), f"Vcap{k} xcap{k}.{node} 0 {k * vdd / BIASES:g} AC 1",
                  f"Vcap{k}_{other} xcap{k}.{other} 0 {levels[other] * vdd:g}"]

    lines += ["", ".control", "op", "let source = -i(vrestore)", "print source",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for k in range(BIASES + 1):
        lines += [f"let cap{k} = -imag(i(vcap{k})) / (2 * pi * {FREQUENCY:g})", f"print cap{k}"]
    return "\n".join(lines + [".endc", ".end", ""])


def trip_deck(corner: str, netlist: Path, vdd: float, case: strike.Case = CASE) -> str:
    """Trip point of the inverter that reads the node: a sweep of the node with its partner free."""
    node, other = case.nodes[0], partner(case)
    (inputs, levels), _ = strike.before_after(CELL, case)
    lines = head(f"{node}: trip point", corner, netlist, vdd, inputs)
    lines += ["", instance("trip", inputs), f"Vtrip xtrip.{node} 0 {levels[node] * vdd:g}",
              "", ".control", f"dc vtrip 0 {vdd:g} {SWEEP_STEP:g}",
              f"meas dc trip when v(xtrip.{other})=v(xtrip.{node})"]
    return "\n".join(lines + [".endc", ".end", ""])


def mean(points: list[tuple[float, float]], low: float, high: float) -> float:
    """Mean over [low, high] of the piecewise-linear curve through points (ascending x)."""
    total = 0.0
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        a, b = max(x0, low), min(x1, high)
        if b > a:
            ya, yb = (y0 + (y1 - y0) * (x - x0) / (x1 - x0) for x in (a, b))
            total += (b - a) * (ya + yb) / 2
    return total / (high - low)


@dataclass(frozen=True)
class Inputs:
    corner: str
    vdd: float          # V
    held: float         # V, the node's level
    trip: float         # V
    wiring: float       # F, Cw lines
    capacitance: float  # F, charge-equivalent over held to trip
    restoring: float    # A, at VDD / 2

    @property
    def threshold(self) -> float:
        return abs(self.trip - self.held)

    @property
    def estimate(self) -> float:
        return critical_charge(self.capacitance, self.restoring, self.threshold)


def read(text: str, corner: str, vdd: float, wired: float, case: strike.Case = CASE) -> Inputs:
    """The inputs from the deck's output; a value out of its range raises."""
    (_, levels), _ = strike.before_after(CELL, case)
    held = levels[case.nodes[0]] * vdd

    # Restoring current pulls the node back to its level
    source = spice.printed(text, "source")
    restoring = source if held == 0 else -source
    if restoring <= 0:
        raise spice.SpiceError(f"{corner}: {case.nodes[0]} at VDD / 2 is not pulled back to {held:g} V "
                               f"({restoring:.3g} A)")

    trip = spice.printed(text, "trip")
    if not 0 < trip < vdd:
        raise spice.SpiceError(f"{corner}: trip point {trip:g} V is outside the supply")

    # Average the capacitance over the node's swing
    points = [(k * vdd / BIASES, spice.printed(text, f"cap{k}")) for k in range(BIASES + 1)]
    capacitance = mean(points, min(held, trip), max(held, trip))
    if capacitance <= wired:
        raise spice.SpiceError(f"{corner}: capacitance {capacitance:.3g} F is no more than its wiring {wired:.3g} F")
    return Inputs(corner, vdd, held, trip, wired, capacitance, restoring)


def measure(corner: str, folder: Path, netlist: Path, case: strike.Case = CASE) -> Inputs:
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise spice.SpiceError(f"no netlist {netlist}")
    spice.check_ports(netlist, CELL.name, CELL.ports)
    strike.check_nodes(netlist, CELL)
    wired = wiring(netlist.read_text(errors="replace"), CELL.name, case.nodes[0])
    if corner not in spice.CORNERS:
        raise spice.SpiceError(f"unknown corner {corner!r}")
    vdd = spice.CORNERS[corner][0]

    print(f"qcrit_estimate {corner}: restoring current, trip point and capacitance of {case.nodes[0]}",
          file=sys.stderr)
    text = spice.run(Path(folder) / f"inputs_{corner}", inputs_deck(corner, netlist, vdd, case), "inputs")
    text += spice.run(Path(folder) / f"trip_{corner}", trip_deck(corner, netlist, vdd, case), "trip")
    return read(text, corner, vdd, wired, case)


def bisected(corner: str, folder: Path, netlist: Path, case: strike.Case = CASE) -> tuple[float, float]:
    """The strike bench's bracket (low, high] in C for the case alone."""
    folder = Path(folder).resolve() / f"strike_{corner}"
    header = spice.header_file(corner, folder)
    vdd = spice.CORNERS[corner][0]

    def simulate_round(runs, tag):
        return strike.simulate(CELL, runs, corner, header, Path(netlist).resolve(), vdd, folder, tag)

    low, high = strike.bisect([case], simulate_round)[case]
    if high >= strike.CEILING:
        raise spice.SpiceError(f"{corner}: {case.describe()} never flipped")
    return low * 1e-15, high * 1e-15


def main(argv: list[str]) -> int:
    if len(argv) not in (1, 2):
        print(f"usage: qcrit_estimate.py RUN_FOLDER [NETLIST], NETLIST by default {NETLIST.relative_to(ROOT)}",
              file=sys.stderr)
        return 2
    folder = Path(argv[0])
    netlist = Path(argv[1]) if len(argv) == 2 else NETLIST
    node = CASE.nodes[0]
    (port_levels, levels), _ = strike.before_after(CELL, CASE)
    ports = ", ".join(f"{port} = {value}" for port, value in port_levels.items())
    print(FORMULA)
    print(f"\n{CELL.name} {node} holding {levels[node]} ({ports}), pushed towards {1 - levels[node]}, "
          f"tau = {TAU * 1e12:g} ps\n")
    print("| corner | VDD (V) | C wiring (fF) | C devices (fF) | C (fF) | trip (V) | I_r (uA) | tau I_r (fC) "
          "| estimate (fC) | bisected (fC) | estimate / bisected |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    try:
        for corner in CORNERS:
            inputs = measure(corner, folder, netlist)
            low, high = bisected(corner, folder, netlist)
            estimate = inputs.estimate
            print(f"| {corner} | {inputs.vdd:.2f} | {inputs.wiring * 1e15:.3f} "
                  f"| {(inputs.capacitance - inputs.wiring) * 1e15:.3f} | {inputs.capacitance * 1e15:.3f} "
                  f"| {inputs.trip:.3f} | {inputs.restoring * 1e6:.1f} | {TAU * inputs.restoring * 1e15:.2f} "
                  f"| {estimate * 1e15:.2f} | {low * 1e15:.2f} to {high * 1e15:.2f} "
                  f"| {estimate / high:.2f} to {estimate / low:.2f} |", flush=True)
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"qcrit_estimate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
