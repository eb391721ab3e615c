"""Settled levels, wrong vectors, switching threshold and margin from ngspice wrdata files."""

import math
from dataclasses import dataclass
from pathlib import Path

SETTLE_FRACTION = 0.05
RAIL_TOLERANCE = 0.10


class MeasureError(Exception):
    pass


def read_wrdata(path, names, stop=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no output file")
    rows = path.read_text().splitlines()
    if not rows:
        raise MeasureError(f"{path}: empty")

    heading = rows[0].split()
    if len(heading) < 2:
        raise MeasureError(f"{path}: no vector names in the first line")
    missing = [name for name in names if name not in heading]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")

    columns = [[] for _ in heading]
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != len(heading):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(heading)}")
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {row!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value")
        for column, value in zip(columns, values):
            column.append(value)

    scale = columns[0]
    if len(scale) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: scale is not monotonic")
    if stop is not None and scale[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {scale[-1]:g}, expected {stop:g}")

    data = {"scale": scale}
    for name in names:
        data[name] = columns[heading.index(name)]
    return data


def window(time, values, end, period):
    """Samples over the last 5 % of the vector ending at end."""
    start = end - SETTLE_FRACTION * period
    samples = [value for moment, value in zip(time, values) if start <= moment <= end]
    if not samples:
        raise MeasureError(f"no sample between {start:g} and {end:g}")
    return samples


def settled(time, values, end, period, expected):
    """Worst sample of the settling window against the expected level."""
    samples = window(time, values, end, period)
    return min(samples) if expected else max(samples)


def drift(time, values, walk, period):
    """Largest change of a node inside any settling window."""
    spans = []
    for index in range(len(walk)):
        samples = window(time, values, (index + 1) * period, period)
        spans.append(max(samples) - min(samples))
    return max(spans)


def vector_levels(time, values, walk, period, function):
    """(expected, settled) for every vector of the walk."""
    levels = []
    for index, (a, b) in enumerate(walk):
        expected = function(a, b)
        levels.append((expected, settled(time, values, (index + 1) * period, period, expected)))
    return levels


def extreme(time, values, walk, period, pick):
    """(value, vector index) of the highest or lowest settling-window sample, pick being max or min."""
    candidates = [
        (pick(window(time, values, (index + 1) * period, period)), index) for index in range(len(walk))
    ]
    return pick(candidates, key=lambda candidate: candidate[0])


def worst_levels(levels):
    """Least settled value where the node should be 1, greatest where it should be 0."""
    highs = [value for expected, value in levels if expected]
    lows = [value for expected, value in levels if not expected]
    if not highs or not lows:
        raise MeasureError("the walk must hold both logic levels")
    return min(highs), max(lows)


def is_wrong(value, expected, vdd):
    rail = vdd if expected else 0.0
    return abs(value - rail) > RAIL_TOLERANCE * vdd


def is_flipped(value, expected, vdd):
    return value < vdd / 2 if expected else value > vdd / 2


def switching_threshold(vin, vout):
    """Input where the swept inverting stage's output crosses its input."""
    if len(vin) != len(vout) or len(vin) < 2:
        raise MeasureError("sweep needs matching input and output of two points or more")
    difference = [output - level for level, output in zip(vin, vout)]
    if difference[0] <= 0 or difference[-1] >= 0:
        raise MeasureError("stage does not invert over the sweep")
    for index in range(1, len(difference)):
        if difference[index] <= 0:
            before, after = difference[index - 1], difference[index]
            fraction = before / (before - after)
            return vin[index - 1] + fraction * (vin[index] - vin[index - 1])
    raise MeasureError("no crossing")


def margin(worst_one, worst_zero, threshold):
    return min(worst_one - threshold, threshold - worst_zero)


def swing_frac(worst_one, worst_zero, vdd):
    return (worst_one - worst_zero) / vdd


@dataclass(frozen=True)
class Result:
    wrong: int
    flipped: int
    output_one: float
    output_zero: float
    restore_one: float
    restore_zero: float
    threshold: float
    margin: float
    swing_frac: float
    output_drift: float
    restore_peak: tuple
    restore_floor: tuple


def evaluate(trace, output, restore, walk, period, vdd, output_function, restore_function, thresholds):
    """Figures of one run. thresholds holds the stage threshold for every side-input state."""
    time = trace["scale"]
    output_levels = vector_levels(time, trace[output], walk, period, output_function)
    restore_levels = vector_levels(time, trace[restore], walk, period, restore_function)
    output_one, output_zero = worst_levels(output_levels)
    restore_one, restore_zero = worst_levels(restore_levels)
    if not thresholds:
        raise MeasureError("no stage threshold")
    worst_threshold = min(thresholds, key=lambda level: margin(restore_one, restore_zero, level))
    return Result(
        wrong=sum(is_wrong(value, expected, vdd) for expected, value in output_levels),
        flipped=sum(is_flipped(value, expected, vdd) for expected, value in output_levels),
        output_one=output_one,
        output_zero=output_zero,
        restore_one=restore_one,
        restore_zero=restore_zero,
        threshold=worst_threshold,
        margin=margin(restore_one, restore_zero, worst_threshold),
        swing_frac=swing_frac(output_one, output_zero, vdd),
        output_drift=drift(time, trace[output], walk, period),
        restore_peak=extreme(time, trace[restore], walk, period, max),
        restore_floor=extreme(time, trace[restore], walk, period, min),
    )
