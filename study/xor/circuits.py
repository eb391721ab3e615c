"""XOR2 and XNOR2 candidate netlists and the testbench decks that exercise them."""

import os
from dataclasses import dataclass, field
from pathlib import Path

LENGTH = 0.13
PERIOD = 2.5e-9
EDGE = 125e-12
LOAD = 20e-15
STEP = 5e-12
MAX_STEP = 10e-12
MODEL_LIB = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
STDCELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
DRIVER_CELL = "sg13g2_inv_1"


@dataclass(frozen=True)
class Point:
    name: str
    corner: str
    temperature: float
    vdd: float

    @property
    def label(self):
        return f"{self.corner} {self.temperature:g} C {self.vdd:.2f} V"


POINTS = (
    Point("tt_25", "tt", 25, 1.20),
    Point("ss_125", "ss", 125, 1.08),
    Point("ff_m40", "ff", -40, 1.32),
    Point("tt_m40", "tt", -40, 1.20),
    Point("ss_m40", "ss", -40, 1.08),
)

DRIVES = ("ideal", "inv_1")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    stage: bool = False

    def line(self, rename=lambda node: node):
        model = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}[self.kind]
        body = {"n": "vss", "p": "vdd"}[self.kind]
        drain, gate, source = (rename(node) for node in (self.drain, self.gate, self.source))
        return f"X{self.name} {drain} {gate} {source} {body} {model} w={self.width:g}u l={LENGTH:g}u"


def xor(a, b):
    return a ^ b


def xnor(a, b):
    return 1 - (a ^ b)


def nor(a, b):
    return 1 - (a | b)


def nand(a, b):
    return 1 - (a & b)


@dataclass(frozen=True)
class Candidate:
    name: str
    function: object
    restore: str
    restore_function: object
    stage_output: str
    stage_states: tuple
    devices: tuple = field(repr=False)

    @property
    def transistors(self):
        return len(self.devices)

    @property
    def stage_name(self):
        if len(self.stage_states) > 1:
            return "AOI21" if self.function is xor else "OAI21"
        return "inverter"


def inverter(prefix, input_node, output_node, stage=False):
    return (
        Device(f"{prefix}N", "n", output_node, input_node, "vss", 0.36, stage),
        Device(f"{prefix}P", "p", output_node, input_node, "vdd", 0.62, stage),
    )


CORE_4T = (
    Device("MN1", "n", "x", "a", "b", 0.15),
    Device("MN2", "n", "x", "b", "a", 0.15),
    Device("MP1", "p", "p1", "a", "vdd", 0.52),
    Device("MP2", "p", "x", "b", "p1", 0.52),
)

# The pull-down NMOS has its gate on A and its source on VSS, as Section IV.B of "Two New Low Power
# High Performance Full Adders with Minimum Gates" describes (current from input A to ground at A=1, B=0).
CORE_3T = (
    Device("MP1", "p", "x", "a", "b", 0.26),
    Device("MP2", "p", "x", "b", "a", 0.26),
    Device("MN1", "n", "x", "a", "vss", 0.15),
)

CANDIDATES = (
    Candidate(
        "xor_static", xor, "nx", nor, "y", ((0, 0), (0, 1), (1, 0)),
        (
            # nor2
            Device("MN1", "n", "nx", "a", "vss", 0.30),
            Device("MN2", "n", "nx", "b", "vss", 0.30),
            Device("MP1", "p", "p1", "a", "vdd", 0.78),
            Device("MP2", "p", "nx", "b", "p1", 0.78),
            # aoi21
            Device("MN3", "n", "y", "a", "n1", 0.72, True),
            Device("MN4", "n", "n1", "b", "vss", 0.72, True),
            Device("MN5", "n", "y", "nx", "vss", 0.36, True),
            Device("MP3", "p", "m", "a", "vdd", 1.25, True),
            Device("MP4", "p", "m", "b", "vdd", 1.25, True),
            Device("MP5", "p", "y", "nx", "m", 1.25, True),
        ),
    ),
    Candidate(
        "xnor_static", xnor, "nd", nand, "y", ((0, 1), (1, 0), (1, 1)),
        (
            # nand2
            Device("MN1", "n", "nd", "a", "q", 0.45),
            Device("MN2", "n", "q", "b", "vss", 0.45),
            Device("MP1", "p", "nd", "a", "vdd", 0.39),
            Device("MP2", "p", "nd", "b", "vdd", 0.39),
            # oai21
            Device("MN3", "n", "y", "nd", "k", 0.72, True),
            Device("MN4", "n", "k", "a", "vss", 0.72, True),
            Device("MN5", "n", "k", "b", "vss", 0.72, True),
            Device("MP3", "p", "y", "a", "m", 1.25, True),
            Device("MP4", "p", "m", "b", "vdd", 1.25, True),
            Device("MP5", "p", "y", "nd", "vdd", 0.625, True),
        ),
    ),
    Candidate(
        "xor_4t", xor, "x", xnor, "y", ((),),
        CORE_4T + inverter("MI1", "x", "y", True),
    ),
    Candidate(
        "xnor_4t", xnor, "x", xnor, "xb", ((),),
        CORE_4T + inverter("MI1", "x", "xb", True) + inverter("MI2", "xb", "y"),
    ),
    Candidate(
        "xnor_3t", xnor, "x", xor, "y", ((),),
        CORE_3T + inverter("MI1", "x", "y", True),
    ),
    Candidate(
        "xor_3t", xor, "x", xor, "xb", ((),),
        CORE_3T + inverter("MI1", "x", "xb", True) + inverter("MI2", "xb", "y"),
    ),
)


def euler_walk():
    """Input vectors (a, b) whose consecutive pairs cover every ordered pair of distinct vectors once."""
    vectors = [(0, 0), (0, 1), (1, 1), (1, 0)]
    unused = {vector: [other for other in vectors if other != vector] for vector in vectors}
    stack, walk = [vectors[0]], []
    while stack:
        here = stack[-1]
        if unused[here]:
            stack.append(unused[here].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


def pwl(levels, vdd):
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * PERIOD
            points.append((start, levels[index - 1] * vdd))
            points.append((start + EDGE, levels[index] * vdd))
    points.append((len(levels) * PERIOD, levels[-1] * vdd))
    return "PWL(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def pdk_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise FileNotFoundError(path)
    return path


def header(title, point):
    return [
        f"* {title}",
        f'.lib "{pdk_path(MODEL_LIB)}" mos_{point.corner}',
        f".temp {point.temperature:g}",
        "VDD vdd 0 {:g}".format(point.vdd),
        "VSS vss 0 0",
    ]


def transient_deck(candidate, point, drive, walk):
    lines = header(f"{candidate.name} at {point.label}, {drive} drive", point)
    stop = len(walk) * PERIOD
    probes = ["y", candidate.restore]

    # inputs
    if drive == "ideal":
        for pin, column in (("a", 0), ("b", 1)):
            lines.append(f"V{pin.upper()} {pin} 0 {pwl([vector[column] for vector in walk], point.vdd)}")
    elif drive == "inv_1":
        lines.insert(2, f'.include "{pdk_path(STDCELL_SPICE)}"')
        for pin, column in (("a", 0), ("b", 1)):
            lines.append(f"V{pin.upper()} {pin}_n 0 {pwl([1 - vector[column] for vector in walk], point.vdd)}")
            lines.append(f"XD{pin.upper()} {pin} {pin}_n vdd vss {DRIVER_CELL}")
        probes += ["a", "b"]
    else:
        raise ValueError(f"unknown drive {drive}")

    # candidate
    lines += [device.line() for device in candidate.devices]
    lines.append(f"CL y vss {LOAD:g}")

    vectors = " ".join(f"v({node})" for node in probes)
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


def stage_node(candidate, state):
    return f"{candidate.name}_{''.join(map(str, state)) or 'inv'}"


def threshold_deck(point):
    """Every candidate's restore-fed stage, alone, swept from one source at one point."""
    lines = header(f"restore stage thresholds at {point.label}", point)
    lines.append(f"VIN vin 0 0")
    outputs = {}
    for candidate in CANDIDATES:
        for state in candidate.stage_states:
            prefix = stage_node(candidate, state)
            rails = dict(zip(("a", "b"), ("vdd" if level else "vss" for level in state)))

            def rename(node):
                if node == candidate.restore:
                    return "vin"
                if node in ("vdd", "vss"):
                    return node
                if node in rails:
                    return rails[node]
                return f"{prefix}_{node}"

            for device in candidate.devices:
                if device.stage:
                    lines.append(device.line(rename).replace(f"X{device.name} ", f"X{prefix}_{device.name} ", 1))
            outputs[prefix] = f"{prefix}_{candidate.stage_output}"

    lines += sweep_control(point, outputs)
    return "\n".join(lines) + "\n", outputs


def sweep_control(point, outputs):
    """Sweep VIN from rail to rail and write each output node to dc.txt."""
    vectors = " ".join(f"v({node})" for node in outputs.values())
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"dc VIN 0 {point.vdd:g} 0.5m",
        f"wrdata dc.txt {vectors}",
        ".endc",
        ".end",
    ]


def spiceinit():
    return pdk_path(SPICEINIT).read_text() + "\nset num_threads=1\n"
