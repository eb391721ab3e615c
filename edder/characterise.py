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
from dataclasses import dataclass, field
from pathlib import Path

from liberty.boolean_functions import parse_boolean_function

from .layers import kit_root
from .topology import ROOT

# the grid: input slew (20 to 80%, ns) and output load (pF), five points each of the kit's own seven
SLEWS_NS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.0648, 0.18, 0.3)
# thresholds as the kit's Liberty states them: delays at 50%, slews between 20% and 80%
DELAY_PCT, SLEW_LOW_PCT, SLEW_HIGH_PCT = 50, 20, 80
# a step's window: the input edge starts LEAD_NS after the window opens; the outputs then have
# SETTLE_NS plus SETTLE_NS_PER_PF per pF of load after the ramp to reach within SETTLED of a rail. An output
# that has not settled at its window's end fails the run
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
    """One single-input transition of the walk."""

    pin: str
    rise: bool
    before: dict[str, int]
    after: dict[str, int]


def functions(cell) -> dict[str, object]:
    return {out: parse_boolean_function(text) for out, text in cell.function.items()}


def evaluate(function, state: dict[str, int]) -> int:
    value = function.subs({name: bool(bit) for name, bit in state.items()})
    if value not in (True, False):
        raise CharacteriseError(f"{function} is not decided by {state}")
    return int(bool(value))


def walk(inputs: list[str]) -> list[Step]:
    """Every single-input transition once, as one closed walk from all inputs low (Hierholzer's algorithm on
    the directed input cube; each state has as many edges in as out)."""
    n = len(inputs)
    unused = {state: [state ^ (1 << bit) for bit in range(n)] for state in range(2 ** n)}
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

    steps = []
    for a, b in zip(circuit, circuit[1:]):
        before, after = bits(a), bits(b)
        pin = next(p for p in inputs if before[p] != after[p])
        steps.append(Step(pin, after[pin] == 1, before, after))
    if len(steps) != n * 2 ** n:
        raise CharacteriseError(f"the walk has {len(steps)} steps, not {n * 2 ** n}")
    return steps


@dataclass
class Point:
    slew_ns: float
    load_pf: float

    @property
    def ramp_ns(self) -> float:
        return self.slew_ns / ((SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100)

    @property
    def period_ns(self) -> float:
        return LEAD_NS + self.ramp_ns + SETTLE_NS + SETTLE_NS_PER_PF * self.load_pf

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


def point_deck(cell, corner: Corner, netlist: Path, steps: list[Step], points: dict[int, Point]) -> str:
    """The transients of some grid points, by index: the cell, a ramp source on each input and a load on each
    output, set again for each point; point NN writes pointNN.txt."""
    inputs, outputs = cell.inputs, cell.outputs
    first = next(iter(points.values()))
    lines = _header(cell, corner, netlist, f"grid points {', '.join(str(index) for index in points)}")
    for pin in inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(pwl_values(pin, steps, first, corner.vdd))})")
    for out in outputs:
        lines.append(f"cl{out.lower()} {out.lower()} 0 {first.load_pf:g}p")
    lines.append(f"xdut {' '.join(p.lower() for p in inputs + outputs)} vdd vss {cell.name}")
    probes = [f"v({p.lower()})" for p in inputs + outputs] + ["i(vdd)"] + [f"i(v{p.lower()})" for p in inputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(probes)}"]
    for index, point in points.items():
        if point is not first:
            for pin in inputs:
                lines.append(f"alter @v{pin.lower()}[pwl] = [ {' '.join(pwl_values(pin, steps, point, corner.vdd))} ]")
            for out in outputs:
                lines.append(f"alter cl{out.lower()} {point.load_pf:g}p")
        stop = len(steps) * point.period_ns
        lines.append(f"option {point.spice_options}")
        lines.append(f"tran {point.max_step_ns / 10:.4g}n {stop:.6g}n 0 {point.max_step_ns:.4g}n")
        lines.append(f"wrdata point{index:02d}.txt {' '.join(probes)}")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, corner: Corner, netlist: Path) -> str:
    """An operating point in every input state, each input a DC source set to the state's level first."""
    inputs = cell.inputs
    lines = _header(cell, corner, netlist, "leakage")
    for pin in inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 dc 0")
    lines.append(f"xdut {' '.join(p.lower() for p in inputs + cell.outputs)} vdd vss {cell.name}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, state in enumerate(states(inputs)):
        for pin in inputs:
            lines.append(f"alter v{pin.lower()} dc = {state[pin] * corner.vdd:g}")
        lines.append("op")
        lines.append(f"wrdata leak{index:02d}.txt i(vdd) {' '.join(f'i(v{p.lower()})' for p in inputs)}")
        lines.append("destroy all")
    lines += [".endc", ".end"]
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
    its window away from its rail, fails."""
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
    if not edges:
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


def run_ngspice(deck_text: str, folder: Path, what: str) -> float:
    """Run one deck in folder on one thread; returns the CPU seconds ngspice took. A missing ngspice, a
    non-zero exit, an error line in its log and a run past TIMEOUT_S fail, naming what."""
    import resource
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("point*.txt")) + list(folder.glob("leak*.txt")):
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
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def run_points(cell, corner: Corner, netlist: Path, folder: Path, points: dict[int, Point]) \
        -> tuple[dict[int, list[Measured]], float]:
    """Some grid points' transients in one ngspice run in folder: the measurements by point index, leakage
    not yet taken off, and the CPU seconds."""
    steps = walk(cell.inputs)
    what = f"{cell.name} at {corner.name}"
    cpu = run_ngspice(point_deck(cell, corner, Path(netlist).resolve(), steps, points), folder, what)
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
    return measured, cpu


def job_groups(cell, points: list[Point]) -> list[list[int]]:
    """The grid points of a cell in jobs, in grid order: one point a job for a costly cell, up to a row of
    the grid for a cheap one, since ngspice takes about 0.3 s to start."""
    transitions = len(cell.inputs) * 2 ** len(cell.inputs)
    size = max(1, min(len(SLEWS_NS), round(JOB_COST / (len(cell.devices) * transitions))))
    indices = list(range(len(points)))
    return [indices[start:start + size] for start in range(0, len(indices), size)]


def run_leakage(cell, corner: Corner, netlist: Path, folder: Path) -> tuple[dict, dict, float]:
    """Leakage in every input state, every source's and VDD's alone, and the CPU seconds."""
    cpu = run_ngspice(leakage_deck(cell, corner, Path(netlist).resolve()), folder, f"{cell.name} at {corner.name}")
    total, supply = read_leakage(folder, cell.inputs, corner.vdd)
    return total, supply, cpu


def assemble(cell, corner: Corner, points: list[Point], measured: list[list[Measured]], leakage) -> Result:
    """A cell's Result at a corner from its point jobs, in grid order, and its leakage job."""
    total, supply = leakage
    for row in measured:
        subtract_leakage(row, supply)
    return Result(cell, corner, walk(cell.inputs), points, measured, total)


def run(cell, corner: Corner, netlist: Path, folder: Path, points: list[Point] | None = None) -> Result:
    """Characterise cell at corner in folder, one job after the other; every failure of ngspice or of a
    measurement raises."""
    points = points or grid()
    total, supply, cpu = run_leakage(cell, corner, netlist, folder / "leakage")
    measured = {}
    for number, group in enumerate(job_groups(cell, points)):
        found, seconds = run_points(cell, corner, netlist, folder / f"job{number:02d}",
                                    {index: points[index] for index in group})
        measured.update(found)
        cpu += seconds
    result = assemble(cell, corner, points, [measured[index] for index in range(len(points))], (total, supply))
    result.cpu_s = cpu
    return result


def state_when(state: dict[str, int], pins) -> str:
    return "&".join(pin if state[pin] else f"!{pin}" for pin in pins)


@dataclass
class Arc:
    """One timing group: an output, its related input, the side state of the other inputs (its `when`) and
    the sense in that state."""

    output: str
    pin: str
    sense: str                   # positive_unate or negative_unate
    side: dict[str, int]
    delay: dict[bool, list[list[float]]] = field(default_factory=dict)      # output rise -> [slew][load]
    slew: dict[bool, list[list[float]]] = field(default_factory=dict)
    energy: dict[bool, list[list[float]]] = field(default_factory=dict)

    def when(self) -> str:
        return state_when(self.side, list(self.side))


def arcs(result: Result) -> list[Arc]:
    """Timing groups of the cell: one for each output, input and side state in which the input moves the
    output, with that state as its `when` (review row 17: hold analysis then sees the fast state as well as
    the slow one). The energy of a step is shared among the outputs that switch in it."""
    cell = result.cell
    truths = functions(cell)
    found = []
    for out in cell.outputs:
        for pin in cell.inputs:
            for step in result.steps:
                if step.pin != pin or not step.rise:
                    continue
                was, now = evaluate(truths[out], step.before), evaluate(truths[out], step.after)
                if was == now:
                    continue
                side = {p: v for p, v in step.before.items() if p != pin}
                arc = Arc(out, pin, "positive_unate" if now else "negative_unate", side)
                for rise_out in (True, False):
                    tables = ([], [], [])
                    for s in range(len(SLEWS_NS)):
                        rows = ([], [], [])
                        for l in range(len(LOADS_PF)):
                            edge, energy = _edge(result.measured[s * len(LOADS_PF) + l], pin, side, out, rise_out)
                            rows[0].append(edge.delay_ns)
                            rows[1].append(edge.slew_ns)
                            rows[2].append(energy)
                        for table, row in zip(tables, rows):
                            table.append(row)
                    arc.delay[rise_out], arc.slew[rise_out], arc.energy[rise_out] = tables
                found.append(arc)
    return found


def _edge(measured: list[Measured], pin, side, out, rise_out):
    """The edge of out in the one step of a grid point where pin moves with the other inputs at side, and
    that step's energy share."""
    found = []
    for m in measured:
        if m.step.pin != pin or {p: v for p, v in m.step.before.items() if p != pin} != side:
            continue
        for edge in m.edges:
            if edge.output == out and edge.rise == rise_out:
                found.append((edge, m.energy_pj / len(m.edges)))
    if len(found) != 1:
        raise CharacteriseError(f"{len(found)} edges of {out} ({'rise' if rise_out else 'fall'}) for {pin} "
                                f"with {side}, not one")
    return found[0]


def pin_capacitance(result: Result, pin: str, point_index: int | None = None) -> dict[str, float]:
    """Input capacitance of pin in pF, as charge over swing, at the middle grid point: rise, fall and their
    mean over every side state."""
    index = point_index if point_index is not None else len(result.points) // 2
    rise = [m.charge_pc / result.corner.vdd for m in result.measured[index] if m.step.pin == pin and m.step.rise]
    fall = [m.charge_pc / result.corner.vdd for m in result.measured[index] if m.step.pin == pin and not m.step.rise]
    if not rise or not fall:
        raise CharacteriseError(f"pin {pin} has no measured edge")
    mean = lambda values: sum(values) / len(values)
    return {"rise": mean(rise), "fall": mean(fall), "both": mean(rise + fall)}


def leakage_pw(result: Result) -> list[tuple[str, float]]:
    """Leakage in pW by input state, as (when, value)."""
    return [(state_when(dict(key), result.cell.inputs), value * 1e12)
            for key, value in sorted(result.leakage_w.items(), key=lambda item: [v for _, v in item[0]])]

