#!/usr/bin/env python3
"""Pin-access run: every pin of every cell of ours, in R0, MY, MX and R180 between kit fill cells on the block's
tracks, through OpenROAD's pin access; every signal pin must have two access points or more in every orientation."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from edder import topology  # noqa: E402
from edder.kit import core_site, kit_root, track_pitches  # noqa: E402

LEAST = 2
FILL = "sg13g2_fill_2"
# DEF names: N is R0, FN is MY, FS is MX and S is R180
ORIENTATIONS = {"N": "R0", "FN": "MY", "FS": "MX", "S": "R180"}
STATISTIC = re.compile(r"#(\w[\w ]*?)\s*=\s*(\d+)")
TIME_LIMIT_S = 600


class AccessError(Exception):
    pass


def read_lef(path: Path) -> dict:
    """Macros of one of our LEFs: name to (width in nm, signal pins in order)."""
    macros, name, pin, use = {}, None, None, None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.split("#")[0].replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) == 2:
            name = words[1]
            macros[name] = [None, []]
        elif words[0] == "SIZE" and name:
            try:
                macros[name][0] = round(float(words[1]) * 1000)
            except (IndexError, ValueError):
                raise AccessError(f"{path.name}:{number}: unparsed SIZE") from None
        elif words[0] == "PIN" and name and len(words) == 2:
            pin, use = words[1], "SIGNAL"
        elif words[0] == "USE" and pin:
            use = words[1]
        elif words[0] == "END" and pin and len(words) == 2 and words[1] == pin:
            if use == "SIGNAL":
                macros[name][1].append(pin)
            pin = None
    if not macros:
        raise AccessError(f"{path.name}: no MACRO")
    for name, (width, pins) in macros.items():
        if width is None or not pins:
            raise AccessError(f"{path.name}: {name} has no SIZE or no signal pin")
    return {name: (width, tuple(pins)) for name, (width, pins) in macros.items()}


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
    stdcell = kit_root() / "libs.ref/sg13g2_stdcell/lef"
    environment = dict(os.environ, TECH_LEF=str(stdcell / "sg13g2_tech.lef"), KIT_LEF=str(stdcell / "sg13g2_stdcell.lef"),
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
    expected must be among the LEFs' macros."""
    macros = {}
    for lef in lefs:
        macros.update(read_lef(lef))
    missing = [name for name in expected if name not in macros]
    if missing:
        raise AccessError(f"{', '.join(missing)}: in the topology table, but in no LEF read")
    work = [(cell, width, orientation, pin) for cell, (width, pins) in macros.items()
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
        # a run over the build checks every cell of the table; named LEFs are checked alone
        expected = [] if args.lefs else list(topology.load())
        counts = run(lefs, args.out, args.jobs, expected)
    except topology.TopologyError as error:
        print(f"pin access: {error}", file=sys.stderr)
        return 1
    except AccessError as error:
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
