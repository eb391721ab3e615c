import klayout.db as db
import pytest

from edder import layout, views
from edder.layers import layer


def drawn_shapes(drawn, rail_half):
    """Every rectangle the GDS must hold, as (layer, datatype, x0, y0, x1, y1) in nm."""
    names = {"Activ": "Activ.drawing", "GatPoly": "GatPoly.drawing", "Cont": "Cont.drawing",
             "pSD": "pSD.drawing", "NWell": "NWell.drawing", "V1": "Via1.drawing", "M2": "Metal2.drawing"}
    shapes = []

    def add(name, rect):
        shapes.append((*layer(name), rect.x0, rect.y0, rect.x1, rect.y1))

    for name, rects in drawn.layers.items():
        for rect in rects:
            add(names[name], rect)
    for rects in drawn.metal.values():
        for rect in rects:
            add("Metal1.drawing", rect)
    for name, pairs in drawn.upper.items():
        for rect, _ in pairs:
            add(names[name], rect)
    for rects in drawn.pins.values():
        for rect in rects:
            add("Metal1.pin", rect)

    # rails span the cell on Metal1 and carry the supply pins
    for rect in (layout.Rect(0, -rail_half, drawn.width, rail_half),
                 layout.Rect(0, drawn.height - rail_half, drawn.width, drawn.height + rail_half)):
        add("Metal1.drawing", rect)
        add("Metal1.pin", rect)
    return sorted(shapes)


def read_back(path):
    gds = db.Layout()
    gds.read(str(path))
    assert gds.dbu == pytest.approx(0.001)
    (top,) = list(gds.each_cell())
    rectangles, labels = [], {}
    for index in gds.layer_indexes():
        info = gds.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text_string] = (info.layer, info.datatype, shape.text_pos.x, shape.text_pos.y)
            else:
                assert shape.polygon.is_box(), f"a shape on {info} is not a rectangle"
                box = shape.bbox()
                rectangles.append((info.layer, info.datatype, box.left, box.bottom, box.right, box.top))
    return top.name, sorted(rectangles), labels


def test_gds_holds_every_drawn_shape_and_label_in_nm(tmp_path, drawn_xor):
    _, drawn, rail_half = drawn_xor
    path = tmp_path / "XOR2_1.gds"
    views.write_gds(drawn, path, rail_half)
    name, rectangles, labels = read_back(path)
    assert name == "XOR2_1"

    boundary = layer("prBoundary.boundary")
    assert [shape[2:] for shape in rectangles if shape[:2] == boundary] == [(0, 0, drawn.width, drawn.height)]
    assert [shape for shape in rectangles if shape[:2] != boundary] == drawn_shapes(drawn, rail_half)

    text = layer("Metal1.text")
    assert set(drawn.labels) == {"A", "B", "Y", "VDD", "VSS"}
    assert labels == {net: (*text, x, y) for net, (x, y) in drawn.labels.items()}
