"""Clock driver study"""
from __future__ import annotations

import datetime
import multiprocessing
import pickle
import re
import tomllib
import sys
import time
from array import array
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from dhs import spice  # noqa: E402
from dhs.spice import SpiceError  # noqa: E402
from dhs.waves import Waves, charge, first_crossing, peak, value_at, window  # noqa: E402

CDL = ROOT / "cells/dhs_clkdrv_sp/dhs_clkdrv_sp.cdl"
FLOP = ROOT / "build/extracted/dhs_dffr_dice.spice"
FLOP_PORTS = ("D", "CK0", "CK0_N", "CK1", "CK1_N", "RESET0_B", "RESET1_B", "Q", "VDD", "VSS")
BUILD = ROOT / "build/clock-driver"
REPORT = ROOT / "reports/clock-driver.md"
COMMAND = "make clock-driver"

CORNERS = ("tt", "ss", "ff")
RECYCLING = (True, False)
SKEWS = (0, 30, -30)
WORKERS = 4

# Load, in fF
FLOPS = 8
TRACK = 10.0
Q_LOAD = 10.0

# Stimulus, in ns
STEP = 0.002
# A deck that stops with "Timestep too small" runs once more with this largest step. At 2 ps the ff race
# deck of a 4 ns period stopped at a CLK breakpoint, the same with Gear, itl4, abstol or rshunt, so a
# time point landing next to the breakpoint is the likely cause and another step moves it.
RETRY_STEP = 0.00173
EDGE = 0.05
ENABLE = 0.3
RESET_END = 0.6
START = 1.5
PERIOD = 6.0
CYCLES = 6
STOP = START + CYCLES * PERIOD + 0.1

# D changes this long before a rising CLK edge in the write run, in ns
LEAD = 0.5
# Charge window around a CLK crossing, in ns
BEFORE = 0.1
AFTER = 1.4
# Q must hold from this long before the falling CLK edge until the next rising one, in ns
SETTLED = 0.2
# The last rising-edge change lands this long after the latest CK crossing, in ns
PAST_CROSSING = 0.02

# The measured cycle: every flop writes a 1 over a 0 at its rising edge
MEASURED = 1
# D at each rising edge of the write run, a string a flop
WRITES = ("010101", "011010", "010010", "010100", "010110", "010101", "011010", "010110")

# Race run: D changes in the window at these falling and rising edges
FALLING_TESTS = (0, 2, 4)
RISING_TESTS = (1, 3, 5)
# Before this rising edge D is inverted in the low phase, so every flop sees both polarities
FLIP = 4

SWITCHES = ("XMSWN0", "XMSWP0", "XMSWN1", "XMSWP1")
COPY1_INPUT = ("XMG1N", "XMG1P")


@dataclass(frozen=True)
class Variant:
    corner: str
    recycling: bool
    skew: int

    @property
    def name(self) -> str:
        return f"{self.corner}_{'rec' if self.recycling else 'norec'}_{'p' if self.skew >= 0 else 'm'}{abs(self.skew)}"


# ---- Netlist

def driver_text(cdl: str, recycling: bool) -> str:
    """The driver as an ngspice subcircuit with copy 1's CLK input stage on a port of its own (CLK1),
    and without the four switch devices when recycling is off."""
    text = spice.schematic_text(cdl)
    header = re.compile(r"^(\.subckt\s+dhs_clkdrv_sp\s+CLK)(\s)", re.I | re.M)
    if len(header.findall(text)) != 1:
        raise SpiceError("the driver's CDL has no single '.SUBCKT dhs_clkdrv_sp CLK ...' line")
    text = header.sub(r"\1 CLK1\2", text)

    lines, renamed, removed = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        name = words[0].upper() if words else ""
        if name in COPY1_INPUT:
            if words[2].upper() != "CLK":
                raise SpiceError(f"{name} has gate {words[2]}, expected CLK")
            words[2] = "CLK1"
            line = " ".join(words)
            renamed += 1
        if name in SWITCHES and not recycling:
            removed += 1
            continue
        lines.append(line)
    if renamed != len(COPY1_INPUT):
        raise SpiceError(f"found {renamed} of the devices {', '.join(COPY1_INPUT)}")
    found = sum(1 for line in lines if line.split()[:1] and line.split()[0].upper() in SWITCHES)
    if found + removed != len(SWITCHES):
        raise SpiceError(f"found {found + removed} of the switch devices {', '.join(SWITCHES)}")
    return "\n".join(lines) + "\n"


def pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.4f}n {v:g}" for t, v in points) + ")"


def steps(vdd: float, initial: int, changes: list[tuple[float, int]]) -> str:
    """A PWL that starts at a level and moves to each new level at a time (ns) with an EDGE ramp centred on it."""
    points = [(0.0, initial * vdd)]
    level = initial
    for moment, value in sorted(changes):
        if value == level:
            continue
        points += [(moment - EDGE / 2, level * vdd), (moment + EDGE / 2, value * vdd)]
        level = value
    return pwl(points)


def rising(cycle: int) -> float:
    """The 50 % crossing of CLK at a rising edge, in ns."""
    return START + cycle * PERIOD + EDGE / 2


def falling(cycle: int) -> float:
    return rising(cycle) + PERIOD / 2


def deck(variant: Variant, driver: Path, data: list[str], waves: str, step: float = STEP) -> str:
    vdd = spice.CORNERS[variant.corner][0]
    high = PERIOD / 2 - EDGE
    lines = [f"* clock driver study {variant.name}", spice.corner_header(variant.corner),
             f'.include "{driver}"', f'.include "{FLOP}"', "",
             f"VDRV vdd_drv 0 {vdd:g}", f"VFLOP vdd_flop 0 {vdd:g}",
             f"VCLK clk 0 PULSE(0 {vdd:g} {START:g}n {EDGE:g}n {EDGE:g}n {high:g}n {PERIOD:g}n)",
             f"VCLK1 clk1 0 PULSE(0 {vdd:g} {START + variant.skew / 1000:g}n {EDGE:g}n {EDGE:g}n {high:g}n "
             f"{PERIOD:g}n)",
             f"VEN en 0 {steps(vdd, 0, [(ENABLE, 1)])}",
             f"VRST rst_b 0 {steps(vdd, 0, [(RESET_END, 1)])}",
             "XD clk clk1 en en ck0 ck0_n ck1 ck1_n g0 g0_n g1 g1_n vdd_drv 0 dhs_clkdrv_sp"]
    for net in ("ck0", "ck0_n", "ck1", "ck1_n"):
        lines.append(f"C{net} {net} 0 {TRACK:g}f")
    for flop, source in enumerate(data):
        lines += [f"VD{flop} d{flop} 0 {source}",
                  f"XF{flop} d{flop} ck0 ck0_n ck1 ck1_n rst_b rst_b q{flop} vdd_flop 0 dhs_dffr_dice",
                  f"CQ{flop} q{flop} 0 {Q_LOAD:g}f"]
    probes = ["v(clk)", "v(clk1)", "v(ck0)", "v(ck0_n)", "v(ck1)", "v(ck1_n)", "v(xd.s0)", "v(xd.s1)",
              "i(vdrv)", "i(vflop)"] + [f"v(d{i})" for i in range(len(data))] + [f"v(q{i})" for i in range(len(data))]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"tran {step:g}n {STOP:g}n 0 {step:g}n", f"wrdata {waves} " + " ".join(probes), ".endc", ".end", ""]
    return "\n".join(lines)


def write_data(vdd: float) -> list[str]:
    """D sources of the write run: each flop's next value is set after the falling edge's charge window."""
    sources = []
    for pattern in WRITES:
        changes = [(rising(cycle) - LEAD, int(bit)) for cycle, bit in enumerate(pattern)]
        sources.append(steps(vdd, 0, changes))
    return sources


# ---- Waveforms

def worst(gaps: list[float]) -> float:
    """The gap of largest magnitude, with its sign; on a tie, the positive one."""
    if not gaps:
        raise SpiceError("no gap to judge")
    return max(gaps, key=lambda gap: (abs(gap), gap))


def held(times, values, start: float, stop: float, vdd: float) -> int | None:
    """The level that values keep for the whole of [start, stop], or None when they leave it."""
    levels = {spice.level(values[i], vdd) for i in window(times, start, stop)}
    return levels.pop() if len(levels) == 1 and None not in levels else None


# ---- Edges

@dataclass
class Edge:
    """One CLK edge of one copy, times in s from the CLK crossing."""
    clock: float
    phase: float
    complement: float
    open: float
    close: float
    join: tuple[float, float]

    @property
    def gap(self) -> float:
        return self.complement - self.phase


def edges(waves: Waves, vdd: float, copy: int, cycle: int, rise: bool) -> Edge:
    t = waves.time
    clock = (rising(cycle) if rise else falling(cycle)) * 1e-9
    stop = clock + PERIOD / 2 * 1e-9 - 0.3e-9
    phase = first_crossing(t, waves[f"v(ck{copy})"], vdd / 2, rise, clock - 0.1e-9, stop, f"CK{copy}")
    complement = first_crossing(t, waves[f"v(ck{copy}_n)"], vdd / 2, not rise, clock - 0.1e-9, stop,
                                f"CK{copy}_N")
    opened = first_crossing(t, waves[f"v(xd.s{copy})"], vdd / 2, True, clock - 0.1e-9, stop, f"S{copy}")
    closed = first_crossing(t, waves[f"v(xd.s{copy})"], vdd / 2, False, opened, stop, f"S{copy}")
    join = (value_at(t, waves[f"v(ck{copy})"], closed), value_at(t, waves[f"v(ck{copy}_n)"], closed))
    return Edge(clock, phase - clock, complement - clock, opened - clock, closed - clock, join)


PROBES = ["v(ck0)", "v(ck0_n)", "v(ck1)", "v(ck1_n)", "v(xd.s0)", "v(xd.s1)", "i(vdrv)", "i(vflop)"]


def measure(waves: Waves, vdd: float) -> dict:
    """Every figure of one run, times in ps, charge in fC and current in mA."""
    t = waves.time
    driver = array("d", (-i for i in waves["i(vdrv)"]))
    flops = array("d", (-i for i in waves["i(vflop)"]))

    # Time every edge of both copies, then integrate the measured cycle
    found = {"edges": {(copy, cycle, rise): edges(waves, vdd, copy, cycle, rise)
                       for copy in (0, 1) for cycle in range(CYCLES) for rise in (True, False)}}
    for rise in (True, False):
        clock = (rising(MEASURED) if rise else falling(MEASURED)) * 1e-9
        start, stop = clock - BEFORE * 1e-9, clock + AFTER * 1e-9
        key = "rise" if rise else "fall"
        found[f"driver_charge_{key}"] = charge(t, driver, start, stop) * 1e15
        found[f"driver_peak_{key}"] = peak(t, driver, start, stop) * 1e3
        found[f"flop_charge_{key}"] = charge(t, flops, start, stop) * 1e15
        found[f"flop_peak_{key}"] = peak(t, flops, start, stop) * 1e3
    return found


def q_level(waves: Waves, flop: int, cycle: int, vdd: float, until_falling: bool = False) -> int | None:
    """Q after a rising edge: the level it keeps from just before the falling edge to the next rising edge
    (or only to the falling edge)."""
    start = (falling(cycle) - SETTLED) * 1e-9
    stop = (falling(cycle) if until_falling else rising(cycle + 1)) * 1e-9
    return held(waves.time, waves[f"v(q{flop})"], start, stop, vdd)


def missed_writes(waves: Waves, vdd: float, patterns=WRITES) -> list[tuple[int, int]]:
    """(flop, cycle) of every rising edge after which Q does not hold the D it was given."""
    return [(flop, cycle) for flop, pattern in enumerate(patterns) for cycle, bit in enumerate(pattern)
            if q_level(waves, flop, cycle, vdd) != int(bit)]


# ---- Race run

@dataclass(frozen=True)
class Change:
    flop: int
    cycle: int
    rise: bool
    moment: float      # ns
    before: int
    after: int
    offset: float = 0.0    # ps from the latest CK crossing, rising edges only


def race_plan(window_times: dict) -> list[Change]:
    """D changes inside the windows of the write run: spread over the flops and over the test edges."""
    plan = []
    rise_open, rise_cross = window_times["rise_open"], window_times["rise_cross"]
    fall_open, fall_close = window_times["fall_open"], window_times["fall_close"]
    rise_span = max(window_times["rise_close"], rise_cross) + PAST_CROSSING - rise_open
    slots = FLOPS * len(RISING_TESTS)
    for flop in range(FLOPS):
        value = 1
        plan.append(Change(flop, -1, False, rising(0) - LEAD, 0, value))
        for cycle in range(CYCLES):
            if cycle == FLIP:
                plan.append(Change(flop, cycle - 1, False, rising(cycle) - LEAD, value, 1 - value))
                value = 1 - value
            if cycle in RISING_TESTS:
                slot = (flop * len(RISING_TESTS) + RISING_TESTS.index(cycle)) / (slots - 1)
                moment = rising(cycle) + rise_open + rise_span * slot
                offset = (rise_open + rise_span * slot - rise_cross) * 1000
                plan.append(Change(flop, cycle, True, moment, value, 1 - value, offset))
                value = 1 - value
            if cycle in FALLING_TESTS:
                slot = (flop * len(FALLING_TESTS) + FALLING_TESTS.index(cycle) + 0.5) / (FLOPS * len(FALLING_TESTS))
                moment = falling(cycle) + fall_open + (fall_close - fall_open) * slot
                plan.append(Change(flop, cycle, False, moment, value, 1 - value))
                value = 1 - value
    return plan


def race_data(vdd: float, plan: list[Change]) -> list[str]:
    return [steps(vdd, 0, [(c.moment, c.after) for c in plan if c.flop == flop]) for flop in range(FLOPS)]


def expected_q(plan: list[Change], flop: int, cycle: int) -> int:
    """D at a rising edge, before a change inside its window."""
    moment = rising(cycle) - LEAD + 0.01
    value = 0
    for change in sorted((c for c in plan if c.flop == flop), key=lambda c: c.moment):
        if change.moment <= moment:
            value = change.after
    return value


def judge_races(waves: Waves, vdd: float, plan: list[Change]) -> dict:
    """Verdicts of the race run: rising-edge outcomes, races and writes missed at the plain edges."""
    races, outcomes, misses = [], [], []
    for change in plan:
        if change.rise:
            level = q_level(waves, change.flop, change.cycle, vdd)
            outcome = "old" if level == change.before else "new" if level == change.after else "none"
            outcomes.append((change, outcome))
            if outcome == "none" or (outcome == "new" and change.offset >= 0):
                races.append((change, outcome))
        elif change.cycle in FALLING_TESTS:
            # The edge before must have written, then Q holds through the falling edge
            if q_level(waves, change.flop, change.cycle, vdd, until_falling=True) != change.before:
                misses.append((change.flop, change.cycle))
            elif q_level(waves, change.flop, change.cycle, vdd) != change.before:
                races.append((change, "changed"))
    tested = {(change.flop, change.cycle) for change in plan if change.cycle in FALLING_TESTS + RISING_TESTS}
    for flop in range(FLOPS):
        for cycle in range(CYCLES):
            if (flop, cycle) not in tested and q_level(waves, flop, cycle, vdd) != expected_q(plan, flop, cycle):
                misses.append((flop, cycle))
    return {"races": races, "outcomes": outcomes, "misses": misses}


# ---- Runs

_folder: Path | None = None


def claim(numbers) -> None:
    """Give this pool worker a run folder of its own."""
    global _folder
    _folder = BUILD / f"worker{numbers.get()}"


def simulate(variant: Variant, kind: str, data: list[str]) -> tuple[Waves, float]:
    folder = _folder or BUILD / "worker0"
    folder.mkdir(parents=True, exist_ok=True)
    name = f"{variant.name}_{kind}"

    # Write this variant's driver and run the deck
    driver = folder / f"driver_{'rec' if variant.recycling else 'norec'}.spice"
    driver.write_text(f"* dhs_clkdrv_sp for the clock driver study, CLK1 split off\n"
                      + driver_text(CDL.read_text(), variant.recycling))
    waves = folder / f"{name}.txt"
    began = time.monotonic()
    for step in (STEP, RETRY_STEP):
        waves.unlink(missing_ok=True)
        try:
            spice.run(folder, deck(variant, driver, data, waves.name, step), name)
            break
        except SpiceError as error:
            if step == RETRY_STEP or "timestep too small" not in str(error).lower():
                raise
            print(f"clock driver: {name} stopped at a {step * 1000:g} ps step, running it again at "
                  f"{RETRY_STEP * 1000:g} ps: {error}", file=sys.stderr, flush=True)
    print(f"clock driver: {name} ran in {time.monotonic() - began:.0f} s", file=sys.stderr, flush=True)

    # Read the waves back, refusing a short or garbled file
    names = PROBES + [f"v(q{i})" for i in range(FLOPS)]
    return Waves(waves, names), step


def write_run(variant: Variant):
    """(variant, figures, None), or (variant, None, message) when the deck fails."""
    try:
        vdd = spice.CORNERS[variant.corner][0]
        waves, step = simulate(variant, "write", write_data(vdd))
        found = measure(waves, vdd)
        found["misses"] = missed_writes(waves, vdd)
        found["step"] = step
    except (SpiceError, OSError, ValueError) as error:
        print(f"clock driver: {variant.name}_write failed: {error}", file=sys.stderr, flush=True)
        return variant, None, str(error)
    return variant, found, None


def window_times(found: dict) -> dict[str, float]:
    """Offsets of the windows from the CLK crossing (ns), over both copies and every cycle."""
    edges_found = found["edges"]
    rise = [e for (copy, cycle, r), e in edges_found.items() if r]
    fall = [e for (copy, cycle, r), e in edges_found.items() if not r]
    return {"rise_open": min(e.open for e in rise) * 1e9,
            "rise_cross": max(max(e.phase, e.complement) for e in rise) * 1e9,
            "rise_close": max(e.close for e in rise) * 1e9,
            "fall_open": min(e.open for e in fall) * 1e9,
            "fall_close": max(e.close for e in fall) * 1e9}


def race_run(job):
    variant, times = job
    try:
        vdd = spice.CORNERS[variant.corner][0]
        plan = race_plan(times)
        waves, step = simulate(variant, "race", race_data(vdd, plan))
        judged = judge_races(waves, vdd, plan)
        judged["step"] = step
    except (SpiceError, OSError, ValueError) as error:
        print(f"clock driver: {variant.name}_race failed: {error}", file=sys.stderr, flush=True)
        return variant, None, str(error)
    return variant, judged, None


# ---- Report

def variants(corner: str) -> list[Variant]:
    return [Variant(corner, True, 0), Variant(corner, False, 0)] + [
        Variant(corner, True, skew) for skew in SKEWS if skew]


def label(variant: Variant) -> str:
    text = "recycling" if variant.recycling else "no recycling"
    return text + (f", copy 1 {variant.skew:+d} ps" if variant.skew else "")


def ps(value: float) -> str:
    return f"{value * 1e12:+.1f}"


def gaps_text(edges_found: dict, copy: int, rise: bool) -> str:
    return ps(worst([e.gap for (k, cycle, r), e in edges_found.items() if k == copy and r == rise]))


def copy_skew(edges_found: dict, rise: bool) -> float:
    return worst([edges_found[(0, cycle, rise)].phase - edges_found[(1, cycle, rise)].phase
                  for cycle in range(CYCLES)])


MISSING = "not simulated"


def shown(data, text) -> str:
    return MISSING if data is None else text(data)


def figure_rows(found: dict | None, race: dict | None) -> list[tuple[str, str]]:
    """Rows of one variant's column; a run that failed reads 'not simulated', never a number."""
    def edge_of(copy, rise):
        return lambda f: f["edges"][(copy, MEASURED, rise)]

    def direction(rise):
        return "rising" if rise else "falling"

    rows = [("crossing skew, worst (ps)", shown(found, lambda f: ps(worst_gap(f))))]
    for copy in (0, 1):
        for rise in (True, False):
            rows.append((f"crossing skew, copy {copy}, CLK {direction(rise)} (ps)",
                         shown(found, lambda f, copy=copy, rise=rise: gaps_text(f["edges"], copy, rise))))
    for rise in (True, False):
        rows.append((f"CK0 − CK1, CLK {direction(rise)} (ps)",
                     shown(found, lambda f, rise=rise: ps(copy_skew(f["edges"], rise)))))
    for rise in (True, False):
        rows.append((f"CLK to CK0, {direction(rise)} (ps)",
                     shown(found, lambda f, rise=rise: f"{edge_of(0, rise)(f).phase * 1e12:.0f}")))
    for rise in (True, False):
        rows.append((f"S0 high, CLK {direction(rise)} (ps from CLK)",
                     shown(found, lambda f, rise=rise: f"{edge_of(0, rise)(f).open * 1e12:.0f} to "
                                                       f"{edge_of(0, rise)(f).close * 1e12:.0f}")))
    for copy in (0, 1):
        for rise in (True, False):
            rows.append((f"CK{copy} / CK{copy}_N at S{copy} fall, CLK {direction(rise)} (V)",
                         shown(found, lambda f, copy=copy, rise=rise: "{:.2f} / {:.2f}".format(
                             *edge_of(copy, rise)(f).join))))
    for part, title in (("driver", "driver"), ("flop", "flops")):
        for key, rise in (("rise", True), ("fall", False)):
            rows.append((f"{title} charge, CLK {direction(rise)} (fC)",
                         shown(found, lambda f, name=f"{part}_charge_{key}": f"{f[name]:.0f}")))
            rows.append((f"{title} peak, CLK {direction(rise)} (mA)",
                         shown(found, lambda f, name=f"{part}_peak_{key}": f"{f[name]:.2f}")))
    rows += [
        ("lost writes, write run", shown(found, lambda f: f"{len(f['misses'])} of {FLOPS * CYCLES}")),
        ("lost writes, race run", shown(race, lambda r: f"{len(r['misses'])}")),
        ("races at the falling edge",
         shown(race, lambda r: f"{sum(1 for c, _ in r['races'] if not c.rise)} of {FLOPS * len(FALLING_TESTS)}")),
        ("rising-edge changes giving old / new D",
         shown(race, lambda r: "{} / {}".format(*(sum(1 for _, o in r["outcomes"] if o == kind)
                                                  for kind in ("old", "new"))))),
        ("races at the rising edge (new D after the crossing, or no level)",
         shown(race, lambda r: f"{sum(1 for c, _ in r['races'] if c.rise)} of {len(r['outcomes'])} "
                               f"({sum(1 for c, _ in r['outcomes'] if c.offset >= 0)} after the crossing)")),
    ]
    return rows


def worst_gap(found: dict) -> float:
    return worst([e.gap for e in found["edges"].values()])


def table(header: list[str], rows: list[list[str]], numeric_from: int = 1) -> list[str]:
    lines = ["| " + " | ".join(header) + " |",
             "|" + "---|" * numeric_from + "---:|" * (len(header) - numeric_from)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def corner_table(corner: str, results: dict) -> list[str]:
    chosen = variants(corner)
    columns = [figure_rows(results.get(v, {}).get("write"), results.get(v, {}).get("race")) for v in chosen]
    rows = [[name] + [column[index][1] for column in columns] for index, (name, _) in enumerate(columns[0])]
    return table(["figure"] + [label(v) for v in chosen], rows)


def summary_table(results: dict) -> list[str]:
    """One row a variant: the figures that have a bound or a verdict."""
    rows = []
    for corner in CORNERS:
        for variant in variants(corner):
            found = results.get(variant, {}).get("write")
            race = results.get(variant, {}).get("race")
            rows.append([
                corner, label(variant),
                shown(found, lambda f: ps(worst_gap(f))),
                shown(found, lambda f: f"{ps(copy_skew(f['edges'], True))} / {ps(copy_skew(f['edges'], False))}"),
                shown(found, lambda f: f"{f['driver_charge_rise']:.0f} / {f['driver_charge_fall']:.0f}"),
                shown(found, lambda f: f"{f['driver_peak_rise']:.2f} / {f['driver_peak_fall']:.2f}"),
                shown(found, lambda f: str(len(f["misses"]))) + " / " + shown(race, lambda r: str(len(r["misses"]))),
                shown(race, lambda r: str(len(r["races"]))),
            ])
    return table(["corner", "variant", "worst crossing skew (ps)", "CK0 − CK1, rising / falling (ps)",
                  "driver charge, rising / falling (fC)", "driver peak, rising / falling (mA)",
                  "lost writes, write / race run", "races"], rows, numeric_from=2)


def outcome_table(variant_of, results: dict) -> list[str]:
    """Per flop and corner: each rising-edge change, its offset from the crossing and what Q took."""
    rows = []
    for flop in range(FLOPS):
        cells = []
        for corner in CORNERS:
            race = results.get(variant_of(corner), {}).get("race")
            cells.append(shown(race, lambda r: ", ".join(f"{c.offset:+.0f} {outcome}" for c, outcome
                                                         in r["outcomes"] if c.flop == flop)))
        rows.append([str(flop)] + cells)
    return table(["flop", *CORNERS], rows, numeric_from=len(CORNERS) + 1)


def race_lines(results: dict) -> list[str]:
    lines = []
    for corner in CORNERS:
        for variant in variants(corner):
            race = results.get(variant, {}).get("race")
            for change, outcome in race["races"] if race else []:
                edge = "rising" if change.rise else "falling"
                lines.append(f"- {corner}, {label(variant)}: flop {change.flop}, {edge} edge of cycle "
                             f"{change.cycle}, D {change.before} to {change.after} at {change.moment:.3f} ns, "
                             f"Q {outcome}.")
    return lines or ["No simulated race run raced."]


def bound(path: Path, name: str, key: str = "max") -> float:
    """A row's bound from a limits file of the specification."""
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
        return float(next(row[key] for row in rows if row.get("name") == name))
    except (OSError, tomllib.TOMLDecodeError, StopIteration, KeyError, ValueError) as error:
        raise SpiceError(f"cannot read the row {name} from {path}: {error!r}") from None


def skew_limit() -> float:
    """The locked bound of the crossing skew, in ps."""
    return bound(ROOT / "signoff/dhs.limits.toml", "clock_phase_skew")


def budgets() -> dict[str, float]:
    """The driver's share of the bank's charge (fC) and peak (mA) per edge."""
    path = ROOT / "signoff/dhs.toml"
    return {key: bound(path, f"clkdrv_{key}") for key in ("charge_rise", "charge_fall", "peak_rise", "peak_fall")}


def skew_summary(results: dict) -> str:
    limit = skew_limit()
    parts, over = [], []
    for corner in CORNERS:
        for recycling in RECYCLING:
            found = results.get(Variant(corner, recycling, 0), {}).get("write")
            kind = "with" if recycling else "without"
            if found is None:
                parts.append(f"{corner} {kind} recycling was not simulated")
                continue
            gap = worst_gap(found)
            parts.append(f"{ps(gap)} ps at {corner} {kind} recycling")
            if abs(gap) * 1e12 > limit:
                over.append(f"{corner} {kind} recycling")
    verdict = (f"It exceeds that limit at {', '.join(over)}." if over
               else "It stays within that limit in every simulated run.")
    return (f"With both copies on the same CLK, the worst crossing skew is {', '.join(parts)}. The locked "
            f"specification row `clock_phase_skew` limits it to {limit:g} ps in magnitude. {verdict} A negative "
            "skew means that CK_k_N crosses before CK_k. Note that `signoff` judges that row on its own bench, "
            "and these figures come from the driver's schematic.")


def charge_summary(results: dict) -> str:
    share = budgets()
    parts, over = [], False
    for corner in CORNERS:
        cells = []
        for recycling in RECYCLING:
            found = results.get(Variant(corner, recycling, 0), {}).get("write")
            kind = "with" if recycling else "without"
            if found is None:
                cells.append(f"{kind} recycling {MISSING}")
                continue
            rise, fall = found["driver_charge_rise"], found["driver_charge_fall"]
            cells.append(f"{rise:.0f} / {fall:.0f} fC {kind} recycling")
            over |= rise > share["charge_rise"] or fall > share["charge_fall"]
        parts.append(f"{' and '.join(cells)} at {corner}")
    verdict = ("The charge exceeds that share. Most of it goes into the phase nets, because" if over
               else "The charge stays within that share, although")
    return (f"The driver's share of the bank's charge budget is {share['charge_rise']:g} fC on a rising CLK edge "
            f"and {share['charge_fall']:g} fC on a falling one. That share is the two phase nets that rise at "
            "each edge, recycled (100 fC), plus the driver's own stages (40 fC rising, 19 fC falling). The "
            f"driver draws (rising / falling) {'; '.join(parts)}. {verdict} each phase pin of the extracted "
            "flop is about 13.3 fF with its complement swinging (architecture, section 7a). The flop's phase "
            "pins are heavier than the 9 fF a pin that the budget allows, so this load does not show whether "
            f"the driver meets its share. The project rows also bound the driver's peak at {share['peak_rise']:g} "
            f"mA rising and {share['peak_fall']:g} mA falling.")


def retry_text(results: dict) -> str:
    again = sorted(f"`{variant.name}_{kind}`" for variant, runs in results.items() for kind, run in runs.items()
                   if run is not None and run.get("step", STEP) != STEP)
    rule = (f"A deck that stops with \"Timestep too small\" is run once more with a largest step of "
            f"{RETRY_STEP * 1000:g} ps. With a 4 ns period, the ff race deck stopped at the start of a falling "
            "CLK edge, at the same time point with Gear integration, more iterations, a looser current "
            "tolerance or shunt resistors, so a time point landing next to that breakpoint is the likely "
            "cause.")
    if not again:
        return rule + " No deck of this run needed it."
    return rule + f" {' and '.join(again)} ran at {RETRY_STEP * 1000:g} ps."


def failure_lines(failed: dict) -> list[str]:
    if not failed:
        return []
    return ["## Decks not simulated", "",
            f"The following {len(failed)} decks did not finish, and their cells above read \"{MISSING}\". The "
            "study exits with an error whenever this section is present.", "",
            *table(["deck", "ngspice"], [[f"`{name}`", message.replace("|", "/")]
                                         for name, message in sorted(failed.items())], numeric_from=2), ""]


def report(results: dict, failed: dict, minutes: float, stamp: tuple[str, str]) -> str:
    decks = 2 * len(results)
    lines = [
        f"<!-- Generated by benches/clock_driver_study.py (`{COMMAND}`) on {stamp[0]} "
        f"at commit {stamp[1]}. -->",
        "# Clock driver study",
        "",
        "`dhs_clkdrv_sp` drives two copies of the split clock phases (CK0 and CK0_N, CK1 and CK1_N). At every "
        "edge of a copy its window signal S_k rises, the phase drivers let go and a switch joins CK_k and "
        "CK_k_N, so part of the charge of the falling net goes to the rising one. When S_k falls, the drivers "
        "take the two nets apart. This study simulates the driver's schematic with the load of a bank and "
        "reports its crossing skew, its supply charge and whether the flops write and hold correctly while "
        "their phases are joined.",
        "",
    ]
    if failed:
        lines += [f"{len(failed)} of the {decks} decks were not simulated. They are listed under Decks not "
                  "simulated, and their figures read \"not simulated\".", ""]
    lines += [
        "## Testbench",
        "",
        "The driver is the schematic CDL, converted to the kit's subcircuits. Its load is eight extracted "
        "`dhs_dffr_dice` (the netlist of the last landing that `signoff extract` writes) with 10 fF of track "
        "on each of CK0, CK0_N, CK1 and CK1_N and 10 fF on each Q.",
        "",
        f"The driver has its own supply source and the eight flops share another. CLK has {EDGE * 1000:.0f} ps "
        f"edges and a period of {PERIOD:g} ns. EN0 and EN1 rise together at {ENABLE:g} ns, and the flops are "
        f"cleared until {RESET_END:g} ns. Every D source moves with a {EDGE * 1000:.0f} ps ramp. Every deck "
        f"runs {CYCLES} clock cycles ({STOP:g} ns) in ngspice with one thread, the default trapezoidal "
        f"integration and a largest time step of {STEP * 1000:g} ps. {retry_text(results)} The models are the "
        "kit's PSP models at "
        + ", ".join(f"{corner} ({vdd:.2f} V, {temp:g} C)" for corner, (vdd, temp) in
                    ((c, spice.CORNERS[c]) for c in CORNERS)) + ".",
        "",
        "Each corner has four variants:",
        "",
        "- recycling, with the CDL as it is",
        "- no recycling, with the same netlist less the switch devices MSWN0, MSWP0, MSWN1 and MSWP1 (the phase "
        "drivers still let go while S_k is high, but nothing joins the phases)",
        f"- copy 1 +{max(SKEWS)} ps and copy 1 {min(SKEWS)} ps, with recycling.",
        "",
        "For the copy skew, the gate net CLK of copy 1's first inverter (MG1N and MG1P) is renamed to a new "
        "port CLK1 in the study's copy of the netlist. CLK1 is fed from a source of its own, delayed or "
        f"advanced by {max(SKEWS)} ps against CLK. Every variant runs twice, as a write run and a race run.",
        "",
        "## Figures",
        "",
        "The crossing skew of a copy at an edge is the time of the 50 % crossing of CK_k_N minus that of CK_k, "
        "so a positive skew means that CK_k_N crosses later, as the `clkdrv` bench reads it. The worst skew is the one of largest magnitude over "
        "both CLK edges, both copies and every cycle, with its sign. CK0 − CK1 is the gap between the 50 % "
        "crossings of CK0 and CK1 at the same edge, worst over the cycles. CLK to CK0 runs from the 50 % "
        "crossing of CLK to that of CK0. The S0 window runs between the 50 % crossings of S0, counted from "
        "the CLK crossing. The join is V(CK_k) and V(CK_k_N) when S_k falls through 50 %. These are read in "
        "the second cycle (cycle 1), after every phase has switched once.",
        "",
        f"Charge is the integral of the current out of a supply source from {BEFORE * 1000:.0f} ps before to "
        f"{AFTER:g} ns after the CLK crossing, and the peak is the largest current in the same window. The "
        "driver's charge includes its own stages and every phase net it charges, track included. The flops' "
        "charge includes their Q loads. Both are read at the rising edge of cycle 1, at which every flop "
        "writes a 1 over a 0, and at the falling edge after it. A negative charge means that, over the window, "
        "more charge flowed back into the source than out of it.",
        "",
        "A level is below 20 % or above 80 % of VDD. After a rising edge, Q must hold one level from "
        f"{SETTLED * 1000:.0f} ps before the falling CLK edge until the next rising CLK crossing.",
        "",
        "### Write run",
        "",
        f"D of every flop changes {LEAD * 1000:.0f} ps before the rising CLK edge, after the charge window of "
        f"the falling edge and well before the phases move. Each flop writes 0 and 1 several times over the "
        f"{CYCLES} rising edges. A lost write is a rising edge after which Q does not hold the D it was given.",
        "",
        "### Race run",
        "",
        "The windows of the write run (S0 and S1 high, and the crossing times) place the D changes of the "
        "race run. The changes are spread over the flops and the test edges, so no two flops share an offset.",
        "",
        f"- At the falling edges of cycles {', '.join(map(str, FALLING_TESTS))}, D changes while S_k is high "
        "(between the earliest rise and the latest fall of S0 and S1). Q must keep what the rising edge "
        "before wrote until the next rising edge. A change of Q is a race through master and slave.",
        f"- At the rising edges of cycles {', '.join(map(str, RISING_TESTS))}, D changes between the earliest "
        f"rise of S_k and {PAST_CROSSING * 1000:.0f} ps after the later of the window's close and the crossing. "
        "The crossing is the later 50 % crossing of CK_k and CK_k_N, latest over both copies. Q must hold the D "
        "from before the change (old) when the change comes at or after the crossing, and may hold either "
        "value (old or new) when it comes before. A new value after the crossing, or no level, is a race.",
        "",
        f"The rising edges of cycles {', '.join(map(str, FALLING_TESTS))} are plain writes, and a Q that misses "
        "one counts as a lost write.",
        "",
        "## Results",
        "",
        *summary_table(results),
        "",
        skew_summary(results),
        "",
        charge_summary(results),
        "",
    ]
    for corner in CORNERS:
        vdd, temp = spice.CORNERS[corner]
        lines += [f"### {corner} ({vdd:.2f} V, {temp:g} C)", "", *corner_table(corner, results), ""]
    lines += ["## Rising-edge changes", "",
              "Each cell lists a flop's changes of D at the rising edge, in ps from the crossing, and the "
              "value Q took.", ""]
    for kind in variants("tt"):
        lines += [f"### {label(kind).capitalize()}", "",
                  *outcome_table(lambda corner, kind=kind: Variant(corner, kind.recycling, kind.skew), results), ""]
    lines += ["## Races", "", *race_lines(results), ""]
    lines += [
        "## Not simulated",
        "",
        "- The driver's extracted netlist, so the driver has no wiring capacitance here. The `clkdrv` bench "
        "of `signoff` runs the extracted driver with eight extracted flops at tt and ss.",
        f"- Mismatch between devices, and between the copies other than the ±{max(SKEWS)} ps CLK skew.",
        "- Flops with the 9 fF phase pins of the budget. The load is the extracted flop as it is now, about "
        "13.3 fF a pin.",
        "- Supply leads and decoupling. Both supplies are ideal sources.",
        "- No recycling together with skew between the copies.",
        "",
        *failure_lines(failed),
        f"The {decks - len(failed)} simulated decks of {decks} ran on {WORKERS} ngspice processes at a time, "
        f"and the study took {minutes:.1f} min.",
        "",
    ]
    return "\n".join(lines)


def study(jobs: list[Variant]) -> tuple[dict, dict]:
    """Figures of every variant, and ngspice's message for every deck that failed."""
    numbers = multiprocessing.Queue()
    for number in range(WORKERS):
        numbers.put(number)
    results: dict = {}
    failed: dict = {}
    with multiprocessing.Pool(WORKERS, initializer=claim, initargs=(numbers,)) as pool:
        # Start each race run as soon as its write run has placed the windows
        pending = []
        for variant, found, message in pool.imap_unordered(write_run, jobs):
            results[variant] = {"write": found, "race": None}
            if found is None:
                failed[f"{variant.name}_write"] = message
                failed[f"{variant.name}_race"] = "not run, because its write run failed"
                continue
            pending.append(pool.apply_async(race_run, ((variant, window_times(found)),)))
        for waiting in pending:
            variant, judged, message = waiting.get()
            results[variant]["race"] = judged
            if judged is None:
                failed[f"{variant.name}_race"] = message
    return results, failed


def main(arguments: list[str]) -> int:
    saved = BUILD / "results.pickle"
    if arguments == ["--report"]:
        try:
            results, failed, minutes, stamp = pickle.loads(saved.read_bytes())
            REPORT.write_text(report(results, failed, minutes, stamp))
        except (SpiceError, OSError, pickle.UnpicklingError, ValueError) as error:
            print(f"clock driver: {error}", file=sys.stderr)
            return 1
        print(f"clock driver: wrote {REPORT.relative_to(ROOT)} from {saved.relative_to(ROOT)}", file=sys.stderr)
        return 1 if failed else 0
    if arguments:
        print(f"usage: {sys.argv[0]} [--report]", file=sys.stderr)
        return 2

    began = time.monotonic()
    stamp = (str(datetime.date.today()), spice.commit(ROOT))
    jobs = [v for corner in ("ss", "tt", "ff") for v in variants(corner)]
    try:
        spice.check_ports(FLOP, "dhs_dffr_dice", FLOP_PORTS)
        driver_text(CDL.read_text(), False)
        skew_limit()
        budgets()
        print(f"clock driver: {len(jobs)} write runs, then as many race runs, on {WORKERS} processes",
              file=sys.stderr)
        results, failed = study(jobs)
        minutes = (time.monotonic() - began) / 60

        # Keep the results, so that the report can be written again without the runs
        saved.write_bytes(pickle.dumps((results, failed, minutes, stamp)))
        REPORT.write_text(report(results, failed, minutes, stamp))
        print(f"clock driver: wrote {REPORT.relative_to(ROOT)} after {minutes:.1f} min", file=sys.stderr)
    except (SpiceError, OSError, ValueError) as error:
        print(f"clock driver: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"clock driver: {len(failed)} decks not simulated: {', '.join(sorted(failed))}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
