"""Facts read from the kit's own files: its core site and its routing pitches."""

import re
from functools import lru_cache
from pathlib import Path

from .layers import KitError, kit_root


def stdcell_lef(name: str) -> Path:
    path = kit_root() / "libs.ref/sg13g2_stdcell/lef" / name
    if not path.is_file():
        raise KitError(f"the kit has no {path}")
    return path


@lru_cache(maxsize=None)
def core_site() -> tuple[int, int]:
    """Width and height of CoreSite in nm."""
    path = stdcell_lef("sg13g2_stdcell.lef")
    text = path.read_text()
    match = re.search(r"^SITE\s+CoreSite\b(.*?)^END\s+CoreSite", text, re.S | re.M)
    if not match:
        raise KitError(f"{path}: no SITE CoreSite")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise KitError(f"{path}: CoreSite has no SIZE")
    return round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000)


@lru_cache(maxsize=None)
def track_pitches() -> tuple[int, int]:
    """Metal1 and Metal2 pitches of the kit's technology LEF, in nm."""
    path = stdcell_lef("sg13g2_tech.lef")
    text = path.read_text()
    pitches = []
    for layer in ("Metal1", "Metal2"):
        match = re.search(rf"^LAYER\s+{layer}\b(.*?)^END\s+{layer}", text, re.S | re.M)
        pitch = re.search(r"PITCH\s+([\d.]+)", match.group(1)) if match else None
        if not pitch:
            raise KitError(f"{path}: no pitch for {layer}")
        pitches.append(round(float(pitch.group(1)) * 1000))
    return pitches[0], pitches[1]


@lru_cache(maxsize=None)
def fill_nwell(fill: str = "sg13g2_fill_1", gds=None) -> tuple[int, int, int]:
    """The kit fill cell's NWell as (overhang past each side, bottom, top) in nm, so that ours meets it flush."""
    import klayout.db as db

    from .layers import layer
    gds = Path(gds) if gds else kit_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    if not gds.is_file():
        raise KitError(f"the kit has no {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise KitError(f"{gds}: does not read as GDS ({str(error).splitlines()[0]})") from None
    cell = layout.cell(fill)
    if cell is None:
        raise KitError(f"the kit's GDS has no {fill}")
    boundary = cell.bbox_per_layer(layout.find_layer(*layer("prBoundary.boundary")))
    index = layout.find_layer(*layer("NWell.drawing"))
    wells = list(db.Region(cell.begin_shapes_rec(index)).merged().each()) if index is not None else []
    if len(wells) != 1 or not wells[0].is_box():
        raise KitError(f"{fill}: expected one NWell rectangle, found {len(wells)} shapes")
    well = wells[0].bbox()
    overhang = boundary.left - well.left
    if overhang != well.right - boundary.right:
        raise KitError(f"{fill}: its NWell overhangs the two sides unequally")
    return overhang, well.bottom, well.top
