"""GDS, LEF and CDL views of a generated cell."""

import datetime
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import gdstk

from .layers import layer
from .layout import Drawn, Rect
from .topology import Cell, cdl

DRAWING = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "pSD": "pSD.drawing",
    "NWell": "NWell.drawing",
}
UPPER = {"V1": "Via1.drawing", "M2": "Metal2.drawing"}
LEF_LAYER = {"V1": "Via1", "M2": "Metal2"}


class LefError(ValueError):
    pass


def _rect(cell: gdstk.Cell, rect: Rect, name: str) -> None:
    number, datatype = layer(name)
    cell.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                             layer=number, datatype=datatype))


def rails(drawn: Drawn, rail_half: int) -> dict[str, list[Rect]]:
    """The Metal1 rails of each supply net."""
    found = {}
    for net, rect in drawn.rails(rail_half):
        found.setdefault(net, []).append(rect)
    return found


def write_gds(drawn: Drawn, path: Path, rail_half: int) -> None:
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(drawn.name)
    for name, rects in drawn.layers.items():
        for rect in rects:
            _rect(cell, rect, DRAWING[name])
    for net, rects in drawn.metal.items():
        for rect in rects:
            _rect(cell, rect, "Metal1.drawing")
    for name, shapes in drawn.upper.items():
        for rect, net in shapes:
            _rect(cell, rect, UPPER[name])
    for net, rects in rails(drawn, rail_half).items():
        for rect in rects:
            _rect(cell, rect, "Metal1.drawing")
            _rect(cell, rect, "Metal1.pin")
    for net, pads in drawn.pins.items():
        for rect in pads:
            _rect(cell, rect, "Metal1.pin")
    text_layer, text_type = layer("Metal1.text")
    for net, (x, y) in drawn.labels.items():
        cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=text_layer, texttype=text_type))
    # a double-height cell's second VSS rail carries its own label
    for net, rects in rails(drawn, rail_half).items():
        for rect in rects[1:]:
            cell.add(gdstk.Label(net, (drawn.width / 2000, (rect.y0 + rect.y1) / 2000), layer=text_layer,
                                 texttype=text_type))
    _rect(cell, Rect(0, 0, drawn.width, drawn.height), "prBoundary.boundary")
    path.parent.mkdir(parents=True, exist_ok=True)
    # a fixed stamp, so that a rebuild writes the same bytes
    library.write_gds(str(path), timestamp=datetime.datetime(2000, 1, 1))


def _um(value: int) -> str:
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def _area(nm2: int) -> str:
    # um2 to four places as the kit writes them, halves rounded up
    value = (Decimal(nm2) / 10 ** 6).quantize(Decimal("0.0001"), ROUND_HALF_UP)
    return f"{value:f}".rstrip("0").rstrip(".")


def gate_areas(cell: Cell) -> dict[str, int]:
    """W times L of the gates on each net, in nm2."""
    areas = {}
    for device in cell.devices:
        areas[device.gate] = areas.get(device.gate, 0) + device.width_nm * cell.length_nm
    return areas


def diffusion_areas(cell: Cell, drawn: Drawn, rail_half: int) -> dict[str, int]:
    """Source and drain area of each net in nm2, measured on the drawn Activ less its gates. A region is
    owned by the net whose Metal1 covers its contacts; an uncontacted region joins two series devices only."""
    # We measure the drawn regions, as an abstract generator does, rather than W times a nominal length,
    # because a wider device's step and a gap shared by two columns leave regions of uneven length.
    import klayout.db as db

    def region(rects):
        found = db.Region()
        for r in rects:
            found.insert(db.Box(r.x0, r.y0, r.x1, r.y1))
        return found

    metal = {net: region(rects) for net, rects in drawn.metal.items()}
    for net, rects in rails(drawn, rail_half).items():
        for rect in rects:
            metal.setdefault(net, db.Region()).insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    islands = (region(drawn.layers.get("Activ", [])) - region(drawn.layers.get("GatPoly", []))).merged()
    if islands.is_empty():
        raise LefError(f"{cell.name}: the layout draws no source or drain")

    areas = {}
    for island in islands.each():
        owners = set()
        for contact in drawn.layers.get("Cont", []):
            centre = db.Point((contact.x0 + contact.x1) // 2, (contact.y0 + contact.y1) // 2)
            if not island.inside(centre):
                continue
            spot = db.Region(db.Box(centre.x - 1, centre.y - 1, centre.x + 1, centre.y + 1))
            under = {net for net, shapes in metal.items() if not shapes.interacting(spot).is_empty()}
            if not under:
                raise LefError(f"{cell.name}: the diffusion contact at {centre} has no Metal1 on it")
            owners |= under
        if len(owners) > 1:
            raise LefError(f"{cell.name}: one diffusion region is contacted by {sorted(owners)}")
        if owners:
            net = owners.pop()
            areas[net] = areas.get(net, 0) + island.area()

    # every port on a source or drain in the netlist has drawn diffusion, and no other port has any
    terminals = {net for device in cell.devices for net in (device.drain, device.source)}
    for port in cell.inputs + cell.outputs:
        if (port in terminals) != (port in areas):
            raise LefError(f"{cell.name}: {port} is {'' if port in terminals else 'not '}on a source or drain in "
                           f"the netlist, but the layout draws {'none' if port in terminals else 'some'} for it")
    return areas


def _antenna(cell: Cell, drawn: Drawn, rail_half: int) -> dict[str, list[str]]:
    """The antenna statements of each signal pin, in the kit's order."""
    gates = gate_areas(cell)
    diffusion = diffusion_areas(cell, drawn, rail_half)
    statements = {}
    for port in cell.inputs + cell.outputs:
        if port in cell.inputs and not gates.get(port):
            raise LefError(f"{cell.name}: input {port} drives no gate, so it has no gate area")
        if port in cell.outputs and not diffusion.get(port):
            raise LefError(f"{cell.name}: output {port} has no drawn diffusion")
        lines = []
        if diffusion.get(port):
            lines.append(f"    ANTENNADIFFAREA {_area(diffusion[port])} LAYER Metal1 ;")
        if gates.get(port):
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {_area(gates[port])} LAYER Metal1 ;"]
        statements[port] = lines
    return statements


def write_lef(cell: Cell, drawn: Drawn, path: Path, rail_half: int, site: str = "CoreSite",
              site_width: int = 0) -> None:
    """The abstract; a site_width gives the cell a site of its own, the cell's height tall, defined here."""
    antenna = _antenna(cell, drawn, rail_half)
    lines = [f"# {cell.name}: written by edder from its generated layout; do not edit",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    if site_width:
        lines += [f"SITE {site}", "  CLASS CORE ;", "  SYMMETRY Y ;", f"  SIZE {_um(site_width)} BY {_um(drawn.height)} ;",
                  f"END {site}", ""]
    lines += [f"MACRO {cell.name}",
             "  CLASS CORE ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {_um(drawn.width)} BY {_um(drawn.height)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {site} ;"]
    power = rails(drawn, rail_half)
    for port in cell.ports:
        if port in power:
            direction, use = "INOUT", "POWER" if port == "VDD" else "GROUND"
            shapes = power[port] + drawn.metal.get(port, [])
        else:
            direction = "INPUT" if port in cell.inputs else "OUTPUT"
            use = "SIGNAL"
            shapes = drawn.metal.get(port, [])
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if port in power:
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines += antenna[port]
        # a signal net's Via1 and Metal2 belong to its pin, so that no obstruction of its own covers it
        layers = [("Metal1", shapes)] + [(LEF_LAYER[name], [rect for rect, net in upper if net == port])
                                         for name, upper in sorted(drawn.upper.items())]
        lines.append("    PORT")
        for name, rects in layers:
            if rects:
                lines.append(f"      LAYER {name} ;")
                lines += [f"        RECT {_um(r.x0)} {_um(r.y0)} {_um(r.x1)} {_um(r.y1)} ;" for r in _merged(rects)]
        lines += ["    END", f"  END {port}"]
    inner = [rect for net, rects in drawn.metal.items() if net not in cell.ports for rect in rects]
    obstructions = [("Metal1", inner)] + [(LEF_LAYER[name], [rect for rect, net in shapes if net not in cell.ports])
                                          for name, shapes in sorted(drawn.upper.items())]
    obstructions = [(name, rects) for name, rects in obstructions if rects]
    if obstructions:
        lines.append("  OBS")
        for name, rects in obstructions:
            lines.append(f"    LAYER {name} ;")
            for rect in _merged(rects):
                lines.append(f"      RECT {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)} ;")
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def _merged(rects: list[Rect]) -> list[Rect]:
    """Non-overlapping rectangles covering the union, in a fixed order."""
    import klayout.db as db
    region = db.Region()
    for r in rects:
        region.insert(db.Box(r.x0, r.y0, r.x1, r.y1))
    out = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        b = polygon.bbox()
        out.append(Rect(b.left, b.bottom, b.right, b.top))
    return sorted(out, key=lambda r: (r.y0, r.x0, r.y1, r.x1))


def write_cdl(cell: Cell, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cdl(cell))
