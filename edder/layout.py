"""Placement, routing and drawing of a cell: one row, or two rows with the upper one mirrored."""

import itertools
import math
from dataclasses import dataclass, field
from heapq import heappop, heappush

from .topology import CROSS, Cell

RAILS = ("VDD", "VSS")
# negotiation: the clash price grows by GROWTH each pass, and a place in conflict after a pass costs HISTORY
# tracks more from then on
GROWTH, HISTORY = 1.5, 2
# access spots each signal pin gets, on distinct Metal2 tracks where the cell leaves room
PIN_SPOTS = 2
# passes with the same clashes before each clashing net looks for a way around all the others
FROZEN = 3
# in a cell with split columns, whose inputs reach diffusion in both rows and so stand as Metal1 walls across
# the channel, an inner net pays this many times more to clash with an input or output net
PORT_YIELD = 4
# the PDN drops a via stack with a Metal2 pad on each followpin, which the detailed placer does not see, so no
# signal Metal2 of a cell comes this near a rail centre
RAIL_KEEP_M2_NM = 430
# the site that double-height cells declare in their own LEF
DOUBLE_SITE = "DoubleHeightSite"


class LayoutError(RuntimeError):
    pass


class StaleRecord(LayoutError):
    pass


def nm(value_um: float) -> int:
    return int(round(value_um * 1000))


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def gap(self, other: "Rect") -> float:
        dx = max(0, other.x0 - self.x1, self.x0 - other.x1)
        dy = max(0, other.y0 - self.y1, self.y0 - other.y1)
        return math.hypot(dx, dy)

    @property
    def area(self) -> int:
        return (self.x1 - self.x0) * (self.y1 - self.y0)


def box(cx: int, cy: int, half_x: int, half_y: int) -> Rect:
    return Rect(cx - half_x, cy - half_y, cx + half_x, cy + half_y)


@dataclass
class Template:
    """Row geometry: the kit's site and tracks, the rule table, and our anchors."""

    rules: dict[str, int]
    site_nm: int
    row_nm: int
    track_nm: int
    m2_pitch_nm: int
    nwell: tuple[int, int, int]       # overhang past each side, bottom, top: the kit fill cell's
    rail_half_nm: int = 220
    gate_level_nm: int = 1680
    channel_margin_nm: int = 70

    @property
    def tap_half(self) -> int:
        return self.rules["Cnt.a"] // 2 + self.rules["Cnt.c"]

    @property
    def n_top(self) -> int:
        # room for the gate contact and Cnt.e below it
        return self.gate_level_nm - self.rules["Cnt.a"] // 2 - self.rules["Cnt.e"] - self.channel_margin_nm

    @property
    def p_bottom(self) -> int:
        # NWell encloses P+ Activ by NW.c and keeps NW.d from the NMOS Activ; its lower edge is the kit's
        return max(self.n_top + self.rules["NW.c"] + self.rules["NW.d"], self.nwell[1] + self.rules["NW.c"])

    @property
    def n_floor(self) -> int:
        return self.tap_half + self.rules["pSD.c1"] + self.rules["pSD.j"]

    @property
    def p_ceiling(self) -> int:
        return self.row_nm - self.tap_half - self.rules["pSD.d1"] - self.rules["pSD.i"]

    @property
    def contact_pitch(self) -> int:
        return self.rules["Cnt.a"] + self.rules["Cnt.b"]

    @property
    def gate_to_contact(self) -> int:
        # gate centre to diffusion contact centre
        return self.rules["Gat.a"] // 2 + self.rules["Cnt.f"] + self.rules["Cnt.a"] // 2

    @property
    def pad_half(self) -> int:
        return self.rules["Cnt.a"] // 2 + self.rules["Cnt.d"]

    @property
    def crossing_lane(self) -> int:
        """From a crossing's contact to the Metal1 lane beside it."""
        return self.rules["Cnt.a"] // 2 + self.rules["M1.b"] + self.rules["M1.a"] // 2

    def levels(self) -> list[int]:
        low = self.rail_half_nm + self.rules["M1.b"] + self.rules["M1.a"] // 2
        high = self.row_nm - low
        return [y for y in range(0, self.row_nm, self.track_nm) if low <= y <= high]


def template(rules_um: dict[str, float]) -> Template:
    from .kit import core_site, fill_nwell, track_pitches
    rules = {name: nm(value) for name, value in rules_um.items()}
    site, row = core_site()
    m1_pitch, m2_pitch = track_pitches()
    made = Template(rules, site, row, m1_pitch, m2_pitch, fill_nwell())
    if made.nwell[1] - made.n_top < rules["NW.d"]:
        raise LayoutError(f"the kit's NWell edge at {made.nwell[1]} nm is nearer than NW.d to the NMOS row")
    return made


@dataclass
class Column:
    x: int = 0
    gate: str | None = None             # the one gate net of the column, None where its poly is split
    p_device: object = None
    n_device: object = None
    channel: tuple[int, int] = (0, 0)   # lowest and highest gate contact centre that keeps Cnt.e
    cross: bool = False                 # no device: gate's poly leaves the row over its top rail

    @property
    def split(self) -> bool:
        return self.gate is None


@dataclass
class GatePad:
    """One gate contact: the whole column's, or in a split column the NMOS half's or the PMOS half's."""

    column: int
    net: str
    part: str                           # both, n, p, or cross for a crossing's contact
    x: int
    channel: tuple[int, int]
    pad_x: int = 0
    pad_y: int = 0
    bar: tuple | None = None            # the poly bar that joins this half to its net's other halves


def gate_pads(columns, bars=()) -> list[GatePad]:
    """The gate contacts left to right; a split column has its NMOS one first. A net in bars has its halves
    in each run of two or more adjacent split columns joined by a poly bar across the channel, between the
    other net's contacts below and above it."""
    pads = []
    for index, column in enumerate(columns):
        if column.cross:
            pads.append(GatePad(index, column.gate, "cross", column.x, column.channel))
        elif column.split:
            pads.append(GatePad(index, column.n_device.gate, "n", column.x, column.channel))
            pads.append(GatePad(index, column.p_device.gate, "p", column.x, column.channel))
        else:
            pads.append(GatePad(index, column.gate, "both", column.x, column.channel))
    for net in bars:
        run, found = [], False
        for index, column in enumerate(columns + [None]):
            if column is not None and column.split and net in (column.n_device.gate, column.p_device.gate):
                run.append(index)
                continue
            if len(run) >= 2:
                for pad in pads:
                    if pad.column in run and pad.net == net:
                        pad.bar = (net, run[0], run[-1])
                found = True
            run = []
        if not found:
            raise LayoutError(f"bar net {net} is not a gate in two or more adjacent split columns")
    # the bar joins its halves in poly, so only its two end halves keep a contact
    return [pad for pad in pads if pad.bar is None or pad.column in pad.bar[1:]]


def _bar(template: Template, pads, places, bar):
    """The bar's poly line as (left, right, centre): between the other net's contacts of its columns, Gat.b
    from each; None where they leave no room."""
    half_gate = template.rules["Gat.a"] // 2
    keep = template.pad_half + template.rules["Gat.b"] + half_gate
    low, high = -10 ** 9, 10 ** 9
    xs = []
    for pad, (_, level) in zip(pads, places):
        if pad.bar == bar:
            xs.append(pad.x)
        elif bar[1] <= pad.column <= bar[2]:
            if pad.part == "n":
                low = max(low, level + keep)
            else:
                high = min(high, level - keep)
    if low > high:
        return None
    middle = (low + high) // 2
    return min(xs) - half_gate, max(xs) + half_gate, middle - middle % 5


@dataclass
class Drawn:
    """The shapes of one cell, by layer, in nm."""

    name: str
    width: int
    height: int
    layers: dict[str, list[Rect]] = field(default_factory=dict)
    row: int = 0                        # one row's height; rails lie on every multiple of it
    metal: dict[str, list[Rect]] = field(default_factory=dict)      # Metal1 by net
    upper: dict[str, list[tuple[Rect, str]]] = field(default_factory=dict)   # Via1 and Metal2
    pins: dict[str, list[Rect]] = field(default_factory=dict)       # access pads of each signal port
    labels: dict[str, tuple[int, int]] = field(default_factory=dict)

    def add(self, layer: str, rect: Rect) -> None:
        self.layers.setdefault(layer, []).append(rect)

    def rails(self, rail_half: int) -> list[tuple[str, Rect]]:
        """The Metal1 rails bottom up: VSS, VDD, and on a double-height cell VSS again."""
        row = self.row or self.height
        return [("VSS" if index % 2 == 0 else "VDD", Rect(0, y - rail_half, self.width, y + rail_half))
                for index, y in enumerate(range(0, self.height + 1, row))]


# placement

def _orient(devices, row_name, cell_name):
    """Left and right diffusion nets of each device so that neighbours share a net."""
    sides = [None] * len(devices)
    index = 0
    while index < len(devices):
        if devices[index] is None:
            index += 1
            continue
        stop = index
        while stop < len(devices) and devices[stop] is not None:
            stop += 1
        segment = devices[index:stop]
        for first in ((segment[0].source, segment[0].drain), (segment[0].drain, segment[0].source)):
            chosen = [first]
            for device in segment[1:]:
                left = chosen[-1][1]
                if device.source == left:
                    chosen.append((device.source, device.drain))
                elif device.drain == left:
                    chosen.append((device.drain, device.source))
                else:
                    break
            if len(chosen) == len(segment):
                sides[index:stop] = chosen
                break
        else:
            raise LayoutError(f"{cell_name}: {row_name} row: {[d.name for d in segment]} cannot share diffusion "
                              f"in this order")
        index = stop
    return sides


def _parse_order(order, by_name):
    """Devices by column, with None for an empty place or a crossing; breaks before each column; and the
    net crossing in each column or None."""
    columns, breaks, crossings = [], [], []
    pending_break = False
    for entry in order:
        if entry == "|":
            pending_break = True
            continue
        crossing = entry[1:] if entry.startswith(CROSS) else None
        columns.append(None if entry == "-" or crossing else by_name[entry])
        crossings.append(crossing)
        breaks.append(pending_break)
        pending_break = False
    return columns, breaks, crossings


def place(cell: Cell, template: Template, width: int | None = None, anchor: int | None = None):
    """Columns, diffusion sides and breaks of each row, and the cell's width. width and anchor, for a row of a
    double-height cell, give the width and the x of the row's first crossing."""
    by_name = {device.name: device for device in cell.devices}
    p_devices, p_breaks, p_cross = _parse_order(cell.p_order, by_name)
    n_devices, n_breaks, n_cross = _parse_order(cell.n_order, by_name)
    if len(p_devices) != len(n_devices):
        raise LayoutError(f"{cell.name}: p_order has {len(p_devices)} columns and n_order {len(n_devices)}")
    if p_cross != n_cross:
        raise LayoutError(f"{cell.name}: p_order and n_order put their crossings in different columns")

    columns = []
    for p_device, n_device, crossing in zip(p_devices, n_devices, p_cross):
        if crossing:
            columns.append(Column(gate=crossing, cross=True))
            continue
        gates = {device.gate for device in (p_device, n_device) if device is not None}
        if not gates:
            raise LayoutError(f"{cell.name}: a column holds no device")
        # two gate nets split the column's poly in the channel, each half with its own contact
        columns.append(Column(gate=gates.pop() if len(gates) == 1 else None, p_device=p_device, n_device=n_device))

    rows = {}
    for row_name, devices, breaks in (("p", p_devices, p_breaks), ("n", n_devices, n_breaks)):
        chain = []
        for device, broken in zip(devices, breaks):
            if broken or device is None:
                chain.append("break")
            if device is not None:
                chain.append(device)
        sides_all = _orient([d if d != "break" else None for d in chain], row_name, cell.name)
        sides = []
        for device, side in zip(chain, sides_all):
            if device == "break":
                continue
            sides.append(side)
        rows[row_name] = sides

    # column pitch: contacted gap, bare gap, or diffusion break, worst of both rows
    rules = template.rules
    contacted = 2 * template.gate_to_contact
    bare = max(rules["Gat.a"] + rules["Gat.b"], 2 * template.pad_half + rules["Gat.b"])
    end = template.gate_to_contact + rules["Cnt.a"] // 2 + rules["Cnt.c"]
    broken = 2 * end + rules["Act.b"]

    def row_pitch(devices, breaks, sides, index):
        left, right = devices[index - 1], devices[index]
        if left is None or right is None:
            return 0 if (left is None and right is None) else end + rules["Act.b"] // 2
        if breaks[index]:
            return broken
        net = sides[index][0]
        return contacted if _needs_contact(net, cell, right, left) else bare

    p_sides = _column_sides(p_devices, rows["p"])
    n_sides = _column_sides(n_devices, rows["n"])
    # where one net has a contact in both rows of a shared gap it climbs through the channel there, so that
    # gap leaves room for the climb beside a Via1 on either gate contact
    climb = 2 * (rules["M1.a"] // 2 + rules["M1.b"] + rules["V1.a"] // 2 + rules["V1.c"])
    # a crossing's poly keeps Gat.d from its neighbours' diffusion and its contact's poly Gat.b from a
    # neighbour's contact that hangs toward it; between its contact and a neighbour's centred gate contact a
    # Metal1 wire passes, since the neighbour's diffusion net (an output at a row's end) climbs across the
    # channel there
    half_gate = rules["Gat.a"] // 2
    crossing_pitch = max(end + rules["Gat.d"] + half_gate,
                         2 * template.pad_half + rules["Gat.b"] + template.pad_half - half_gate,
                         template.crossing_lane + rules["M1.a"] // 2 + rules["M1.b"] + rules["Cnt.a"] // 2)
    x = 0
    for index, column in enumerate(columns):
        if index:
            pitch = max(row_pitch(p_devices, p_breaks, p_sides, index),
                        row_pitch(n_devices, n_breaks, n_sides, index), bare)
            if column.cross or columns[index - 1].cross:
                pitch = max(pitch, crossing_pitch)
            shared = [sides[index][0] for devices, breaks, sides in ((p_devices, p_breaks, p_sides),
                                                                    (n_devices, n_breaks, n_sides))
                      if devices[index - 1] is not None and devices[index] is not None and not breaks[index]]
            if len(shared) == 2 and shared[0] == shared[1] and shared[0] not in RAILS:
                pitch = max(pitch, climb)
            x += pitch
        column.x = x
    margins = _margins(template, columns)
    if anchor is None:
        span = columns[-1].x + sum(margins)
        width = width or math.ceil(span / template.site_nm) * template.site_nm
        shift = margins[0] + (width - span) // 2
        shift -= shift % 5
    else:
        shift = anchor - next(column.x for column in columns if column.cross)
        if shift < margins[0] or columns[-1].x + shift + margins[1] > width:
            raise LayoutError(f"{cell.name}: the row does not fit {width} nm with its crossing at {anchor} nm")
    for column in columns:
        column.x += shift
    return columns, p_sides, n_sides, p_breaks, n_breaks, width


def _margins(template: Template, columns) -> list[int]:
    """Room between each end column and the cell's side: an end column's diffusion keeps half of Act.b from
    the side, a crossing's contact half of Gat.b."""
    rules = template.rules
    end = template.gate_to_contact + rules["Cnt.a"] // 2 + rules["Cnt.c"]
    return [template.pad_half + rules["Gat.b"] // 2 if column.cross else end + rules["Act.b"] // 2
            for column in (columns[0], columns[-1])]


def row_cells(cell: Cell) -> list[Cell]:
    """A double-height cell's rows as cells of their own, bottom first. Each row's ports are the cell's ports
    that its devices use; a crossing net is inner to both."""
    from dataclasses import replace
    rows = []
    for label, (p_order, n_order) in zip(("lower", "upper"), cell.rows):
        names = set(p_order + n_order)
        devices = [device for device in cell.devices if device.name in names]
        gates = {device.gate for device in devices}
        terminals = {net for device in devices for net in (device.drain, device.source)}
        rows.append(replace(cell, name=f"{cell.name} {label} row", devices=devices, p_order=p_order,
                            n_order=n_order, inputs=[pin for pin in cell.inputs if pin in gates],
                            outputs=[pin for pin in cell.outputs if pin in terminals], height=1,
                            upper_p_order=[], upper_n_order=[],
                            restore=[node for node in cell.restore if node in gates | terminals]))
    return rows


def place_rows(rows: list[Cell], template: Template) -> list[tuple]:
    """Both rows of a double-height cell on one width, with their crossing columns on one x."""
    left, right = 0, 0
    for row in rows:
        columns = place(row, template)[0]
        crossing = next((column.x for column in columns if column.cross), None)
        if crossing is None:
            raise LayoutError(f"{row.name}: no crossing column, so nothing joins it to the other row")
        margins = _margins(template, columns)
        left = max(left, crossing - columns[0].x + margins[0])
        right = max(right, columns[-1].x - crossing + margins[1])
    width = math.ceil((left + right) / template.site_nm) * template.site_nm
    anchor = left + (width - left - right) // 2
    anchor -= anchor % 5
    return [place(row, template, width, anchor) for row in rows]


def _column_sides(devices, sides):
    out, it = [], iter(sides)
    for device in devices:
        out.append(next(it) if device is not None else None)
    return out


def _needs_contact(net, cell, right, left) -> bool:
    """A diffusion net between two devices needs a contact unless it joins only those two."""
    if net in RAILS or net in cell.ports:
        return True
    users = 0
    for device in cell.devices:
        users += (device.drain == net) + (device.source == net)
        if device.gate == net:
            return True
    return users > 2


# drawing of devices and terminals

@dataclass
class Terminal:
    net: str
    shape: Rect
    kind: str          # strip, pad, rail


def draw_devices(cell: Cell, template: Template, columns, p_sides, n_sides, p_breaks, n_breaks, width):
    rules = template.rules
    drawn = Drawn(cell.name, width, template.row_nm)
    terminals: list[Terminal] = []
    half_gate = rules["Gat.a"] // 2
    end = template.gate_to_contact + rules["Cnt.a"] // 2 + rules["Cnt.c"]

    def device_span(row, device):
        # anchored at the rails, so that narrow devices leave the levels next to the channel free
        if row == "n":
            top = template.n_floor + device.width_nm
            if top > template.n_top:
                raise LayoutError(f"{cell.name}: {device.name} at {device.width_nm} nm does not fit the NMOS row")
            return template.n_floor, top
        bottom = template.p_ceiling - device.width_nm
        if bottom < template.p_bottom:
            raise LayoutError(f"{cell.name}: {device.name} at {device.width_nm} nm does not fit the PMOS row")
        return bottom, template.p_ceiling

    for row, sides, breaks in (("p", p_sides, p_breaks), ("n", n_sides, n_breaks)):
        devices = [column.p_device if row == "p" else column.n_device for column in columns]
        for index, device in enumerate(devices):
            if device is None:
                continue
            y0, y1 = device_span(row, device)
            x = columns[index].x
            left_shared = index > 0 and devices[index - 1] is not None and not breaks[index]
            right_shared = (index + 1 < len(devices) and devices[index + 1] is not None
                            and not breaks[index + 1])
            left = (columns[index - 1].x + x) // 2 if left_shared else x - end
            right = (columns[index + 1].x + x) // 2 if right_shared else x + end
            # a wider device keeps Act.c of its own width past the gate before the step down
            reach = half_gate + rules["Act.c"]
            if left_shared and devices[index - 1].width_nm < device.width_nm:
                left = min(left, x - reach)
            if right_shared and devices[index + 1].width_nm < device.width_nm:
                right = max(right, x + reach)
            drawn.add("Activ", Rect(left, y0, right, y1))
            if row == "p":
                drawn.add("pSD_gate", Rect(x - half_gate, y0, x + half_gate, y1))

            # contacts: left end, and the gap to the right
            gaps = []
            if not left_shared:
                gaps.append((x - template.gate_to_contact, sides[index][0], (y0, y1)))
            if right_shared:
                other = devices[index + 1]
                o0, o1 = device_span(row, other)
                net = sides[index][1]
                if _needs_contact(net, cell, device, other):
                    gaps.append(((columns[index + 1].x + x) // 2, net, (max(y0, o0), min(y1, o1))))
            else:
                gaps.append((x + template.gate_to_contact, sides[index][1], (y0, y1)))
            for gx, net, span in gaps:
                terminals.append(_contact_strip(drawn, template, row, gx, net, span))

    # poly: one line per column through the channel, or in a split column one line per half, each reaching
    # its own contact in the channel (drawn once the contacts are placed)
    for column in columns:
        spans = {}
        for row, device in (("p", column.p_device), ("n", column.n_device)):
            if device is not None:
                spans[row] = device_span(row, device)
        if column.cross:
            pass      # its poly runs from its contact to the rail, drawn once the contact is placed
        elif column.split:
            for low, high in spans.values():
                drawn.add("GatPoly", Rect(column.x - half_gate, low - rules["Gat.c"], column.x + half_gate,
                                          high + rules["Gat.c"]))
        else:
            bottom = min(span[0] for span in spans.values()) - rules["Gat.c"]
            top = max(span[1] for span in spans.values()) + rules["Gat.c"]
            bottom = min(bottom, template.gate_level_nm - template.pad_half)
            top = max(top, template.gate_level_nm + template.pad_half)
            drawn.add("GatPoly", Rect(column.x - half_gate, bottom, column.x + half_gate, top))
        # a contact keeps Cnt.e, and its poly Gat.d, from every diffusion it could come near: its own column's
        # and a neighbour's wider one, wherever the contact sits across its poly line
        guard = 2 * template.pad_half - half_gate + rules["Gat.d"]
        near = [r for r in drawn.layers["Activ"] if r.x0 < column.x + guard and r.x1 > column.x - guard]
        low = max([r.y1 for r in near if r.y1 <= template.n_top] or [template.n_top])
        high = min([r.y0 for r in near if r.y0 >= template.p_bottom] or [template.p_bottom])
        reach = rules["Cnt.e"] + rules["Cnt.a"] // 2
        column.channel = (low + reach, high - reach)
    return drawn, terminals


def _contact_strip(drawn, template, row, x, net, span):
    rules = template.rules
    cont = rules["Cnt.a"]
    enclosure = rules["Cnt.c"]
    low, high = span[0] + enclosure + cont // 2, span[1] - enclosure - cont // 2
    if high < low:
        raise LayoutError(f"{drawn.name}: a {row} diffusion of {span[1] - span[0]} nm holds no contact")
    # contacts on the track levels that fit, else one in the middle
    levels = [y for y in template.levels() if low <= y <= high]
    if row == "n":
        levels = [y for y in levels if y <= template.n_top]
    else:
        levels = [y for y in levels if y > template.gate_level_nm + template.track_nm]
    centres = levels or [((low + high) // 2) // 5 * 5]
    for y in centres:
        drawn.add("Cont", box(x, y, cont // 2, cont // 2))
    endcap = rules["M1.c1"]
    strip = Rect(x - cont // 2, min(centres) - cont // 2 - endcap, x + cont // 2, max(centres) + cont // 2 + endcap)
    if net in RAILS:
        if net == "VDD":
            strip = Rect(strip.x0, strip.y0, strip.x1, template.row_nm)
        else:
            strip = Rect(strip.x0, 0, strip.x1, strip.y1)
    return Terminal(net, strip, "rail" if net in RAILS else "strip")


# routing

class Router:
    """Maze router on Metal1 and Metal2 over a grid of columns and levels; Metal2 and Via1 cost more."""

    def __init__(self, template: Template, width: int, fixed: list[tuple[str, Rect, str]], xs, ys):
        self.template = template
        self.width = width
        self.shapes: list[tuple[str, Rect, str]] = []
        self.index: dict[tuple[str, int, int], list[tuple[Rect, str]]] = {}
        self.keep: list[tuple[Rect, str]] = []
        self.memo: dict = {}
        self.xs = sorted(set(xs))
        self.ys = sorted(set(ys))
        rules = template.rules
        self.half = {"M1": rules["M1.a"] // 2, "M2": rules["M2.a"] // 2}
        self.space = {"M1": rules["M1.b"], "M2": rules["M2.b"], "V1": rules["V1.b"]}
        self.reach = max(self.space.values())
        self.via_half = rules["V1.a"] // 2
        self.via_m1 = (self.via_half + rules["V1.c1"], self.via_half + rules["V1.c"])
        self.via_m2 = (self.via_half + rules["M2.c"], self.via_half + rules["M2.c1"])
        # Metal2 only where Metal1 cannot close a net: it blocks the block's own Metal2 tracks
        self.cost = {"M1": 1, "M2": 10}
        self.via_cost = 20 * template.track_nm
        for shape in fixed:
            self.add(*shape)
        # negotiation: routed nets' shapes are soft, a conflict with one costs, and a place that
        # stays in conflict grows dearer from pass to pass
        self.soft: dict[str, list[tuple[str, Rect, tuple]]] = {}
        self.soft_index: dict[tuple[str, int, int], list[tuple[Rect, str, tuple]]] = {}
        self.history: dict[tuple, int] = {}
        self.pressure = 0
        # a signal pin is one Metal1 shape, as the kit draws them, so its net never climbs to Metal2
        self.ports: set[str] = set()
        self.port_yield = 1
        # strict: no step may come near another net's routed shapes
        self.strict = False

    BUCKET = 500

    def _buckets(self, rect: Rect, grow: int):
        b = self.BUCKET
        for bx in range((rect.x0 - grow) // b, (rect.x1 + grow) // b + 1):
            for by in range((rect.y0 - grow) // b, (rect.y1 + grow) // b + 1):
                yield bx, by

    def add(self, layer: str, rect: Rect, net: str) -> None:
        self.memo = {}
        self.shapes.append((layer, rect, net))
        for bx, by in self._buckets(rect, self.reach):
            self.index.setdefault((layer, bx, by), []).append((rect, net))

    def add_soft(self, layer: str, rect: Rect, net: str, step: tuple) -> None:
        self.soft.setdefault(net, []).append((layer, rect, step))
        for bx, by in self._buckets(rect, self.reach):
            self.soft_index.setdefault((layer, bx, by), []).append((rect, net, step))

    def rip_up(self, net: str) -> None:
        if self.soft.pop(net, None) is None:
            return
        self.soft_index = {}
        for owner, shapes in self.soft.items():
            for layer, rect, step in shapes:
                for bx, by in self._buckets(rect, self.reach):
                    self.soft_index.setdefault((layer, bx, by), []).append((rect, owner, step))

    def clashes(self, layer: str, rect: Rect, net: str) -> list[tuple]:
        """Soft shapes of other nets too near rect, as (net, step) pairs."""
        found, seen = [], set()
        for bucket in self._buckets(rect, 0):
            for shape, owner, step in self.soft_index.get((layer,) + bucket, ()):
                if owner == net or id(shape) in seen:
                    continue
                seen.add(id(shape))
                if rect.gap(shape) < self.space[layer]:
                    found.append((owner, step))
        return found

    def harden(self) -> None:
        """Make every soft shape fixed, once the negotiation has settled."""
        for net, shapes in self.soft.items():
            for layer, rect, step in shapes:
                self.add(layer, rect, net)
        self.soft, self.soft_index = {}, {}

    def conflicts(self) -> set[tuple]:
        """Steps whose shapes clash with another net's."""
        bad = set()
        for net, shapes in self.soft.items():
            for layer, rect, step in shapes:
                for other, other_step in self.clashes(layer, rect, net):
                    bad.add(step)
                    bad.add(other_step)
        return bad

    def legal(self, layer: str, rect: Rect, net: str) -> bool:
        key = (layer, rect, net)
        if key not in self.memo:
            self.memo[key] = self._legal(layer, rect, net)
        return self.memo[key]

    def _legal(self, layer: str, rect: Rect, net: str) -> bool:
        edge = self.space["M2" if layer == "M2" else "M1"] // 2
        if layer != "V1" and (rect.x0 < edge or rect.x1 > self.width - edge):
            return False
        seen = set()
        for bucket in self._buckets(rect, 0):
            for shape, owner in self.index.get((layer,) + bucket, ()):
                if id(shape) in seen:
                    continue
                seen.add(id(shape))
                if layer == "V1":
                    if shape != rect and rect.gap(shape) < self.space["V1"]:
                        return False
                elif owner != net and rect.gap(shape) < self.space[layer]:
                    return False
        if layer == "M2":
            for shape, owner in self.keep:
                if owner != net and rect.gap(shape) < self.space["M2"]:
                    return False
        return True

    def via_options(self, x, y):
        """Via1 with the endcaps of each metal across or along, whichever fits."""
        cut = ("V1", box(x, y, self.via_half, self.via_half))
        options = []
        for lower in (self.via_m1, self.via_m1[::-1]):
            for upper in (self.via_m2, self.via_m2[::-1]):
                options.append([cut, ("M1", box(x, y, *lower)), ("M2", box(x, y, *upper))])
        return options

    def segment(self, layer, a, b) -> Rect:
        (x0, y0), (x1, y1) = a, b
        half = self.half[layer]
        return Rect(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def point(self, node):
        return self.xs[node[0]], self.ys[node[1]]

    def layer(self, node) -> str:
        return "M1" if node[2] == 0 else "M2"

    def step_shapes(self, a, b, net):
        """The shapes of one step, the variant that clashes least with other nets' soft shapes, or None
        where no variant of it is legal for net."""
        key = (a, b, net)
        if key not in self.memo:
            self.memo[key] = self._step_options(a, b, net)
        options = self.memo[key]
        if not options:
            return None
        if len(options) == 1 or not self.soft:
            return options[0]
        return min(options, key=lambda shapes: self.clash_count(shapes, net))

    def clash_count(self, shapes, net) -> int:
        """Clashes of shapes with other nets; an inner net pays port_yield times more to clash with a pin's
        net, which cannot climb to Metal2 and so has to keep its Metal1."""
        count = 0
        for layer, rect in shapes:
            for other, _ in self.clashes(layer, rect, net):
                count += self.port_yield if other in self.ports and net not in self.ports else 1
        return count

    def _step_options(self, a, b, net):
        if a[2] != b[2]:
            options = self.via_options(*self.point(a))
        else:
            layer = self.layer(a)
            options = [[(layer, self.segment(layer, self.point(a), self.point(b)))]]
        return [shapes for shapes in options if all(self.legal(layer, rect, net) for layer, rect in shapes)]

    def neighbours(self, node):
        ix, iy, z = node
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            jx, jy = ix + dx, iy + dy
            if 0 <= jx < len(self.xs) and 0 <= jy < len(self.ys):
                yield (jx, jy, z)
        yield (ix, iy, 1 - z)

    def route(self, net: str, groups: list[set], optional: list | None = None, soft: bool = False):
        """Join every group of Metal1 nodes; then, if given, reach one node of optional (a pin spot)."""
        tree = set(groups[0])
        remaining = [set(group) for group in groups[1:]]
        paths = []
        while remaining or optional:
            if remaining:
                targets = set().union(*remaining)
            else:
                targets = set(optional)
                optional = None
            path = self._search(net, tree, targets)
            if path is None:
                return None
            paths.append(path)
            tree.update(path)
            for group in remaining:
                if path[-1] in group:
                    remaining.remove(group)
                    tree.update(group)
                    break
            self.commit(net, path, soft)
        return paths

    def commit(self, net, path, soft: bool = False):
        place = self.add_soft if soft else (lambda layer, rect, owner, step: self.add(layer, rect, owner))
        if len(path) == 1:
            place("M1", self.segment("M1", self.point(path[0]), self.point(path[0])), net, (path[0], path[0]))
        for a, b in zip(path, path[1:]):
            key = (a, b) if a < b else (b, a)
            for layer, rect in self.step_shapes(a, b, net):
                place(layer, rect, net, key)

    def _search(self, net, sources, targets):
        best = {}
        heap = []
        count = itertools.count()
        for node in sorted(sources):
            if self.legal("M1", self.segment("M1", self.point(node), self.point(node)), net):
                best[(node, None)] = 0
                heappush(heap, (0, next(count), node, None, (node,)))
        bend = 2 * self.template.track_nm
        while heap:
            cost, _, node, direction, path = heappop(heap)
            if node in targets:
                return list(path)
            if best.get((node, direction), math.inf) < cost:
                continue
            for following in self.neighbours(node):
                shapes = self.step_shapes(node, following, net)
                if shapes is None:
                    continue
                contest = 0
                if self.strict and self.clash_count(shapes, net):
                    continue
                if self.pressure:
                    key = (node, following) if node < following else (following, node)
                    contest = self.history.get(key, 0) + self.pressure * self.clash_count(shapes, net)
                if following[2] != node[2]:
                    # the cuts of one path keep V1.b between them too
                    cut = box(*self.point(node), self.via_half, self.via_half)
                    if any(a[2] != b[2] and a[:2] != node[:2]
                           and cut.gap(box(*self.point(a), self.via_half, self.via_half)) < self.space["V1"]
                           for a, b in zip(path, path[1:])):
                        continue
                    if net in self.ports:
                        continue
                    step, extra = None, self.via_cost
                else:
                    step = (following[0] - node[0], following[1] - node[1])
                    a, b = self.point(node), self.point(following)
                    extra = (abs(a[0] - b[0]) + abs(a[1] - b[1])) * self.cost[self.layer(node)]
                    if direction is not None and step != direction:
                        extra += bend
                total = cost + extra + contest
                if total < best.get((following, step), math.inf):
                    best[(following, step)] = total
                    heappush(heap, (total, next(count), following, step, path + (following,)))
        return None


def _nodes_in(router: Router, rect: Rect) -> set:
    nodes = set()
    for ix, x in enumerate(router.xs):
        if rect.x0 <= x <= rect.x1:
            for iy, y in enumerate(router.ys):
                if rect.y0 <= y <= rect.y1:
                    nodes.add((ix, iy, 0))
    return nodes


def _pad_options(template: Template, pads):
    """Each gate contact pad hangs left, sits centred, or hangs right of its poly line."""
    shift = template.pad_half - template.rules["Gat.a"] // 2
    # a crossing's contact stays on its poly line, whose pitch to its neighbours allows for nothing more
    return [(0,) if pad.part == "cross" else (-shift, 0, shift) for pad in pads]


def _split_gap(template: Template) -> int:
    """The least distance between the two contacts of a split column: their poly pads keep Gat.b."""
    return 2 * template.pad_half + template.rules["Gat.b"]


def _pad_choices(template: Template, pads, exhaustive: int = 729, samples: int = 400, seed: int = 1):
    """Pad places as (offset, level) per gate pad. A small cell with no split column tries every offset on
    the gate level. A wide one, or one with a split column, first puts the pads of each of its longest gate
    nets on a level of their own, one net for each level that a channel holds, in every assignment of
    levels, the assignments that leave fewest pads on another net's run first; then, with no split column,
    a fixed sample of offsets drawn with a fixed seed on the gate level."""
    import random
    options = _pad_options(template, pads)
    level = template.gate_level_nm
    split = any(pad.part in ("n", "p") for pad in pads)
    if 3 ** len(pads) <= exhaustive and not split:
        for offsets in itertools.product(*options):
            yield tuple((offset, level) for offset in offsets)
        return
    spans = {}
    for pad in pads:
        low, high = spans.get(pad.net, (pad.x, pad.x))
        spans[pad.net] = (min(low, pad.x), max(high, pad.x))
    tracks = template.levels()
    levels = [max(y for y in tracks if y < level - template.track_nm // 2), level,
              min(y for y in tracks if y > level + template.track_nm // 2)]
    # a level that only some columns' channels reach serves a long net that runs over the others
    spare = [y for y in tracks if y not in levels and any(p.channel[0] <= y <= p.channel[1] for p in pads)]
    longest = sorted(spans, key=lambda net: (spans[net][0] - spans[net][1], net))[:len(levels + spare)]
    shift = template.pad_half - template.rules["Gat.a"] // 2
    gap = _split_gap(template)
    # a column beside a crossing is an end column too: its pad hangs away from the crossing's contact
    crossing = {pad.column for pad in pads if pad.part == "cross"}
    devices = [pad.column for pad in pads if pad.part != "cross"]
    first = {devices[0]} | {column + 1 for column in crossing}
    last = {devices[-1]} | {column - 1 for column in crossing}
    bars = {pad.bar for pad in pads if pad.bar}

    def on_run(chosen, pad, y):
        return any(chosen[net] == y and net != pad.net and spans[net][0] <= pad.x <= spans[net][1] for net in chosen)

    combos = []
    for assignment in itertools.permutations(levels + spare, len(longest)):
        chosen = dict(zip(longest, assignment))
        combo, kept = [], 0
        for index, pad in enumerate(pads):
            paired = pad.part == "n" and index + 1 < len(pads) and pads[index + 1].column == pad.column
            if pad.part == "p" and index and pads[index - 1].column == pad.column:
                continue      # placed with its NMOS half
            low, high = pad.channel
            ranked = lambda y, net: (on_run(chosen, pad, y), abs(y - chosen.get(net, level)))
            if paired:
                # the NMOS half's contact below the PMOS half's, with room for both pads between them
                upper = pads[index + 1]
                pairs = [(yn, yp) for yn in levels + spare for yp in levels + spare
                         if low <= yn and yp <= high and yp - yn >= gap]
                if not pairs:
                    pairs = [(level, level)]
                yn, yp = min(pairs, key=lambda pair: (ranked(pair[0], pad.net), ranked(pair[1], upper.net)))
                kept += (yn == chosen.get(pad.net)) + (yp == chosen.get(upper.net))
                combo += [(0, yn), (0, yp)]
                continue
            if pad.part == "n":
                high -= gap       # the half of the other net above it reaches down to a bar or a contact
            elif pad.part == "p":
                low += gap
            fits = [y for y in sorted(levels + spare, key=lambda y: abs(y - chosen.get(pad.net, level)))
                    if low <= y <= high]
            # a pad keeps off a level that another long net runs along at its column
            free = [y for y in fits if not on_run(chosen, pad, y)]
            place = (free or fits or [level])[0]
            if fits and pad.part != "both" and any(bar[1] <= pad.column <= bar[2] for bar in bars):
                # a lone half in a bar's run keeps to the channel's far side, clear of the bar
                place = min(fits) if pad.part == "n" else max(fits)
            kept += place == chosen.get(pad.net)
            combo.append((0, place))
        # the pads of the end columns hang inward, away from the cell's sides
        inward = tuple((0 if pad.part == "cross" else shift if pad.column in first else -shift if pad.column in last
                        else 0, place) for pad, (_, place) in zip(pads, combo))
        clashes = sum(1 for pad, (_, place) in zip(pads, combo) if on_run(chosen, pad, place))
        combos.append((clashes, -kept, inward, tuple(combo)))
    for _, _, inward, combo in sorted(combos):
        if _pads_legal(template, pads, inward):
            yield inward
        yield combo
    if split:
        return
    yield tuple((0, level) for _ in pads)
    draw = random.Random(seed)
    for _ in range(samples):
        chosen = []
        for index, option in enumerate(options):
            allowed = [o for o in option
                       if not chosen
                       or _pads_legal(template, pads[index - 1:index + 1], ((chosen[-1], level), (o, level)))]
            if not allowed:
                break
            chosen.append(draw.choice(allowed))
        if len(chosen) == len(options):
            yield tuple((offset, level) for offset in chosen)


def _pads_legal(template: Template, pads, places) -> bool:
    """Gate pads keep Gat.b from each other and from a neighbour column's poly, and the two pads of a split
    column keep it between them and sit NMOS below PMOS, each inside its channel."""
    space = template.rules["Gat.b"]
    half = template.pad_half
    half_gate = template.rules["Gat.a"] // 2
    gap = _split_gap(template)
    if any(_bar(template, pads, places, bar) is None for bar in {pad.bar for pad in pads if pad.bar}):
        return False
    placed = list(zip(pads, places))
    for index, (a, (oa, ya)) in enumerate(placed):
        for b, (ob, yb) in placed[index + 1:]:
            if b.column == a.column:
                if not (a.part == "n" and b.part == "p" and yb - ya >= gap):
                    return False
                continue
            if b.column > a.column + 1:
                break
            pad_a = (a.x + oa - half, a.x + oa + half)
            pad_b = (b.x + ob - half, b.x + ob + half)
            if pad_b[0] - pad_a[1] < space:
                return False
            if (b.x - half_gate) - pad_a[1] < space or pad_b[0] - (a.x + half_gate) < space:
                return False
    return True


def route_cell(cell: Cell, template: Template, columns, terminals, width, combos: int = 243, passes: int = 30,
               enough: int = 10, choices=None):
    """Route every net by negotiation (nets first ignore each other, then each pass rips up and reroutes
    them all with clashes and lasting clash places dearer) for a series of gate pad placements, and keep
    the cheapest of the first few that settle; pins come last. Placements whose pins land only after
    making way are held back and tried once the series is over, if too few others settled. choices
    replaces the search with the given placements."""
    gates = gate_pads(columns, cell.bars)
    rules = template.rules
    contact_half = rules["Cnt.a"] // 2
    pad_m1 = (contact_half, contact_half + rules["M1.c1"])
    via_pad = (rules["V1.a"] // 2 + rules["V1.c1"], rules["V1.a"] // 2 + rules["V1.c"])
    levels = template.levels()
    pin_xs = [x for x in range(template.m2_pitch_nm, width, template.m2_pitch_nm)]
    signal_ports = cell.inputs + cell.outputs

    nets = sorted({t.net for t in terminals} | {g.net for g in gates})
    nets = [net for net in nets if net not in RAILS]
    rails = [("M1", Rect(0, -template.rail_half_nm, width, template.rail_half_nm), "VSS"),
             ("M1", Rect(0, template.row_nm - template.rail_half_nm, width,
                         template.row_nm + template.rail_half_nm), "VDD")]
    split = any(g.part in ("n", "p") for g in gates)
    if choices is None and (3 ** len(gates) > 729 or split):
        # a wide cell: each negotiation takes seconds, so take the first three that settle
        combos, enough = min(combos, 12), 3
    tried = 0
    failures = {}
    settled = []
    stranded = []
    for places in _pad_choices(template, gates) if choices is None else choices:
        if tried >= combos or len(settled) >= enough:
            break
        if not _pads_legal(template, gates, places):
            failures["gate pads closer than Gat.b"] = failures.get("gate pads closer than Gat.b", 0) + 1
            continue
        tried += 1
        pads = []
        for gate, (offset, level) in zip(gates, places):
            gate.pad_x, gate.pad_y = gate.x + offset, level
            pads.append(Terminal(gate.net, box(gate.pad_x, gate.pad_y, *pad_m1), "pad"))
        fixed = [("M1", t.shape, t.net) for t in terminals + pads] + rails
        # a lane along each side of the cell, where an output at the cell's edge passes its neighbour's pad
        lane = rules["M1.b"] // 2 + rules["M1.a"] // 2
        xs = ([c.x for c in columns] + [g.pad_x for g in gates]
              + [(t.shape.x0 + t.shape.x1) // 2 for t in terminals] + pin_xs + [lane, width - lane])
        xs += [c.x + side * template.crossing_lane for c in columns if c.cross for side in (-1, 1)]
        ys = levels + [template.gate_level_nm]
        ys += [(t.shape.y0 + t.shape.y1) // 2 for t in terminals if t.kind == "strip"]
        spans = {}
        for t in terminals + pads:
            low, high = spans.get(t.net, (t.shape.x0, t.shape.x1))
            spans[t.net] = (min(low, t.shape.x0), max(high, t.shape.x1))
        order = sorted(nets, key=lambda net: (spans[net][1] - spans[net][0], net))
        router = Router(template, width, fixed, xs, ys)
        router.ports = set(signal_ports)
        router.port_yield = PORT_YIELD if split else 1
        groups = {}
        # the halves that a poly bar joins are one group
        bars = [None] * len(terminals) + [gate.bar for gate in gates]
        for net in order:
            found, joined = [], {}
            for t, bar in zip(terminals + pads, bars):
                if t.net != net:
                    continue
                nodes = _nodes_in(router, t.shape)
                if not nodes or bar is None:
                    found.append(nodes)
                elif bar in joined:
                    joined[bar].update(nodes)
                else:
                    joined[bar] = nodes
                    found.append(nodes)
            groups[net] = found if all(found) else None
        if any(groups[net] is None for net in order):
            failures["unreachable terminal"] = failures.get("unreachable terminal", 0) + 1
            continue

        trees = _negotiate(router, template, order, groups, passes)
        if isinstance(trees, str):
            failures[f"nets {trees}"] = failures.get(f"nets {trees}", 0) + 1
            continue
        ported = {net: set(trees[net]) for net in signal_ports}
        router.harden()
        router.pressure = 0
        pins, missing = _land_pins(router, template, width, signal_ports, trees, pin_xs, levels, via_pad)
        if missing is not None:
            stranded.append((tried, router, fixed, xs, ys, ported, groups, order, pads, places))
            continue
        settled.append((_score(router), tried, router, pads, pins, places))

    # placements held back for making way
    # We try these last because a routing that lands its pins only by making way has more vias and Metal2.
    # Counted as they come, they would fill the quota and end the series before cheaper placements further on.
    for index, settled_router, fixed, xs, ys, ported, groups, order, pads, places in stranded:
        if len(settled) >= enough:
            break
        router, pins, missing = _make_way(template, width, fixed, xs, ys, settled_router, len(fixed), signal_ports,
                                          ported, groups, order, pin_xs, levels, via_pad, passes)
        if missing is not None:
            failures[f"pin {missing} unlanded"] = failures.get(f"pin {missing} unlanded", 0) + 1
            continue
        settled.append((_score(router), index, router, pads, pins, places))
    if not settled:
        considered = tried + failures.get("gate pads closer than Gat.b", 0)
        raise LayoutError(f"{cell.name}: no routing found over {considered} pad placements ({_tally(failures)})")
    return [entry[2:] for entry in sorted(settled, key=lambda entry: entry[:2])]


def _negotiate(router, template, order, groups, passes):
    """Route every net by negotiation; the trees of Metal1 nodes by net, or 'unsettled' or the net that
    could not be joined at all."""
    trees = {}
    last, frozen = None, 0
    for round_ in range(passes):
        router.pressure = 0 if round_ == 0 else int(template.track_nm * 2 * GROWTH ** round_)
        for net in order:
            router.rip_up(net)
            if len(groups[net]) < 2:
                trees[net] = set().union(*groups[net]) if groups[net] else set()
                continue
            paths = router.route(net, groups[net], soft=True)
            if paths is None:
                return net
            trees[net] = set().union(*groups[net]) | {node for path in paths for node in path if node[2] == 0}
        clashing = router.conflicts()
        if not clashing:
            return trees
        for key in clashing:
            router.history[key] = router.history.get(key, 0) + HISTORY * template.track_nm
        frozen = frozen + 1 if clashing == last else 0
        last = clashing
        if frozen >= FROZEN:
            # the same clashes pass after pass: each clashing net in turn looks for a way that clashes with
            # nothing, and keeps its old one where there is none
            stuck = [net for net in order if any(step in clashing for _, _, step in router.soft.get(net, ()))]
            for net in stuck:
                old = router.soft.get(net, [])
                router.rip_up(net)
                router.strict = True
                paths = router.route(net, groups[net], soft=True)
                router.strict = False
                if paths is None:
                    router.rip_up(net)
                    for layer, rect, step in old:
                        router.add_soft(layer, rect, net, step)
                    continue
                trees[net] = set().union(*groups[net]) | {node for path in paths for node in path if node[2] == 0}
            if not router.conflicts():
                return trees
            frozen = 0
    return "unsettled"


def _make_way(template, width, fixed, xs, ys, settled, count, signal_ports, ported, groups, order, pin_xs, levels,
              via_pad, passes, widenings: int = 3):
    """Where the inner nets of a settled routing cover a pin's landings: keep the pins' Metal1 as it settled,
    land every pin among the cell's own shapes and the pins alone (stubs and the outer levels first), and
    route again only the inner nets that then break a rule, then those they come to clash with. Returns the
    router, the landings and the first pin left without them, or None."""
    router = Router(template, width, fixed, xs, ys)
    router.ports = set(signal_ports)
    router.port_yield = settled.port_yield
    routed = settled.shapes[count:]
    for layer, rect, owner in routed:
        if owner in signal_ports and layer == "M1":
            router.add(layer, rect, owner)
    pins, missing = _land_pins(router, template, width, signal_ports, {n: set(t) for n, t in ported.items()}, pin_xs,
                               levels, via_pad, short=True)
    if missing is not None:
        return router, pins, missing
    inner = [net for net in order if net not in signal_ports]
    for index, (layer, rect, owner) in enumerate(routed):
        if owner not in signal_ports:
            router.add_soft(layer, rect, owner, ("kept", index))
    moving = {owner for owner, shapes in router.soft.items()
              if any(not router.legal(layer, rect, owner) for layer, rect, _ in shapes)}
    for _ in range(widenings):
        trees = _negotiate(router, template, [net for net in inner if net in moving], groups, passes)
        if not isinstance(trees, str):
            router.harden()
            return router, pins, None
        if trees != "unsettled":
            return router, pins, trees
        clashing = router.conflicts()
        more = {owner for owner, shapes in router.soft.items() if any(step in clashing for _, _, step in shapes)}
        if more <= moving:
            break
        moving |= more
    return router, pins, "unsettled after making way for the pins"


def _land_pins(router, template, width, signal_ports, trees, pin_xs, levels, via_pad, short=False):
    """PIN_SPOTS Via1 landings for each pin, on distinct Metal2 tracks where the cell leaves room, each with
    a clear Metal2 column, so that the block's router reaches every pin at two places in any orientation.
    Returns the landings by pin and the first pin that has too few, or None."""
    pins = {}
    for net in signal_ports:
        taken = []
        while len(taken) < PIN_SPOTS:
            spots = _pin_spots(router, net, template, width, pin_xs, levels, via_pad, taken, short)
            paths = router.route(net, [trees[net]], list(spots)) if spots and trees.get(net) else None
            if paths is None:
                break
            end = paths[-1][-1]
            trees[net].update(node for path in paths for node in path)
            pad = box(*router.point(end), *via_pad)
            router.add("M1", pad, net)
            router.keep.append((spots[end], net))
            router.memo = {}
            taken.append((end, pad))
        if len(taken) < PIN_SPOTS:
            return pins, net
        pins[net] = [pad for _, pad in taken]
    return pins, None


def _pin_spots(router, net, template, width, pin_xs, levels, via_pad, taken, short=False):
    """Free Via1 spots for net with the Metal2 column each would use, first on tracks that no spot of the pin
    has yet, else anywhere but the spots taken."""
    used = {router.xs[node[0]] for node, _ in taken}
    spots = {}
    for node in _nodes_in(router, Rect(0, 0, width, template.row_nm)):
        x, y = router.point(node)
        if x not in pin_xs or y not in levels or node in {spot for spot, _ in taken}:
            continue
        if not router.legal("M1", box(x, y, *via_pad), net):
            continue
        column = next((c for c in _pin_columns(router, node, template, short) if router.legal("M2", c, net)), None)
        if column is not None:
            spots[node] = column
    if short:
        # above and below the diffusion rows, clear of the channel where the inner nets cross, on a fresh
        # track where there is one
        outer = {node: column for node, column in spots.items() if router.ys[node[1]] in (levels[0], levels[-1])}
        spots = outer or spots
    fresh = {node: column for node, column in spots.items() if router.xs[node[0]] not in used}
    return fresh or spots


def _pin_columns(router, node, template, short=False):
    """The Metal2 track above a pin to the cell's edge, then the one below, then a stub of one Metal1 pitch
    up or down: the block's router comes along the track to the pin's Via1, or climbs to Metal3 beside it.
    short puts the stubs first, where inner nets have to pass the pin in Metal2."""
    x, y = router.point(node)
    half = template.rules["M2.a"] // 2
    columns = [Rect(x - half, y - half, x + half, template.row_nm), Rect(x - half, 0, x + half, y + half)]
    stubs = [Rect(x - half, y - half, x + half, y + template.track_nm + half),
             Rect(x - half, y - template.track_nm - half, x + half, y + half)]
    return stubs + columns if short else columns + stubs


def _tally(failures: dict[str, int]) -> str:
    """Why placements failed, as "3 with pin A unlanded, 1 with nets unsettled" and the like."""
    return ", ".join(f"{count} with {reason}" for reason, count in sorted(failures.items(), key=lambda item: -item[1]))


def _score(router):
    """Fewest vias, then least Metal2, then least Metal1."""
    vias = sum(1 for layer, _, _ in router.shapes if layer == "V1")
    length = {"M1": 0, "M2": 0}
    for layer, rect, _ in router.shapes:
        if layer in length:
            length[layer] += max(rect.x1 - rect.x0, rect.y1 - rect.y0)
    return vias, length["M2"], length["M1"]


def generate(cell: Cell, template: Template, recorded=None) -> tuple[Drawn, list[list[tuple[int, int]]]]:
    """The drawn cell and its gate contact places, a list for each row from the bottom. With recorded places
    the cell is routed once on them; a record that no longer routes is stale and stops the build."""
    search = f"search again: .venv/bin/python3 -m edder cells --search {cell.name}"
    if cell.height == 1:
        rows, placed = [cell], [place(cell, template)]
    else:
        rows = row_cells(cell)
        placed = place_rows(rows, template)
    parts = [None] * len(rows)
    if recorded is not None:
        if len(recorded) != len(rows):
            raise StaleRecord(f"{cell.name}: the routing record has places for {len(recorded)} "
                              f"{'row' if len(recorded) == 1 else 'rows'} and the cell {len(rows)}; {search}")
        # the gate pads are known once the devices are drawn: a split column has two
        for index, (row, part, (columns, p_sides, n_sides, p_breaks, n_breaks, width)) in enumerate(
                zip(rows, recorded, placed)):
            draw_devices(row, template, columns, p_sides, n_sides, p_breaks, n_breaks, width)
            count = len(gate_pads(columns, row.bars))
            if len(part) != count:
                which = "" if len(rows) == 1 else f"'s {('lower', 'upper')[index]} row"
                raise StaleRecord(f"{cell.name}: the routing record{which} has {len(part)} gate pads and the "
                                  f"{'cell' if len(rows) == 1 else 'row'} {count}; {search}")
        parts = recorded
    drawn_rows, places = [], []
    for row, row_placed, part in zip(rows, placed, parts):
        drawn, row_places = _generate_row(row, template, part, row_placed, cell.name, search)
        drawn_rows.append(drawn)
        places.append(row_places)
    drawn = drawn_rows[0] if cell.height == 1 else _stack(cell.name, template, *drawn_rows)
    check_rails(drawn, template)
    return drawn, places


def _generate_row(cell: Cell, template: Template, recorded, placed, name: str, search: str):
    columns, p_sides, n_sides, p_breaks, n_breaks, width = placed
    choices = None if recorded is None else [tuple(tuple(place) for place in recorded)]
    complaints = []
    try:
        routings = route_cell(cell, template, columns, *draw_devices(
            cell, template, columns, p_sides, n_sides, p_breaks, n_breaks, width)[1:], width, choices=choices)
    except LayoutError as error:
        if choices is None:
            raise
        reason = str(error).removeprefix(f"{cell.name}: ")
        raise StaleRecord(f"{name}: the recorded routing no longer routes: {reason}; {search}") from None
    # the cheapest routing whose Metal1 can be finished (notches closed, every piece of M1.d) wins
    for router, pads, pins, places in routings:
        drawn, _ = draw_devices(cell, template, columns, p_sides, n_sides, p_breaks, n_breaks, width)
        gates = gate_pads(columns, cell.bars)
        for gate, (offset, level) in zip(gates, places):
            gate.pad_x, gate.pad_y = gate.x + offset, level
        try:
            _finish(drawn, cell, template, columns, gates, router, pins, width)
        except LayoutError as error:
            complaints.append(str(error))
            continue
        return drawn, [tuple(place) for place in places]
    if choices is not None:
        raise StaleRecord(f"{name}: the recorded routing can no longer be finished ({complaints[0]}); {search}")
    raise LayoutError(f"{cell.name}: no routing could be finished: {complaints[:3]}")


def _stack(name: str, template: Template, lower: Drawn, upper: Drawn) -> Drawn:
    """One double-height cell: the lower row as drawn and the upper one mirrored onto it, so that the rails run
    VSS, VDD, VSS and the two rows share the middle n-tap strip and one NWell across it."""
    top = 2 * template.row_nm
    flip = lambda r: Rect(r.x0, top - r.y1, r.x1, top - r.y0)
    drawn = Drawn(name, lower.width, top, row=template.row_nm)
    for layer in sorted(set(lower.layers) | set(upper.layers)):
        # both rows draw the middle tap strip and its contacts: keep one of each
        shapes = lower.layers.get(layer, []) + [flip(r) for r in upper.layers.get(layer, [])]
        drawn.layers[layer] = list(dict.fromkeys(shapes))
    for net in sorted(set(lower.metal) | set(upper.metal)):
        drawn.metal[net] = lower.metal.get(net, []) + [flip(r) for r in upper.metal.get(net, [])]
    for layer in sorted(set(lower.upper) | set(upper.upper)):
        drawn.upper[layer] = lower.upper.get(layer, []) + [(flip(r), net) for r, net in upper.upper.get(layer, [])]
    drawn.pins = dict(lower.pins)
    drawn.pins.update({net: [flip(r) for r in pads] for net, pads in upper.pins.items()})
    drawn.labels = {net: spot for net, spot in lower.labels.items() if net not in ("VDD", "VSS")}
    drawn.labels.update({net: (x, top - y) for net, (x, y) in upper.labels.items() if net not in ("VDD", "VSS")})
    drawn.labels["VDD"] = (drawn.width // 2, template.row_nm)
    drawn.labels["VSS"] = (drawn.width // 2, 0)
    _fill_notches(drawn, template.rules)
    return drawn


def check_rails(drawn: Drawn, template: Template) -> None:
    """No Metal1 of another net inside a rail's band, and no signal Metal2 within RAIL_KEEP_M2_NM of a rail's
    centre: in a block the followpin covers the band and the PDN's via stacks land on the Metal2 around it."""
    for net, rail in drawn.rails(template.rail_half_nm):
        for other, shapes in sorted(drawn.metal.items()):
            for shape in shapes:
                if other != net and shape.y0 < rail.y1 and shape.y1 > rail.y0:
                    raise LayoutError(f"{drawn.name}: Metal1 of {other} at ({shape.x0 / 1000:g}, "
                                      f"{shape.y0 / 1000:g}) um lies in the band of the {net} rail")
        centre = (rail.y0 + rail.y1) // 2
        for shape, owner in drawn.upper.get("M2", []):
            if shape.y0 < centre + RAIL_KEEP_M2_NM and shape.y1 > centre - RAIL_KEEP_M2_NM:
                raise LayoutError(f"{drawn.name}: Metal2 of {owner} at ({shape.x0 / 1000:g}, {shape.y0 / 1000:g}) um "
                                  f"comes within {RAIL_KEEP_M2_NM / 1000:g} um of the {net} rail's centre")


def _finish(drawn: Drawn, cell: Cell, template: Template, columns, gates, router, pins, width) -> None:
    rules = template.rules

    # gate contacts and their poly pads, joined to the column's poly line or, in a split column, to the
    # half of it that ends at the NMOS or the PMOS device
    half_gate = rules["Gat.a"] // 2
    for gate in gates:
        drawn.add("Cont", box(gate.pad_x, gate.pad_y, rules["Cnt.a"] // 2, rules["Cnt.a"] // 2))
        drawn.add("GatPoly", box(gate.pad_x, gate.pad_y, template.pad_half, template.pad_half))
        column = columns[gate.column]
        if gate.part == "both":
            low, high = min(gate.pad_y, template.gate_level_nm), max(gate.pad_y, template.gate_level_nm)
        elif gate.part == "cross":
            # on to the top rail's centre, where the other row's half of the crossing meets it
            low, high = gate.pad_y, template.row_nm + half_gate - template.pad_half
        elif gate.part == "n":
            low, high = template.n_floor, gate.pad_y
        else:
            low, high = gate.pad_y, template.p_ceiling
        drawn.add("GatPoly", Rect(column.x - half_gate, low - template.pad_half, column.x + half_gate,
                                  high + template.pad_half))
        if gate.bar:
            # the half reaches on to its bar
            y = _bar(template, gates, [(g.pad_x - g.x, g.pad_y) for g in gates], gate.bar)[2]
            drawn.add("GatPoly", Rect(column.x - half_gate, min(y, gate.pad_y) - half_gate, column.x + half_gate,
                                      max(y, gate.pad_y) + half_gate))
    for bar in sorted({gate.bar for gate in gates if gate.bar}):
        left, right, y = _bar(template, gates, [(g.pad_x - g.x, g.pad_y) for g in gates], bar)
        drawn.add("GatPoly", Rect(left, y - half_gate, right, y + half_gate))
        # the halves between its ends reach it from their devices, with no contact of their own
        for column in columns[bar[1] + 1:bar[2]]:
            if column.n_device.gate == bar[0]:
                drawn.add("GatPoly", Rect(column.x - half_gate, template.n_floor, column.x + half_gate, y + half_gate))
            else:
                drawn.add("GatPoly",
                          Rect(column.x - half_gate, y - half_gate, column.x + half_gate, template.p_ceiling))

    # wells, implants, taps and rails
    tap = template.tap_half
    drawn.add("Activ", Rect(0, -tap, width, tap))
    # the n-tap strip is cut where a crossing's poly passes under the rail, Gat.d clear of it; a piece too
    # short to hold a contact of its own would be an untied island, so it goes
    cuts = [(column.x - half_gate - rules["Gat.d"], column.x + half_gate + rules["Gat.d"])
            for column in columns if column.cross]
    half = rules["Cnt.a"] // 2
    ties = [x for x in range(template.site_nm // 2, width, template.site_nm)
            if all(x + half + rules["Cnt.c"] <= low or x - half - rules["Cnt.c"] >= high for low, high in cuts)]
    left = 0
    for low, high in cuts + [(width, width)]:
        if any(left <= x - half - rules["Cnt.c"] and x + half + rules["Cnt.c"] <= low for x in ties):
            drawn.add("Activ", Rect(left, template.row_nm - tap, low, template.row_nm + tap))
        left = high
    psd_tap = tap + rules["pSD.c1"]
    drawn.add("pSD", Rect(-rules["pSD.c1"], -psd_tap, width + rules["pSD.c1"], psd_tap))
    p_actives = [r for r in drawn.layers["Activ"] if r.y0 >= template.p_bottom and r.y1 <= template.p_ceiling]
    low = min(r.x0 for r in p_actives) - rules["pSD.c"]
    high = max(r.x1 for r in p_actives) + rules["pSD.c"]
    drawn.add("pSD", Rect(min(0, low), template.p_bottom - rules["pSD.i"], max(width, high),
                          template.row_nm - tap - rules["pSD.d1"]))
    overhang, bottom, top = template.nwell
    drawn.add("NWell", Rect(-overhang, bottom, width + overhang, top))
    for x in range(template.site_nm // 2, width, template.site_nm):
        drawn.add("Cont", box(x, 0, half, half))
        if x in ties:
            drawn.add("Cont", box(x, template.row_nm, half, half))
    drawn.layers.pop("pSD_gate", None)

    for layer_name, shape, net in router.shapes:
        if layer_name == "M1":
            drawn.metal.setdefault(net, []).append(shape)
        else:
            drawn.upper.setdefault(layer_name, []).append((shape, net))
    drawn.pins = pins
    for net, pads in pins.items():
        drawn.labels[net] = ((pads[0].x0 + pads[0].x1) // 2, (pads[0].y0 + pads[0].y1) // 2)
    drawn.labels["VDD"] = (width // 2, template.row_nm)
    drawn.labels["VSS"] = (width // 2, 0)
    _fill_notches(drawn, rules)
    _min_area(drawn, rules)


def _fill_notches(drawn: Drawn, rules) -> None:
    """Close same-net gaps below M1.b and M2.b: two pieces of one net that face each other closer than the
    spacing rule form a notch, which the deck flags like a spacing fault."""
    metal2 = {}
    for rect, net in drawn.upper.get("M2", []):
        metal2.setdefault(net, []).append(rect)
    for by_net, space in ((drawn.metal, rules["M1.b"]), (metal2, rules["M2.b"])):
        for net, added in _closing(drawn.name, by_net, space).items():
            if by_net is drawn.metal:
                drawn.metal[net].extend(added)
            else:
                drawn.upper["M2"].extend((rect, net) for rect in added)


def _closing(name: str, by_net: dict[str, list[Rect]], space: int) -> dict[str, list[Rect]]:
    import klayout.db as db
    grow = space // 2 + 5
    merged = {}
    for net, shapes in by_net.items():
        region = db.Region()
        for r in shapes:
            region.insert(db.Box(r.x0, r.y0, r.x1, r.y1))
        merged[net] = region.merged()
    fills = {}
    for net, region in merged.items():
        added = region.sized(grow).sized(-grow) - region
        if added.is_empty():
            continue
        foreign = db.Region()
        for other, other_region in merged.items():
            if other != net:
                foreign += other_region
        if not added.separation_check(foreign, space).is_empty() or not (added & foreign).is_empty():
            raise LayoutError(f"{name}: closing a notch of {net} would come too near another net")
        fills[net] = [Rect(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
                      for p in added.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]
    return fills


def _min_area(drawn: Drawn, rules) -> None:
    """Grow a Metal1 piece below M1.d by a rectangle on its longest edge on one side of its bounding box,
    where the spacing allows. Growing on an edge of the piece, not on its whole bounding box, adds no metal
    beside the piece's corners and leaves no notch."""
    import klayout.db as db
    least = rules["M1.d"] * 1000   # M1.d is an area: um2 read as nm, times 1000 gives nm2
    edge = rules["M1.b"] // 2
    for net in list(drawn.metal):
        region = db.Region()
        for r in drawn.metal[net]:
            region.insert(db.Box(r.x0, r.y0, r.x1, r.y1))
        for polygon in region.merged().each():
            if polygon.area() >= least:
                continue
            b = polygon.bbox()
            # the longest edge of the piece on each side of its bounding box, as (length, low, high)
            sides = {}
            for boundary in polygon.each_edge():
                across = boundary.y1 == boundary.y2
                for side, on in (("bottom", across and boundary.y1 == b.bottom), ("top", across and boundary.y1 == b.top),
                                 ("left", not across and boundary.x1 == b.left),
                                 ("right", not across and boundary.x1 == b.right)):
                    if on and boundary.length() > sides.get(side, (0, 0, 0))[0]:
                        ends = (boundary.x1, boundary.x2) if across else (boundary.y1, boundary.y2)
                        sides[side] = (boundary.length(), min(ends), max(ends))
            grown = None
            for step in range(5, 2000, 5):
                candidates = []
                if "bottom" in sides:
                    candidates.append(Rect(sides["bottom"][1], b.bottom - step, sides["bottom"][2], b.bottom))
                if "top" in sides:
                    candidates.append(Rect(sides["top"][1], b.top, sides["top"][2], b.top + step))
                if "left" in sides:
                    candidates.append(Rect(b.left - step, sides["left"][1], b.left, sides["left"][2]))
                if "right" in sides:
                    candidates.append(Rect(b.right, sides["right"][1], b.right + step, sides["right"][2]))
                for candidate in candidates:
                    if polygon.area() + candidate.area < least:
                        continue
                    if all(candidate.gap(r) >= rules["M1.b"] for other, rects in drawn.metal.items()
                           if other != net for r in rects) and edge <= candidate.x0 and candidate.x1 <= drawn.width - edge:
                        grown = candidate
                        break
                if grown:
                    break
            if grown is None:
                raise LayoutError(f"{drawn.name}: a piece of {net} has {polygon.area() / 1e6:.4f} um2 of Metal1, "
                                  f"below M1.d, and cannot grow")
            drawn.metal[net].append(grown)
