#!/usr/bin/env python3
"""Pin-access run: every pin of every cell of ours, in R0, MY, MX and R180 between kit fill cells on the block's
tracks, through OpenROAD's pin access; every signal pin must have two access points or more in every orientation,
and a cell's pins must be exactly the ports of its topology row."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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


class AccessError(Exception):
    pass


def read_lef(path: Path) -> dict:
    """Macros of one of our LEFs: name to (width in nm, signal pins in order, USE of every pin)."""
    try:
        text = path.read_text()
    except OSError as error:
        raise AccessError(f"{topology.shown(path)}: {error.strerror.lower()}") from None
    except UnicodeDecodeError:
        raise AccessError(f"{topology.shown(path)}: not a text LEF") from None
    macros, name, pin, use = {}, None, None, None
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#")[0].replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) == 2:
            name = words[1]
            macros[name] = [None, {}]
        elif words[0] == "SIZE" and name:
            try:
                macros[name][0] = round(float(words[1]) * 1000)
            except (IndexError, ValueError):
                raise AccessError(f"{topology.shown(path)}:{number}: unparsed SIZE") from None
        elif words[0] == "PIN" and name and len(words) == 2:
            pin, use = words[1], "SIGNAL"
        elif words[0] == "USE" and pin:
            use = words[1]
        elif words[0] == "END" and pin and len(words) == 2 and words[1] == pin:
            macros[name][1][pin] = use
            pin = None
    if not macros:
        raise AccessError(f"{topology.shown(path)}: no MACRO")
    result = {}
    for name, (width, uses) in macros.items():
        signals = tuple(pin for pin, use in uses.items() if use == "SIGNAL")
        if width is None or not signals:
            raise AccessError(f"{topology.shown(path)}: {name} has no SIZE or no signal pin")
        result[name] = (width, signals, uses)
    return result


def port_faults(ports, uses: dict) -> list[str]:
    """How a macro's pins differ from its topology row's ports: VDD must be USE POWER, VSS USE GROUND and
    every other port USE SIGNAL."""
    wanted = {port: SUPPLIES.get(port, "SIGNAL") for port in ports}
    faults = [f"has no pin {port} of its topology row" for port in wanted if port not in uses]
    faults += [f"has pin {pin}, which its topology row lacks" for pin in uses if pin not in wanted]
    faults += [f"has {pin} as USE {uses[pin]}, not {use}" for pin, use in wanted.items()
               if pin in uses and uses[pin] != use]
    return faults


def placed_def(cell: str, width: int, orientation: str, pin: str) -> str:
    """The cell in one orientation between two fill cells, with only pin on a net, so that OpenROAD's access
    point tally is that pin's."""
    site, row = core_site()
    m1_pitch, m2_pitch = track_pitches()
    fill = 2 * site
    die = width + 2 * fill
    row_orientation = "N" if orientation in ("N", "FN") else "FS"
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pin_access ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {die} {row} ) ;",
             f"ROW row0 CoreSite 0 0 {row_orientation} DO {die // site} BY 1 STEP {site} 0 ;"]
    # the block's tracks: Metal2's pitch across, Metal1's up, on every layer that pin access may use
    for layer in ("Metal1", "Metal2", "Metal3"):
        lines.append(f"TRACKS X 0 DO {die // m2_pitch + 1} STEP {m2_pitch} LAYER {layer} ;")
        lines.append(f"TRACKS Y 0 DO {row // m1_pitch + 1} STEP {m1_pitch} LAYER {layer} ;")
    lines += ["COMPONENTS 3 ;",
              f"- fill_left {FILL} + PLACED ( 0 0 ) {orientation} ;",
              f"- cell {cell} + PLACED ( {fill} 0 ) {orientation} ;",
              f"- fill_right {FILL} + PLACED ( {fill + width} 0 ) {orientation} ;",
              "END COMPONENTS", "NETS 1 ;", f"- probe ( cell {pin} ) ;", "END NETS", "END DESIGN", ""]
    return "\n".join(lines)


def judge(log: str) -> int:
    """The access points of the one connected pin, from OpenROAD's log of pin_access.tcl. A router error (no
    access point, DRT-0073, or no valid access pattern, DRT-0085) counts as none."""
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


def access_points(cell: str, width: int, orientation: str, pin: str, cell_lefs: list[Path], folder: Path) -> int:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "placed.def").write_text(placed_def(cell, width, orientation, pin))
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
    count = judge(log)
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
        faults = port_faults(cell.ports, macros[name][2])
        if faults:
            raise AccessError(f"{topology.shown(sources[name])}: {name} {', '.join(faults)}")

    # the kit, read once before any run
    core_site()
    track_pitches()

    work = [(cell, width, orientation, pin) for cell, (width, pins, _) in macros.items()
            for orientation in ORIENTATIONS for pin in pins]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(access_points, *key, lefs, folder / f"{key[0]}_{ORIENTATIONS[key[2]]}_{key[3]}")
                   for key in work}
        return {(cell, ORIENTATIONS[orientation], pin): future.result()
                for (cell, _, orientation, pin), future in futures.items()}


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
