import re
from pathlib import Path

import klayout.db as db
import pytest

from edder import cli
from edder.layers import layer

CASES = Path(__file__).parent / "cases" / "views"
LEF_LAYERS = {"Metal1": "Metal1.drawing", "Via1": "Via1.drawing", "Metal2": "Metal2.drawing"}


def parse_lef(text: str) -> dict:
    """Pins in order with their rectangles by layer, and the obstructions by layer, in nm."""
    pins, obstructions, order = {}, {}, []
    target, current_layer = None, None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        words = line.replace(";", " ; ").split()
        if words[0] == "PIN":
            order.append(words[1])
            target = pins.setdefault(words[1], {})
        elif words[0] == "OBS":
            target = obstructions
        elif words[0] == "LAYER" and target is not None:
            current_layer = words[1]
        elif words[0] == "RECT":
            if target is None or current_layer is None or len(words) != 6 or words[5] != ";":
                raise ValueError(f"LEF line {number} is not a rectangle: {raw.strip()}")
            x0, y0, x1, y1 = (round(float(value) * 1000) for value in words[1:5])
            target.setdefault(current_layer, []).append(db.Box(x0, y0, x1, y1))
        elif words[0] == "END" and len(words) > 1 and words[1] in pins:
            target, current_layer = None, None
    return {"pins": pins, "obs": obstructions, "order": order}


def uncovered(gds: Path, name: str, lef: dict) -> list[str]:
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    misses = []
    for lef_layer, kit_name in LEF_LAYERS.items():
        index = layout.find_layer(*layer(kit_name))
        drawn = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
        cover = db.Region()
        for pin in lef["pins"].values():
            for box in pin.get(lef_layer, []):
                cover.insert(box)
        for box in lef["obs"].get(lef_layer, []):
            cover.insert(box)
        for polygon in (drawn - cover).each():
            misses.append(f"{lef_layer} {polygon.bbox()}")
    return misses


def cdl_ports(text: str, name: str) -> list[str]:
    match = re.search(rf"^\.SUBCKT\s+{name}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise ValueError(f"no .SUBCKT {name}")
    return match.group(1).split()


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    cells = cli.build_cells(["XOR2_1", "XNOR2_1", "FA_1"], out)
    return out, cells


@pytest.mark.parametrize("name", ["XOR2_1", "XNOR2_1", "FA_1"])
def test_every_shape_under_pin_or_obs(built, name):
    out, _ = built
    lef = parse_lef((out / "lef" / f"{name}.lef").read_text())
    assert uncovered(out / "gds" / f"{name}.gds", name, lef) == []


@pytest.mark.parametrize("name", ["XOR2_1", "XNOR2_1", "FA_1"])
def test_pins_agree_across_cdl_and_lef(built, name):
    out, _ = built
    lef = parse_lef((out / "lef" / f"{name}.lef").read_text())
    ports = cdl_ports((out / "cdl" / f"{name}.cdl").read_text(), name)
    assert lef["order"] == ports
    for port in ports:
        assert lef["pins"][port].get("Metal1"), f"{port} has no Metal1 in the LEF"


def test_missing_obstruction_is_found(built):
    out, _ = built
    text = (out / "lef" / "XOR2_1.lef").read_text()
    assert "  OBS\n" in text
    lef = parse_lef(text.split("  OBS\n")[0] + "END XOR2_1\n")
    misses = uncovered(out / "gds" / "XOR2_1.gds", "XOR2_1", lef)
    assert any(miss.startswith("Metal1") for miss in misses)
    assert any(miss.startswith("Metal2") for miss in misses)


def test_swapped_pin_order_is_found(built):
    out, _ = built
    text = (out / "lef" / "XOR2_1.lef").read_text()
    block_a = re.search(r"  PIN A\n.*?  END A\n", text, re.S).group(0)
    block_b = re.search(r"  PIN B\n.*?  END B\n", text, re.S).group(0)
    swapped = text.replace(block_a, "@@").replace(block_b, block_a).replace("@@", block_b)
    ports = cdl_ports((out / "cdl" / "XOR2_1.cdl").read_text(), "XOR2_1")
    assert parse_lef(swapped)["order"] != ports


def test_garbled_lef_fails():
    with pytest.raises(ValueError, match="not a rectangle"):
        parse_lef((CASES / "garbled.lef").read_text())


def test_missing_subckt_fails():
    with pytest.raises(ValueError, match="no .SUBCKT"):
        cdl_ports("* empty\n", "XOR2_1")
