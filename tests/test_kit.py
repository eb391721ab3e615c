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
    with pytest.raises(kit.KitError, match=says):
        kit.fill_nwell(gds=fill_gds(tmp_path / "fill.gds", **case))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(kit.KitError, match="has no .*absent.gds"):
        kit.fill_nwell(gds=tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file")
    with pytest.raises(kit.KitError, match="garbled.gds: does not read as GDS"):
        kit.fill_nwell(gds=gds)


@pytest.fixture
def fresh_kit():
    for reader in (kit.core_site, kit.track_pitches, kit.fill_nwell):
        reader.cache_clear()
    yield
    for reader in (kit.core_site, kit.track_pitches, kit.fill_nwell):
        reader.cache_clear()


def test_kit_site_and_pitches():
    assert kit.core_site() == (480, 3780)
    assert kit.track_pitches() == (420, 480)


@pytest.mark.parametrize("reader", [kit.core_site, kit.track_pitches, kit.fill_nwell])
def test_missing_kit_fails(tmp_path, monkeypatch, fresh_kit, reader):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError) as error:
        reader()
    assert "nokit" in str(error.value) and "ihp-sg13g2" in str(error.value)


@pytest.mark.parametrize("reader, file", [
    (kit.core_site, "lef/sg13g2_stdcell.lef"),
    (kit.track_pitches, "lef/sg13g2_tech.lef"),
    (kit.fill_nwell, "gds/sg13g2_stdcell.gds"),
])
def test_missing_kit_file_fails(tmp_path, monkeypatch, fresh_kit, reader, file):
    (tmp_path / "nokit/ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match=f"the kit has no .*{file}"):
        reader()


@pytest.mark.parametrize("reader, file, text, says", [
    (kit.core_site, "sg13g2_stdcell.lef", "SITE OtherSite\n  SIZE 0.48 BY 3.78 ;\nEND OtherSite\n", "no SITE CoreSite"),
    (kit.core_site, "sg13g2_stdcell.lef", "SITE CoreSite\n  CLASS CORE ;\nEND CoreSite\n", "CoreSite has no SIZE"),
    (kit.track_pitches, "sg13g2_tech.lef", "LAYER Metal1\n  PITCH 0.42 ;\nEND Metal1\nLAYER Metal2\nEND Metal2\n",
     "no pitch for Metal2"),
])
def test_garbled_kit_lef_fails(tmp_path, monkeypatch, fresh_kit, reader, file, text, says):
    lef = tmp_path / "nokit/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef" / file
    lef.parent.mkdir(parents=True)
    lef.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match=f"{file}: {says}"):
        reader()
