#!/usr/bin/env python3
"""Pin-access run: every pin of every cell of ours, in R0, MY, MX and R180 between kit fill cells on the block's
tracks (a double-height cell on a row of its own site), through OpenROAD's pin access; every signal pin must have
two access points or more in every orientation, and a cell's pins must be exactly the ports of its topology row."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from edder import rules, topology  # noqa: E402
from edder.kit import KitError, core_site, stdcell_lef, track_pitches  # noqa: E402

LEAST = 2
FILL = "sg13g2_fill_2"
# DEF names: N is R0, FN is MY, FS is MX and S is R180
ORIENTATIONS = {"N": "R0", "FN": "MY", "FS": "MX", "S": "R180"}
STATISTIC = re.compile(r"#(\w[\w ]*?)\s*=\s*(\d+)")
TIME_LIMIT_S = 600
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
PLACEMENT_FAILED = "placement check failed"


class AccessError(Exception):
    pass


class Site(NamedTuple):
    width: int
    height: int


class Macro(NamedTuple):
    width: int
    height: int
    site: str
    signals: tuple
    uses: dict


def size_of(words: list[str], where: str) -> tuple[int, int]:
    """A SIZE statement's width and height in nm."""
    try:
        if len(words) != 4 or words[2] != "BY":
            raise ValueError
        width, height = float(words[1]), float(words[3])
    except ValueError:
        raise AccessError(f"{where}: unparsed SIZE") from None
    if width <= 0 or height <= 0:
        raise AccessError(f"{where}: SIZE {words[1]} BY {words[3]} is not positive")
    return round(width * 1000), round(height * 1000)


def read_site(lines, start: int, name: str, shown: str) -> tuple[Site, int]:
    """One SITE block from the line after its SITE statement; the site and the index of its END line."""
    size, kind = None, None
    for number in range(start, len(lines)):
        words = lines[number].split("#")[0].replace(";", " ").split()
        where = f"{shown}:{number + 1}"
        if not words:
            continue
        if words[0] == "END":
            if words[1:] != [name]:
                raise AccessError(f"{where}: SITE {name} ends with {' '.join(words)}")
            if kind != "CORE":
                raise AccessError(f"{where}: SITE {name} is not CLASS CORE")
            if size is None:
                raise AccessError(f"{where}: SITE {name} has no SIZE")
            return Site(*size), number
        if words[0] == "SIZE":
            size = size_of(words, where)
        elif words[0] == "CLASS" and len(words) == 2:
            kind = words[1]
        elif words[0] not in ("SYMMETRY", "ROWPATTERN"):
            raise AccessError(f"{where}: SITE {name} has no END before {words[0]}")
    raise AccessError(f"{shown}:{start}: SITE {name} has no END")


def read_lef(path: Path) -> dict:
    """Macros of one of our LEFs, each with its site resolved against the LEF's own SITE blocks and the kit's
    CoreSite; a macro must be exactly as tall as its site and a whole number of its sites wide."""
    shown = topology.shown(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise AccessError(f"{shown}: {error.strerror.lower()}") from None
    except UnicodeDecodeError:
        raise AccessError(f"{shown}: not a text LEF") from None
    lines = text.splitlines()

    # sites, macros and their pins, and where each was said
    sites, macros, said = {}, {}, {}
    name, pin, use = None, None, None
    number = 0
    while number < len(lines):
        words = lines[number].split("#")[0].replace(";", " ").split()
        where = f"{shown}:{number + 1}"
        number += 1
        if not words:
            continue
        if words[0] == "SITE" and name is None:
            if len(words) != 2:
                raise AccessError(f"{where}: unparsed SITE statement")
            if words[1] in sites:
                raise AccessError(f"{where}: SITE {words[1]} is defined twice")
            if words[1] == "CoreSite":
                raise AccessError(f"{where}: defines SITE CoreSite, which is the kit's own")
            sites[words[1]], end = read_site(lines, number, words[1], shown)
            number = end + 1
        elif words[0] == "MACRO" and len(words) == 2:
            if name is not None:
                raise AccessError(f"{where}: MACRO {name} has no END before MACRO {words[1]}")
            name = words[1]
            macros[name] = {"size": None, "site": None, "uses": {}}
            said[name] = {"MACRO": where}
        elif name is None:
            continue
        elif words[0] == "SIZE" and pin is None:
            macros[name]["size"] = size_of(words, where)
            said[name]["SIZE"] = where
        elif words[0] == "SITE" and pin is None:
            if len(words) < 2:
                raise AccessError(f"{where}: unparsed SITE statement")
            macros[name]["site"] = words[1]
            said[name]["SITE"] = where
        elif words[0] == "PIN" and len(words) == 2:
            pin, use = words[1], "SIGNAL"
        elif words[0] == "USE" and pin:
            use = words[1]
        elif words[0] == "END" and pin and words[1:] == [pin]:
            macros[name]["uses"][pin] = use
            pin = None
        elif words[0] == "END" and words[1:] == [name]:
            name = None
    if name is not None:
        raise AccessError(f"{said[name]['MACRO']}: MACRO {name} has no END")
    if not macros:
        raise AccessError(f"{shown}: no MACRO")

    result = {}
    for name, macro in macros.items():
        signals = tuple(pin for pin, use in macro["uses"].items() if use == "SIGNAL")
        if macro["size"] is None or not signals:
            raise AccessError(f"{shown}: {name} has no SIZE or no signal pin")
        if macro["site"] is None:
            raise AccessError(f"{said[name]['MACRO']}: {name} names no SITE")
        site = placed_site(macro["site"], sites, said[name]["SITE"], name)
        (width, height), where = macro["size"], said[name]["SIZE"]
        if height != site.height:
            raise AccessError(f"{where}: {name} is {height / 1000:g} um tall, but its SITE {macro['site']} is "
                              f"{site.height / 1000:g} um")
        if width % site.width:
            raise AccessError(f"{where}: {name} is {width / 1000:g} um wide, not a whole number of "
                              f"{macro['site']} sites")
        result[name] = Macro(width, height, macro["site"], signals, macro["uses"])
    return result


def placed_site(name: str, sites: dict, where: str, macro: str) -> Site:
    """A macro's site, which must stack whole rows of the kit's CoreSite so that fill cells can stand beside it."""
    if name == "CoreSite":
        return Site(*core_site())
    if name not in sites:
        raise AccessError(f"{where}: {macro} names SITE {name}, which neither its LEF nor the kit defines")
    site = sites[name]
    width, height = core_site()
    if site.width != width or site.height % height:
        raise AccessError(f"{where}: SITE {name} is {site.width / 1000:g} by {site.height / 1000:g} um, not a "
                          f"stack of CoreSite rows of {width / 1000:g} by {height / 1000:g} um")
    return site


def port_faults(ports, uses: dict) -> list[str]:
    """How a macro's pins differ from its topology row's ports: VDD must be USE POWER, VSS USE GROUND and
    every other port USE SIGNAL."""
    wanted = {port: SUPPLIES.get(port, "SIGNAL") for port in ports}
    faults = [f"has no pin {port} of its topology row" for port in wanted if port not in uses]
    faults += [f"has pin {pin}, which its topology row lacks" for pin in uses if pin not in wanted]
    faults += [f"has {pin} as USE {uses[pin]}, not {use}" for pin, use in wanted.items()
               if pin in uses and uses[pin] != use]
    return faults


def placed_def(cell: str, macro: Macro, orientation: str, pin: str) -> str:
    """The cell in one orientation between two columns of fill cells, with only pin on a net, so that OpenROAD's
    access point tally is that pin's. A cell taller than CoreSite stands on a row of its own site, and the fill
    cells beside it on the CoreSite rows that it spans."""
    site, row = core_site()
    m1_pitch, m2_pitch = track_pitches()
    fill = 2 * site
    die = macro.width + 2 * fill
    mirrored = orientation in ("FS", "S")
    flipped = orientation in ("FN", "S")
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pin_access ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {die} {macro.height} ) ;"]

    # kit rows from VSS at the bottom, as the cell's rails run, and turned over with it when mirrored
    levels = macro.height // row
    fills = []
    for level in range(levels):
        upright = (levels - 1 - level if mirrored else level) % 2 == 0
        row_orientation = "N" if upright != mirrored else "FS"
        lines.append(f"ROW core{level} CoreSite 0 {level * row} {row_orientation} "
                     f"DO {die // site} BY 1 STEP {site} 0 ;")
        fill_orientation = {"N": "FN", "FS": "S"}[row_orientation] if flipped else row_orientation
        fills += [f"- fill_left{level} {FILL} + PLACED ( 0 {level * row} ) {fill_orientation} ;",
                  f"- fill_right{level} {FILL} + PLACED ( {fill + macro.width} {level * row} ) "
                  f"{fill_orientation} ;"]
    if macro.site != "CoreSite":
        lines.append(f"ROW tall {macro.site} 0 0 {'FS' if mirrored else 'N'} DO {die // site} BY 1 STEP {site} 0 ;")

    # the block's tracks: Metal2's pitch across, Metal1's up, on every layer that pin access may use
    for layer in ("Metal1", "Metal2", "Metal3"):
        lines.append(f"TRACKS X 0 DO {die // m2_pitch + 1} STEP {m2_pitch} LAYER {layer} ;")
        lines.append(f"TRACKS Y 0 DO {macro.height // m1_pitch + 1} STEP {m1_pitch} LAYER {layer} ;")
    lines += [f"COMPONENTS {len(fills) + 1} ;", *fills,
              f"- cell {cell} + PLACED ( {fill} 0 ) {orientation} ;",
              "END COMPONENTS", "NETS 1 ;", f"- probe ( cell {pin} ) ;", "END NETS", "END DESIGN", ""]
    return "\n".join(lines)


def judge(log: str) -> int:
    """The access points of the one connected pin, from OpenROAD's log of pin_access.tcl. A router error (no
    access point, DRT-0073, or no valid access pattern, DRT-0085) counts as none, but a cell that OpenROAD's
    placement check rejects fails the run, because its access points would be those of a placement no block has."""
    if PLACEMENT_FAILED in log:
        checks = re.findall(r"\[WARNING DPL-\d+\] (.*)", log)
        raise AccessError(f"OpenROAD's placement check failed ({'; '.join(checks) or 'no reason given'})")
    if re.search(r"\[ERROR DRT-\d+\]", log):
        return 0
    figures = {}
    for line in log.splitlines():
        if line.startswith("#"):
            match = STATISTIC.fullmatch(line.strip())
            if not match:
                raise AccessError(f"unparsed line in the pin access statistics: {line.strip()!r}")
            figures[match.group(1)] = int(match.group(2))
    for name in ("stdCellPinCnt", "stdCellValidViaAp", "stdCellValidPlanarAp"):
        if name not in figures:
            raise AccessError(f"OpenROAD's log has no #{name}")
    if figures["stdCellPinCnt"] != 1:
        raise AccessError(f"pin access saw {figures['stdCellPinCnt']} pins where one was connected")
    return figures["stdCellValidViaAp"] + figures["stdCellValidPlanarAp"]


def access_points(cell: str, macro: Macro, orientation: str, pin: str, cell_lefs: list[Path], folder: Path) -> int:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "placed.def").write_text(placed_def(cell, macro, orientation, pin))
    environment = dict(os.environ, TECH_LEF=str(stdcell_lef("sg13g2_tech.lef")),
                       KIT_LEF=str(stdcell_lef("sg13g2_stdcell.lef")),
                       CELL_LEFS=" ".join(str(lef.resolve()) for lef in cell_lefs), PLACED_DEF="placed.def")
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                 str(ROOT / "pin_access/pin_access.tcl")],
                                cwd=folder, env=environment, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except FileNotFoundError:
        raise AccessError("openroad is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise AccessError(f"OpenROAD did not finish {cell}/{pin} in {ORIENTATIONS[orientation]} "
                          f"within {TIME_LIMIT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "openroad.log").write_text(log)
    try:
        count = judge(log)
    except AccessError as error:
        raise AccessError(f"{cell}/{pin} in {ORIENTATIONS[orientation]}: {error}") from None
    if result.returncode and count:
        raise AccessError(f"OpenROAD exited {result.returncode} on {cell}/{pin} in {ORIENTATIONS[orientation]}")
    return count


def run(lefs: list[Path], folder: Path, jobs: int, expected=()) -> dict:
    """Access points by (cell, orientation, pin), one OpenROAD run for each, in parallel; every cell in
    expected must be among the LEFs' macros, and a macro with a row in the topology table must have exactly
    that row's ports as pins."""
    macros, sources = {}, {}
    for lef in lefs:
        for name, macro in read_lef(lef).items():
            macros[name], sources[name] = macro, lef
    missing = [name for name in expected if name not in macros]
    if missing:
        raise AccessError(f"{', '.join(missing)}: in the topology table, but in no LEF read")

    # pins against the table
    table = topology.load()
    rows = [name for name in macros if name in table]
    cells = topology.build_all(rules.load_for_layout(), None, rows) if rows else {}
    for name, cell in cells.items():
        faults = port_faults(cell.ports, macros[name].uses)
        if faults:
            raise AccessError(f"{topology.shown(sources[name])}: {name} {', '.join(faults)}")

    # the kit, read once before any run
    core_site()
    track_pitches()

    work = [(cell, orientation, pin) for cell, macro in macros.items()
            for orientation in ORIENTATIONS for pin in macro.signals]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(cell, orientation, pin): pool.submit(access_points, cell, macros[cell], orientation, pin, lefs,
                                                         folder / f"{cell}_{ORIENTATIONS[orientation]}_{pin}")
                   for cell, orientation, pin in work}
        return {(cell, ORIENTATIONS[orientation], pin): future.result()
                for (cell, orientation, pin), future in futures.items()}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="pin_access/run.py")
    parser.add_argument("lefs", nargs="*", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "build/pin_access")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    lefs = args.lefs or sorted((ROOT / "build/lef").glob("*.lef"))
    if not lefs:
        print("pin access: no LEF to read", file=sys.stderr)
        return 1
    try:
        # a run over the build needs every cell of the table; named LEFs need only their own macros
        expected = [] if args.lefs else list(topology.load())
        counts = run(lefs, args.out, args.jobs, expected)
    except (topology.TopologyError, rules.TableError, KitError, AccessError) as error:
        print(f"pin access: {error}", file=sys.stderr)
        return 1
    for (cell, orientation, pin), count in counts.items():
        print(f"{cell:10} {orientation:5} {pin:5} {count}")
    least = {}
    for (cell, orientation, pin), count in counts.items():
        least[cell] = min(least.get(cell, count), count)
    for cell, count in least.items():
        print(f"{cell}: least {count} access points")
    faults = [f"{cell}/{pin} in {orientation} has {count} access points, fewer than {LEAST}"
              for (cell, orientation, pin), count in counts.items() if count < LEAST]
    for fault in faults:
        print(f"pin access: {fault}", file=sys.stderr)
    print("pin access: FAIL" if faults else f"pin access: PASS, {len(counts)} pins in four orientations")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
