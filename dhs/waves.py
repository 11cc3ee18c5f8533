"""Waveforms written by ngspice's wrdata"""
from __future__ import annotations

import math
from array import array
from bisect import bisect_left
from pathlib import Path

from dhs.spice import SpiceError


class Waves:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, path: Path, names: list[str]):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise SpiceError(f"cannot read the waveform file {path}: {error}") from None
        rows = text.split("\n")
        header = rows[0].split()
        if not header or header[0] != "time":
            raise SpiceError(f"{path}: no header line of vector names")
        missing = [name for name in names if name not in header]
        if missing:
            raise SpiceError(f"{path}: no vector {', '.join(missing)}")
        columns = [array("d") for _ in header]
        for number, row in enumerate(rows[1:], 2):
            words = row.split()
            if not words:
                continue
            if len(words) != len(header):
                raise SpiceError(f"{path}: line {number} has {len(words)} values, expected {len(header)}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise SpiceError(f"{path}: line {number} holds no numbers") from None
            if not all(math.isfinite(value) for value in values):
                raise SpiceError(f"{path}: line {number} holds a value that is not finite")
            for column, value in zip(columns, values):
                column.append(value)
        if len(columns[0]) < 2:
            raise SpiceError(f"{path}: fewer than two time points")
        if any(b <= a for a, b in zip(columns[0], columns[0][1:])):
            raise SpiceError(f"{path}: time does not increase")
        self.time = columns[0]
        self.columns = dict(zip(header, columns))

    def __getitem__(self, name: str) -> array:
        return self.columns[name]


def crossings(times, values, level: float, rising: bool | None = None, start: float = -math.inf,
              stop: float = math.inf) -> list[float]:
    """Interpolated times in [start, stop] where values pass level (upwards, downwards or either)."""
    found = []
    first = max(bisect_left(times, start), 1)
    for index in range(first, len(times)):
        if times[index - 1] > stop:
            break
        a, b = values[index - 1] - level, values[index] - level
        up = a < 0 <= b
        down = a >= 0 > b
        if (up and rising is not False) or (down and rising is not True):
            moment = times[index - 1] + (times[index] - times[index - 1]) * a / (a - b)
            if start <= moment <= stop:
                found.append(moment)
    return found


def first_crossing(times, values, level: float, rising: bool, start: float, stop: float, what: str) -> float:
    found = crossings(times, values, level, rising, start, stop)
    if not found:
        raise SpiceError(f"no {'rising' if rising else 'falling'} crossing of {what} between "
                         f"{start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return found[0]


def value_at(times, values, moment: float) -> float:
    index = bisect_left(times, moment)
    if index == 0 or index >= len(times):
        raise SpiceError(f"{moment * 1e9:.3f} ns lies outside the waveform")
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (moment - t0) / (t1 - t0)


def window(times, start: float, stop: float) -> range:
    if start < times[0] or stop > times[-1]:
        raise SpiceError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the waveform")
    return range(bisect_left(times, start), bisect_left(times, stop))


def charge(times, current, start: float, stop: float) -> float:
    """Trapezoidal integral of the current over the samples in [start, stop]."""
    span = window(times, start, stop)
    return sum((times[i + 1] - times[i]) * (current[i] + current[i + 1]) / 2 for i in span[:-1])


def peak(times, current, start: float, stop: float) -> float:
    return max(current[i] for i in window(times, start, stop))
