"""Liberty figures of one cell at one corner from ngspice, on the netlist that `signoff extract` writes.

At each point of the slew and load grid one transient walks every single-input transition once (an Euler
circuit of the input cube), with the inputs driven by straight ramps. The delays, output slews, supply energy
and input charge of each transition are measured from its waveforms. The points of a cell and corner run in
jobs of one point or a few, and one more job takes the leakage, an operating point in each input state. Every
job is one ngspice process on one thread in its own folder, so a pool keeps every core busy.
"""

import bisect
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from liberty.boolean_functions import parse_boolean_function

from . import classes
from .layers import kit_root
from .topology import ROOT

# the grid: input slew (20 to 80%, ns) and output load (pF), five points each of the kit's own seven
SLEWS_NS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.0648, 0.18, 0.3)
# thresholds as the kit's Liberty states them: delays at 50%, slews between 20% and 80%
DELAY_PCT, SLEW_LOW_PCT, SLEW_HIGH_PCT = 50, 20, 80
# a step's window: the input edge starts LEAD_NS after the window opens; the outputs then have SETTLE_NS for
# each adder core in series (the cell's depth) plus SETTLE_NS_PER_PF per pF of load after the ramp to reach
# within SETTLED of a rail. An output that has not settled at its window's end fails the run
LEAD_NS, SETTLE_NS, SETTLE_NS_PER_PF = 0.05, 1.0, 30.0
SETTLED = 0.02
# largest time step: a twentieth of the slowest edge in the window, within these bounds
STEP_SHARE, STEP_MIN_NS, STEP_MAX_NS = 1 / 20, 0.005, 0.040
# Where the input ramp is more than RAMP_OVER_EDGE times the output edge, a share of the ramp sets the largest
# step instead, and ngspice's own truncation error control, made tighter, places the steps on the output's
# edge. At 1 fF the default CHGTOL (1e-14 C) is more than the output's whole charge, so the control would not
# see the edge without the change.
RAMP_OVER_EDGE, RAMP_SHARE, STEP_MAX_SLOW_NS = 8, 1 / 4, 0.5
OPTIONS_FAST = "chgtol=1e-14 trtol=7"
OPTIONS_SLOW = "chgtol=1e-18 trtol=0.15"
# a job's share of work, in devices times transitions: grid points are grouped up to this much in one run
JOB_COST = 2000
TIMEOUT_S = 1800
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix", re.I | re.M)
LIMITS = ROOT / "signoff" / "edder.limits.toml"


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path: Path = LIMITS) -> list[Corner]:
    """The specification's corners, in its order."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in table.get("corner", [])]
    if not found:
        raise CharacteriseError(f"{path.name} names no corner")
    return found


@dataclass
class Step:
    """One single-input transition of the walk; one that is not measured only joins two parts of the walk."""

    pin: str
    rise: bool
    before: dict[str, int]
    after: dict[str, int]
    measured: bool = True


def functions(cell) -> dict[str, object]:
    return {out: parse_boolean_function(text) for out, text in cell.function.items()}


def evaluate(function, state: dict[str, int]) -> int:
    value = function.subs({name: bool(bit) for name, bit in state.items()})
    if value not in (True, False):
        raise CharacteriseError(f"{function} is not decided by {state}")
    return int(bool(value))


def _representatives(inputs: list[str], partition) -> list[tuple[int, int]]:
    """The input states of each class's transition pair, low side first. Where a member of a class touches
    what is already joined to all inputs low, that member stands for the class, so that the walk needs no
    move that measures nothing."""
    n = len(inputs)

    def code(side, pin, value):
        full = dict(side, **{pin: value})
        return sum(full[name] << (n - 1 - index) for index, name in enumerate(inputs))

    waiting = [(pin, group) for pin in inputs for group in partition[pin]]
    joined, chosen = {0}, []
    while waiting:
        for position, (pin, group) in enumerate(waiting):
            pairs = [(code(side, pin, 0), code(side, pin, 1)) for side in group]
            touching = [pair for pair in pairs if pair[0] in joined or pair[1] in joined]
            if touching:
                break
        else:
            position, (pin, group) = 0, waiting[0]
            touching = [(code(group[0], pin, 0), code(group[0], pin, 1))]
        chosen.append(touching[0])
        joined.update(touching[0])
        waiting.pop(position)
    return chosen


def walk(inputs: list[str], partition=None) -> list[Step]:
    """A closed walk over the input cube from all inputs low. Without a partition it takes every
    single-input transition once (an Euler circuit: Hierholzer's algorithm on the directed input cube, each
    state having as many edges in as out). With one it takes a rise and a fall of each side-state class of
    each input, from one member of the class, and joins parts that do not meet by the shortest way there and
    back, whose moves are not measured."""
    n = len(inputs)
    required = {}
    if partition is None:
        for state in range(2 ** n):
            for bit in range(n):
                required[state, state ^ (1 << bit)] = 1
    else:
        missing = [pin for pin in inputs if not partition.get(pin)]
        if missing:
            raise CharacteriseError(f"input {missing[0]} has no side-state class")
        for low, high in _representatives(inputs, partition):
            for edge in ((low, high), (high, low)):
                required[edge] = required.get(edge, 0) + 1
    edges = dict(required)

    def component(start):
        seen, frontier = {start}, [start]
        while frontier:
            state = frontier.pop()
            for (a, b), count in edges.items():
                if count and a == state and b not in seen:
                    seen.add(b)
                    frontier.append(b)
        return seen

    # join every part to the one that holds all inputs low, by the shortest path over the cube
    while True:
        reached = component(0)
        apart = {a for (a, b), count in edges.items() if count} - reached
        if not apart:
            break
        previous, frontier = {state: None for state in reached}, sorted(reached)
        target = None
        while frontier and target is None:
            following = []
            for state in frontier:
                for bit in range(n):
                    near = state ^ (1 << bit)
                    if near not in previous:
                        previous[near] = state
                        following.append(near)
                        if near in apart and target is None:
                            target = near
            frontier = following
        while previous[target] is not None:
            a, b = previous[target], target
            for edge in ((a, b), (b, a)):
                edges[edge] = edges.get(edge, 0) + 1
            target = a

    unused = {state: [] for state in range(2 ** n)}
    for state in range(2 ** n):
        for bit in range(n):
            unused[state] += [state ^ (1 << bit)] * edges.get((state, state ^ (1 << bit)), 0)
    stack, circuit = [0], []
    while stack:
        state = stack[-1]
        if unused[state]:
            stack.append(unused[state].pop(0))
        else:
            circuit.append(stack.pop())
    circuit.reverse()

    def bits(state):
        return {pin: (state >> (n - 1 - index)) & 1 for index, pin in enumerate(inputs)}

    steps, left = [], dict(required)
    for a, b in zip(circuit, circuit[1:]):
        before, after = bits(a), bits(b)
        pin = next(p for p in inputs if before[p] != after[p])
        measured = left.get((a, b), 0) > 0
        if measured:
            left[a, b] -= 1
        steps.append(Step(pin, after[pin] == 1, before, after, measured))
    if len(steps) != sum(edges.values()) or any(left.values()):
        raise CharacteriseError(f"the walk over {', '.join(inputs)} holds {len(steps)} of its "
                                f"{sum(edges.values())} moves; it cannot be built")
    return steps


@dataclass
class Point:
    slew_ns: float
    load_pf: float
    # keyword only, so that a subclass's own fields still follow the slew and load
    depth: int = field(default=1, kw_only=True)

    @property
    def ramp_ns(self) -> float:
        return self.slew_ns / ((SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100)

    @property
    def period_ns(self) -> float:
        # Only the fixed allowance grows with depth, because the load hangs on the last core's output stage
        # alone. The sum keeps its old order, so a depth-1 window is the same float as before.
        return LEAD_NS + self.ramp_ns + self.depth * SETTLE_NS + SETTLE_NS_PER_PF * self.load_pf

    @property
    def output_edge_ns(self) -> float:
        # a rough 0-100% output edge into the load
        return 0.02 + 8 * self.load_pf

    @property
    def slow(self) -> bool:
        return self.ramp_ns > RAMP_OVER_EDGE * self.output_edge_ns

    @property
    def max_step_ns(self) -> float:
        if self.slow:
            return min(STEP_MAX_SLOW_NS, STEP_SHARE * RAMP_SHARE * self.ramp_ns)
        return min(STEP_MAX_NS, max(STEP_MIN_NS, STEP_SHARE * self.output_edge_ns))

    @property
    def spice_options(self) -> str:
        return OPTIONS_SLOW if self.slow else OPTIONS_FAST


def grid() -> list[Point]:
    return [Point(slew, load) for slew in SLEWS_NS for load in LOADS_PF]


def cell_depth(cell) -> int:
    """The adder cores in series in cell, 1 for a cell that states none."""
    depth = getattr(cell, "depth", 1)
    if isinstance(depth, bool) or not isinstance(depth, int) or depth < 1:
        raise CharacteriseError(f"{cell.name}: depth {depth!r} is not a whole number of adder cores")
    return depth


def windowed(point: Point, cell) -> Point:
    """point with the window that cell's depth needs, whatever depth it held."""
    depth = cell_depth(cell)
    return point if point.depth == depth else replace(point, depth=depth)


def pwl_values(pin: str, steps: list[Step], point: Point, vdd: float) -> list[str]:
    """Time and value pairs of one input over the whole walk: a ramp at each of its own steps."""
    level = steps[0].before[pin] * vdd
    values = [0.0, level]
    for index, step in enumerate(steps):
        if step.pin != pin:
            continue
        start = index * point.period_ns + LEAD_NS
        values += [start, step.before[pin] * vdd, start + point.ramp_ns, step.after[pin] * vdd]
    # times on a 0.1 ps grid, written in full, so that no two breakpoints come closer than that
    return [f"{round(v, 4):.10g}{'n' if i % 2 == 0 and i else ''}" for i, v in enumerate(values)]


def _header(cell, corner: Corner, netlist: Path, title: str) -> list[str]:
    models = kit_root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    return [f"* {cell.name} at {corner.name}, {title}: written by edder/characterise.py",
            f'.lib "{models}" mos_{corner.process}',
            f'.include "{netlist}"',
            f".temp {corner.temp:g}",
            f"vdd vdd 0 {corner.vdd:g}",
            "vss vss 0 0"]


def point_deck(cell, corner: Corner, netlist: Path, steps: list[Step], points: dict[int, Point], nets=()) -> str:
    """The transients of some grid points, by index: the cell, a ramp source on each input and a load on each
    output, set again for each point; point NN writes pointNN.txt, with the level of each of nets beside the
    probes. Each window is the one the cell's depth needs."""
    inputs, outputs = cell.inputs, cell.outputs
    points = {index: windowed(point, cell) for index, point in points.items()}
    first = next(iter(points.values()))
    lines = _header(cell, corner, netlist, f"grid points {', '.join(str(index) for index in points)}")
    for pin in inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(pwl_values(pin, steps, first, corner.vdd))})")
    for out in outputs:
        lines.append(f"cl{out.lower()} {out.lower()} 0 {first.load_pf:g}p")
    lines.append(f"xdut {' '.join(p.lower() for p in inputs + outputs)} vdd vss {cell.name}")
    probes = [f"v({p.lower()})" for p in inputs + outputs] + ["i(vdd)"] + [f"i(v{p.lower()})" for p in inputs]
    probes += [vector for vector in node_vectors(cell, nets).values() if vector not in probes]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(probes)}"]
    for index, point in points.items():
        if point is not first:
            for pin in inputs:
                lines.append(f"alter @v{pin.lower()}[pwl] = [ {' '.join(pwl_values(pin, steps, point, corner.vdd))} ]")
            for out in outputs:
                lines.append(f"alter cl{out.lower()} {point.load_pf:g}p")
        stop = len(steps) * point.period_ns
        lines.append(f"option {point.spice_options}")
        # the stop in full: six digits would end a walk past 1000 ns short of its last window
        lines.append(f"tran {point.max_step_ns / 10:.4g}n {stop:.10g}n 0 {point.max_step_ns:.4g}n")
        lines.append(f"wrdata point{index:02d}.txt {' '.join(probes)}")
        lines.append("destroy all")
    lines += ["rusage totiter", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_vectors(cell, nets) -> dict[str, str]:
    """The ngspice vector of each net of the cell: a port by its deck net, an inner net inside the instance."""
    ports = set(cell.inputs + cell.outputs)
    return {net: f"v({net.lower()})" if net in ports else f"v(xdut.{net})" for net in nets}


def leakage_deck(cell, corner: Corner, netlist: Path, nets=()) -> str:
    """An operating point in every input state, each input a DC source set to the state's level first; the
    level of each of nets is written beside the currents."""
    inputs = cell.inputs
    lines = _header(cell, corner, netlist, "leakage")
    for pin in inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 dc 0")
    lines.append(f"xdut {' '.join(p.lower() for p in inputs + cell.outputs)} vdd vss {cell.name}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    vectors = list(node_vectors(cell, nets).values())
    for index, state in enumerate(states(inputs)):
        for pin in inputs:
            lines.append(f"alter v{pin.lower()} dc = {state[pin] * corner.vdd:g}")
        lines.append("op")
        lines.append(f"wrdata leak{index:02d}.txt i(vdd) {' '.join(f'i(v{p.lower()})' for p in inputs)}")
        if vectors:
            lines.append(f"wrdata nodes{index:02d}.txt {' '.join(vectors)}")
        lines.append("destroy all")
    lines += ["rusage totiter", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def states(inputs: list[str]) -> list[dict[str, int]]:
    n = len(inputs)
    return [{pin: (s >> (n - 1 - i)) & 1 for i, pin in enumerate(inputs)} for s in range(2 ** n)]


def read_table(path: Path, names: list[str]) -> dict[str, list[float]]:
    """Columns of a wrdata file by name; a missing file or column, a short row or a word that is no number
    fails."""
    if not path.is_file():
        raise CharacteriseError(f"{path.name} was not written")
    rows = path.read_text().splitlines()
    if not rows:
        raise CharacteriseError(f"{path.name} is empty")
    header = rows[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise CharacteriseError(f"{path.name} has no column {missing[0]}")
    columns = {name: [] for name in header}
    for number, row in enumerate(rows[1:], 2):
        words = row.split()
        if len(words) != len(header):
            raise CharacteriseError(f"{path.name} line {number} has {len(words)} values, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CharacteriseError(f"{path.name} line {number} does not parse: {row.strip()[:60]}") from None
        for name, value in zip(header, values):
            columns[name].append(value)
    if not columns[header[0]]:
        raise CharacteriseError(f"{path.name} holds no values")
    return columns


def crossings(time, values, level):
    """Times at which values cross level, linearly interpolated, with the direction of each (1 up, -1 down)."""
    found = []
    for k in range(1, len(values)):
        a, b = values[k - 1] - level, values[k] - level
        if (a < 0 <= b) or (a > 0 >= b):
            if b == a:
                continue
            t = time[k - 1] + (time[k] - time[k - 1]) * (-a) / (b - a)
            found.append((t, 1 if b > a else -1))
    return found


def last_crossing(time, values, level, direction, start, stop):
    found = [t for t, d in crossings(time, values, level) if d == direction and start <= t <= stop]
    return found[-1] if found else None


def first_crossing(time, values, level, direction, start, stop):
    found = [t for t, d in crossings(time, values, level) if d == direction and start <= t <= stop]
    return found[0] if found else None


def integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop], with the ends interpolated."""
    total = 0.0
    for k in range(1, len(time)):
        t0, t1 = max(time[k - 1], start), min(time[k], stop)
        if t1 <= t0:
            continue
        span = time[k] - time[k - 1]

        def at(t):
            return values[k - 1] + (values[k] - values[k - 1]) * (t - time[k - 1]) / span
        total += (at(t0) + at(t1)) / 2 * (t1 - t0)
    return total


@dataclass
class Edge:
    """What one step did at one output that changed."""

    output: str
    rise: bool
    delay_ns: float
    slew_ns: float


@dataclass
class Measured:
    step: Step
    edges: list[Edge]
    energy_pj: float          # from VDD, less VDD's leakage and the loads' CV2 where they are charged
    charge_pc: float          # drawn by the switching input, its magnitude
    window_ns: float = 0.0


def measure_point(columns, cell, steps, point: Point, vdd: float, leak_w: dict | None = None) -> list[Measured]:
    """The measurements of every step of one grid point, with VDD's leakage in each state (W) taken from the
    energy where leak_w is given. An output that changes but does not cross a threshold in its window, or ends
    its window away from its rail, fails. The windows are the ones the cell's depth needs."""
    point = windowed(point, cell)
    if "time" not in columns:
        raise CharacteriseError("the waveform has no time column")
    time = [t * 1e9 for t in columns["time"]]
    stop = len(steps) * point.period_ns
    if time[-1] < stop * (1 - 1e-6):
        raise CharacteriseError(f"the transient stops at {time[-1]:.4g} ns, before {stop:.4g} ns")
    truths = functions(cell)
    low, mid, high = (SLEW_LOW_PCT / 100 * vdd, DELAY_PCT / 100 * vdd, SLEW_HIGH_PCT / 100 * vdd)
    supply = [-i for i in columns["i(vdd)"]]
    results = []
    for index, step in enumerate(steps):
        start, end = index * point.period_ns, (index + 1) * point.period_ns
        # the samples of this step's window, one either side
        first_k = max(0, bisect.bisect_left(time, start) - 1)
        last_k = min(len(time), bisect.bisect_right(time, end) + 1)
        window = {name: values[first_k:last_k] for name, values in columns.items()}
        window_time = time[first_k:last_k]
        results.append(_measure_step(window, window_time, cell, truths, step, index, start, end, point, vdd,
                                     leak_w, (low, mid, high), supply[first_k:last_k]))
    return results


def _measure_step(columns, time, cell, truths, step, index, start, end, point, vdd, leak_w, levels, supply):
    """One step's measurements, from the samples of its window."""
    low, mid, high = levels
    pin = columns[f"v({step.pin.lower()})"]
    direction = 1 if step.rise else -1
    t_in = first_crossing(time, pin, mid, direction, start, end)
    if t_in is None:
        raise CharacteriseError(f"input {step.pin} does not cross {DELAY_PCT}% in step {index + 1}")
    edges, rising = [], 0
    for out in cell.outputs:
        wave = columns[f"v({out.lower()})"]
        was, now = evaluate(truths[out], step.before), evaluate(truths[out], step.after)
        final = _value_at(time, wave, end)
        if abs(final - now * vdd) > SETTLED * vdd:
            raise CharacteriseError(f"{out} ends step {index + 1} ({step.pin} {'rise' if step.rise else 'fall'}) "
                                    f"at {final:.3f} V, not within {SETTLED:.0%} of {now * vdd:g} V")
        if was == now:
            continue
        up = 1 if now else -1
        t_out = last_crossing(time, wave, mid, up, start, end)
        first, second = (low, high) if now else (high, low)
        t_a = last_crossing(time, wave, first, up, start, t_out if t_out is not None else end)
        t_b = first_crossing(time, wave, second, up, t_out if t_out is not None else start, end)
        if None in (t_out, t_a, t_b):
            raise CharacteriseError(f"{out} has no {'rise' if now else 'fall'} through the thresholds in "
                                    f"step {index + 1} ({step.pin})")
        edges.append(Edge(out, bool(now), t_out - t_in, t_b - t_a))
        rising += now
    if not edges and step.measured:
        raise CharacteriseError(f"step {index + 1} ({step.pin}) changes no output; hidden power is not "
                                f"characterised")
    energy = vdd * integral(time, supply, start, end) * 1e-9
    energy -= rising * point.load_pf * 1e-12 * vdd ** 2
    current = [-i for i in columns[f"i(v{step.pin.lower()})"]]
    charge = abs(integral(time, current, start, end) * 1e-9)
    measured = Measured(step, edges, energy * 1e12, charge * 1e12, end - start)
    if leak_w is not None:
        subtract_leakage([measured], leak_w)
    return measured


def subtract_leakage(measured: list[Measured], leak_w: dict) -> None:
    """Take VDD's leakage (W, by input state) over each step's window from its energy; a step's leakage is the
    mean of its two states'."""
    for m in measured:
        leak = (leak_w[_key(m.step.before)] + leak_w[_key(m.step.after)]) / 2
        m.energy_pj -= leak * m.window_ns * 1e-9 * 1e12


def _value_at(time, values, t):
    for k in range(1, len(time)):
        if time[k] >= t:
            span = time[k] - time[k - 1]
            return values[k] if span == 0 else values[k - 1] + (values[k] - values[k - 1]) * (t - time[k - 1]) / span
    return values[-1]


def _key(state: dict[str, int]) -> tuple:
    return tuple(sorted(state.items()))


def read_leakage(folder: Path, inputs: list[str], vdd: float) -> tuple[dict[tuple, float], dict[tuple, float]]:
    """Leakage power (W) in every input state: what every source delivers, the inputs' too, and what VDD
    alone delivers."""
    total, supply = {}, {}
    for index, state in enumerate(states(inputs)):
        names = ["i(vdd)"] + [f"i(v{p.lower()})" for p in inputs]
        columns = read_table(folder / f"leak{index:02d}.txt", names)
        supply[_key(state)] = -vdd * columns["i(vdd)"][0]
        power = supply[_key(state)]
        for pin in inputs:
            power -= state[pin] * vdd * columns[f"i(v{pin.lower()})"][0]
        total[_key(state)] = power
    return total, supply


@dataclass
class Result:
    cell: object
    corner: Corner
    steps: list[Step]
    points: list[Point]
    measured: list[list[Measured]] = field(default_factory=list)    # per point, per step
    leakage_w: dict = field(default_factory=dict)                   # every source, by input state
    cpu_s: float = 0.0
    partition: dict | None = None                                   # side-state classes by input
    evaluations: int = 0


@dataclass
class Cost:
    """What a job cost: CPU seconds, which vary between machines and runs, and ngspice's Newton iterations
    and device evaluations (iterations times the devices each one loads), which do not."""

    cpu_s: float = 0.0
    iterations: int = 0
    evaluations: int = 0

    def of_devices(self, devices: int) -> "Cost":
        self.evaluations = self.iterations * devices
        return self

    def __add__(self, other: "Cost") -> "Cost":
        return Cost(self.cpu_s + other.cpu_s, self.iterations + other.iterations,
                    self.evaluations + other.evaluations)


ITERATIONS = re.compile(r"^\s*Total iterations\s*=\s*(\d+)\s*$", re.M)


def iterations(log: str, what: str) -> int:
    """ngspice's own count of Newton iterations over the whole run, from the last tally its log holds."""
    found = ITERATIONS.findall(log)
    if not found:
        raise CharacteriseError(f"ngspice's log of {what} holds no iteration count")
    return int(found[-1])


def run_ngspice(deck_text: str, folder: Path, what: str) -> Cost:
    """Run one deck in folder on one thread; returns the CPU seconds ngspice took and its Newton iterations.
    A missing ngspice, a non-zero exit, an error line in its log, a log without the iteration count and a run
    past TIMEOUT_S fail, naming what."""
    import resource
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("point*.txt")) + list(folder.glob("leak*.txt")) + list(folder.glob("nodes*.txt")):
        stale.unlink()
    spiceinit = (kit_root() / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "char.cir").write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", "char.cir"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"ngspice ran past {TIMEOUT_S} s on {what}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    bad = ERROR.search(log)
    if done.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit {done.returncode}"
        raise CharacteriseError(f"ngspice failed on {what}: {reason} (see {folder / 'ngspice.log'})")
    return Cost((after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime), iterations(log, what))


def run_points(cell, corner: Corner, netlist: Path, folder: Path, points: dict[int, Point], steps=None) \
        -> tuple[dict[int, list[Measured]], Cost]:
    """Some grid points' transients in one ngspice run in folder, over steps (every single-input transition
    where none are given), each window sized by the cell's depth: the measurements by point index, leakage not
    yet taken off, and the cost."""
    steps = steps or walk(cell.inputs)
    what = f"{cell.name} at {corner.name}"
    cost = run_ngspice(point_deck(cell, corner, Path(netlist).resolve(), steps, points), folder, what)
    cost.of_devices(device_count(cell, netlist))
    names = ["time"] + [f"v({p.lower()})" for p in cell.inputs + cell.outputs] + ["i(vdd)"]
    names += [f"i(v{p.lower()})" for p in cell.inputs]
    measured = {}
    for index, point in points.items():
        try:
            columns = read_table(folder / f"point{index:02d}.txt", names)
            measured[index] = measure_point(columns, cell, steps, point, corner.vdd)
        except CharacteriseError as error:
            raise CharacteriseError(f"point {index} (slew {point.slew_ns:g} ns, load {point.load_pf:g} pF): "
                                    f"{error}") from None
    return measured, cost


def device_count(cell, netlist: Path) -> int:
    """The MOS devices that ngspice loads for the cell."""
    try:
        return len(classes.read_devices(Path(netlist), cell.name))
    except classes.ClassError as error:
        raise CharacteriseError(str(error)) from None


def job_groups(cell, points: list[Point], steps=None) -> list[list[int]]:
    """The grid points of a cell in jobs, in grid order: one point a job for a costly cell, up to a row of
    the grid for a cheap one, since ngspice takes about 0.3 s to start."""
    transitions = len(steps) if steps else len(cell.inputs) * 2 ** len(cell.inputs)
    size = max(1, min(len(SLEWS_NS), round(JOB_COST / (len(cell.devices) * transitions))))
    indices = list(range(len(points)))
    return [indices[start:start + size] for start in range(0, len(indices), size)]


@dataclass
class Leakage:
    total_w: dict          # every source, by input state
    supply_w: dict         # VDD alone
    levels: dict           # by input state as a tuple of bits, each net's voltage
    cost: Cost


def run_leakage(cell, corner: Corner, netlist: Path, folder: Path) -> Leakage:
    """Leakage in every input state, every source's and VDD's alone, the level of every net of the netlist
    in each state, and the cost."""
    try:
        devices = classes.read_devices(Path(netlist), cell.name)
    except classes.ClassError as error:
        raise CharacteriseError(str(error)) from None
    nets = classes.nets(devices)
    cost = run_ngspice(leakage_deck(cell, corner, Path(netlist).resolve(), nets), folder,
                       f"{cell.name} at {corner.name}")
    cost.of_devices(len(devices))
    total, supply = read_leakage(folder, cell.inputs, corner.vdd)
    return Leakage(total, supply, read_levels(folder, cell, nets), cost)


def read_levels(folder: Path, cell, nets) -> dict[tuple, dict[str, float]]:
    vectors = node_vectors(cell, nets)
    levels = {}
    for index, state in enumerate(states(cell.inputs)):
        columns = read_table(folder / f"nodes{index:02d}.txt", list(vectors.values()))
        levels[tuple(state[pin] for pin in cell.inputs)] = {net: columns[vector][0] for net, vector in vectors.items()}
    return levels


def partition(cell, netlist: Path, leakages: list[Leakage], vdd: list[float]) -> dict:
    """The side-state classes of the cell's inputs that hold at every corner given."""
    try:
        devices = classes.read_devices(Path(netlist), cell.name)
        return classes.refine([classes.classes(cell.inputs, devices, leakage.levels, volts)
                               for leakage, volts in zip(leakages, vdd)])
    except classes.ClassError as error:
        raise CharacteriseError(f"{cell.name}: {error}") from None


def assemble(cell, corner: Corner, points: list[Point], measured: list[list[Measured]], leakage, steps=None,
             classes_found=None) -> Result:
    """A cell's Result at a corner from its point jobs, in grid order, and its leakage job."""
    total, supply = leakage
    for row in measured:
        subtract_leakage(row, supply)
    return Result(cell, corner, steps or walk(cell.inputs), points, measured, total, partition=classes_found)


def run(cell, corner: Corner, netlist: Path, folder: Path, points: list[Point] | None = None) -> Result:
    """Characterise cell at corner in folder, one job after the other, by its side-state classes at that
    corner; every failure of ngspice or of a measurement raises."""
    points = points or grid()
    leakage = run_leakage(cell, corner, netlist, folder / "leakage")
    found_classes = partition(cell, netlist, [leakage], [corner.vdd])
    steps = walk(cell.inputs, found_classes)
    measured, cost = {}, leakage.cost
    for number, group in enumerate(job_groups(cell, points, steps)):
        found, spent = run_points(cell, corner, netlist, folder / f"job{number:02d}",
                                  {index: points[index] for index in group}, steps)
        measured.update(found)
        cost = cost + spent
    result = assemble(cell, corner, points, [measured[index] for index in range(len(points))],
                      (leakage.total_w, leakage.supply_w), steps, found_classes)
    result.cpu_s, result.evaluations = cost.cpu_s, cost.evaluations
    return result


def state_when(state: dict[str, int], pins) -> str:
    return "&".join(pin if state[pin] else f"!{pin}" for pin in pins)


@dataclass
class Arc:
    """One timing group: an output, its related input, the side states of the other inputs that it stands
    for (one class, its `when`) and the sense in them."""

    output: str
    pin: str
    sense: str                   # positive_unate or negative_unate
    side: dict[str, int]
    delay: dict[bool, list[list[float]]] = field(default_factory=dict)      # output rise -> [slew][load]
    slew: dict[bool, list[list[float]]] = field(default_factory=dict)
    energy: dict[bool, list[list[float]]] = field(default_factory=dict)
    members: list[dict[str, int]] = field(default_factory=list)

    def when(self) -> str:
        return classes.when(self.members or [self.side])


def class_of(partition, pin: str, side: dict[str, int]) -> list[dict[str, int]]:
    """The members of side's class for pin; without a partition every side state is its own class."""
    if partition is None:
        return [side]
    found = [group for group in partition[pin] if side in group]
    if len(found) != 1:
        raise CharacteriseError(f"side state {side} of {pin} is in {len(found)} classes, not one")
    return found[0]


def arcs(result: Result) -> list[Arc]:
    """Timing groups of the cell: one for each output, input and side-state class in which the input moves
    the output, with the class as its `when`, so that hold analysis sees the fast states as well as the slow
    ones. The energy of a step is shared among the outputs that switch in it."""
    cell = result.cell
    truths = functions(cell)
    found = []
    for out in cell.outputs:
        for pin in cell.inputs:
            for step in result.steps:
                if step.pin != pin or not step.rise or not step.measured:
                    continue
                was, now = evaluate(truths[out], step.before), evaluate(truths[out], step.after)
                if was == now:
                    continue
                side = {p: v for p, v in step.before.items() if p != pin}
                members = class_of(result.partition, pin, side)
                arc = Arc(out, pin, "positive_unate" if now else "negative_unate", side, members=members)
                for rise_out in (True, False):
                    tables = ([], [], [])
                    for s in range(len(SLEWS_NS)):
                        rows = ([], [], [])
                        for l in range(len(LOADS_PF)):
                            edge, energy = _edge(result.measured[s * len(LOADS_PF) + l], pin, members, out,
                                                 rise_out)
                            rows[0].append(edge.delay_ns)
                            rows[1].append(edge.slew_ns)
                            rows[2].append(energy)
                        for table, row in zip(tables, rows):
                            table.append(row)
                    arc.delay[rise_out], arc.slew[rise_out], arc.energy[rise_out] = tables
                found.append(arc)
    return found


def _edge(measured: list[Measured], pin, members, out, rise_out):
    """The edge of out in the one measured step of a grid point where pin moves with the other inputs in one
    of members, and that step's energy share."""
    found = []
    for m in measured:
        if not m.step.measured or m.step.pin != pin:
            continue
        if {p: v for p, v in m.step.before.items() if p != pin} not in members:
            continue
        for edge in m.edges:
            if edge.output == out and edge.rise == rise_out:
                found.append((edge, m.energy_pj / len(m.edges)))
    if len(found) != 1:
        raise CharacteriseError(f"{len(found)} edges of {out} ({'rise' if rise_out else 'fall'}) for {pin} "
                                f"with {members[0] if len(members) == 1 else members}, not one")
    return found[0]


def pin_capacitance(result: Result, pin: str, point_index: int | None = None) -> dict[str, float]:
    """Input capacitance of pin in pF, as charge over swing, at the middle grid point: rise, fall and their
    mean over every side state."""
    index = point_index if point_index is not None else len(result.points) // 2
    steps = [m for m in result.measured[index] if m.step.pin == pin and m.step.measured]
    rise = [m.charge_pc / result.corner.vdd for m in steps if m.step.rise]
    fall = [m.charge_pc / result.corner.vdd for m in steps if not m.step.rise]
    if not rise or not fall:
        raise CharacteriseError(f"pin {pin} has no measured edge")
    mean = lambda values: sum(values) / len(values)
    return {"rise": mean(rise), "fall": mean(fall), "both": mean(rise + fall)}


def leakage_pw(result: Result) -> list[tuple[str, float]]:
    """Leakage in pW by input state, as (when, value)."""
    return [(state_when(dict(key), result.cell.inputs), value * 1e12)
            for key, value in sorted(result.leakage_w.items(), key=lambda item: [v for _, v in item[0]])]



@dataclass
class Spread:
    """A member transition of a class against the class's measured one, for one output edge and figure."""

    pin: str
    rise: bool
    side: dict[str, int]
    output: str
    figure: str              # delay or slew
    member_ns: float
    class_ns: float

    @property
    def change_ns(self) -> float:
        return abs(self.member_ns - self.class_ns)


# a member may stand apart from its class's figure by this share or this much, whichever is more
CLASS_SHARE, CLASS_NS = 0.02, 0.003


def class_spread(partition, class_steps: list[Step], full: list[Measured]) -> list[Spread]:
    """Every transition of a full walk's run against the transition of the same run that its class's walk
    measures: same input, edge and class. A member that moves other outputs gives a row of its own that
    stands outside any limit; a member that the run lacks fails."""
    measured = {}
    for m in full:
        side = {p: v for p, v in m.step.before.items() if p != m.step.pin}
        measured[m.step.pin, m.step.rise, tuple(sorted(side.items()))] = m
    rows = []
    for step in class_steps:
        if not step.measured:
            continue
        side = {p: v for p, v in step.before.items() if p != step.pin}
        standing = measured.get((step.pin, step.rise, tuple(sorted(side.items()))))
        if standing is None:
            raise CharacteriseError(f"the run has no transition of {step.pin} with {side}")
        for member in class_of(partition, step.pin, side):
            other = measured.get((step.pin, step.rise, tuple(sorted(member.items()))))
            if other is None:
                raise CharacteriseError(f"the run has no transition of {step.pin} with {member}")
            edges = {(edge.output, edge.rise): edge for edge in other.edges}
            if set(edges) != {(edge.output, edge.rise) for edge in standing.edges}:
                # a member that moves other outputs than its class does is as far off as can be
                rows.append(Spread(step.pin, step.rise, member, "outputs", "edges", float("inf"), 0.0))
                continue
            for edge in standing.edges:
                twin = edges[edge.output, edge.rise]
                rows.append(Spread(step.pin, step.rise, member, edge.output, "delay", twin.delay_ns, edge.delay_ns))
                rows.append(Spread(step.pin, step.rise, member, edge.output, "slew", twin.slew_ns, edge.slew_ns))
    return rows


def spread_outside(rows: list[Spread]) -> list[Spread]:
    """The rows whose member stands further from its class's figure than CLASS_SHARE and CLASS_NS both."""
    return [row for row in rows
            if row.change_ns > CLASS_NS and row.change_ns > CLASS_SHARE * abs(row.class_ns)]


def widest(rows: list[Spread]) -> Spread:
    """The row furthest from its class's figure, by its share of that figure."""
    if not rows:
        raise CharacteriseError("no member to compare")
    return max(rows, key=lambda row: row.change_ns / abs(row.class_ns) if row.class_ns else float("inf"))
