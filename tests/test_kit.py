import gdstk
import pytest

from edder import kit
from edder.layers import layer


def fill_gds(path, well=(-0.24, 1.75, 0.72, 4.17), name="sg13g2_fill_1", extra=None):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    boundary, boundary_type = layer("prBoundary.boundary")
    nwell, nwell_type = layer("NWell.drawing")
    cell.add(gdstk.rectangle((0, 0), (0.48, 3.78), layer=boundary, datatype=boundary_type))
    for box in [well] + ([extra] if extra else []):
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=nwell, datatype=nwell_type))
    library.write_gds(str(path))
    return path


def test_kit_fill_cell_nwell():
    assert kit.fill_nwell() == (240, 1750, 4170)


def test_case_fill_cell_nwell(tmp_path):
    assert kit.fill_nwell(gds=fill_gds(tmp_path / "fill.gds", well=(-0.2, 1.8, 0.68, 4.1))) == (200, 1800, 4100)


@pytest.mark.parametrize("case, says", [
    ({"well": (-0.24, 1.75, 0.70, 4.17)}, "unequally"),
    ({"extra": (-0.24, 0.2, 0.72, 0.5)}, "one NWell rectangle"),
    ({"name": "sg13g2_fill_9"}, "has no sg13g2_fill_1"),
])
def test_fill_cell_that_cannot_be_read_fails(tmp_path, case, says):
    with pytest.raises(RuntimeError, match=says):
        kit.fill_nwell(gds=fill_gds(tmp_path / "fill.gds", **case))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuntimeError, match="has no"):
        kit.fill_nwell(gds=tmp_path / "absent.gds")
