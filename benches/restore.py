"""Figures of the pattern benches, swing_frac and restore_margin_v, from a finished run folder."""

import bisect
import math
from dataclasses import dataclass
from pathlib import Path

TWO_INPUT_WALK = ((0, 0), (0, 1), (0, 0), (1, 1), (0, 0), (1, 0), (0, 1), (1, 1), (0, 1), (1, 0), (1, 1), (1, 0), (0, 0))
THREE_INPUT_WALK = tuple(tuple(int(bit) for bit in word) for word in """
    000 001 000 010 000 011 000 100 000 101 000 110 000 111 001 010 001 011 001 100 001 101 001 110 001 111
    010 011 010 100 010 101 010 110 010 111 011 100 011 101 011 110 011 111 100 101 100 110 100 111
    101 110 101 111 110 111 000
""".split())
PERIOD = 2.5e-9
SETTLE_SHARE = 0.05
STIMULUS_TOLERANCE = 0.01
TIME_TOLERANCE = 1e-15


class MeasureError(Exception):
    pass


def state_name(state):
    return "".join(str(bit) for bit in state)


# An input net is driven from an ideal source on its name with n appended. A
# copy of the cell for the threshold deck has its inputs tied to one side state
# and some restore nodes forced from the sweep; a stage is a (forced node, stage
# output) pair of probes in that deck, one for each stage and side state that
# the restore node feeds.
@dataclass(frozen=True)
class Copy:
    label: str
    state: tuple
    forced: tuple


@dataclass(frozen=True)
class Cell:
    inputs: tuple
    walk: tuple
    outputs: dict
    restores: dict
    copies: tuple
    stages: dict


def copy_probe(label, net, outputs):
    """A copy's output ports are nets of the threshold deck; its inner nets are probed through the instance."""
    return f"v({net}_{label})" if net in outputs else f"v(x{label}.{net})"


def side_copies(node, states, watched, outputs):
    """Copies that force node in each side state, and the stage pair of each."""
    copies = tuple(Copy(f"side{state_name(state)}", state, (node,)) for state in states)
    pairs = tuple((f"v(x{copy.label}.{node})", copy_probe(copy.label, watched, outputs)) for copy in copies)
    return copies, pairs


def majority(a, b, ci):
    return (a & b) | (ci & (a | b))


def two_input_cell(output, function, node, node_function, states):
    outputs = {output: function}
    copies, pairs = side_copies(node, states, output, outputs)
    return Cell(("a", "b"), TWO_INPUT_WALK, outputs, {node: node_function}, copies, {node: pairs})


def full_adder():
    # con feeds the COUT inverter and the sum-bar stage, which inverts con in
    # every side state but 000 and 111; at 111 both are low, so the copy that
    # forces con and sn together sees only the two output inverters
    outputs = {"sum": lambda a, b, ci: a ^ b ^ ci, "cout": majority}
    inverters = Copy("inv", (1, 1, 1), ("con", "sn"))
    sides, pairs = side_copies(
        "con", ((0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 0)), "sn", outputs)
    return Cell(
        inputs=("a", "b", "ci"),
        walk=THREE_INPUT_WALK,
        outputs=outputs,
        restores={
            "con": lambda a, b, ci: 1 - majority(a, b, ci),
            "sn": lambda a, b, ci: 1 - (a ^ b ^ ci),
        },
        copies=(inverters,) + sides,
        stages={
            "con": (("v(xinv.con)", copy_probe("inv", "cout", outputs)),) + pairs,
            "sn": (("v(xinv.sn)", copy_probe("inv", "sum", outputs)),),
        },
    )


def s10t():
    # the transmission-gate S10T: x = B xnor CI feeds its inverter, and the mux outputs sm and cm feed the first
    # inverter of each output buffer; each stage is a plain inverter, so one copy forces all three nodes from
    # the sweep
    outputs = {"sum": lambda a, b, ci: a ^ b ^ ci, "cout": majority}
    inverters = Copy("inv", (0, 0, 0), ("x", "sm", "cm"))
    return Cell(
        inputs=("a", "b", "ci"),
        walk=THREE_INPUT_WALK,
        outputs=outputs,
        restores={
            "x": lambda a, b, ci: 1 - (b ^ ci),
            "sm": lambda a, b, ci: a ^ b ^ ci,
            "cm": majority,
        },
        copies=(inverters,),
        stages={
            "x": (("v(xinv.x)", "v(xinv.xb)"),),
            "sm": (("v(xinv.sm)", "v(xinv.sum_b)"),),
            "cm": (("v(xinv.cm)", "v(xinv.cout_b)"),),
        },
    )


CELLS = {
    "XOR2_1": two_input_cell("y", lambda a, b: a ^ b, "nx", lambda a, b: 1 - (a | b), ((0, 0), (0, 1), (1, 0))),
    "XNOR2_1": two_input_cell("y", lambda a, b: 1 - (a ^ b), "nd", lambda a, b: 1 - (a & b),
                              ((0, 1), (1, 0), (1, 1))),
    "FA_1": full_adder(),
    "FAS10_1": s10t(),
}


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

def windows(time, values, walk, period=PERIOD):
    """(lowest, highest) sample over the last 5% of every vector."""
    if time[-1] < len(walk) * period - TIME_TOLERANCE:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the pattern does")
    spans = []
    for index in range(len(walk)):
        end = (index + 1) * period
        start = end - SETTLE_SHARE * period
        first = bisect.bisect_left(time, start - TIME_TOLERANCE)
        last = bisect.bisect_right(time, end + TIME_TOLERANCE)
        samples = values[first:last]
        if len(samples) < 2:
            raise MeasureError(f"fewer than two samples in the window of vector {index}")
        spans.append((min(samples), max(samples)))
    return spans


def settled(spans, vdd, node, walk):
    """Fails on any window where the node moves by more than 5% of vdd."""
    for index, (low, high) in enumerate(spans):
        if high - low > SETTLE_SHARE * vdd:
            raise MeasureError(
                f"{node} moves {high - low:.4f} V in the window of vector {index} "
                f"(inputs {state_name(walk[index])}), so it has not settled"
            )
    return spans


def check_stimulus(spans, bits, vdd, source):
    """The ideal sources sit at the inverse of the walk's bits."""
    for index, ((low, high), bit) in enumerate(zip(spans, bits)):
        level = (1 - bit) * vdd
        if max(abs(low - level), abs(high - level)) > STIMULUS_TOLERANCE * vdd:
            raise MeasureError(f"{source} is not at {level:g} V in vector {index}, as the walk has it")


def worst_levels(spans, function, walk):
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
    walk = cell.walk
    folder = Path(folder)
    sources = [f"v({net}n)" for net in cell.inputs]
    outputs = {f"v({net})": function for net, function in cell.outputs.items()}
    restores = [f"v(xdut.{node})" for node in cell.restores]

    pattern = read_columns(folder / "pattern.txt", ["v(vdd)", *sources, *outputs, *restores])
    time = pattern["scale"]
    vdd = supply(pattern["v(vdd)"])
    for position, source in enumerate(sources):
        bits = [vector[position] for vector in walk]
        check_stimulus(windows(time, pattern[source], walk), bits, vdd, source)

    # swing over every output together
    ones, zeros = [], []
    for probe, function in outputs.items():
        spans = settled(windows(time, pattern[probe], walk), vdd, probe, walk)
        one, zero = worst_levels(spans, function, walk)
        ones.append(one)
        zeros.append(zero)

    levels = {}
    for (node, function), probe in zip(cell.restores.items(), restores):
        spans = settled(windows(time, pattern[probe], walk), vdd, probe, walk)
        levels[node] = worst_levels(spans, function, walk)

    # every restore node against each stage it feeds
    pairs = [pair for node in cell.restores for pair in cell.stages[node]]
    sweep = read_columns(folder / "threshold.txt", [name for pair in pairs for name in pair])
    margins = []
    for node in cell.restores:
        one, zero = levels[node]
        thresholds = [switching_threshold(sweep[forced], sweep[output]) for forced, output in cell.stages[node]]
        margins.append(restore_margin(one, zero, thresholds))

    return {
        "swing_frac": swing_frac(min(ones), max(zeros), vdd),
        "restore_margin_v": min(margins),
    }
