"""Liberty figures of one cell at one corner from ngspice, on the netlist that `signoff extract` writes.

For each point of the slew and load grid one transient walks every single-input transition once (an Euler
circuit of the input cube), with the inputs driven by straight ramps; the delays, output slews, supply energy
and input charge of each transition are measured from the waveforms. Leakage comes from an operating point
in each input state. One ngspice process (one thread) does all of it for a cell and corner, in its own folder.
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
# SETTLE_NS plus SETTLE_NS_PER_PF per pF of load after the ramp to reach within SETTLED of a rail. FA_1 at
# the slow corner, the slowest case so far, came within 2% by 8.0 ns after a 31 ps ramp at 0.3 pF, where
# the window leaves 10.0 ns; an output that has not settled at its window's end fails the run
LEAD_NS, SETTLE_NS, SETTLE_NS_PER_PF = 0.05, 1.0, 30.0
SETTLED = 0.02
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
    def max_step_ns(self) -> float:
        # a twentieth of a rough output edge, within 5 to 40 ps; the input ramps' corners are breakpoints.
        # Against steps of 1 to 10 ps (and 1 to 10 ps tied to the input ramp too) no delay or slew of FA_1
        # at the slow corner moved by more than 0.6%, nor of XOR2_1 at the typical corner by more than
        # 0.4% or 1 ps, and the grids ran in 85 s instead of 193 s and in 11 s instead of 37 s
        return min(0.040, max(0.005, (0.02 + 8 * self.load_pf) / 20))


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


def deck(cell, corner: Corner, netlist: Path, steps: list[Step], points: list[Point]) -> str:
    """The one ngspice deck of a cell and corner: the cell, a ramp source on each input, the same load on
    each output, and a control block that runs every grid point and then an operating point in every input
    state."""
    inputs, outputs = cell.inputs, cell.outputs
    models = kit_root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    lines = [f"* {cell.name} at {corner.name}: written by edder/characterise.py",
             f'.lib "{models}" mos_{corner.process}',
             f'.include "{netlist}"',
             f".temp {corner.temp:g}",
             f"vdd vdd 0 {corner.vdd:g}",
             "vss vss 0 0"]
    first = points[0]
    for pin in inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(pwl_values(pin, steps, first, corner.vdd))})")
    for out in outputs:
        lines.append(f"cl{out.lower()} {out.lower()} 0 {first.load_pf:g}p")
    ports = " ".join(p.lower() for p in inputs + outputs)
    lines.append(f"xdut {ports} vdd vss {cell.name}")
    probes = [f"v({p.lower()})" for p in inputs + outputs] + ["i(vdd)"] + [f"i(v{p.lower()})" for p in inputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(probes)}"]
    for index, point in enumerate(points):
        if index:
            for pin in inputs:
                lines.append(f"alter @v{pin.lower()}[pwl] = [ {' '.join(pwl_values(pin, steps, point, corner.vdd))} ]")
            for out in outputs:
                lines.append(f"alter cl{out.lower()} {point.load_pf:g}p")
        stop = len(steps) * point.period_ns
        lines.append(f"tran {point.max_step_ns / 10:.4g}n {stop:.6g}n 0 {point.max_step_ns:.4g}n")
        lines.append(f"wrdata point{index:02d}.txt {' '.join(probes)}")
        lines.append("destroy all")
    for index, state in enumerate(states(inputs)):
        for pin in inputs:
            level = state[pin] * corner.vdd
            length = len(pwl_values(pin, steps, first, corner.vdd)) // 2
            pairs = " ".join(f"{k}n {level:g}" for k in range(length))
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {pairs} ]")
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
    energy_pj: float          # from VDD, less leakage and the loads' CV2 where they are charged
    charge_pc: float          # drawn by the switching input, its magnitude


def measure_point(columns, cell, steps, point: Point, vdd: float, leak_w: dict) -> list[Measured]:
    """The measurements of every step of one grid point. An output that changes but does not cross a
    threshold in its window, or ends its window away from its rail, fails."""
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
    leak = (leak_w[_key(step.before)] + leak_w[_key(step.after)]) / 2
    energy = vdd * integral(time, supply, start, end) * 1e-9 - leak * (end - start) * 1e-9
    energy -= rising * point.load_pf * 1e-12 * vdd ** 2
    current = [-i for i in columns[f"i(v{step.pin.lower()})"]]
    charge = abs(integral(time, current, start, end) * 1e-9)
    return Measured(step, edges, energy * 1e12, charge * 1e12)


def _value_at(time, values, t):
    for k in range(1, len(time)):
        if time[k] >= t:
            span = time[k] - time[k - 1]
            return values[k] if span == 0 else values[k - 1] + (values[k] - values[k - 1]) * (t - time[k - 1]) / span
    return values[-1]


def _key(state: dict[str, int]) -> tuple:
    return tuple(sorted(state.items()))


def read_leakage(folder: Path, inputs: list[str], vdd: float) -> dict[tuple, float]:
    """Leakage power (W) in every input state: what every source delivers, the inputs' too."""
    found = {}
    for index, state in enumerate(states(inputs)):
        names = ["i(vdd)"] + [f"i(v{p.lower()})" for p in inputs]
        columns = read_table(folder / f"leak{index:02d}.txt", names)
        power = -vdd * columns["i(vdd)"][0]
        for pin in inputs:
            power -= state[pin] * vdd * columns[f"i(v{pin.lower()})"][0]
        found[_key(state)] = power
    return found


@dataclass
class Result:
    cell: object
    corner: Corner
    steps: list[Step]
    points: list[Point]
    measured: list[list[Measured]] = field(default_factory=list)    # per point, per step
    leakage_w: dict = field(default_factory=dict)
    seconds: float = 0.0


def run(cell, corner: Corner, netlist: Path, folder: Path, points: list[Point] | None = None) -> Result:
    """Characterise cell at corner in folder; every failure of ngspice or of a measurement raises."""
    import time as clock
    begun = clock.monotonic()
    points = points or grid()
    steps = walk(cell.inputs)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("point*.txt")) + list(folder.glob("leak*.txt")):
        stale.unlink()
    spiceinit = (kit_root() / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "char.cir").write_text(deck(cell, corner, Path(netlist).resolve(), steps, points))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "char.cir"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"ngspice ran past {TIMEOUT_S} s on {cell.name} at {corner.name}") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    bad = ERROR.search(log)
    if done.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit {done.returncode}"
        raise CharacteriseError(f"ngspice failed on {cell.name} at {corner.name}: {reason} "
                                f"(see {folder / 'ngspice.log'})")
    result = Result(cell, corner, steps, points)
    result.leakage_w = read_leakage(folder, cell.inputs, corner.vdd)
    names = ["time"] + [f"v({p.lower()})" for p in cell.inputs + cell.outputs] + ["i(vdd)"]
    names += [f"i(v{p.lower()})" for p in cell.inputs]
    for index, point in enumerate(points):
        columns = read_table(folder / f"point{index:02d}.txt", names)
        result.measured.append(measure_point(columns, cell, steps, point, corner.vdd, result.leakage_w))
    result.seconds = clock.monotonic() - begun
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

