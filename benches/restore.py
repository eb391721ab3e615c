#!/usr/bin/env python3
"""Post script of the two-input pattern benches: prints swing_frac and restore_margin_v."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

WALK = ((0, 0), (0, 1), (0, 0), (1, 1), (0, 0), (1, 0), (0, 1), (1, 1), (0, 1), (1, 0), (1, 1), (1, 0), (0, 0))
PERIOD = 2.5e-9
SETTLE_SHARE = 0.05
STIMULUS_TOLERANCE = 0.01
TIME_TOLERANCE = 1e-15


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    output: object
    restore: str
    restore_function: object
    side_states: tuple


CELLS = {
    "XOR2_1": Cell(
        output=lambda a, b: a ^ b,
        restore="nx",
        restore_function=lambda a, b: 1 - (a | b),
        side_states=((0, 0), (0, 1), (1, 0)),
    ),
    "XNOR2_1": Cell(
        output=lambda a, b: 1 - (a ^ b),
        restore="nd",
        restore_function=lambda a, b: 1 - (a & b),
        side_states=((0, 1), (1, 0), (1, 1)),
    ),
}


def state_name(state):
    return "".join(str(bit) for bit in state)


# Reading

def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: no such file")
    rows = path.read_text().splitlines()
    if not rows:
        raise MeasureError(f"{path.name}: empty")

    heading = rows[0].split()
    missing = [name for name in names if name not in heading]
    if missing:
        raise MeasureError(f"{path.name}: no column {', '.join(missing)}")

    columns = [[] for _ in heading]
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != len(heading):
            raise MeasureError(f"{path.name}:{number}: {len(fields)} fields, expected {len(heading)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name}:{number}: unparsed line {row.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name}:{number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)

    scale = columns[0]
    if len(scale) < 2:
        raise MeasureError(f"{path.name}: fewer than two points")
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path.name}: the scale does not rise")
    data = {"scale": scale}
    for name in names:
        data[name] = columns[heading.index(name)]
    return data


def supply(values):
    level = values[0]
    if level <= 0 or any(abs(value - level) > 1e-6 * level for value in values):
        raise MeasureError("v(vdd) is not a constant positive supply")
    return level


# Settled levels

def windows(time, values, walk=WALK, period=PERIOD):
    """(lowest, highest) sample over the last 5% of every vector."""
    if time[-1] < len(walk) * period - TIME_TOLERANCE:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the pattern does")
    spans = []
    for index in range(len(walk)):
        end = (index + 1) * period
        start = end - SETTLE_SHARE * period
        samples = [
            value for moment, value in zip(time, values)
            if start - TIME_TOLERANCE <= moment <= end + TIME_TOLERANCE
        ]
        if len(samples) < 2:
            raise MeasureError(f"fewer than two samples in the window of vector {index}")
        spans.append((min(samples), max(samples)))
    return spans


def settled(spans, vdd, node, walk=WALK):
    """Fails on any window where the node moves by more than 5% of vdd."""
    for index, (low, high) in enumerate(spans):
        if high - low > SETTLE_SHARE * vdd:
            raise MeasureError(
                f"{node} moves {high - low:.4f} V in the window of vector {index} "
                f"(AB = {state_name(walk[index])}), so it has not settled"
            )
    return spans


def check_stimulus(spans, bits, vdd, source):
    """The ideal sources sit at the inverse of the walk's bits."""
    for index, ((low, high), bit) in enumerate(zip(spans, bits)):
        level = (1 - bit) * vdd
        if max(abs(low - level), abs(high - level)) > STIMULUS_TOLERANCE * vdd:
            raise MeasureError(f"{source} is not at {level:g} V in vector {index}, as the walk has it")


def worst_levels(spans, function, walk=WALK):
    """Least settled value where the node should be 1, greatest where it should be 0."""
    ones = [low for (low, _), vector in zip(spans, walk) if function(*vector)]
    zeros = [high for (_, high), vector in zip(spans, walk) if not function(*vector)]
    if not ones or not zeros:
        raise MeasureError("the walk does not hold both levels of the node")
    return min(ones), max(zeros)


# Restoring stage

def switching_threshold(node, output):
    """Node voltage where the inverting stage's output crosses it."""
    if len(node) != len(output) or len(node) < 2:
        raise MeasureError("the sweep needs matching node and output columns of two points or more")
    difference = [out - level for level, out in zip(node, output)]
    if difference[0] <= 0 or difference[-1] >= 0:
        raise MeasureError("the stage does not invert over the sweep")
    for index in range(1, len(difference)):
        if difference[index] <= 0:
            before, after = difference[index - 1], difference[index]
            share = before / (before - after)
            return node[index - 1] + share * (node[index] - node[index - 1])
    raise MeasureError("no crossing")


def restore_margin(worst_one, worst_zero, thresholds):
    if not thresholds:
        raise MeasureError("no stage threshold")
    return min(worst_one - max(thresholds), min(thresholds) - worst_zero)


def swing_frac(worst_one, worst_zero, vdd):
    return (worst_one - worst_zero) / vdd


# Bench

def measure(folder, cell_name):
    if cell_name not in CELLS:
        raise MeasureError(f"no pattern is defined for cell {cell_name}")
    cell = CELLS[cell_name]
    folder = Path(folder)
    restore_probe = f"v(xdut.{cell.restore})"

    pattern = read_columns(folder / "pattern.txt", ["v(vdd)", "v(an)", "v(bn)", "v(y)", restore_probe])
    time = pattern["scale"]
    vdd = supply(pattern["v(vdd)"])
    check_stimulus(windows(time, pattern["v(an)"]), [a for a, _ in WALK], vdd, "v(an)")
    check_stimulus(windows(time, pattern["v(bn)"]), [b for _, b in WALK], vdd, "v(bn)")

    output = settled(windows(time, pattern["v(y)"]), vdd, "v(y)")
    restore = settled(windows(time, pattern[restore_probe]), vdd, restore_probe)
    output_one, output_zero = worst_levels(output, cell.output)
    restore_one, restore_zero = worst_levels(restore, cell.restore_function)

    probes = {
        state: (f"v(xside{state_name(state)}.{cell.restore})", f"v(y{state_name(state)})")
        for state in cell.side_states
    }
    sweep = read_columns(folder / "threshold.txt", [name for pair in probes.values() for name in pair])
    thresholds = [switching_threshold(sweep[node], sweep[out]) for node, out in probes.values()]

    return {
        "swing_frac": swing_frac(output_one, output_zero, vdd),
        "restore_margin_v": restore_margin(restore_one, restore_zero, thresholds),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: restore.py CELL (run as a bench's post, with SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("restore.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(folder, argv[1])
    except MeasureError as error:
        print(f"restore.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    # Full precision, so that rounding never lifts a value onto a limit
    for name, value in figures.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
