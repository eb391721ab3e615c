"""edder: build the cells of the topology table."""

import argparse
import sys
import time
from pathlib import Path

from . import layout, rules, topology, views
from .topology import ROOT


def build_cells(names, out: Path, table: Path | None = None) -> dict:
    rule_table = rules.load_table()
    cells = topology.build_all(rule_table, table, names)     # every row is checked before any file is written
    tech = layout.template(rule_table)
    drawn = {}
    for name, cell in cells.items():
        drawn[name] = layout.generate(cell, tech)
    for name, cell in cells.items():
        views.write_gds(drawn[name], out / "gds" / f"{name}.gds", tech.rail_half_nm)
        views.write_lef(cell, drawn[name], out / "lef" / f"{name}.lef", tech.rail_half_nm)
        views.write_cdl(cell, out / "cdl" / f"{name}.cdl")
    return {name: (cells[name], drawn[name]) for name in cells}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="edder")
    sub = parser.add_subparsers(dest="command", required=True)
    cells = sub.add_parser("cells", help="generate GDS, LEF and CDL")
    cells.add_argument("names", nargs="*")
    cells.add_argument("--out", type=Path, default=ROOT / "build")
    cells.add_argument("--table", type=Path, default=None)
    args = parser.parse_args(argv)

    if args.command == "cells":
        names = args.names or list(topology.load(args.table))
        try:
            start = time.monotonic()
            built = build_cells(names, args.out, args.table)
        except (topology.TopologyError, layout.LayoutError) as error:
            print(f"edder: {error}", file=sys.stderr)
            return 1
        for name, (cell, drawn) in built.items():
            sites = drawn.width // layout.template(rules.load_table()).site_nm
            print(f"{name}: {len(cell.devices)} devices, {sites} sites, "
                  f"{drawn.width / 1000:.2f} x {drawn.height / 1000:.2f} um")
        print(f"built {len(built)} cells in {time.monotonic() - start:.1f} s")
    return 0
