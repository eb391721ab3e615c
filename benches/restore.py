"""Figures of the pattern benches, swing_frac and restore_margin_v, from a finished run folder."""

import bisect
import math
from dataclasses import dataclass
from pathlib import Path

import walks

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
COMPRESSOR_SEGMENTS = 4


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
    segments: int = 1


def pattern_runs(cell):
    """(run folder, index of its first vector, its vectors) for each pattern transient; a cell whose walk is
    not cut runs in the bench's own folder."""
    if cell.segments == 1:
        return [("", 0, list(cell.walk))]
    try:
        cuts = walks.segments(cell.walk, cell.segments)
    except walks.WalkError as error:
        raise MeasureError(str(error)) from None
    return [(f"segment{number}", first, vectors) for number, (first, vectors) in enumerate(cuts, 1)]


def copy_probe(label, net, outputs):
    """A copy's output ports are nets of the threshold deck; its inner nets are probed through the instance."""
    return f"v({net}_{label})" if net in outputs else f"v(x{label}.{net})"


def side_copies(node, states, watched, outputs, prefix="side"):
    """Copies that force node in each side state, and the stage pair of each."""
    copies = tuple(Copy(f"{prefix}{state_name(state)}", state, (node,)) for state in states)
    pairs = tuple((f"v(x{copy.label}.{node})", copy_probe(copy.label, watched, outputs)) for copy in copies)
    return copies, pairs


def majority(a, b, ci):
    return (a & b) | (ci & (a | b))


def two_input_cell(output, function, node, node_function, states):
    outputs = {output: function}
    copies, pairs = side_copies(node, states, output, outputs)
    return Cell(("a", "b"), TWO_INPUT_WALK, outputs, {node: node_function}, copies, {node: pairs})


MIRROR_SIDES = ((0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 0))


def full_adder():
    # con feeds the COUT inverter and the sum-bar stage, which inverts con in
    # every side state but 000 and 111; at 111 both are low, so the copy that
    # forces con and sn together sees only the two output inverters
    outputs = {"sum": lambda a, b, ci: a ^ b ^ ci, "cout": majority}
    inverters = Copy("inv", (1, 1, 1), ("con", "sn"))
    sides, pairs = side_copies("con", MIRROR_SIDES, "sn", outputs)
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


def compressor():
    # Each core is FA_1's mirror adder and gets FA_1's copies: con forced in the six side states where the
    # sum-bar stage inverts it, and one copy at 11111, where all four nodes are low, that forces them together
    # so that only the inverters see them. S1's inverter is the restoring stage of sn1. X4 and CI never reach
    # the lower core, so its copies hold them low; the upper core's copies set S1 through X1 alone.
    def parity(x1, x2, x3, x4, ci):
        return x1 ^ x2 ^ x3

    outputs = {
        "sum": lambda x1, x2, x3, x4, ci: x1 ^ x2 ^ x3 ^ x4 ^ ci,
        "carry": lambda *vector: majority(parity(*vector), vector[3], vector[4]),
        "cout": lambda x1, x2, x3, x4, ci: majority(x1, x2, x3),
    }
    inverters = Copy("inv", (1, 1, 1, 1, 1), ("con1", "sn1", "con2", "sn2"))
    lower, lower_pairs = side_copies(
        "con1", tuple(state + (0, 0) for state in MIRROR_SIDES), "sn1", outputs, "lower")
    upper, upper_pairs = side_copies(
        "con2", tuple((s1, 0, 0, x4, ci) for s1, x4, ci in MIRROR_SIDES), "sn2", outputs, "upper")
    return Cell(
        inputs=("x1", "x2", "x3", "x4", "ci"),
        walk=tuple(walks.pair_walk(5)),
        outputs=outputs,
        restores={
            "con1": lambda x1, x2, x3, x4, ci: 1 - majority(x1, x2, x3),
            "sn1": lambda *vector: 1 - parity(*vector),
            "con2": lambda *vector: 1 - majority(parity(*vector), vector[3], vector[4]),
            "sn2": lambda *vector: 1 - (parity(*vector) ^ vector[3] ^ vector[4]),
        },
        copies=(inverters,) + lower + upper,
        stages={
            "con1": (("v(xinv.con1)", copy_probe("inv", "cout", outputs)),) + lower_pairs,
            "sn1": (("v(xinv.sn1)", copy_probe("inv", "s1", outputs)),),
            "con2": (("v(xinv.con2)", copy_probe("inv", "carry", outputs)),) + upper_pairs,
            "sn2": (("v(xinv.sn2)", copy_probe("inv", "sum", outputs)),),
        },
        segments=COMPRESSOR_SEGMENTS,
    )


CELLS = {
    "XOR2_1": two_input_cell("y", lambda a, b: a ^ b, "nx", lambda a, b: 1 - (a | b), ((0, 0), (0, 1), (1, 0))),
    "XNOR2_1": two_input_cell("y", lambda a, b: 1 - (a ^ b), "nd", lambda a, b: 1 - (a & b),
                              ((0, 1), (1, 0), (1, 1))),
    "FA_1": full_adder(),
    "FAS10_1": s10t(),
    "CMP42_1": compressor(),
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

def windows(time, values, walk, period=PERIOD, first=0):
    """(lowest, highest) sample over the last 5% of every vector; first numbers the vectors in messages."""
    if time[-1] < len(walk) * period - TIME_TOLERANCE:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the pattern does")
    spans = []
    for index in range(len(walk)):
        end = (index + 1) * period
        start = end - SETTLE_SHARE * period
        lower = bisect.bisect_left(time, start - TIME_TOLERANCE)
        upper = bisect.bisect_right(time, end + TIME_TOLERANCE)
        samples = values[lower:upper]
        if len(samples) < 2:
            raise MeasureError(f"fewer than two samples in the window of vector {first + index}")
        spans.append((min(samples), max(samples)))
    return spans


def settled(spans, vdd, node, walk, first=0):
    """Fails on any window where the node moves by more than 5% of vdd."""
    for index, (low, high) in enumerate(spans):
        if high - low > SETTLE_SHARE * vdd:
            raise MeasureError(
                f"{node} moves {high - low:.4f} V in the window of vector {first + index} "
                f"(inputs {state_name(walk[index])}), so it has not settled"
            )
    return spans


def check_stimulus(spans, bits, vdd, source, first=0):
    """The ideal sources sit at the inverse of the walk's bits."""
    for index, ((low, high), bit) in enumerate(zip(spans, bits)):
        level = (1 - bit) * vdd
        if max(abs(low - level), abs(high - level)) > STIMULUS_TOLERANCE * vdd:
            raise MeasureError(f"{source} is not at {level:g} V in vector {first + index}, as the walk has it")


def split_levels(spans, function, walk):
    """Lowest settled values where the node should be 1, highest where it should be 0."""
    ones = [low for (low, _), vector in zip(spans, walk) if function(*vector)]
    zeros = [high for (_, high), vector in zip(spans, walk) if not function(*vector)]
    return ones, zeros


def worst(ones, zeros):
    if not ones or not zeros:
        raise MeasureError("the walk does not hold both levels of the node")
    return min(ones), max(zeros)


def worst_levels(spans, function, walk):
    """Least settled value where the node should be 1, greatest where it should be 0."""
    return worst(*split_levels(spans, function, walk))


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

def read_run(path, cell, walk, first):
    """One pattern transient: its supply and the settled levels of every output and restore node, each as
    (ones, zeros) over the run's vectors."""
    sources = [f"v({net}n)" for net in cell.inputs]
    outputs = {f"v({net})": function for net, function in cell.outputs.items()}
    restores = {f"v(xdut.{node})": function for node, function in cell.restores.items()}

    pattern = read_columns(path, ["v(vdd)", *sources, *outputs, *restores])
    time = pattern["scale"]
    vdd = supply(pattern["v(vdd)"])
    for position, source in enumerate(sources):
        bits = [vector[position] for vector in walk]
        check_stimulus(windows(time, pattern[source], walk, first=first), bits, vdd, source, first)

    levels = {}
    for probe, function in {**outputs, **restores}.items():
        spans = settled(windows(time, pattern[probe], walk, first=first), vdd, probe, walk, first)
        levels[probe] = split_levels(spans, function, walk)
    return vdd, levels


def joined_runs(folder, cell):
    """Every pattern run of the cell, its levels joined so that each worst is taken over all runs."""
    runs = pattern_runs(cell)
    supplies, levels = [], {}
    for number, (place, first, vectors) in enumerate(runs, 1):
        path = Path(folder) / place / "pattern.txt"
        try:
            vdd, found = read_run(path, cell, vectors, first)
        except MeasureError as error:
            if len(runs) == 1:
                raise
            raise MeasureError(f"segment {number} of {len(runs)} ({place}): {error}") from None
        supplies.append(vdd)
        for probe, (ones, zeros) in found.items():
            joined = levels.setdefault(probe, ([], []))
            joined[0].extend(ones)
            joined[1].extend(zeros)
    if max(supplies) - min(supplies) > 1e-6 * max(supplies):
        raise MeasureError("the segments do not share one supply")
    return supplies[0], levels


def measure(folder, cell_name):
    if cell_name not in CELLS:
        raise MeasureError(f"no pattern is defined for cell {cell_name}")
    cell = CELLS[cell_name]
    folder = Path(folder)
    vdd, levels = joined_runs(folder, cell)

    # swing over every output together
    ones, zeros = [], []
    for net in cell.outputs:
        one, zero = worst(*levels[f"v({net})"])
        ones.append(one)
        zeros.append(zero)

    # every restore node against each stage it feeds
    pairs = [pair for node in cell.restores for pair in cell.stages[node]]
    sweep = read_columns(folder / "threshold.txt", [name for pair in pairs for name in pair])
    margins = []
    for node in cell.restores:
        one, zero = worst(*levels[f"v(xdut.{node})"])
        thresholds = [switching_threshold(sweep[forced], sweep[output]) for forced, output in cell.stages[node]]
        margins.append(restore_margin(one, zero, thresholds))

    return {
        "swing_frac": swing_frac(min(ones), max(zeros), vdd),
        "restore_margin_v": min(margins),
    }
