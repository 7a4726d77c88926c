"""Measurements on ngspice output: printed values, waveform tables and noise spectra."""

import math
import re
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class MeasureError(ValueError):
    pass


def printed_values(output, names):
    """Return the named values that a run printed as 'name = number'."""
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{name}: '{match.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name}: {value} is not finite")
        if name in found and found[name] != value:
            raise MeasureError(f"{name}: printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


def read_table(path, columns):
    """Read a wrdata table (one scale column, then one column for each vector)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1:
                continue
            raise MeasureError(f"{path}:{number}: '{line.strip()}' is not a row of numbers") from None
        if len(values) != columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        # ngspice prints a breakpoint twice at the printed precision; keep the later row
        if rows and values[0] == rows[-1][0]:
            rows[-1] = values
            continue
        if rows and values[0] < rows[-1][0]:
            raise MeasureError(f"{path}:{number}: the scale column falls")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return [list(column) for column in zip(*rows)]


def value_at(scale, values, point):
    """Interpolate values linearly at one point of the scale."""
    if not scale[0] <= point <= scale[-1]:
        raise MeasureError(f"{point} lies outside {scale[0]} to {scale[-1]}")
    for index in range(1, len(scale)):
        if scale[index] >= point:
            left, right = scale[index - 1], scale[index]
            share = (point - left) / (right - left)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossings(scale, values, level, rising):
    """Every point where values cross level in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(scale)):
        before, after = values[index - 1] - level, values[index] - level
        upward = before < 0 <= after
        downward = before > 0 >= after
        if (rising and upward) or (not rising and downward):
            share = before / (before - after)
            found.append(scale[index - 1] + share * (scale[index] - scale[index - 1]))
    return found


def weighted_power(frequency, density, weight):
    """Integrate density squared times a weight over frequency, trapezoid rule."""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise MeasureError("a spectrum needs two or more points of equal length")
    total = 0.0
    for index in range(1, len(frequency)):
        left = density[index - 1] ** 2 * weight(frequency[index - 1])
        right = density[index] ** 2 * weight(frequency[index])
        total += 0.5 * (left + right) * (frequency[index] - frequency[index - 1])
    return total


def double_sampling(delay):
    """Weight of correlated double sampling two samples delay apart, 4 sin^2(pi f delay)."""
    return lambda frequency: 4 * math.sin(math.pi * frequency * delay) ** 2


def flat(frequency):
    return 1.0


def above(low):
    """Weight that keeps the band from low upward."""
    return lambda frequency: 1.0 if frequency >= low else 0.0
