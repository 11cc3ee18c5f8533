"""Latch write bench: D from a kit buffer"""
from __future__ import annotations

import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from dhs import spice  # noqa: E402
from dhs.spice import SpiceError, bench_env, bench_file, bench_main, bench_vdd, level, run  # noqa: E402
from dhs.waves import Waves, crossings, value_at  # noqa: E402
from latch_a1 import CELL, NODES, PORTS, held  # noqa: E402

# D's driver, each output's load: a kit inverter and 5 fF
DRIVER, LOAD, LOAD_FF = "sg13g2_buf_1", "sg13g2_inv_1", 5.0
STDCELL = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Driver input step and run, in ns: the write must be complete within the run
START, EDGE, STOP, STEP = 0.2, 0.05, 20.0, 0.002


@dataclass(frozen=True)
class Case:
    name: str
    stored: int

    @property
    def written(self) -> int:
        return 1 - self.stored

    def describe(self) -> str:
        return f"write {self.written} over a stored {self.stored}"


CASES = (Case("w1", 0), Case("w0", 1))


def stdcell() -> Path:
    path = spice.kit_root() / STDCELL
    if not path.is_file():
        raise SpiceError(f"missing standard-cell netlist {path}")
    return path


def case_lines(case: Case, vdd: float) -> list[str]:
    n = case.name
    low, high = (0.0, vdd) if case.written else (vdd, 0.0)
    lines = [f"* {case.describe()}",
             f"Vvdd_{n} vdd_{n} 0 {vdd:g}",
             f"Va_{n} a_{n} 0 PWL(0 {low:g} {START:g}n {low:g} {START + EDGE:g}n {high:g})",
             f"Xbuf_{n} d_{n} a_{n} vdd_{n} 0 {DRIVER}",
             f"X{n} d_{n} vdd_{n} 0 vdd_{n} 0 q0_{n} q1_{n} vdd_{n} 0 {CELL}"]
    for q in ("q0", "q1"):
        lines += [f"C{q}_{n} {q}_{n} 0 {LOAD_FF:g}f", f"Xload_{q}_{n} y{q}_{n} {q}_{n} vdd_{n} 0 {LOAD}"]
    start = held(case.stored)
    lines.append(".ic " + " ".join(f"v(x{n}.{node})={start[node] * vdd:g}" for node in NODES[:4]))
    return lines


def probes(case: Case) -> list[str]:
    n = case.name
    return [f"v(d_{n})"] + [f"v(x{n}.{node})" for node in NODES[:4]] + [f"v(q0_{n})", f"v(q1_{n})"]


def columns(case: Case) -> dict[str, str]:
    """Node -> the column name that wrdata gives its probe."""
    return dict(zip(("d",) + NODES, probes(case)))


def deck(corner: str, header: Path, netlist: Path, kit_cells: Path, vdd: float, waves: str) -> str:
    lines = [f"* {CELL} written from {DRIVER} at {corner}, VDD = {vdd:g} V",
             f'.include "{header}"', f'.include "{kit_cells}"', f'.include "{netlist}"']
    for case in CASES:
        lines += [""] + case_lines(case, vdd)
    every = [probe for case in CASES for probe in probes(case)]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"tran {STEP:g}n {STOP:g}n 0 {STEP:g}n", f"wrdata {waves} " + " ".join(every), ".endc", ".end", ""]
    return "\n".join(lines)


def judge(waves: Waves, case: Case, vdd: float) -> tuple[bool, float | None, dict[str, float]]:
    """(written, D to Q in s or None, end volts): written when every node ends at the new value;
    D to Q from D's 50 % crossing towards the new value to the later output's last such crossing."""
    names = columns(case)
    end = {node: value_at(waves.time, waves[names[node]], STOP * 1e-9 - 1e-12) for node in names}
    written = all(level(end[node], vdd) == want for node, want in held(case.written).items())
    if not written:
        return False, None, end
    rising = bool(case.written)
    half = vdd / 2
    d = crossings(waves.time, waves[names["d"]], half, rising)
    if not d:
        raise SpiceError(f"{case.name}: D never crosses {half:g} V")
    outputs = []
    for q in ("q0", "q1"):
        found = crossings(waves.time, waves[names[q]], half, rising, start=d[0])
        if not found:
            raise SpiceError(f"{case.name}: {q} ends at its new level without crossing {half:g} V after D")
        outputs.append(found[-1])
    return True, max(outputs) - d[0], end


def figures(waves: Waves, vdd: float, corner: str) -> dict[str, float]:
    found: dict[str, float] = {"missed_writes": 0}
    for case in CASES:
        written, delay, end = judge(waves, case, vdd)
        volts = " ".join(f"{node}={value:.3f}" for node, value in end.items())
        if written:
            found[f"d_to_q_{case.name}_ps"] = delay * 1e12
            verdict = f"written, D to Q {delay * 1e12:.1f} ps"
        else:
            found["missed_writes"] += 1
            verdict = "not written"
        print(f"latch_write {corner}: {case.describe()}: {volts} V at {STOP:g} ns, {verdict}", file=sys.stderr)
    return found


def measure(runner=None) -> dict[str, float]:
    runner = runner or run
    folder = Path(bench_env("SIGNOFF_DIR"))
    corner = bench_env("SIGNOFF_CORNER")
    temp = os.environ.get("SIGNOFF_TEMP", "?")
    header, netlist = bench_file("SIGNOFF_HEADER"), bench_file("SIGNOFF_NETLIST")
    vdd = bench_vdd()
    spice.check_ports(netlist, CELL, PORTS)
    print(f"latch_write {corner}: VDD = {vdd:g} V, {temp} C, D from {DRIVER}", file=sys.stderr)
    waves = folder / "latch_write.dat"
    runner(folder, deck(corner, header, netlist, stdcell(), vdd, waves.name), "latch_write")
    return figures(Waves(waves, [name for case in CASES for name in columns(case).values()]), vdd, corner)


if __name__ == "__main__":
    sys.exit(bench_main("latch_write", measure))
