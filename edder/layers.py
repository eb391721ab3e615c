"""Layer numbers by the kit's names, read from the kit's KLayout layer properties."""

import os
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path


class KitError(RuntimeError):
    pass


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitError(f"PDK_ROOT={root}: no ihp-sg13g2 kit there")
    return kit


@lru_cache(maxsize=None)
def layer_map(path: str | None = None) -> dict[str, tuple[int, int]]:
    lyp = Path(path) if path else kit_root() / "libs.tech/klayout/tech/sg13g2.lyp"
    try:
        tree = ElementTree.parse(lyp)
    except OSError as error:
        raise KitError(f"{lyp}: {error.strerror.lower()}") from None
    except ElementTree.ParseError as error:
        raise KitError(f"{lyp}: does not parse ({error})") from None
    table = {}
    for prop in tree.getroot().iter("properties"):
        name = prop.findtext("name")
        source = prop.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name] = (int(layer), int(datatype))
    return table


def layer(name: str) -> tuple[int, int]:
    """Layer and datatype of 'Activ.drawing', 'Metal1.pin' and the like."""
    table = layer_map()
    if name not in table:
        raise KeyError(f"the kit's layer map has no {name}")
    return table[name]
