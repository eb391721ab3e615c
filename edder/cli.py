"""edder: build the cells of the topology table."""

import argparse
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import layout, record, rules, topology, views
from .layers import KitError
from .topology import ROOT

VIEWS = (("gds", "gds"), ("lef", "lef"), ("cdl", "cdl"))


def cores() -> int:
    return len(os.sched_getaffinity(0))


def build_one(name: str, table: Path | None, folder: Path, recorded, rule_path: Path | None = None) -> tuple:
    """Draw one cell into its own folder; returns its summary and gate contact places, or the error."""
    start = time.monotonic()
    try:
        rule_table = rules.load_for_layout(rule_path)
        cell = topology.build_all(rule_table, table, [name])[name]
        template = layout.template(rule_table)
        drawn, places = layout.generate(cell, template, recorded)
        views.write_gds(drawn, folder / f"{name}.gds", template.rail_half_nm)
        if cell.height == 1:
            views.write_lef(cell, drawn, folder / f"{name}.lef", template.rail_half_nm)
        else:
            views.write_lef(cell, drawn, folder / f"{name}.lef", template.rail_half_nm, layout.DOUBLE_SITE,
                            template.site_nm)
        views.write_cdl(cell, folder / f"{name}.cdl")
    except (topology.TopologyError, rules.TableError) as error:
        return name, None, None, str(error)
    except (layout.LayoutError, views.LefError) as error:
        return name, None, None, f"{topology.shown(table or topology.TABLE)}: {error}"
    except KitError as error:
        return name, None, None, str(error)
    summary = (f"{name}: {len(cell.devices)} devices, {drawn.width // template.site_nm} sites, "
               f"{drawn.width / 1000:.2f} x {drawn.height / 1000:.2f} um, {time.monotonic() - start:.1f} s")
    return name, summary, places, None


def build_cells(names, out: Path, table: Path | None = None, search=(), record_path: Path | None = None,
                jobs: int | None = None, rule_path: Path | None = None) -> list[str]:
    """Build names in parallel, one process per cell; cells in search ignore their record and search again.
    Returns the error messages, empty when every cell was built."""
    rule_table = rules.load_for_layout(rule_path)
    topology.build_all(rule_table, table, names)     # every row is checked before any file is written
    records = record.load(record_path, set(topology.load(table)))
    work = {}
    errors = []
    for name in names:
        if name in search:
            work[name] = None
        elif name in records:
            work[name] = records[name]
        else:
            errors.append(f"{name}: no routing record; search for one: .venv/bin/python3 -m edder cells --search {name}")
    if errors:
        return errors

    jobs = max(1, min(jobs or cores(), len(work)))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(build_one, name, table, out / "cells" / name, recorded, rule_path)
                   for name, recorded in work.items()]
        results = [future.result() for future in futures]

    found = {}
    for name, summary, places, error in results:
        if error:
            errors.append(error)
            continue
        print(summary)
        for folder, suffix in VIEWS:
            target = out / folder
            target.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(out / "cells" / name / f"{name}.{suffix}", target / f"{name}.{suffix}")
        if name in search:
            found[name] = places
    if found:
        records.update(found)
        record.write(records, record_path)
        print(f"routing record rewritten for {', '.join(sorted(found))}")
    return errors


def characterise_job(cell, corner, netlist: Path, folder: Path, group: list[int] | None, steps=None):
    """One job of a cell at a corner: some grid points by index over steps, or its leakage and node levels
    where group is None. Returns the job's outcome, or the error."""
    from . import characterise
    try:
        if group is None:
            return characterise.run_leakage(cell, corner, netlist, folder), None
        points = characterise.grid()
        return characterise.run_points(cell, corner, netlist, folder, {index: points[index] for index in group},
                                       steps), None
    except characterise.CharacteriseError as error:
        return None, str(error)


def lef_area(path: Path) -> float:
    """The cell's area from the SIZE line of its LEF abstract's MACRO (a SITE defined before it has a SIZE of
    its own); a missing file or SIZE line raises ValueError."""
    if not path.is_file():
        raise ValueError(f"{path}: no LEF; run make cells")
    in_macro = False
    for line in path.read_text().splitlines():
        words = line.split()
        in_macro = in_macro or words[:1] == ["MACRO"]
        if in_macro and words[:1] == ["SIZE"] and len(words) >= 4 and words[2] == "BY":
            try:
                return float(words[1]) * float(words[3])
            except ValueError:
                break
    raise ValueError(f"{path}: no SIZE line that parses")


def build_libraries(names, out: Path, jobs: int | None = None) -> list[str]:
    """Liberty at every corner of the specification for names, from build/extracted/NAME.spice. The leakage
    jobs come first, since their operating points give each cell's side-state classes and so its walk. The
    grid points of a cell and corner then run in jobs of one or a few, all in one pool with the costliest
    first. Returns the error messages, empty when every file was written."""
    from . import characterise, libfile
    errors = []
    netlists = {name: out / "extracted" / f"{name}.spice" for name in names}
    for name, path in netlists.items():
        if not path.is_file():
            errors.append(f"{name}: no extracted netlist at {path}; run make extract")
    areas = {}
    for name in names:
        try:
            areas[name] = lef_area(out / "lef" / f"{name}.lef")
        except ValueError as error:
            errors.append(f"{name}: {error}")
    if errors:
        return errors
    cells = topology.build_all(rules.load_for_layout(), None, names)
    corner_list = characterise.corners()
    points = characterise.grid()
    jobs = max(1, jobs or cores())

    # leakage and node levels, then each cell's classes over every corner
    with ProcessPoolExecutor(max_workers=min(jobs, len(names) * len(corner_list))) as pool:
        futures = {(name, corner.name): pool.submit(characterise_job, cells[name], corner, netlists[name],
                                                    out / "char" / corner.name / name / "leakage", None)
                   for corner in corner_list for name in names}
        leakages = {key: future.result() for key, future in futures.items()}
    errors = [f"{name} at {corner}: {error}" for (name, corner), (_, error) in leakages.items() if error]
    if errors:
        return errors
    partitions, walks = {}, {}
    for name in names:
        try:
            partitions[name] = characterise.partition(cells[name], netlists[name],
                                                      [leakages[name, corner.name][0] for corner in corner_list],
                                                      [corner.vdd for corner in corner_list])
            walks[name] = characterise.walk(cells[name].inputs, partitions[name])
        except characterise.CharacteriseError as error:
            errors.append(f"{name}: {error}")
    if errors:
        return errors
    groups = {name: characterise.job_groups(cells[name], points, walks[name]) for name in names}

    def cost(work):
        name, _, number = work
        return len(cells[name].devices) * len(walks[name]) * len(groups[name][number])

    work = [(name, corner, number) for corner in corner_list for name in names
            for number in range(len(groups[name]))]
    work.sort(key=cost, reverse=True)
    with ProcessPoolExecutor(max_workers=min(jobs, len(work))) as pool:
        futures = {}
        for name, corner, number in work:
            folder = out / "char" / corner.name / name / f"job{number:02d}"
            futures[name, corner.name, number] = pool.submit(characterise_job, cells[name], corner, netlists[name],
                                                             folder, groups[name][number], walks[name])
        outcomes = {key: future.result() for key, future in futures.items()}

    results = {}
    for corner in corner_list:
        for name in names:
            found = [outcomes[name, corner.name, number] for number in range(len(groups[name]))]
            failed = [error for _, error in found if error]
            errors += [f"{name} at {corner.name}: {error}" for error in failed]
            if failed:
                continue
            leakage = leakages[name, corner.name][0]
            spent = leakage.cost
            measured = {}
            for by_index, job_cost in (outcome for outcome, _ in found):
                measured.update(by_index)
                spent = spent + job_cost
            result = characterise.assemble(cells[name], corner, points,
                                           [measured[index] for index in range(len(points))],
                                           (leakage.total_w, leakage.supply_w), walks[name], partitions[name])
            result.cpu_s, result.evaluations = spent.cpu_s, spent.evaluations
            results[name, corner.name] = result
            measured_steps = sum(step.measured for step in walks[name])
            print(f"characterised {name} at {corner.name}: {len(found) + 1} jobs, {len(walks[name])} steps a point "
                  f"({measured_steps} measured), {spent.iterations:,} Newton iterations, "
                  f"{spent.evaluations:,} device evaluations, {spent.cpu_s:.1f} s CPU")
    if errors:
        return errors
    total = sum(result.evaluations for result in results.values())
    print(f"characterisation: {total:,} device evaluations, "
          f"{sum(result.cpu_s for result in results.values()):.1f} s CPU of ngspice")
    for corner in corner_list:
        cell_groups = [libfile.cell_group(results[name, corner.name], areas[name]) for name in names]
        path = out / "lib" / f"{libfile.library_name(corner)}.lib"
        libfile.write(path, libfile.library(corner, cell_groups, "python3 -m edder lib (edder/characterise.py)"))
        print(f"wrote {path}")
    return errors


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="edder")
    sub = parser.add_subparsers(dest="command", required=True)
    cells = sub.add_parser("cells", help="generate GDS, LEF and CDL")
    cells.add_argument("names", nargs="*")
    cells.add_argument("--search", action="store_true",
                       help="search the routing of the named cells (all without names) again and record it")
    cells.add_argument("--out", type=Path, default=ROOT / "build")
    cells.add_argument("--table", type=Path, default=None)
    cells.add_argument("--rules", type=Path, default=None, help="rule table (default: rules/sg13g2.toml)")
    cells.add_argument("--record", type=Path, default=None)
    cells.add_argument("--jobs", type=int, default=None)
    lib = sub.add_parser("lib", help="Liberty at every corner from ngspice on the extracted netlists")
    lib.add_argument("names", nargs="*")
    lib.add_argument("--out", type=Path, default=ROOT / "build")
    lib.add_argument("--jobs", type=int, default=None)
    model = sub.add_parser("verilog", help="Verilog models from the functions and the typical Liberty")
    model.add_argument("names", nargs="*")
    model.add_argument("--lib", type=Path, default=ROOT / "lib" / "edder_typ_1p20V_25C.lib")
    model.add_argument("--out", type=Path, default=ROOT / "build" / "verilog")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        errors, done = COMMANDS[args.command](args)
    except (topology.TopologyError, record.RecordError, rules.TableError, KitError, OutputError) as error:
        errors, done = [str(error)], ""
    for error in errors:
        print(f"edder: {error}", file=sys.stderr)
    if errors:
        return 1
    print(f"{done} in {time.monotonic() - start:.1f} s")
    return 0


class OutputError(ValueError):
    pass


def writable_folder(path: Path) -> None:
    """An output folder that exists or can be made; a file in its place stops with one line naming it."""
    for part in [path, *path.parents]:
        if part.exists():
            if not part.is_dir() and part == path:
                raise OutputError(f"{topology.shown(path)}: a file, not a folder to write into")
            if not part.is_dir():
                raise OutputError(f"{topology.shown(part)}: a file, so {topology.shown(path)} cannot be made")
            if not os.access(part, os.W_OK):
                raise OutputError(f"{topology.shown(part)}: not writable")
            return


def _kit_readable() -> None:
    """The kit facts every cell needs, read once here so that a missing kit stops before any work."""
    from . import kit
    from .layers import layer_map
    layer_map()
    kit.core_site()
    kit.track_pitches()


def _cells(args) -> tuple[list[str], str]:
    names = topology.known(args.names, args.table)
    writable_folder(args.out)
    _kit_readable()
    search = set(names) if args.search else set()
    return build_cells(names, args.out, args.table, search, args.record, args.jobs, args.rules), \
        f"built {len(names)} cells"


def _lib(args) -> tuple[list[str], str]:
    names = topology.known(args.names)
    writable_folder(args.out)
    return build_libraries(names, args.out, args.jobs), f"characterised {len(names)} cells"


def _verilog(args) -> tuple[list[str], str]:
    from . import verilog
    names = topology.known(args.names)
    cells = topology.build_all(rules.load_for_layout(), None, names)
    writable_folder(args.out)
    from liberty.parser import LibertyParserError
    try:
        written = verilog.write_all(cells, args.lib, args.out)
    except OSError as error:
        return [f"{topology.shown(args.lib)}: {error.strerror.lower()}"], ""
    except LibertyParserError as error:
        return [f"{topology.shown(args.lib)}: does not parse ({error})"], ""
    except (ValueError, KeyError) as error:
        return [f"{topology.shown(args.lib)}: {error}"], ""
    return [], f"wrote {len(written)} Verilog models into {args.out}"


COMMANDS = {"cells": _cells, "lib": _lib, "verilog": _verilog}
