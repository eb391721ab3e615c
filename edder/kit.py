"""Facts read from the kit's own files: its core site and its routing pitches."""

import re
from functools import lru_cache

from .layers import kit_root


def _stdcell_lef(name: str):
    return kit_root() / "libs.ref/sg13g2_stdcell/lef" / name


@lru_cache(maxsize=None)
def core_site() -> tuple[int, int]:
    """Width and height of CoreSite in nm."""
    text = _stdcell_lef("sg13g2_stdcell.lef").read_text()
    match = re.search(r"^SITE\s+CoreSite\b(.*?)^END\s+CoreSite", text, re.S | re.M)
    if not match:
        raise RuntimeError("the kit's LEF has no SITE CoreSite")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise RuntimeError("CoreSite has no SIZE")
    return round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000)


@lru_cache(maxsize=None)
def track_pitches() -> tuple[int, int]:
    """Metal1 and Metal2 pitches of the kit's technology LEF, in nm."""
    text = _stdcell_lef("sg13g2_tech.lef").read_text()
    pitches = []
    for layer in ("Metal1", "Metal2"):
        match = re.search(rf"^LAYER\s+{layer}\b(.*?)^END\s+{layer}", text, re.S | re.M)
        pitch = re.search(r"PITCH\s+([\d.]+)", match.group(1)) if match else None
        if not pitch:
            raise RuntimeError(f"the kit's technology LEF has no pitch for {layer}")
        pitches.append(round(float(pitch.group(1)) * 1000))
    return pitches[0], pitches[1]
