"""Topology table rows to sized transistor netlists."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "cells" / "topologies.toml"
GRID_NM = 5
# an order entry '^S1' is a column where net S1 crosses the middle rail to the other row in poly
CROSS = "^"


class TopologyError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str            # nmos or pmos
    drain: str
    gate: str
    source: str
    group: str
    stack: int = 1
    scale: float = 1.0      # a fixed ratio within its group, as between a buffer's two inverters
    width_nm: int = 0
    floored: bool = False

    @property
    def model(self) -> str:
        return "sg13_lv_nmos" if self.kind == "nmos" else "sg13_lv_pmos"

    @property
    def bulk(self) -> str:
        return "VSS" if self.kind == "nmos" else "VDD"


@dataclass
class Topology:
    inputs: list[str]
    outputs: list[str]
    function: dict[str, str]
    devices: list[Device]
    heights: tuple[int, ...] = (1,)      # row heights the generator draws for it
    drives: tuple[int, ...] = (1,)
    depth: int = 1                       # adder cores in series from the first input to the last output


@dataclass
class Cell:
    name: str
    topology: str
    inputs: list[str]
    outputs: list[str]
    function: dict[str, str]
    devices: list[Device]
    restore: list[str]
    p_order: list[str]
    n_order: list[str]
    height: int = 1
    drive: int = 1
    comment: str = ""
    length_nm: int = 130
    floored: list[str] = field(default_factory=list)
    bars: list[str] = field(default_factory=list)      # gate nets joined by a poly bar across split columns
    depth: int = 1
    upper_p_order: list[str] = field(default_factory=list)     # the upper row of a double-height cell
    upper_n_order: list[str] = field(default_factory=list)

    @property
    def ports(self) -> list[str]:
        return self.inputs + self.outputs + ["VDD", "VSS"]

    @property
    def rows(self) -> list[tuple[list[str], list[str]]]:
        """The P and N orders of each row, bottom row first."""
        rows = [(self.p_order, self.n_order)]
        if self.height == 2:
            rows.append((self.upper_p_order, self.upper_n_order))
        return rows

    def crossings(self) -> list[str]:
        """Nets that cross from one row to the other, from the '^NET' columns of the orders."""
        return sorted({entry[1:] for entry in self.p_order + self.upper_p_order if entry.startswith(CROSS)})

    def nets(self) -> set[str]:
        found = set()
        for device in self.devices:
            found.update((device.drain, device.gate, device.source))
        return found


def _mos(name, kind, drain, gate, source, group, stack=1, scale=1.0):
    return Device(name, kind, drain, gate, source, group, stack, scale)


def _inverter(name, input_net, output_net, group, scale=1.0):
    return [_mos(f"{name}_n", "nmos", output_net, input_net, "VSS", group, 1, scale),
            _mos(f"{name}_p", "pmos", output_net, input_net, "VDD", group, 1, scale)]


def xor2_static() -> Topology:
    # NOR2 then AOI21: Y = !(A & B | !(A | B))
    devices = [
        _mos("nor_n_a", "nmos", "nx", "A", "VSS", "core"),
        _mos("nor_n_b", "nmos", "nx", "B", "VSS", "core"),
        _mos("nor_p_a", "pmos", "p1", "A", "VDD", "core", 2),
        _mos("nor_p_b", "pmos", "nx", "B", "p1", "core", 2),
        _mos("aoi_n_a", "nmos", "Y", "A", "n1", "out", 2),
        _mos("aoi_n_b", "nmos", "n1", "B", "VSS", "out", 2),
        _mos("aoi_n_c", "nmos", "Y", "nx", "VSS", "out"),
        _mos("aoi_p_a", "pmos", "m", "A", "VDD", "out", 2),
        _mos("aoi_p_b", "pmos", "m", "B", "VDD", "out", 2),
        _mos("aoi_p_c", "pmos", "Y", "nx", "m", "out", 2),
    ]
    return Topology(["A", "B"], ["Y"], {"Y": "A ^ B"}, devices)


def xnor2_static() -> Topology:
    # NAND2 then OAI21: Y = !((A | B) & !(A & B))
    devices = [
        _mos("nand_n_a", "nmos", "nd", "A", "q", "core", 2),
        _mos("nand_n_b", "nmos", "q", "B", "VSS", "core", 2),
        _mos("nand_p_a", "pmos", "nd", "A", "VDD", "core"),
        _mos("nand_p_b", "pmos", "nd", "B", "VDD", "core"),
        _mos("oai_n_c", "nmos", "Y", "nd", "k", "out", 2),
        _mos("oai_n_a", "nmos", "k", "A", "VSS", "out", 2),
        _mos("oai_n_b", "nmos", "k", "B", "VSS", "out", 2),
        _mos("oai_p_a", "pmos", "Y", "A", "m", "out", 2),
        _mos("oai_p_b", "pmos", "m", "B", "VDD", "out", 2),
        _mos("oai_p_c", "pmos", "Y", "nd", "VDD", "out"),
    ]
    return Topology(["A", "B"], ["Y"], {"Y": "!(A ^ B)"}, devices)


def fa_mirror() -> Topology:
    # textbook mirror adder: carry-bar and sum-bar stages, each with an output inverter; 28 transistors
    devices = [
        _mos("c_n_a1", "nmos", "con", "A", "na", "carry", 2),
        _mos("c_n_b1", "nmos", "na", "B", "VSS", "carry", 2),
        _mos("c_n_ci", "nmos", "con", "CI", "nb", "carry", 2),
        _mos("c_n_a2", "nmos", "nb", "A", "VSS", "carry", 2),
        _mos("c_n_b2", "nmos", "nb", "B", "VSS", "carry", 2),
        _mos("c_p_a1", "pmos", "con", "A", "pa", "carry", 2),
        _mos("c_p_b1", "pmos", "pa", "B", "VDD", "carry", 2),
        _mos("c_p_ci", "pmos", "con", "CI", "pb", "carry", 2),
        _mos("c_p_a2", "pmos", "pb", "A", "VDD", "carry", 2),
        _mos("c_p_b2", "pmos", "pb", "B", "VDD", "carry", 2),
        _mos("s_n_a1", "nmos", "sn", "A", "nc", "sum", 3),
        _mos("s_n_b1", "nmos", "nc", "B", "nd", "sum", 3),
        _mos("s_n_ci1", "nmos", "nd", "CI", "VSS", "sum", 3),
        _mos("s_n_co", "nmos", "sn", "con", "ne", "sum", 2),
        _mos("s_n_a2", "nmos", "ne", "A", "VSS", "sum", 2),
        _mos("s_n_b2", "nmos", "ne", "B", "VSS", "sum", 2),
        _mos("s_n_ci2", "nmos", "ne", "CI", "VSS", "sum", 2),
        _mos("s_p_a1", "pmos", "sn", "A", "pc", "sum", 3),
        _mos("s_p_b1", "pmos", "pc", "B", "pd", "sum", 3),
        _mos("s_p_ci1", "pmos", "pd", "CI", "VDD", "sum", 3),
        _mos("s_p_co", "pmos", "sn", "con", "pe", "sum", 2),
        _mos("s_p_a2", "pmos", "pe", "A", "VDD", "sum", 2),
        _mos("s_p_b2", "pmos", "pe", "B", "VDD", "sum", 2),
        _mos("s_p_ci2", "pmos", "pe", "CI", "VDD", "sum", 2),
        _mos("o_n_co", "nmos", "COUT", "con", "VSS", "out"),
        _mos("o_p_co", "pmos", "COUT", "con", "VDD", "out"),
        _mos("o_n_s", "nmos", "SUM", "sn", "VSS", "out"),
        _mos("o_p_s", "pmos", "SUM", "sn", "VDD", "out"),
    ]
    return Topology(["A", "B", "CI"], ["SUM", "COUT"], {"SUM": "A ^ B ^ CI", "COUT": "(A & B) | (CI & (A | B))"},
                    devices)


def fa_s10t_tg() -> Topology:
    # The paper's S10T (structure (a), steering by B xnor CI) with its steering node driven to a rail in every
    # state: a transmission-gate XNOR, an inverter on x for the muxes, and transmission-gate muxes. The paper's
    # ten devices become 18, plus the two-inverter buffers; see the full adder study report.
    devices = _inverter("b_inv", "B", "bb", "core")
    devices += [
        _mos("xnor_n1", "nmos", "x", "B", "CI", "core"),
        _mos("xnor_p1", "pmos", "x", "bb", "CI", "core"),
        _mos("xnor_n2", "nmos", "x", "CI", "B", "core"),
        _mos("xnor_p2", "pmos", "x", "CI", "bb", "core"),
    ]
    devices += _inverter("x_inv", "x", "xb", "restorer")
    # semi-inverter of A: its NMOS returns to x, so not-A is pulled low only while x is 0
    devices += [
        _mos("semi_p", "pmos", "an", "A", "VDD", "semi"),
        _mos("semi_n", "nmos", "an", "A", "x", "semi"),
    ]
    # SUM mux: A while x is 1, not-A while x is 0; COUT mux: CI while x is 1, A while x is 0
    devices += [
        _mos("sum_n1", "nmos", "sm", "x", "A", "muxes"),
        _mos("sum_p1", "pmos", "sm", "xb", "A", "muxes"),
        _mos("sum_n2", "nmos", "sm", "xb", "an", "muxes"),
        _mos("sum_p2", "pmos", "sm", "x", "an", "muxes"),
        _mos("cout_n1", "nmos", "cm", "x", "CI", "muxes"),
        _mos("cout_p1", "pmos", "cm", "xb", "CI", "muxes"),
        _mos("cout_n2", "nmos", "cm", "xb", "A", "muxes"),
        _mos("cout_p2", "pmos", "cm", "x", "A", "muxes"),
    ]
    devices += _inverter("sum_buf1", "sm", "sum_b", "buffers")
    devices += _inverter("sum_buf2", "sum_b", "SUM", "buffers", 1.2)
    devices += _inverter("cout_buf1", "cm", "cout_b", "buffers")
    devices += _inverter("cout_buf2", "cout_b", "COUT", "buffers", 1.2)
    return Topology(["A", "B", "CI"], ["SUM", "COUT"], {"SUM": "A ^ B ^ CI", "COUT": "(A & B) | (CI & (A | B))"},
                    devices)


def _renamed(devices, prefix, nets):
    """Copies of devices under prefix, with their nets renamed: nets maps ports, and every other net gets
    the prefix's digit appended."""
    digit = prefix[-2]
    rename = lambda net: nets.get(net, net if net in ("VDD", "VSS") else f"{net}{digit}")
    return [_mos(f"{prefix}{d.name}", d.kind, rename(d.drain), rename(d.gate), rename(d.source), d.group, d.stack,
                 d.scale) for d in devices]


def cmp42_mirror() -> Topology:
    # two mirror adders, one a row: the lower adds X1 X2 X3 into COUT and S1, the upper adds S1 X4 CI into
    # CARRY and SUM. S1 arrives last, so it takes the upper core's A, whose devices sit next to the
    # carry-bar and sum-bar nodes.
    core = fa_mirror().devices
    devices = _renamed(core, "f1_", {"A": "X1", "B": "X2", "CI": "X3", "SUM": "S1", "COUT": "COUT"})
    devices += _renamed(core, "f2_", {"A": "S1", "B": "X4", "CI": "CI", "SUM": "SUM", "COUT": "CARRY"})
    parity = "(X1 ^ X2 ^ X3)"
    return Topology(["X1", "X2", "X3", "X4", "CI"], ["SUM", "CARRY", "COUT"],
                    {"SUM": f"{parity} ^ X4 ^ CI", "CARRY": f"({parity} & X4) | (CI & ({parity} | X4))",
                     "COUT": "(X1 & X2) | (X3 & (X1 | X2))"},
                    devices, heights=(2,), depth=2)


TOPOLOGIES = {
    "xor2_static": xor2_static,
    "xnor2_static": xnor2_static,
    "fa_mirror": fa_mirror,
    "fa_s10t_tg": fa_s10t_tg,
    "cmp42_mirror": cmp42_mirror,
}


def base_width_nm(kind: str, rules: dict[str, float]) -> float:
    """The paper's sizing rule: NMOS W = Lmin, PMOS W = 2 Lmin, NMOS clipped up to the least width."""
    lmin = rules["Gat.a"] * 1000
    if kind == "nmos":
        return max(lmin, rules["Act.a"] * 1000)
    return 2 * lmin


def _round_up(value: float) -> int:
    return int(math.ceil(round(value / GRID_NM, 6)) * GRID_NM)


def _names(name: str, row: dict, key: str) -> list[str]:
    value = row.get(key, [])
    if not isinstance(value, list) or not all(isinstance(entry, str) for entry in value):
        raise TopologyError(f"{name}: '{key}' must be a list of names, not {value!r}")
    return list(value)


def _whole(name: str, row: dict, key: str) -> int:
    value = row.get(key, 1)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise TopologyError(f"{name}: '{key}' must be a whole number of at least 1, not {value!r}")
    return value


KEYS = {"topology", "w", "p_order", "n_order", "restore", "narrow", "height", "drive", "bars", "upper_p_order",
        "upper_n_order"}
UPPER = ("upper_p_order", "upper_n_order")


def build(name: str, row: dict, rules: dict[str, float]) -> Cell:
    if not isinstance(row, dict):
        raise TopologyError(f"{name}: the row is not a table of keys")
    unknown = sorted(set(row) - KEYS)
    if unknown:
        raise TopologyError(f"{name}: unknown key '{unknown[0]}'; a row takes {', '.join(sorted(KEYS))}")
    for key in ("topology", "w", "p_order", "n_order", "restore"):
        if key not in row:
            raise TopologyError(f"{name}: the row has no '{key}'")
    topology = row["topology"]
    if not isinstance(topology, str) or topology not in TOPOLOGIES:
        raise TopologyError(f"{name}: unknown topology '{topology}'")
    shape = TOPOLOGIES[topology]()
    height, drive = _whole(name, row, "height"), _whole(name, row, "drive")
    if height not in shape.heights:
        raise TopologyError(f"{name}: height = {height} is not drawn for {topology}; it draws "
                            f"{' or '.join(map(str, shape.heights))}")
    if drive not in shape.drives:
        raise TopologyError(f"{name}: drive = {drive} is not drawn for {topology}; it draws "
                            f"{' or '.join(map(str, shape.drives))}")
    for key in UPPER:
        if height == 2 and key not in row:
            raise TopologyError(f"{name}: a double-height row needs '{key}' for its upper row")
        if height == 1 and key in row:
            raise TopologyError(f"{name}: '{key}' is for the upper row of a double-height cell, and height = 1")
    multipliers = row["w"]
    if not isinstance(multipliers, dict):
        raise TopologyError(f"{name}: 'w' must be a table of W multipliers by device group, not {multipliers!r}")
    narrow = row.get("narrow", "floor")
    if narrow != "floor":
        raise TopologyError(f"{name}: narrow = '{narrow}' is not drawn; only 'floor' is")

    least = rules["Act.a"] * 1000
    contact = (rules["Cnt.a"] + 2 * rules["Cnt.c"]) * 1000
    floored = []
    for device in shape.devices:
        if device.group not in multipliers:
            raise TopologyError(f"{name}: no W multiplier for group '{device.group}' ({device.name})")
        multiplier = multipliers[device.group]
        if isinstance(multiplier, bool) or not isinstance(multiplier, (int, float)) or multiplier <= 0:
            raise TopologyError(f"{name}: W multiplier of '{device.group}' must be a positive number")
        width = multiplier * device.stack * device.scale * base_width_nm(device.kind, rules)
        if width < least - 1e-6:
            raise TopologyError(
                f"{name}: {device.name} would be {width / 1000:.3f} um wide, below the least width {least / 1000:.3f} um (Act.a)")
        width = _round_up(width)
        if width < contact:
            width = _round_up(contact)
            device.floored = True
            floored.append(device.name)
        device.width_nm = width

    unused = set(multipliers) - {device.group for device in shape.devices}
    if unused:
        raise TopologyError(f"{name}: W groups {sorted(unused)} are used by no device")

    restore = _names(name, row, "restore")
    if not restore:
        raise TopologyError(f"{name}: the restore-node list is empty; every cell names the nodes that feed a restoring stage")
    cell = Cell(name=name, topology=topology, inputs=shape.inputs, outputs=shape.outputs,
                function=shape.function, devices=shape.devices, restore=restore,
                p_order=_names(name, row, "p_order"), n_order=_names(name, row, "n_order"),
                height=height, drive=drive,
                length_nm=int(round(rules["Gat.a"] * 1000)), floored=floored,
                bars=_names(name, row, "bars"), depth=shape.depth, upper_p_order=_names(name, row, "upper_p_order"),
                upper_n_order=_names(name, row, "upper_n_order"))
    internal = cell.nets() - set(cell.ports)
    gates = {device.gate for device in cell.devices}
    for net in cell.bars:
        if net not in internal or net not in gates:
            raise TopologyError(f"{name}: bar net '{net}' is not an internal gate net of {topology}")
    for node in restore:
        if node not in internal:
            raise TopologyError(f"{name}: restore node '{node}' is not an internal net of {topology}")
    _check_order(cell)
    return cell


def _check_order(cell: Cell) -> None:
    by_name = {device.name: device for device in cell.devices}
    placed = set()
    orders = [("p_order", cell.p_order, "pmos"), ("n_order", cell.n_order, "nmos")]
    if cell.height == 2:
        orders += [("upper_p_order", cell.upper_p_order, "pmos"), ("upper_n_order", cell.upper_n_order, "nmos")]
    internal = cell.nets() - set(cell.ports)
    for (p_name, p_order, _), (n_name, n_order, _) in zip(orders[::2], orders[1::2]):
        columns = lambda order: [entry for entry in order if entry != "|"]
        p_cross = [(index, entry) for index, entry in enumerate(columns(p_order)) if entry.startswith(CROSS)]
        n_cross = [(index, entry) for index, entry in enumerate(columns(n_order)) if entry.startswith(CROSS)]
        if p_cross != n_cross:
            raise TopologyError(f"{cell.name}: {p_name} and {n_name} must hold each crossing in the same column")
        for _, entry in p_cross:
            if cell.height == 1:
                raise TopologyError(f"{cell.name}: {p_name} has the crossing '{entry}', and a single row has "
                                    f"no other row to cross to")
            if entry[1:] not in internal:
                raise TopologyError(f"{cell.name}: crossing '{entry}' names no internal net of {cell.topology}")
    if cell.height == 2:
        lower = {entry for entry in cell.p_order if entry.startswith(CROSS)}
        upper = {entry for entry in cell.upper_p_order if entry.startswith(CROSS)}
        if lower != upper:
            raise TopologyError(f"{cell.name}: crossings {sorted(lower ^ upper)} are in one row only")
        # a net of both rows other than a supply needs a crossing, since no wire may climb over the middle rail
        rows = [{net for device in cell.devices if device.name in set(p + n)
                 for net in (device.drain, device.gate, device.source)} for p, n in cell.rows]
        shared = sorted(rows[0] & rows[1] - {"VDD", "VSS"} - {entry[1:] for entry in lower})
        if shared:
            raise TopologyError(f"{cell.name}: {shared[0]} is used in both rows and crosses in neither order; "
                                f"a net between the rows needs a '{CROSS}{shared[0]}' column in each row")
    for row_name, order, kind in orders:
        for entry in order:
            if entry in ("|", "-") or entry.startswith(CROSS):
                continue
            if entry not in by_name:
                raise TopologyError(f"{cell.name}: {row_name} names an unknown device '{entry}'")
            if by_name[entry].kind != kind:
                raise TopologyError(f"{cell.name}: {entry} is not a {kind} and cannot sit in {row_name}")
            if entry in placed:
                raise TopologyError(f"{cell.name}: {row_name} places {entry} twice")
            placed.add(entry)
    missing = set(by_name) - placed
    if missing:
        raise TopologyError(f"{cell.name}: devices {sorted(missing)} are in no row")


def shown(path: Path) -> str:
    """A path as messages give it: from the repository's root where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_toml(path: Path, error_class) -> dict:
    """A TOML file; a file that cannot be read or parsed raises error_class with one line that names it."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise error_class(f"{shown(path)}: {error}") from None
    except OSError as error:
        raise error_class(f"{shown(path)}: {error.strerror.lower()}") from None


def load(path: Path | None = None) -> dict[str, dict]:
    path = Path(path) if path else TABLE
    table = read_toml(path, TopologyError)
    if not table:
        raise TopologyError(f"{shown(path)}: no cells")
    return table


def known(names, path: Path | None = None) -> list[str]:
    """names, or every row when names is empty; a name that has no row stops."""
    table = load(path)
    for name in names:
        if name not in table:
            raise TopologyError(f"{shown(Path(path) if path else TABLE)}: no row for {name}")
    return list(names) or list(table)


def build_all(rules: dict[str, float], path: Path | None = None, names=None) -> dict[str, Cell]:
    path = Path(path) if path else TABLE
    table = load(path)
    cells = {}
    for name in known(names or [], path):
        try:
            cells[name] = build(name, table[name], rules)
        except TopologyError as error:
            raise TopologyError(f"{shown(path)}: {error}") from None
    return cells


def cdl(cell: Cell) -> str:
    lines = [f"* {cell.name}: written by edder from its topology row ({cell.topology}); do not edit",
             f".SUBCKT {cell.name} {' '.join(cell.ports)}"]
    pins = [f"{p}:I" for p in cell.inputs] + [f"{p}:O" for p in cell.outputs] + ["VDD:B", "VSS:B"]
    lines.append("*.PININFO " + " ".join(pins))
    for device in cell.devices:
        lines.append(f"M{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                     f"w={device.width_nm / 1000:g}u l={cell.length_nm / 1000:g}u")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
