"""Full adder candidate netlists and the testbench decks that exercise them."""

import itertools
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent.parent / "xor"))

import circuits
from circuits import DRIVER_CELL, LOAD, PERIOD, STDCELL_SPICE, STEP, Point, header, pdk_path, pwl

PINS = ("a", "b", "ci")
OUTPUTS = ("sum", "cout")
NOMINAL = "tt_27"
MIN_WIDTH = 0.15
GRID = 0.005

# ngspice 45 stopped with "timestep too small" at input breakpoints in some
# runs with a 10 ps step limit, so the limit here does not divide the vector.
MAX_STEP = 8e-12

POINTS = circuits.POINTS + (Point(NOMINAL, "tt", 27, 1.20),)
DRIVES = circuits.DRIVES


@dataclass(frozen=True)
class Device(circuits.Device):
    group: str = ""


def full_sum(a, b, ci):
    return a ^ b ^ ci


def carry(a, b, ci):
    return int(a + b + ci >= 2)


def sum_bar(a, b, ci):
    return 1 - full_sum(a, b, ci)


def carry_bar(a, b, ci):
    return 1 - carry(a, b, ci)


def steering(a, b, ci):
    return 1 - (b ^ ci)


def steering_bar(a, b, ci):
    return b ^ ci


FUNCTIONS = {"sum": full_sum, "cout": carry}


@dataclass(frozen=True)
class Stage:
    name: str
    devices: tuple
    output: str
    states: tuple = ((),)


@dataclass(frozen=True)
class Restore:
    node: str
    function: object
    stages: tuple


@dataclass(frozen=True)
class Candidate:
    name: str
    structure: str
    restores: tuple
    devices: tuple = field(repr=False)
    probes: tuple = ()

    @property
    def transistors(self):
        return len(self.devices)

    def stage_devices(self, stage):
        chosen = [device for device in self.devices if device.name in stage.devices]
        if len(chosen) != len(stage.devices):
            raise ValueError(f"{self.name}: stage {stage.name} names a missing device")
        return chosen


def inverter(prefix, input_node, output_node, nmos, pmos, group):
    return (
        Device(f"{prefix}N", "n", output_node, input_node, "vss", nmos, group=group),
        Device(f"{prefix}P", "p", output_node, input_node, "vdd", pmos, group=group),
    )


def buffer(prefix, input_node, output_node):
    return (
        inverter(f"{prefix}1", input_node, f"{output_node}_b", 0.30, 0.52, "buffers")
        + inverter(f"{prefix}2", f"{output_node}_b", output_node, 0.36, 0.62, "buffers")
    )


BUFFERS = buffer("MS", "sm", "sum") + buffer("MC", "cm", "cout")
SUM_BUFFER = Stage("buffer inverter", ("MS1N", "MS1P"), "sum_b")
COUT_BUFFER = Stage("buffer inverter", ("MC1N", "MC1P"), "cout_b")
MUX_RESTORES = (Restore("sm", full_sum, (SUM_BUFFER,)), Restore("cm", carry, (COUT_BUFFER,)))

XNOR_4T = (
    Device("MN1", "n", "x", "b", "ci", 0.15, group="core"),
    Device("MN2", "n", "x", "ci", "b", 0.15, group="core"),
    Device("MP1", "p", "p1", "b", "vdd", 0.52, group="core"),
    Device("MP2", "p", "x", "ci", "p1", 0.52, group="core"),
)

# The semi-inverter's NMOS returns to the steering node, so not-A is only
# driven low while x is 0, which is the only state in which the SUM mux uses it.
SEMI_INVERTER = (
    Device("MP3", "p", "an", "a", "vdd", 0.26, group="semi"),
    Device("MN3", "n", "an", "a", "x", 0.15, group="semi"),
)

PASS_MUXES = (
    Device("MN4", "n", "sm", "x", "a", 0.15, group="muxes"),
    Device("MP4", "p", "sm", "x", "an", 0.26, group="muxes"),
    Device("MN5", "n", "cm", "x", "ci", 0.15, group="muxes"),
    Device("MP5", "p", "cm", "x", "a", 0.26, group="muxes"),
)

GATE_MUXES = (
    # sum: A while x is 1, not-A while x is 0
    Device("MN4", "n", "sm", "x", "a", 0.15, group="muxes"),
    Device("MP4", "p", "sm", "xb", "a", 0.26, group="muxes"),
    Device("MN5", "n", "sm", "xb", "an", 0.15, group="muxes"),
    Device("MP5", "p", "sm", "x", "an", 0.26, group="muxes"),
    # carry: CI while x is 1, A while x is 0
    Device("MN6", "n", "cm", "x", "ci", 0.15, group="muxes"),
    Device("MP6", "p", "cm", "xb", "ci", 0.26, group="muxes"),
    Device("MN7", "n", "cm", "xb", "a", 0.15, group="muxes"),
    Device("MP7", "p", "cm", "x", "a", 0.26, group="muxes"),
)

# Skewed low so that the NMOS-passed 1 at B=CI=1 trips it, and the keeper then
# lifts x to VDD. The keeper is minimum width so that a pass NMOS can pull x
# down against it.
RESTORER = inverter("MR", "x", "xb", 0.45, 0.15, "restorer") + (
    Device("MK", "p", "x", "xb", "vdd", 0.15, group="restorer"),
)

# Transmission-gate XNOR: B=1 passes CI, B=0 gives not-CI from an inverter of
# CI whose rails are not-B and B.
XNOR_TG = inverter("MB", "b", "bb", 0.15, 0.26, "core") + (
    Device("MN1", "n", "x", "b", "ci", 0.15, group="core"),
    Device("MP1", "p", "x", "bb", "ci", 0.26, group="core"),
    Device("MN2", "n", "x", "ci", "b", 0.15, group="core"),
    Device("MP2", "p", "x", "ci", "bb", 0.26, group="core"),
)

X_INVERTER = inverter("MR", "x", "xb", 0.15, 0.26, "restorer")


def mirror():
    carry_width = dict(n=0.60, p=1.04)
    stack_width = dict(n=0.90, p=1.56)
    devices = []
    for kind, rail, tag in (("n", "vss", "N"), ("p", "vdd", "P")):
        two, three = carry_width[kind], stack_width[kind]
        devices += [
            # carry-bar: CI over (A | B), and A over B
            Device(f"M{tag}1", kind, f"{tag.lower()}c1", "a", rail, two, group="carry"),
            Device(f"M{tag}2", kind, f"{tag.lower()}c1", "b", rail, two, group="carry"),
            Device(f"M{tag}3", kind, "cb", "ci", f"{tag.lower()}c1", two, group="carry"),
            Device(f"M{tag}4", kind, "cb", "a", f"{tag.lower()}c2", two, group="carry"),
            Device(f"M{tag}5", kind, f"{tag.lower()}c2", "b", rail, two, group="carry"),
            # sum-bar: carry-bar over (A | B | CI), and A over B over CI
            Device(f"M{tag}6", kind, f"{tag.lower()}s1", "a", rail, two, group="sum"),
            Device(f"M{tag}7", kind, f"{tag.lower()}s1", "b", rail, two, group="sum"),
            Device(f"M{tag}8", kind, f"{tag.lower()}s1", "ci", rail, two, group="sum"),
            Device(f"M{tag}9", kind, "sb", "cb", f"{tag.lower()}s1", two, group="sum"),
            Device(f"M{tag}10", kind, "sb", "a", f"{tag.lower()}s2", three, group="sum"),
            Device(f"M{tag}11", kind, f"{tag.lower()}s2", "b", f"{tag.lower()}s3", three, group="sum"),
            Device(f"M{tag}12", kind, f"{tag.lower()}s3", "ci", rail, three, group="sum"),
        ]
    devices += inverter("MO1", "cb", "cout", 0.36, 0.62, "outputs")
    devices += inverter("MO2", "sb", "sum", 0.36, 0.62, "outputs")
    return tuple(devices)


# s10t_tg at sizing point s20 as the layout's netlist of FAS10_1 has it. The
# layout generator floors every device narrower than 0.30 um to 0.30 um, the
# Activ a diffusion contact needs, and draws the second buffer PMOS at 0.625 um.
# The rows are copied from that netlist, so the study does not import the generator.
DRAWN_REFERENCE = "s10t_tg_s20"
DRAWN_FLOOR = 0.30
DRAWN_ROWS = (
    ("Mb_inv_n", "n", "bb", "b", "vss", 0.30, "core"),
    ("Mb_inv_p", "p", "bb", "b", "vdd", 0.52, "core"),
    ("Mxnor_n1", "n", "x", "b", "ci", 0.30, "core"),
    ("Mxnor_p1", "p", "x", "bb", "ci", 0.52, "core"),
    ("Mxnor_n2", "n", "x", "ci", "b", 0.30, "core"),
    ("Mxnor_p2", "p", "x", "ci", "bb", 0.52, "core"),
    ("Mx_inv_n", "n", "xb", "x", "vss", 0.30, "restorer"),
    ("Mx_inv_p", "p", "xb", "x", "vdd", 0.30, "restorer"),
    ("Msemi_p", "p", "an", "a", "vdd", 0.30, "semi"),
    ("Msemi_n", "n", "an", "a", "x", 0.30, "semi"),
    ("Msum_n1", "n", "sm", "x", "a", 0.30, "muxes"),
    ("Msum_p1", "p", "sm", "xb", "a", 0.30, "muxes"),
    ("Msum_n2", "n", "sm", "xb", "an", 0.30, "muxes"),
    ("Msum_p2", "p", "sm", "x", "an", 0.30, "muxes"),
    ("Mcout_n1", "n", "cm", "x", "ci", 0.30, "muxes"),
    ("Mcout_p1", "p", "cm", "xb", "ci", 0.30, "muxes"),
    ("Mcout_n2", "n", "cm", "xb", "a", 0.30, "muxes"),
    ("Mcout_p2", "p", "cm", "x", "a", 0.30, "muxes"),
    ("Msum_buf1_n", "n", "sum_b", "sm", "vss", 0.30, "buffers"),
    ("Msum_buf1_p", "p", "sum_b", "sm", "vdd", 0.52, "buffers"),
    ("Msum_buf2_n", "n", "sum", "sum_b", "vss", 0.36, "buffers"),
    ("Msum_buf2_p", "p", "sum", "sum_b", "vdd", 0.625, "buffers"),
    ("Mcout_buf1_n", "n", "cout_b", "cm", "vss", 0.30, "buffers"),
    ("Mcout_buf1_p", "p", "cout_b", "cm", "vdd", 0.52, "buffers"),
    ("Mcout_buf2_n", "n", "cout", "cout_b", "vss", 0.36, "buffers"),
    ("Mcout_buf2_p", "p", "cout", "cout_b", "vdd", 0.625, "buffers"),
)
DRAWN = Candidate(
    "s10t_tg_drawn", "s10t_tg at s20 with the layout's floored widths",
    (
        Restore("x", steering, (Stage("x inverter", ("Mx_inv_n", "Mx_inv_p"), "xb"),)),
        Restore("sm", full_sum, (Stage("buffer inverter", ("Msum_buf1_n", "Msum_buf1_p"), "sum_b"),)),
        Restore("cm", carry, (Stage("buffer inverter", ("Mcout_buf1_n", "Mcout_buf1_p"), "cout_b"),)),
    ),
    tuple(Device(name, kind, drain, gate, source, width, group=group)
          for name, kind, drain, gate, source, width, group in DRAWN_ROWS),
    ("xb",),
)

MIXED_STATES = tuple(state for state in itertools.product((0, 1), repeat=3) if 0 < sum(state) < 3)
SUM_STAGE = Stage(
    "sum stage", tuple(f"M{tag}{index}" for tag in "NP" for index in range(6, 13)), "sb", MIXED_STATES,
)

CANDIDATES = (
    Candidate(
        "s10t_paper", "4T XNOR, semi-inverter, single-device muxes",
        MUX_RESTORES, XNOR_4T + SEMI_INVERTER + PASS_MUXES + BUFFERS, ("x",),
    ),
    Candidate(
        "s10t_restored", "4T XNOR, restorer and keeper on x, transmission-gate muxes",
        (Restore("x", steering, (Stage("restorer", ("MRN", "MRP"), "xb"),)),) + MUX_RESTORES,
        XNOR_4T + RESTORER + SEMI_INVERTER + GATE_MUXES + BUFFERS, ("xb",),
    ),
    Candidate(
        "s10t_tg", "transmission-gate XNOR, inverter on x, transmission-gate muxes",
        (Restore("x", steering, (Stage("x inverter", ("MRN", "MRP"), "xb"),)),) + MUX_RESTORES,
        XNOR_TG + X_INVERTER + SEMI_INVERTER + GATE_MUXES + BUFFERS, ("xb",),
    ),
    DRAWN,
    Candidate(
        "fa_mirror", "28T mirror adder",
        (
            Restore("cb", carry_bar, (Stage("COUT inverter", ("MO1N", "MO1P"), "cout"), SUM_STAGE)),
            Restore("sb", sum_bar, (Stage("SUM inverter", ("MO2N", "MO2P"), "sum"),)),
        ),
        mirror(),
    ),
)

CORE_TRANSISTORS = {
    candidate.name: sum(device.group != "buffers" for device in candidate.devices) for candidate in CANDIDATES
}


def sized(candidate, multipliers, name):
    """Copy of a candidate with every width of a group scaled, on the grid and at least the minimum width."""
    unknown = set(multipliers) - {device.group for device in candidate.devices}
    if unknown:
        raise ValueError(f"{candidate.name} has no group {', '.join(sorted(unknown))}")
    devices = []
    for device in candidate.devices:
        width = device.width * multipliers.get(device.group, 1)
        width = max(MIN_WIDTH, round(round(width / GRID) * GRID, 3))
        devices.append(replace(device, width=width))
    return replace(candidate, name=name, devices=tuple(devices))


def counterparts(candidate, reference):
    """(device, reference device) for every device, matched by kind, gate and the pair of channel nodes."""
    def key(device):
        return device.kind, device.gate, frozenset((device.drain, device.source))

    by_key = {}
    for device in reference.devices:
        by_key.setdefault(key(device), []).append(device)
    if len(candidate.devices) != len(reference.devices):
        raise ValueError(f"{candidate.name} has {len(candidate.devices)} devices, {reference.name} has "
                         f"{len(reference.devices)}")
    pairs = []
    for device in candidate.devices:
        found = by_key.get(key(device), [])
        if len(found) != 1:
            raise ValueError(f"{candidate.name}: {device.name} has {len(found)} counterparts in {reference.name}")
        pairs.append((device, found[0]))
    if len({reference_device.name for _, reference_device in pairs}) != len(pairs):
        raise ValueError(f"{candidate.name}: two devices share a counterpart in {reference.name}")
    return pairs


def table_one(a, b, ci):
    """SUM and COUT from the steering rule of the paper's Table I, with S = B xor CI."""
    select = b ^ ci
    return (1 - a if select else a), (a if select else ci)


def switch_levels(devices, vector):
    """Steady logic level of every node at one input vector, at the switch level.

    A device conducts when its gate is at its on level. Every node takes the
    level of the rails and pins it is connected to, and keeps its previous
    level while nothing connects it. Threshold losses are not modelled.
    """
    levels = {"vdd": 1, "vss": 0, **dict(zip(PINS, vector))}
    driven = dict(levels)
    nodes = {node for device in devices for node in (device.drain, device.gate, device.source)}
    for _ in range(len(nodes) + 1):
        parent = {node: node for node in nodes | set(driven)}

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for device in devices:
            if levels.get(device.gate) == {"n": 1, "p": 0}[device.kind]:
                parent[root(device.drain)] = root(device.source)

        sources = {}
        for node, level in driven.items():
            sources.setdefault(root(node), set()).add(level)
        if any(len(found) > 1 for found in sources.values()):
            raise ValueError(f"rails or pins shorted at {vector}")

        updated = dict(levels)
        for node in nodes - set(driven):
            found = sources.get(root(node))
            if found:
                updated[node] = next(iter(found))
        if updated == levels:
            return levels
        levels = updated
    raise ValueError(f"no steady state at {vector}")


def logic_errors(candidate):
    """Rows of the truth table where an output or a restore node is wrong at the switch level."""
    errors = []
    for vector in itertools.product((0, 1), repeat=3):
        row = "".join(map(str, vector))
        try:
            levels = switch_levels(candidate.devices, vector)
        except ValueError as error:
            errors.append(f"{candidate.name} {row}: {error}")
            continue
        expected = {output: function(*vector) for output, function in FUNCTIONS.items()}
        expected.update({restore.node: restore.function(*vector) for restore in candidate.restores})
        for node, level in expected.items():
            if levels.get(node) != level:
                errors.append(f"{candidate.name} {row}: {node} is {levels.get(node)}, not {level}")
    return errors


def euler_walk(inputs=3):
    """Input vectors whose consecutive pairs cover every ordered pair of distinct vectors once."""
    vectors = list(itertools.product((0, 1), repeat=inputs))
    unused = {vector: [other for other in vectors if other != vector] for vector in vectors}
    stack, walk = [vectors[0]], []
    while stack:
        here = stack[-1]
        if unused[here]:
            stack.append(unused[here].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


def transient_deck(candidate, point, drive, walk):
    lines = header(f"{candidate.name} at {point.label}, {drive} drive", point)
    stop = len(walk) * PERIOD
    nodes = list(OUTPUTS) + [restore.node for restore in candidate.restores] + list(candidate.probes)
    nodes += list(PINS)
    probes = [f"v({node})" for node in nodes]

    # inputs
    if drive == "ideal":
        for column, pin in enumerate(PINS):
            lines.append(f"V{pin.upper()} {pin} 0 {pwl([vector[column] for vector in walk], point.vdd)}")
        probes += [f"i(v{pin})" for pin in PINS] + ["i(vdd)"]
    elif drive == "inv_1":
        lines.insert(2, f'.include "{pdk_path(STDCELL_SPICE)}"')
        for column, pin in enumerate(PINS):
            lines.append(f"V{pin.upper()} {pin}_n 0 {pwl([1 - vector[column] for vector in walk], point.vdd)}")
            lines.append(f"XD{pin.upper()} {pin} {pin}_n vdd vss {DRIVER_CELL}")
    else:
        raise ValueError(f"unknown drive {drive}")

    # candidate
    lines += [device.line() for device in candidate.devices]
    lines += [f"CL{output} {output} vss {LOAD:g}" for output in OUTPUTS]

    vectors = " ".join(probes)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran {STEP:g} {stop:g} 0 {MAX_STEP:g}",
        f"wrdata tran.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", probes, stop


def stage_key(candidate, restore, stage, state):
    words = [candidate.name, restore.node, stage.name.replace(" ", "_")]
    return "_".join(words + ["".join(map(str, state)) or "alone"])


def threshold_deck(point, candidates):
    """Every restoring stage of the candidates, alone, swept from one source at one point."""
    lines = header(f"restoring stage thresholds at {point.label}", point)
    lines.append("VIN vin 0 0")
    outputs = {}
    for candidate in candidates:
        for restore in candidate.restores:
            for stage in restore.stages:
                for state in stage.states:
                    key = stage_key(candidate, restore, stage, state)
                    rails = dict(zip(PINS, ("vdd" if level else "vss" for level in state)))

                    def rename(node, key=key, rails=rails, restore=restore):
                        if node == restore.node:
                            return "vin"
                        if node in ("vdd", "vss"):
                            return node
                        return rails.get(node, f"{key}_{node}")

                    for device in candidate.stage_devices(stage):
                        lines.append(device.line(rename).replace(f"X{device.name} ", f"X{key}_{device.name} ", 1))
                    outputs[key] = f"{key}_{stage.output}"

    lines += circuits.sweep_control(point, outputs)
    return "\n".join(lines) + "\n", outputs


spiceinit = circuits.spiceinit
