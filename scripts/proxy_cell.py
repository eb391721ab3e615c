"""A cell described by a netlist and a small TOML file rather than a topology row, such as the compressor
proxy in tests/cases/classes."""

import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from edder import classes  # noqa: E402

PROXY = ROOT / "tests" / "cases" / "classes" / "cmp42_proxy.toml"


def load(path: Path = PROXY) -> tuple[SimpleNamespace, Path]:
    """The cell and its netlist; the devices are those of the netlist, flattened."""
    with open(path, "rb") as handle:
        row = tomllib.load(handle)
    netlist = Path(path).parent / row["netlist"]
    cell = SimpleNamespace(name=row["name"], inputs=row["inputs"], outputs=row["outputs"],
                           function=dict(row["function"]), devices=[], depth=row.get("depth", 1))
    cell.devices = classes.read_devices(netlist, cell.name)
    return cell, netlist
