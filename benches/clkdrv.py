"""Clock driver bench: phase crossings, supply charge and peak"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dhs import spice  # noqa: E402
from dhs.waves import Waves, charge, crossings, first_crossing, peak  # noqa: E402

WAVES = "clkdrv.txt"
COLUMNS = ("v(clk)", "v(ck0)", "v(ck0_n)", "v(ck1)", "v(ck1_n)", "idrv")

# Edges before this time (ns) settle the C-elements and are not read
SETTLE = 2.0
# Charge and peak window about each CLK edge (ns)
BEFORE, AFTER = 0.1, 2.3


def read(path: Path) -> Waves:
    """The bench's waveform file; a missing file, column or number is an error."""
    return Waves(path, list(COLUMNS))


def measure(waves, vdd: float) -> dict[str, float]:
    """Figures of one run: crossing gaps (CK_k_N's crossing less CK_k's), copy skew, charge, peak."""
    time = waves["time"]
    half = vdd / 2
    clk_up = crossings(time, waves["v(clk)"], half, True, start=SETTLE * 1e-9)
    clk_down = crossings(time, waves["v(clk)"], half, False, start=SETTLE * 1e-9)
    edges = sorted([(t, True) for t in clk_up] + [(t, False) for t in clk_down])
    end = time[-1]
    edges = [(t, up) for t, up in edges if t + AFTER * 1e-9 <= end]
    if not any(up for _, up in edges) or not any(not up for _, up in edges):
        raise spice.SpiceError("the run holds no complete rising and falling CLK edge after the settling time")

    gaps: dict[str, float] = {}
    copy_skew = 0.0
    charges = {True: 0.0, False: 0.0}
    peaks = {True: 0.0, False: 0.0}
    delay = 0.0
    for index, (t_edge, up) in enumerate(edges):
        stop = edges[index + 1][0] if index + 1 < len(edges) else end
        crossing = {}
        for net in ("ck0", "ck0_n", "ck1", "ck1_n"):
            rises = up != net.endswith("_n")
            crossing[net] = first_crossing(time, waves[f"v({net})"], half, rises, t_edge, stop,
                                           f"{net.upper()} after the CLK edge at {t_edge * 1e9:.3f} ns")
        for k in (0, 1):
            gap = crossing[f"ck{k}_n"] - crossing[f"ck{k}"]
            key = f"gap_ck{k}_{'rise' if up else 'fall'}_ps"
            if key not in gaps or abs(gap) > abs(gaps[key]):
                gaps[key] = gap
        copy_skew = max(copy_skew, abs(crossing["ck0"] - crossing["ck1"]), abs(crossing["ck0_n"] - crossing["ck1_n"]))
        if up:
            delay = max(delay, crossing["ck0"] - t_edge, crossing["ck1"] - t_edge)
        window = (t_edge - BEFORE * 1e-9, t_edge + AFTER * 1e-9)
        charges[up] = max(charges[up], charge(time, waves["idrv"], *window))
        peaks[up] = max(peaks[up], peak(time, waves["idrv"], *window))

    figures = {"crossing_skew_ps": max(abs(g) for g in gaps.values()) * 1e12}
    figures.update({key: gap * 1e12 for key, gap in sorted(gaps.items())})
    figures.update({"copy_skew_ps": copy_skew * 1e12, "clk_to_ck_ps": delay * 1e12,
                    "charge_rise_fc": charges[True] * 1e15, "charge_fall_fc": charges[False] * 1e15,
                    "peak_rise_ma": peaks[True] * 1e3, "peak_fall_ma": peaks[False] * 1e3})
    return figures


def main() -> int:
    def run():
        folder = Path(spice.bench_env("SIGNOFF_DIR"))
        vdd = spice.bench_vdd()
        print(f"clkdrv: reading {folder / WAVES} at VDD = {vdd:g} V", file=sys.stderr)
        return measure(read(folder / WAVES), vdd)
    return spice.bench_main("clkdrv", run)


if __name__ == "__main__":
    sys.exit(main())
