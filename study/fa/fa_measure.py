"""Levels, margins, delay and supply energy of three-input cells from ngspice wrdata files."""

import bisect
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent.parent / "xor"))

import measure
from measure import MeasureError, read_wrdata, switching_threshold, worst_levels


def span(time, start, end):
    """Index range that holds every sample in [start, end] and one sample either side."""
    return max(bisect.bisect_left(time, start) - 1, 0), bisect.bisect_right(time, end) + 1


def vector_levels(time, values, walk, period, function):
    """(expected, settled) for every vector of the walk, the function taking one argument per input."""
    levels = []
    for index, vector in enumerate(walk):
        expected = function(*vector)
        end = (index + 1) * period

        # The shared window scans the whole trace, so it gets only the samples near its window.
        low, high = span(time, end - measure.SETTLE_FRACTION * period, end)
        levels.append((expected, measure.settled(time[low:high], values[low:high], end, period, expected)))
    return levels


@dataclass(frozen=True)
class NodeResult:
    node: str
    one: float
    zero: float
    stage: str
    threshold: float
    margin: float


@dataclass(frozen=True)
class Result:
    wrong: int
    flipped: int
    output_one: float
    output_zero: float
    swing_frac: float
    nodes: tuple
    wrong_vectors: tuple = ()

    @property
    def least(self):
        return min(self.nodes, key=lambda node: node.margin)


def node_result(time, values, node, walk, period, function, thresholds):
    """Worst levels of a restore node against the stage thresholds it feeds, thresholds mapping stage to levels."""
    one, zero = worst_levels(vector_levels(time, values, walk, period, function))
    choices = [(stage, level) for stage, levels in thresholds.items() for level in levels]
    if not choices:
        raise MeasureError(f"{node}: no stage threshold")
    stage, threshold = min(choices, key=lambda choice: measure.margin(one, zero, choice[1]))
    return NodeResult(node, one, zero, stage, threshold, measure.margin(one, zero, threshold))


def evaluate(trace, outputs, restores, walk, period, vdd):
    """Figures of one run.

    outputs maps an output vector name to its function; restores is a list of
    (vector name, function, {stage: [thresholds]}) for every restore node.
    """
    if not outputs:
        raise MeasureError("no output")
    if not restores:
        raise MeasureError("no restore node")
    time = trace["scale"]

    wrong, flipped = [False] * len(walk), [False] * len(walk)
    ones, zeros = [], []
    for name, function in outputs.items():
        levels = vector_levels(time, trace[name], walk, period, function)
        for index, (expected, value) in enumerate(levels):
            wrong[index] |= measure.is_wrong(value, expected, vdd)
            flipped[index] |= measure.is_flipped(value, expected, vdd)
        one, zero = worst_levels(levels)
        ones.append(one)
        zeros.append(zero)

    nodes = tuple(
        node_result(time, trace[name], name, walk, period, function, thresholds)
        for name, function, thresholds in restores
    )
    return Result(
        wrong=sum(wrong),
        flipped=sum(flipped),
        output_one=min(ones),
        output_zero=max(zeros),
        swing_frac=measure.swing_frac(min(ones), max(zeros), vdd),
        nodes=nodes,
        wrong_vectors=tuple(index for index, bad in enumerate(wrong) if bad),
    )


def input_level(column):
    return lambda *vector: vector[column]


def pin_levels(trace, pins, walk, period):
    """Worst settled 1 and 0 over the input pins."""
    levels = []
    for column, name in enumerate(pins):
        levels += vector_levels(trace["scale"], trace[name], walk, period, input_level(column))
    return worst_levels(levels)


def crossings(time, values, level, start, end):
    """Interpolated times in [start, end] at which the trace passes through level."""
    found = []
    low, high = span(time, start, end)
    for index in range(max(low, 1), min(high, len(time))):
        if time[index] < start or time[index - 1] > end:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) == (after < 0):
            continue
        moment = time[index - 1] + before / (before - after) * (time[index] - time[index - 1])
        if start <= moment <= end:
            found.append(moment)
    return found


def worst_delay(trace, inputs, outputs, walk, period, vdd):
    """(delay, vector index, output) of the slowest output over every vector after the first.

    Delay runs from the first 50 % crossing of a switching input to the last
    50 % crossing of the output inside the vector, so a glitch can only make it
    longer. An output that should switch but does not cross, or ends the vector
    on the wrong side of VDD/2, fails the measurement.
    """
    time = trace["scale"]
    half = vdd / 2
    worst = None
    for index in range(1, len(walk)):
        start, end = index * period, (index + 1) * period
        previous, vector = walk[index - 1], walk[index]
        moved = [name for column, name in enumerate(inputs) if previous[column] != vector[column]]
        if not moved:
            raise MeasureError(f"vector {index} repeats the one before it")
        edges = []
        for name in moved:
            found = crossings(time, trace[name], half, start, end)
            if not found:
                raise MeasureError(f"input {name} does not cross VDD/2 in vector {index}")
            edges.append(found[0])
        edge = min(edges)

        for name, function in outputs.items():
            expected, before = function(*vector), function(*previous)
            final = measure.settled(time, trace[name], end, period, expected)
            if measure.is_flipped(final, expected, vdd):
                raise MeasureError(f"{name} ends vector {index} on the wrong side of VDD/2")
            found = crossings(time, trace[name], half, edge, end)
            if not found:
                if expected != before:
                    raise MeasureError(f"{name} does not switch in vector {index}")
                continue
            delay = found[-1] - edge
            if worst is None or delay > worst[0]:
                worst = (delay, index, name)
    if worst is None:
        raise MeasureError("no output switched over the walk")
    return worst


def energy(time, voltage, current):
    """Energy a source delivers, from its voltage and its ngspice branch current (positive into the + node)."""
    if not (len(time) == len(voltage) == len(current)) or len(time) < 2:
        raise MeasureError("energy needs matching time, voltage and current of two points or more")
    total = 0.0
    for index in range(1, len(time)):
        before = -voltage[index - 1] * current[index - 1]
        after = -voltage[index] * current[index]
        total += 0.5 * (before + after) * (time[index] - time[index - 1])
    return total


def walk_energy(trace, supply, vdd, sources):
    """(supply, inputs) energy over the whole trace, sources mapping each input's voltage to its current."""
    time = trace["scale"]
    if not sources:
        raise MeasureError("no input source")
    inputs = sum(energy(time, trace[voltage], trace[current]) for voltage, current in sources.items())
    return energy(time, [vdd] * len(time), trace[supply]), inputs
