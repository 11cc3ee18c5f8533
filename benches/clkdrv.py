"""Clock driver bench: phase crossings, supply charge and peak"""
from __future__ import annotations

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dhs import spice  # noqa: E402

WAVES = "clkdrv.txt"
COLUMNS = ("v(clk)", "v(ck0)", "v(ck0_n)", "v(ck1)", "v(ck1_n)", "idrv")

# Edges before this time (ns) settle the C-elements and are not read
SETTLE = 2.0
# Charge and peak window about each CLK edge (ns)
BEFORE, AFTER = 0.1, 2.3


def read_waves(path: Path) -> dict[str, list[float]]:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise spice.SpiceError(f"cannot read waveforms {path}: {error}") from None
    if not lines:
        raise spice.SpiceError(f"{path}: empty waveform file")
    names = lines[0].split()
    missing = [name for name in ("time",) + COLUMNS if name not in names]
    if missing:
        raise spice.SpiceError(f"{path}: no column {', '.join(missing)}")
    columns: dict[str, list[float]] = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(v) for v in values):
            raise spice.SpiceError(f"{path}:{number}: cannot read '{line.strip()}'")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2 or any(b <= a for a, b in zip(time, time[1:])):
        raise spice.SpiceError(f"{path}: time does not rise from row to row")
    return columns


def crossings(time: list[float], values: list[float], level: float, rising: bool) -> list[float]:
    """Times at which the waveform passes level in one direction, interpolated between samples."""
    found = []
    for i in range(1, len(time)):
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            found.append(time[i - 1] + (time[i] - time[i - 1]) * a / (a - b))
    return found


def first_after(times: list[float], start: float, stop: float, what: str) -> float:
    inside = [t for t in times if start < t < stop]
    if not inside:
        raise spice.SpiceError(f"no crossing of {what} between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return inside[0]


def integral(time: list[float], values: list[float], start: float, stop: float) -> float:
    total = 0.0
    for i in range(1, len(time)):
        a, b = max(time[i - 1], start), min(time[i], stop)
        if b > a:
            ya = values[i - 1] + (values[i] - values[i - 1]) * (a - time[i - 1]) / (time[i] - time[i - 1])
            yb = values[i - 1] + (values[i] - values[i - 1]) * (b - time[i - 1]) / (time[i] - time[i - 1])
            total += (ya + yb) / 2 * (b - a)
    return total


def measure(waves: dict[str, list[float]], vdd: float) -> dict[str, float]:
    """Figures of one run: crossing gaps (CK_k_N's crossing less CK_k's), copy skew, charge, peak."""
    time = waves["time"]
    half = vdd / 2
    clk_up = [t for t in crossings(time, waves["v(clk)"], half, True) if t > SETTLE * 1e-9]
    clk_down = [t for t in crossings(time, waves["v(clk)"], half, False) if t > SETTLE * 1e-9]
    edges = sorted([(t, True) for t in clk_up] + [(t, False) for t in clk_down])
    end = time[-1]
    edges = [(t, up) for t, up in edges if t + AFTER * 1e-9 <= end]
    if not any(up for _, up in edges) or not any(not up for _, up in edges):
        raise spice.SpiceError("the run holds no complete rising and falling CLK edge after the settling time")

    gaps: dict[str, float] = {}
    copy_skew = 0.0
    charge = {True: 0.0, False: 0.0}
    peak = {True: 0.0, False: 0.0}
    delay = 0.0
    for index, (t_edge, up) in enumerate(edges):
        stop = edges[index + 1][0] if index + 1 < len(edges) else end
        crossing = {}
        for net in ("ck0", "ck0_n", "ck1", "ck1_n"):
            rises = up != net.endswith("_n")
            times = crossings(time, waves[f"v({net})"], half, rises)
            crossing[net] = first_after(times, t_edge, stop, f"{net.upper()} after the CLK edge at {t_edge * 1e9:.3f} ns")
        for k in (0, 1):
            gap = crossing[f"ck{k}_n"] - crossing[f"ck{k}"]
            key = f"gap_ck{k}_{'rise' if up else 'fall'}_ps"
            if key not in gaps or abs(gap) > abs(gaps[key]):
                gaps[key] = gap
        copy_skew = max(copy_skew, abs(crossing["ck0"] - crossing["ck1"]), abs(crossing["ck0_n"] - crossing["ck1_n"]))
        if up:
            delay = max(delay, crossing["ck0"] - t_edge, crossing["ck1"] - t_edge)
        window = (t_edge - BEFORE * 1e-9, t_edge + AFTER * 1e-9)
        charge[up] = max(charge[up], integral(time, waves["idrv"], *window))
        peak[up] = max(peak[up], max(i for t, i in zip(time, waves["idrv"]) if window[0] <= t <= window[1]))

    figures = {"crossing_skew_ps": max(abs(g) for g in gaps.values()) * 1e12}
    figures.update({key: gap * 1e12 for key, gap in sorted(gaps.items())})
    figures.update({"copy_skew_ps": copy_skew * 1e12, "clk_to_ck_ps": delay * 1e12,
                    "charge_rise_fc": charge[True] * 1e15, "charge_fall_fc": charge[False] * 1e15,
                    "peak_rise_ma": peak[True] * 1e3, "peak_fall_ma": peak[False] * 1e3})
    return figures


def main() -> int:
    def run():
        folder = Path(spice.bench_env("SIGNOFF_DIR"))
        vdd = spice.bench_vdd()
        print(f"clkdrv: reading {folder / WAVES} at VDD = {vdd:g} V", file=sys.stderr)
        return measure(read_waves(folder / WAVES), vdd)
    return spice.bench_main("clkdrv", run)


if __name__ == "__main__":
    sys.exit(main())
